// Written by char/verilog.tcl from the tt_025C_1v80 Liberty; do not edit.
`timescale 1ns / 1ps
module ibt_buf_2 (input A, output X, inout VPWR, inout VGND, inout VPB, inout VNB);
  assign X = A;
  specify
    (A => X) = (0.15122, 0.171188);
  endspecify
endmodule
