# ibt_dlyt3_1 with a trim unit of 0.55 um
# Each load's transmission gate stands in split columns (n gate Tk, p gate Tkb),
# which keep Y and Lk on shared diffusion in both rows. The capacitors stand in
# the n row alone, their diffusion VGND on both sides.
ports A T0 T1 T2 VGND VNB VPB VPWR Y
device n MN3 -w 0.42 -gate T2 -left T2b -right VGND
device n MN9 -w 0.55 -fingers 4 -gate L2 -left VGND -right VGND -pair none
device n MN0 -w 0.74 -gate A -left VGND -right Y
device n MN8 -w 0.55 -fingers 4 -gate T2 -left Y -right L2
device n MN6 -w 0.55 -fingers 2 -gate T1 -left Y -right L1
device n MN4 -w 0.55 -gate T0 -left Y -right L0
device n MN1 -w 0.42 -gate T0 -left T0b -right VGND
device n MN5 -w 0.55 -gate L0 -left VGND -right VGND -pair none
device n MN7 -w 0.55 -fingers 2 -gate L1 -left VGND -right VGND -pair none
device n MN2 -w 0.42 -gate T1 -left VGND -right T1b
device p MP3 -w 0.42 -gate T2 -left T2b -right VPWR
device p MP0 -w 1.12 -gate A -left VPWR -right Y
device p MP8 -w 0.55 -fingers 4 -gate T2b -left Y -right L2 -pair MN8
device p MP6 -w 0.55 -fingers 2 -gate T1b -left Y -right L1 -pair MN6
device p MP4 -w 0.55 -gate T0b -left Y -right L0 -pair MN4
device p MP1 -w 0.42 -gate T0 -left T0b -right VPWR
device p MP2 -w 0.42 -gate T1 -left VPWR -right T1b
