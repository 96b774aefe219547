// Test block: row cells feed the BiCMOS blocks, and each drives its own long net to an inverter at the far end.
module nabix_block (in_a, in_b, in_c, out_conv, out_qc, out_fcepd, out_aoi_fcepd, out_oai_fcepd, out_nor4_fcepd,
                    out_n, out_x1, out_ab, out_aoi, out_oai, out_nor4);
  input in_a;
  input in_b;
  input in_c;
  output out_conv;
  output out_qc;
  output out_fcepd;
  output out_aoi_fcepd;
  output out_oai_fcepd;
  output out_nor4_fcepd;
  output out_n;
  output out_x1;
  output out_ab;
  output out_aoi;
  output out_oai;
  output out_nor4;

  wire a_n, b_n, c_n, nand_y, nand_buf, tie_hi, tie_lo;
  wire conv_y, qc_y, fcepd_y, aoi_fcepd_y, oai_fcepd_y, nor4_fcepd_y;

  hv_inv_x1 u_inv_a (.A(in_a), .Y(a_n));
  hv_inv_x1 u_inv_b (.A(in_b), .Y(b_n));
  hv_inv_x1 u_inv_c (.A(in_c), .Y(c_n));
  hv_nand3_x4 u_nand (.A(a_n), .B(b_n), .C(c_n), .Y(nand_y));
  hv_inv_x1 u_out (.A(nand_y), .Y(out_n));
  hv_buf_x4 u_buf (.A(nand_y), .X(nand_buf));
  hv_tie u_tie (.HI(tie_hi), .LO(tie_lo));
  hv_nand3_x1 u_nand_x1 (.A(in_a), .B(in_b), .C(tie_hi), .Y(out_x1));
  hv_aoi21_x2 u_aoi (.A1(a_n), .A2(b_n), .B(tie_lo), .Y(out_aoi));
  hv_nand2_x1 u_nand2 (.A(in_a), .B(in_b), .Y(out_ab));
  hv_oai21_x2 u_oai (.A1(a_n), .A2(b_n), .B(tie_hi), .Y(out_oai));
  hv_nor4_x2 u_nor4 (.A(in_a), .B(in_b), .C(in_c), .D(tie_lo), .Y(out_nor4));

  // BICMOS BLOCKS
  bc_nand3_conv u_conv (.A(a_n), .B(b_n), .C(nand_buf), .Y(conv_y));
  bc_nand3_qc u_qc (.A(a_n), .B(b_n), .C(nand_buf), .Y(qc_y));
  bc_nand3_fcepd u_fcepd (.A(a_n), .B(b_n), .C(nand_buf), .Y(fcepd_y));
  bc_aoi21_fcepd u_aoi_fcepd (.A1(a_n), .A2(c_n), .B(nand_buf), .Y(aoi_fcepd_y));
  bc_oai21_fcepd u_oai_fcepd (.A1(b_n), .A2(c_n), .B(nand_buf), .Y(oai_fcepd_y));
  // D is tied low, because the buffer is high whenever the three inverted inputs are low and Y would never rise
  bc_nor4_fcepd u_nor4_fcepd (.A(a_n), .B(b_n), .C(c_n), .D(tie_lo), .Y(nor4_fcepd_y));

  // RECEIVERS AT THE FAR END
  hv_inv_x1 u_recv_conv (.A(conv_y), .Y(out_conv));
  hv_inv_x1 u_recv_qc (.A(qc_y), .Y(out_qc));
  hv_inv_x1 u_recv_fcepd (.A(fcepd_y), .Y(out_fcepd));
  hv_inv_x1 u_recv_aoi_fcepd (.A(aoi_fcepd_y), .Y(out_aoi_fcepd));
  hv_inv_x1 u_recv_oai_fcepd (.A(oai_fcepd_y), .Y(out_oai_fcepd));
  hv_inv_x1 u_recv_nor4_fcepd (.A(nor4_fcepd_y), .Y(out_nor4_fcepd));
endmodule
