# ibt_case_latch2: a master-slave pair, Q takes D on the rising edge of CLK
# Two clock inverters, then each latch: an input transmission gate, a forward
# inverter, and a feedback inverter with its transmission gate.
ports CLK D VGND VNB VPB VPWR Q
device n MN0 -w 0.42 -gate CLK -left ckb -right VGND
device n MN1 -w 0.42 -gate ckb -left VGND -right ck
device n MN2 -w 0.42 -gate ckb -left D -right m1
device n MN3 -w 0.42 -gate m1 -left m2 -right VGND
device n MN4 -w 0.42 -gate m2 -left VGND -right f1
device n MN5 -w 0.42 -gate ck -left f1 -right m1
device n MN6 -w 0.42 -gate ck -left m2 -right s1
device n MN7 -w 0.74 -gate s1 -left Q -right VGND
device n MN8 -w 0.42 -gate Q -left VGND -right f2
device n MN9 -w 0.42 -gate ckb -left f2 -right s1
device p MP0 -w 0.42 -gate CLK -left ckb -right VPWR
device p MP1 -w 0.42 -gate ckb -left VPWR -right ck
device p MP2 -w 0.42 -gate ck -left D -right m1 -pair MN2
device p MP3 -w 0.42 -gate m1 -left m2 -right VPWR
device p MP4 -w 0.42 -gate m2 -left VPWR -right f1
device p MP5 -w 0.42 -gate ckb -left f1 -right m1 -pair MN5
device p MP6 -w 0.42 -gate ckb -left m2 -right s1 -pair MN6
device p MP7 -w 1.12 -gate s1 -left Q -right VPWR
device p MP8 -w 0.42 -gate Q -left VPWR -right f2
device p MP9 -w 0.42 -gate ck -left f2 -right s1 -pair MN9
