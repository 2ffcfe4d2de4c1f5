* ibt_case_tgmux schematic: Y = S ? A1 : A0
.subckt ibt_case_tgmux A0 A1 S VGND VNB VPB VPWR Y
MMN0 Sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMN1 A0 Sb Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMN2 Y S A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP0 Sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MMP1 A0 S Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MMP2 Y Sb A1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
