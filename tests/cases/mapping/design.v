// Three outputs that an inverter and a three-input NAND can make.
module mapping (a, b, c, y_nand, y_and, y_not);
  input a, b, c;
  output y_nand, y_and, y_not;

  assign y_nand = ~(a & b & c);
  assign y_and = a & b & c;
  assign y_not = ~a;
endmodule
