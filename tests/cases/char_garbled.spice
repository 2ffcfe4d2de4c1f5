* ibt_inv_1 with a transistor of a model that the kit does not have
.subckt ibt_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_nokit w=1.12 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ends ibt_inv_1
