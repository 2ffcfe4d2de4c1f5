# ibt_inv_4: Y = !A
ports A VGND VNB VPB VPWR Y
device n MN0 -w 0.74 -fingers 4 -gate A -left VGND -right Y
device p MP0 -w 1.12 -fingers 4 -gate A -left VPWR -right Y
