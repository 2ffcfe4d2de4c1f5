# ibt_case_tgmux: Y = S ? A1 : A0 through two transmission gates
# Each gate passes one input in a split column: its n half takes one select
# phase and its p half the other, from the select inverter at the left.
ports A0 A1 S VGND VNB VPB VPWR Y
device n MN0 -w 0.42 -gate S -left Sb -right VGND
device n MN1 -w 0.42 -gate Sb -left A0 -right Y
device n MN2 -w 0.42 -gate S -left Y -right A1
device p MP0 -w 0.42 -gate S -left Sb -right VPWR
device p MP1 -w 0.42 -gate S -left A0 -right Y -pair MN1
device p MP2 -w 0.42 -gate Sb -left Y -right A1 -pair MN2
