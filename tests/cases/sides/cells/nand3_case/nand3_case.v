// Three-input NAND written as an assign.
`timescale 1ns/1ps
`celldefine
module nand3_case (A, B, C, Y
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

  assign Y = !(A & B & C);
endmodule
`endcelldefine
