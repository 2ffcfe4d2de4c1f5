* ibt_case_oai21 schematic: Y = !((A1 | A2) & B1)
.subckt ibt_case_oai21 A1 A2 B1 VGND VNB VPB VPWR Y
MMN0 Y B1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
MMN1 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
MMN2 VGND A2 n1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
MMP0 VPWR B1 Y VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MMP1 Y A1 p1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MMP2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
