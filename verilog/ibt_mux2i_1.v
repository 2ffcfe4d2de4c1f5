// Written by char/verilog.tcl from the tt_025C_1v80 Liberty; do not edit.
`timescale 1ns / 1ps
module ibt_mux2i_1 (input A0, input A1, input S, output Y, inout VPWR, inout VGND, inout VPB, inout VNB);
  assign Y = ~((A0 & ~S) | (A1 & S));
  specify
    (A0 => Y) = (0.184643, 0.0952408);
    (A1 => Y) = (0.161384, 0.112068);
    if (A0 & ~A1) (S => Y) = (0.193696, 0.172656);
    if (~A0 & A1) (S => Y) = (0.161807, 0.0995741);
  endspecify
endmodule
