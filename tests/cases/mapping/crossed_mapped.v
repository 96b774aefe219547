// The design of design.v with y_and and y_not crossed, which the proof must refuse.
module mapping (a, b, c, y_nand, y_and, y_not);
  input a, b, c;
  output y_nand, y_and, y_not;

  hv_nand3_x4 u_nand (.A(a), .B(b), .C(c), .Y(y_nand));
  hv_inv_x1 u_and (.A(y_nand), .Y(y_not));
  hv_inv_x1 u_not (.A(a), .Y(y_and));
endmodule
