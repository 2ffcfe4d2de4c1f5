// Written by char/verilog.tcl from the tt_025C_1v80 Liberty; do not edit.
`timescale 1ns / 1ps
module ibt_tie_1 (output HI, output LO, inout VPWR, inout VGND, inout VPB, inout VNB);
  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
