# ibt_case_n042: inverter on the least nfet width
ports A VGND VNB VPB VPWR Y
device n MN0 -w 0.42 -fingers 1 -gate A -left VGND -right Y
device p MP0 -w 0.42 -fingers 1 -gate A -left VPWR -right Y
