// Written by char/verilog.tcl from the tt_025C_1v80 Liberty; do not edit.
`timescale 1ns / 1ps
module ibt_dlyt3_1 (input A, input T0, input T1, input T2, output Y, inout VPWR, inout VGND, inout VPB, inout VNB);
  assign Y = ~A;
  specify
    if (~T2 & ~T1 & ~T0) (A => Y) = (0.140393, 0.100037);
    if (~T2 & ~T1 & T0) (A => Y) = (0.149399, 0.104145);
    if (~T2 & T1 & ~T0) (A => Y) = (0.156725, 0.107923);
    if (~T2 & T1 & T0) (A => Y) = (0.166012, 0.112203);
    if (T2 & ~T1 & ~T0) (A => Y) = (0.175162, 0.117294);
    if (T2 & ~T1 & T0) (A => Y) = (0.184667, 0.121872);
    if (T2 & T1 & ~T0) (A => Y) = (0.192152, 0.126106);
    if (T2 & T1 & T0) (A => Y) = (0.201808, 0.130947);
  endspecify
endmodule
