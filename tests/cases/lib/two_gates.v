// Inverter with a second gate on its output, which nabix lib does not read.
module hv_inv_x1 (A, Y);
  input A;
  output Y;

  not (Y, A);
  buf (Y, A);
endmodule
