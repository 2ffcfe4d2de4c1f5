* ibt_fill_1 schematic
.subckt ibt_fill_1 VGND VNB VPB VPWR
.ends
