* ibt_case_latch2 schematic: master-slave pair, Q = D on rising CLK
.subckt ibt_case_latch2 CLK D VGND VNB VPB VPWR Q
MMN0 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMN1 VGND ckb ck VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMN2 D ckb m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMN3 m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMN4 VGND m2 f1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMN5 f1 ck m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMN6 m2 ck s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMN7 Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
MMN8 VGND Q f2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMN9 f2 ckb s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP0 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MMP1 VPWR ckb ck VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MMP2 D ck m1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MMP3 m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MMP4 VPWR m2 f1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MMP5 f1 ckb m1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MMP6 m2 ckb s1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MMP7 Q s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
MMP8 VPWR Q f2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MMP9 f2 ck s1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
