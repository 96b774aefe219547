// Three-input NAND, FC-EPD-BiCMOS: an npn13G2 pull-up and a feedback-controlled npn13G2 pull-down.
`timescale 1ns/1ps
`celldefine
module bc_nand3_fcepd (A, B, C, Y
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

  nand (Y, A, B, C);
endmodule
`endcelldefine
