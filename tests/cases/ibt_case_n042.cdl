* ibt_case_n042 schematic
.subckt ibt_case_n042 A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
