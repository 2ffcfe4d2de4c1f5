# ibt_case_oai21: Y = !((A1 | A2) & B1), with series stacks in both rows
# The n row stacks B1 over the pair A1, A2; the p row stacks A1 over A2.
ports A1 A2 B1 VGND VNB VPB VPWR Y
device n MN0 -w 0.74 -gate B1 -left Y -right n1
device n MN1 -w 0.74 -gate A1 -left n1 -right VGND
device n MN2 -w 0.74 -gate A2 -left VGND -right n1
device p MP0 -w 1.0 -gate B1 -left VPWR -right Y
device p MP1 -w 1.0 -gate A1 -left Y -right p1
device p MP2 -w 1.0 -gate A2 -left p1 -right VPWR
