// Written by char/verilog.tcl from the tt_025C_1v80 Liberty; do not edit.
`timescale 1ns / 1ps
module ibt_dlyt3_1 (input A, input T0, input T1, input T2, output Y, inout VPWR, inout VGND, inout VPB, inout VNB);
  assign Y = ~A;
  specify
    if (~T2 & ~T1 & ~T0) (A => Y) = (0.136663, 0.0973762);
    if (~T2 & ~T1 & T0) (A => Y) = (0.148237, 0.102179);
    if (~T2 & T1 & ~T0) (A => Y) = (0.153001, 0.105042);
    if (~T2 & T1 & T0) (A => Y) = (0.163481, 0.109558);
    if (T2 & ~T1 & ~T0) (A => Y) = (0.167415, 0.112559);
    if (T2 & ~T1 & T0) (A => Y) = (0.179639, 0.117716);
    if (T2 & T1 & ~T0) (A => Y) = (0.184472, 0.1208);
    if (T2 & T1 & T0) (A => Y) = (0.195358, 0.125851);
  endspecify
endmodule
