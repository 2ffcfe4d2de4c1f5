* small kit-style CDL for the device parse

.SUBCKT ibt_case_mixed A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMP2 Y n1 VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN1 n1 A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
+ sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP1 n1 A VPWR VPB pfet_01v8_hvt m=1 w=0.64 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN2 Y n1 VGND VNB nfet_01v8_lvt m=2 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS ibt_case_mixed

.SUBCKT ibt_case_empty A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
.ENDS ibt_case_empty

.SUBCKT ibt_case_resistor A VGND VNB VPB VPWR Y
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
RR1 A Y 1000
.ENDS ibt_case_resistor

.SUBCKT ibt_case_tie VGND VNB VPB VPWR HI LO
rI1 VGND LO res_generic_po
rI2 HI VPWR res_generic_po
.ENDS ibt_case_tie

.SUBCKT ibt_case_extracted_tie VGND VNB VPB VPWR HI LO
X0 VPWR HI sky130_fd_pr__res_generic_po w=0.51 l=0.045
X1 LO VGND sky130_fd_pr__res_generic_po w=0.51 l=0.045
.ENDS ibt_case_extracted_tie

.SUBCKT ibt_case_open A VGND VNB VPB VPWR Y
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1

.SUBCKT ibt_case_next VGND VNB VPB VPWR HI LO
rI1 VGND LO res_generic_po
