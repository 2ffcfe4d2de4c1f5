* ibt_nand2_1 schematic
.subckt ibt_nand2_1 A B VGND VNB VPB VPWR Y
MMN0 sA A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
MMN1 Y B sA VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
MMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
MMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends
