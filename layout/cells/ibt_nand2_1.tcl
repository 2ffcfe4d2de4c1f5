# ibt_nand2_1: Y = !(A & B)
ports A B VGND VNB VPB VPWR Y
device n MN0 -w 0.84 -fingers 1 -gate A -left VGND -right sA
device n MN1 -w 0.84 -fingers 1 -gate B -left sA -right Y
device p MP0 -w 1.12 -fingers 1 -gate A -left VPWR -right Y
device p MP1 -w 1.12 -fingers 1 -gate B -left Y -right VPWR
