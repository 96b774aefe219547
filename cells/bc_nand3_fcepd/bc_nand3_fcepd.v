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

  // specify delays written by nabix lib from lib/nabix_hv_typ.lib
  specify
    (A => Y) = (0.1761, 0.3879);
    (B => Y) = (0.2199, 0.4078);
    (C => Y) = (0.2478, 0.4148);
  endspecify
endmodule
`endcelldefine
