// Four-input NOR, FC-EPD-BiCMOS: a CMOS logic unit and the shared npn13G2 driver.
`timescale 1ns/1ps
`celldefine
module bc_nor4_fcepd (A, B, C, D, Y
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

  // specify delays written by nabix lib from lib/nabix_hv_typ.lib
  specify
    (A => Y) = (0.4007, 0.4037);
    (B => Y) = (0.3730, 0.3943);
    (C => Y) = (0.3251, 0.3764);
    (D => Y) = (0.2521, 0.3457);
  endspecify
endmodule
`endcelldefine
