// OR-AND-invert on thick-oxide devices, two fingers per device.
`timescale 1ns/1ps
`celldefine
module hv_oai21_x2 (A1, A2, B, Y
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
    (A1 => Y) = (0.4539, 0.1391);
    (A2 => Y) = (0.4698, 0.1466);
    (B => Y) = (0.2130, 0.1363);
  endspecify
endmodule
`endcelldefine
