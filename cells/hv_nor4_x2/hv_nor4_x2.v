// Four-input NOR on thick-oxide devices, two fingers per device.
`timescale 1ns/1ps
`celldefine
module hv_nor4_x2 (A, B, C, D, Y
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

  nor (Y, A, B, C, D);

  // specify delays written by nabix lib from lib/nabix_hv_typ.lib
  specify
    (A => Y) = (0.8928, 0.1037);
    (B => Y) = (0.8723, 0.1044);
    (C => Y) = (0.8131, 0.1007);
    (D => Y) = (0.7400, 0.0945);
  endspecify
endmodule
`endcelldefine
