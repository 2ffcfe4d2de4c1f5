// Written by char/verilog.tcl from the tt_025C_1v80 Liberty; do not edit.
`timescale 1ns / 1ps
module ibt_mux2i_1 (input A0, input A1, input S, output Y, inout VPWR, inout VGND, inout VPB, inout VNB);
  assign Y = ~((A0 & ~S) | (A1 & S));
  specify
    (A0 => Y) = (0.185056, 0.095446);
    (A1 => Y) = (0.161801, 0.112257);
    if (A0 & ~A1) (S => Y) = (0.194115, 0.172856);
    if (~A0 & A1) (S => Y) = (0.162194, 0.0997748);
  endspecify
endmodule
