* ibt_inv_4 schematic
.subckt ibt_inv_4 A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 m=4
MMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 m=4
.ends
