// C moves Y the same way as itself.
`timescale 1ns/1ps
`celldefine
module positive_case (A, B, C, Y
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

  assign Y = !(A & B) | C;
endmodule
`endcelldefine
