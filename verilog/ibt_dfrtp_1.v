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
    $setuphold(posedge CLK, posedge D, 0.00771875, 0.0918828);
    $setuphold(posedge CLK, negedge D, 0.0866797, -0.0218594);
    $recrem(posedge RESET_B, posedge CLK, -0.0457734, 0.0824531);
    $width(posedge CLK, 0.149089);
    $width(negedge CLK, 0.25573);
    $width(negedge RESET_B, 0.172787);
  endspecify
endmodule
