// OR-AND-invert, FC-EPD-BiCMOS: a CMOS logic unit and the shared npn13G2 driver.
`timescale 1ns/1ps
`celldefine
module bc_oai21_fcepd (A1, A2, B, Y
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
  );
  input A1;
  input A2;
  input B;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif

  assign Y = !((A1 | A2) & B);

  // specify delays written by nabix lib from lib/nabix_hv_typ.lib
  specify
    (A1 => Y) = (0.2334, 0.3665);
    (A2 => Y) = (0.2552, 0.3901);
    (B => Y) = (0.2268, 0.3730);
  endspecify
endmodule
`endcelldefine
