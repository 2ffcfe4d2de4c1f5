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
    $setuphold(posedge CLK, posedge D, 0.0075, 0.0915);
    $setuphold(posedge CLK, negedge D, 0.0865, -0.0215);
    $recrem(posedge RESET_B, posedge CLK, -0.0465, 0.083);
    $width(posedge CLK, 0.15);
    $width(negedge CLK, 0.25573);
    $width(negedge RESET_B, 0.172787);
  endspecify
endmodule
