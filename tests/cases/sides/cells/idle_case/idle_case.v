// C appears in the expression but never moves Y.
`timescale 1ns/1ps
`celldefine
module idle_case (A, B, C, Y
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
  );
  input A;
  input B;
  input C;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif

  assign Y = !(A & B & (C | !C));
endmodule
`endcelldefine
