// Fill cell of one site; it has no logic.
`timescale 1ns/1ps
`celldefine
module hv_fill (
`ifdef USE_POWER_PINS
  VDD, VSS
`endif
  );
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
endmodule
`endcelldefine
