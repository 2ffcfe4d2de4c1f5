module ibt_nand2_1 (input A, input B, output Y, inout VPWR, inout VGND, inout VPB, inout VNB);
  assign Y = ~(A & B);
endmodule
