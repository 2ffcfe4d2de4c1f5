# ibt_buf_2: X = A
ports A VGND VNB VPB VPWR X
device n MN0 -w 0.42 -fingers 1 -gate A -left Ab -right VGND
device p MP0 -w 0.65 -fingers 1 -gate A -left Ab -right VPWR
device n MN1 -w 0.74 -fingers 2 -gate Ab -left VGND -right X
device p MP1 -w 1.12 -fingers 2 -gate Ab -left VPWR -right X
