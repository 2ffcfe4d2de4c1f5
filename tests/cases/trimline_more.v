// trimline with a ninth inverter stage: one ibt_inv_1 more than the routed block holds
module trimline (IN, EN, SEL, OUT);
  input IN;
  input EN;
  input SEL;
  output OUT;

  wire gated;
  wire s1, s2, s3, s4, s5, s6, s7, s8, s9;
  wire picked, driven;

  // gate the input with the enable
  ibt_nand2_1 u_gate (.A(IN), .B(EN), .Y(gated));

  // eight inverter stages, tapped after four and after eight
  ibt_inv_1 u_stage1 (.A(gated), .Y(s1));
  ibt_inv_1 u_stage2 (.A(s1), .Y(s2));
  ibt_inv_1 u_stage3 (.A(s2), .Y(s3));
  ibt_inv_1 u_stage4 (.A(s3), .Y(s4));
  ibt_inv_1 u_stage5 (.A(s4), .Y(s5));
  ibt_inv_1 u_stage6 (.A(s5), .Y(s6));
  ibt_inv_1 u_stage7 (.A(s6), .Y(s7));
  ibt_inv_1 u_stage8 (.A(s7), .Y(s8));
  ibt_inv_1 u_stage9 (.A(s8), .Y(s9));

  // pick a tap, then drive the output
  ibt_mux2i_1 u_pick (.A0(s4), .A1(s8), .S(SEL), .Y(picked));
  ibt_inv_4 u_drive (.A(picked), .Y(driven));
  ibt_buf_2 u_out (.A(driven), .X(OUT));
endmodule
