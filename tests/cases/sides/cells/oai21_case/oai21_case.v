// OR-AND-invert, as hv_oai21_x2 states it.
`timescale 1ns/1ps
`celldefine
module oai21_case (A1, A2, B, Y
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
endmodule
`endcelldefine
