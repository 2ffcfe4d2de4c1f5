// Written by char/verilog.tcl from the tt_025C_1v80 Liberty; do not edit.
`timescale 1ns / 1ps
module ibt_mux2i_1 (input A0, input A1, input S, output Y, inout VPWR, inout VGND, inout VPB, inout VNB);
  assign Y = ~((A0 & ~S) | (A1 & S));
  specify
    (A0 => Y) = (0.184646, 0.0952423);
    (A1 => Y) = (0.161387, 0.11207);
    if (A0 & ~A1) (S => Y) = (0.193699, 0.172657);
    if (~A0 & A1) (S => Y) = (0.16181, 0.0995757);
  endspecify
endmodule
