// Inverter on thick-oxide devices, one finger each.
`timescale 1ns/1ps
`celldefine
module hv_inv_x1 (A, Y
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
  );
  input A;
  input Y;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif

  not (Y, A);
endmodule
`endcelldefine
