// AND-OR-invert, FC-EPD-BiCMOS: a CMOS logic unit and the shared npn13G2 driver.
`timescale 1ns/1ps
`celldefine
module bc_aoi21_fcepd (A1, A2, B, Y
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

  assign Y = !((A1 & A2) | B);

  // specify delays written by nabix lib from lib/nabix_hv_typ.lib
  specify
    (A1 => Y) = (0.2107, 0.3759);
    (A2 => Y) = (0.2463, 0.3820);
    (B => Y) = (0.2183, 0.3772);
  endspecify
endmodule
`endcelldefine
