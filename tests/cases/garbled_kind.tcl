# garbled source: a device kind that is neither n nor p
ports A VGND VNB VPB VPWR Y
device q MN0 -w 0.74 -fingers 1 -gate A -left VGND -right Y
