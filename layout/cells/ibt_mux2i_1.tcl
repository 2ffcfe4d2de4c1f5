# ibt_mux2i_1: Y = !(S ? A1 : A0)
# The select inverter's two devices stand at the two ends of the row, so that
# every poly column carries one net through both clocked-inverter stacks.
ports A0 A1 S VGND VNB VPB VPWR Y
device n MN4 -w 0.42 -fingers 1 -gate S -left Sb -right VGND
device n MN0 -w 0.74 -fingers 1 -gate A0 -left VGND -right sn0
device n MN1 -w 0.74 -fingers 1 -gate Sb -left sn0 -right Y
device n MN2 -w 0.74 -fingers 1 -gate A1 -left Y -right sn1
device n MN3 -w 0.74 -fingers 1 -gate S -left sn1 -right VGND
device p MP0 -w 1.12 -fingers 1 -gate S -left VPWR -right sp0
device p MP1 -w 1.12 -fingers 1 -gate A0 -left sp0 -right Y
device p MP2 -w 1.12 -fingers 1 -gate Sb -left Y -right sp1
device p MP3 -w 1.12 -fingers 1 -gate A1 -left sp1 -right VPWR
device p MP4 -w 0.65 -fingers 1 -gate S -left VPWR -right Sb
