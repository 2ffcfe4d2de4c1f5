* ibt_dfrtp_1 schematic
.subckt ibt_dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
* clock inverters: ckb = !CLK, ck = !ckb
MMN0 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP0 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MMN1 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP1 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master input gate, on while CLK is low
MMN2 D ckb m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP2 D ck m1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master forward gate m2 = !(m1 & RESET_B)
MMN3 m2 m1 x1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMN10 x1 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP3 m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MMP10 m2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master feedback inverter f1 = !m2 and its gate, on while CLK is high
MMN4 f1 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP4 f1 m2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MMN5 f1 ck m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP5 f1 ckb m1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave input gate, on while CLK is high
MMN6 m2 ck s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP6 m2 ckb s1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverter Q = !s1
MMN7 Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
MMP7 Q s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
* slave feedback gate f2 = !(Q & RESET_B) and its gate, on while CLK is low
MMN8 f2 Q x2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMN11 x2 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP8 f2 Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MMP11 f2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MMN9 f2 ckb s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP9 f2 ck s1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
