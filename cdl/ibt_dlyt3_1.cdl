* ibt_dlyt3_1 schematic
.subckt ibt_dlyt3_1 A T0 T1 T2 VGND VNB VPB VPWR Y
* main inverter
MMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
MMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
* trim inverters, Tkb = !Tk
MMN1 T0b T0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP1 T0b T0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MMN2 T1b T1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP2 T1b T1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MMN3 T2b T2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP3 T2b T2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* load 0: one unit, a transmission gate from Y to L0 and an nfet capacitor on L0
MMN4 Y T0 L0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP4 Y T0b L0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MMN5 VGND L0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* load 1: a transmission gate of two units and a capacitor of two 0.74 um fingers
MMN6 Y T1 L1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
MMP6 Y T1b L1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2
MMN7 VGND L1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 m=2
* load 2: a transmission gate of four units and a capacitor of four 0.74 um fingers
MMN8 Y T2 L2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4
MMP8 Y T2b L2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4
MMN9 VGND L2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 m=4
.ends
