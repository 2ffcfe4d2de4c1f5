# ibt_dlyt3_1: Y = !A, with a delay set by the trim code T2 T1 T0
# Load k is a transmission gate of 2^k unit fingers from Y to Lk, n gate Tk
# and p gate Tkb, in series with an nfet capacitor of 2^k fingers on Lk.
# Each transmission gate stands in split columns that keep Y and Lk on shared
# diffusion in both rows. The capacitors stand in the n row alone, with VGND
# on both sides: those of loads 0 and 1 beside their own transmission gates,
# load 2's beyond the main inverter. The trim inverters Tk to Tkb stand at the
# ends.
# Load 0's node and its wiring weigh about as much as its capacitor, so the
# capacitor fingers of loads 1 and 2 are 0.74 um wide, against 0.42 um for
# load 0, to keep the step from code 3 to code 4 as large as the others
# (design review finding 44).
ports A T0 T1 T2 VGND VNB VPB VPWR Y
# at 25 and 26 sites nets still share resources when the router's rounds stop
sites 27
device n MN3 -w 0.42 -gate T2 -left T2b -right VGND
device n MN9 -w 0.74 -fingers 4 -gate L2 -left VGND -right VGND -pair none
device n MN0 -w 0.74 -gate A -left VGND -right Y
device n MN8 -w 0.42 -fingers 4 -gate T2 -left Y -right L2
device n MN6 -w 0.42 -fingers 2 -gate T1 -left Y -right L1
device n MN7 -w 0.74 -fingers 2 -gate L1 -left VGND -right VGND -pair none
device n MN4 -w 0.42 -gate T0 -left Y -right L0
device n MN5 -w 0.42 -gate L0 -left VGND -right VGND -pair none
device n MN1 -w 0.42 -gate T0 -left T0b -right VGND
device n MN2 -w 0.42 -gate T1 -left VGND -right T1b
device p MP3 -w 0.42 -gate T2 -left T2b -right VPWR
device p MP0 -w 1.12 -gate A -left VPWR -right Y
device p MP8 -w 0.42 -fingers 4 -gate T2b -left Y -right L2 -pair MN8
device p MP6 -w 0.42 -fingers 2 -gate T1b -left Y -right L1 -pair MN6
device p MP4 -w 0.42 -gate T0b -left Y -right L0 -pair MN4
device p MP1 -w 0.42 -gate T0 -left T0b -right VPWR
device p MP2 -w 0.42 -gate T1 -left VPWR -right T1b
