// Written by char/verilog.tcl from the tt_025C_1v80 Liberty; do not edit.
`timescale 1ns / 1ps
module ibt_dfrtp_1 (input CLK, input D, input RESET_B, output reg Q, inout VPWR, inout VGND, inout VPB, inout VNB);
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      Q <= 1'b0;
    else
      Q <= D;
  specify
    (posedge CLK => (Q +: D)) = (0.398479, 0.363746);
    (negedge RESET_B => (Q +: 1'b0)) = (0.390443, 0.390443);
  endspecify
endmodule
