# an inverter with an nfet capacitor on Y that stands in the n row alone
ports A VGND VNB VPB VPWR Y
device n MN0 -w 0.74 -gate A -left Y -right VGND
device n MN1 -w 0.42 -gate Y -left VGND -right VGND -pair none
device p MP0 -w 1.12 -gate A -left Y -right VPWR
