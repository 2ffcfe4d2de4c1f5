module ibt_buf_2 (input A, output X, inout VPWR, inout VGND, inout VPB, inout VNB);
  assign X = A;
endmodule
