// trimline: a coarse-and-fine delay line of Ibtrim cells
module trimline (IN, EN, SEL, TRIM0, TRIM1, TRIM2, CLK, RESET_B, OUT, SAMPLE);
  input IN;
  input EN;
  input SEL;
  input TRIM0;
  input TRIM1;
  input TRIM2;
  input CLK;
  input RESET_B;
  output OUT;
  output SAMPLE;

  wire gated;
  wire s1, s2, s3, s4, s5, s6, s7, s8;
  wire t1, t2, t3, t4;
  wire hi3, lo3, hi4, lo4;
  wire picked, driven;

  // gate the input with the enable
  ibt_nand2_1 u_gate (.A(IN), .B(EN), .Y(gated));

  // eight inverter stages, tapped after four
  ibt_inv_1 u_stage1 (.A(gated), .Y(s1));
  ibt_inv_1 u_stage2 (.A(s1), .Y(s2));
  ibt_inv_1 u_stage3 (.A(s2), .Y(s3));
  ibt_inv_1 u_stage4 (.A(s3), .Y(s4));
  ibt_inv_1 u_stage5 (.A(s4), .Y(s5));
  ibt_inv_1 u_stage6 (.A(s5), .Y(s6));
  ibt_inv_1 u_stage7 (.A(s6), .Y(s7));
  ibt_inv_1 u_stage8 (.A(s7), .Y(s8));

  // four trimmed stages: two at the code of the TRIM ports, two at fixed codes
  ibt_dlyt3_1 u_trim1 (.A(s8), .T0(TRIM0), .T1(TRIM1), .T2(TRIM2), .Y(t1));
  ibt_dlyt3_1 u_trim2 (.A(t1), .T0(TRIM0), .T1(TRIM1), .T2(TRIM2), .Y(t2));
  ibt_tie_1 u_tie3 (.HI(hi3), .LO(lo3));
  ibt_dlyt3_1 u_trim3 (.A(t2), .T0(hi3), .T1(lo3), .T2(hi3), .Y(t3));
  ibt_tie_1 u_tie4 (.HI(hi4), .LO(lo4));
  ibt_dlyt3_1 u_trim4 (.A(t3), .T0(lo4), .T1(hi4), .T2(lo4), .Y(t4));

  // pick a tap, then drive the output
  ibt_mux2i_1 u_pick (.A0(s4), .A1(t4), .S(SEL), .Y(picked));
  ibt_inv_4 u_drive (.A(picked), .Y(driven));
  ibt_buf_2 u_out (.A(driven), .X(OUT));

  // sample the output on the rising edge of CLK, cleared while RESET_B is low
  ibt_dfrtp_1 u_sample (.CLK(CLK), .D(OUT), .RESET_B(RESET_B), .Q(SAMPLE));
endmodule
