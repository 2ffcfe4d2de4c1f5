# ibt_case_aoi21: Y = !((A1 & A2) | B1), with an inner node on each row
# The n stack's inner node n1 and the p pair's node p1 each stand on both
# ends of their rows, so both must be routed across the cell.
ports A1 A2 B1 VGND VNB VPB VPWR Y
device n MN0 -w 0.74 -gate A1 -left n1 -right Y
device n MN1 -w 0.42 -gate B1 -left Y -right VGND
device n MN2 -w 0.74 -gate A2 -left VGND -right n1
device p MP0 -w 1.0 -gate A1 -left p1 -right VPWR
device p MP1 -w 1.0 -gate B1 -left Y -right p1
device p MP2 -w 1.0 -gate A2 -left p1 -right VPWR
