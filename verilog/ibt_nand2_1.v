// Written by char/verilog.tcl from the tt_025C_1v80 Liberty; do not edit.
`timescale 1ns / 1ps
module ibt_nand2_1 (input A, input B, output Y, inout VPWR, inout VGND, inout VPB, inout VNB);
  assign Y = ~(A & B);
  specify
    (A => Y) = (0.121703, 0.0952635);
    (B => Y) = (0.11338, 0.0963176);
  endspecify
endmodule
