* ibt_tap_1 schematic
.subckt ibt_tap_1 VGND VPWR
.ends
