// trimline with its eight inverter stages named in two statements of four instances each
module trimline (IN, EN, SEL, OUT);
  input IN;
  input EN;
  input SEL;
  output OUT;

  wire gated;
  wire s1, s2, s3, s4, s5, s6, s7, s8;
  wire picked, driven;

  ibt_nand2_1 u_gate (.A(IN), .B(EN), .Y(gated));

  ibt_inv_1 u_stage1 (.A(gated), .Y(s1)),
            u_stage2 (.A(s1), .Y(s2)),
            u_stage3 (.A(s2), .Y(s3)),
            u_stage4 (.A(s3), .Y(s4));
  ibt_inv_1 u_stage5 (.A(s4), .Y(s5)), u_stage6 (.A(s5), .Y(s6)), u_stage7 (.A(s6), .Y(s7)), u_stage8 (.A(s7), .Y(s8));

  ibt_mux2i_1 u_pick (.A0(s4), .A1(s8), .S(SEL), .Y(picked));
  ibt_inv_4 u_drive (.A(picked), .Y(driven));
  ibt_buf_2 u_out (.A(driven), .X(OUT));
endmodule
