// Test block: row cells feed the FC-EPD NAND3, which drives a long net to an inverter at the far end.
module nabix_block (in_a, in_b, in_c, out_y, out_n);
  input in_a;
  input in_b;
  input in_c;
  output out_y;
  output out_n;

  wire a_n, b_n, c_n, nand_y, far_y;

  hv_inv_x1 u_inv_a (.A(in_a), .Y(a_n));
  hv_inv_x1 u_inv_b (.A(in_b), .Y(b_n));
  hv_inv_x1 u_inv_c (.A(in_c), .Y(c_n));
  hv_nand3_x4 u_nand (.A(a_n), .B(b_n), .C(c_n), .Y(nand_y));
  bc_nand3_fcepd u_fcepd (.A(a_n), .B(b_n), .C(nand_y), .Y(far_y));
  hv_inv_x1 u_recv (.A(far_y), .Y(out_y));
  hv_inv_x1 u_out (.A(nand_y), .Y(out_n));
endmodule
