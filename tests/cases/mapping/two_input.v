// A two-input AND and a constant, for which no hv cell exists yet.
module two_input (a, b, y, one);
  input a, b;
  output y, one;

  assign y = a & b;
  assign one = 1'b1;
endmodule
