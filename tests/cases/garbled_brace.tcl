# garbled source: a line that never closes its brace
ports A VGND VNB VPB VPWR Y
device n MN0 -w {0.74 -fingers 1 -gate A -left VGND -right Y
