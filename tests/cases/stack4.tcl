# four nfets in series and four pfets in parallel, for the stack arithmetic
ports A B C D VGND VNB VPB VPWR Y
device n MN0 -w 0.84 -gate A -left VGND -right s1
device n MN1 -w 0.84 -gate B -left s1 -right s2
device n MN2 -w 0.84 -gate C -left s2 -right s3
device n MN3 -w 0.84 -gate D -left s3 -right Y
device p MP0 -w 1.12 -gate A -left VPWR -right Y
device p MP1 -w 1.12 -gate B -left Y -right VPWR
device p MP2 -w 1.12 -gate C -left VPWR -right Y
device p MP3 -w 1.12 -gate D -left Y -right VPWR
