// ibt_dfrtp_1: functional model with the asynchronous reset and no timing.
// make lib copies this file to build/verilog, and make views to verilog/,
// until the cell's Liberty gives char/verilog.tcl its timing (issue 19).
`timescale 1ns / 1ps
module ibt_dfrtp_1 (input CLK, input D, input RESET_B, output reg Q, inout VPWR, inout VGND, inout VPB, inout VNB);
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      Q <= 1'b0;
    else
      Q <= D;
endmodule
