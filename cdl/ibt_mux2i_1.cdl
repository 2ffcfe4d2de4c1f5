* ibt_mux2i_1 schematic
.subckt ibt_mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
* select inverter
MMN4 Sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP4 Sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* branch 0, on while S is low
MMN0 sn0 A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
MMN1 Y Sb sn0 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
MMP0 sp0 S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
MMP1 Y A0 sp0 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
* branch 1, on while S is high
MMN3 sn1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
MMN2 Y A1 sn1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
MMP3 sp1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
MMP2 Y Sb sp1 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends
