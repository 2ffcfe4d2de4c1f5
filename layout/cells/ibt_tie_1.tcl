# ibt_tie_1: HI = 1, LO = 0
# Each gate holds the other output, so the one column is split: HI gates the
# nfet and LO the pfet, each on its own half of the poly with its own pad.
ports VGND VNB VPB VPWR HI LO
device n MN0 -w 0.42 -gate HI -left VGND -right LO
device p MP0 -w 0.42 -gate LO -left VPWR -right HI -pair MN0
