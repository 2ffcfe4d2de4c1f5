// Written by char/verilog.tcl from the tt_025C_1v80 Liberty; do not edit.
`timescale 1ns / 1ps
module ibt_mux2i_1 (input A0, input A1, input S, output Y, inout VPWR, inout VGND, inout VPB, inout VNB);
  assign Y = ~((A0 & ~S) | (A1 & S));
  specify
    (A0 => Y) = (0.184444, 0.0952154);
    (A1 => Y) = (0.164665, 0.112483);
    if (A0 & ~A1) (S => Y) = (0.190976, 0.168107);
    if (~A0 & A1) (S => Y) = (0.178766, 0.101);
  endspecify
endmodule
