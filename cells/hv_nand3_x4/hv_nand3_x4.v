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
endmodule
`endcelldefine
