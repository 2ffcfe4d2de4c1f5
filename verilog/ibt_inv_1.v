// Written by char/verilog.tcl from the tt_025C_1v80 Liberty; do not edit.
`timescale 1ns / 1ps
module ibt_inv_1 (input A, output Y, inout VPWR, inout VGND, inout VPB, inout VNB);
  assign Y = ~A;
  specify
    (A => Y) = (0.111132, 0.0807083);
  endspecify
endmodule
