// Four-input NOR, as hv_nor4_x2 states it.
`timescale 1ns/1ps
`celldefine
module nor4_case (A, B, C, D, Y
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
  );
  input A;
  input B;
  input C;
  input D;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif

  assign Y = !(A | B | C | D);
endmodule
`endcelldefine
