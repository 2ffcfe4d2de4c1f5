* ibt_buf_2 schematic
.subckt ibt_buf_2 A VGND VNB VPB VPWR X
MMN0 Ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP0 Ab A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
MMN1 X Ab VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 m=2
MMP1 X Ab VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 m=2
.ends
