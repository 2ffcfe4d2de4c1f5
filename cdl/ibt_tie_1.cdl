* ibt_tie_1 schematic
.subckt ibt_tie_1 VGND VNB VPB VPWR HI LO
* LO is pulled down by an nfet whose gate is HI, and HI up by a pfet whose gate is LO
MMN0 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
