# garbled source: a word that is not a cell word
ports A VGND VNB VPB VPWR Y
device n MN0 -w 0.74 -fingers 1 -gate A -left VGND -right Y
device p MP0 -w 1.12 -fingers 1 -gate A -left VPWR -right Y
exec rm -rf build
