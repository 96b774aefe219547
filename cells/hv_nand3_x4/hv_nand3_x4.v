// Three-input NAND on thick-oxide devices, four nMOS stacks and four pMOS fingers per input.
`timescale 1ns/1ps
`celldefine
module hv_nand3_x4 (A, B, C, Y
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
    (A => Y) = (0.4859, 0.3547);
    (B => Y) = (0.4638, 0.3466);
    (C => Y) = (0.4355, 0.3284);
  endspecify
endmodule
`endcelldefine
