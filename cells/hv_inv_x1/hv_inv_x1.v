// Inverter on thick-oxide devices, one finger each.
`timescale 1ns/1ps
`celldefine
module hv_inv_x1 (A, Y
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
  );
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif

  not (Y, A);

  // specify delays written by nabix lib from lib/nabix_hv_typ.lib
  specify
    (A => Y) = (0.2024, 0.0865);
  endspecify
endmodule
`endcelldefine
