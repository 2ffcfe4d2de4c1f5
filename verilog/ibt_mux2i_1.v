module ibt_mux2i_1 (input A0, input A1, input S, output Y, inout VPWR, inout VGND, inout VPB, inout VNB);
  assign Y = ~(S ? A1 : A0);
endmodule
