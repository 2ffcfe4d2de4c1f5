* the ports of ibt_dfrtp_1, for tests/flopchar.test
.subckt ibt_dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends ibt_dfrtp_1
