# ibt_dfrtp_1: Q takes D on the rising edge of CLK, and Q is held low while
# RESET_B is low. Two clock inverters give ckb and ck. The master passes D to
# m1 through a transmission gate while CLK is low; m2 = !(m1 & RESET_B), and
# a small inverter and gate feed m2 back to m1 while CLK is high. The slave
# passes m2 to s1 while CLK is high; Q = !s1 from the output inverter, and
# f2 = !(Q & RESET_B) feeds back to s1 through a gate while CLK is low. A low
# RESET_B sets m2 and f2 high, so s1 is high and Q low in either clock phase.
# The devices stand from the left as the slave's output and feedback, the
# slave's input gate, the master's NAND, feedback and input gate, and the
# clock inverters.
ports CLK D RESET_B VGND VNB VPB VPWR Q
# D enters through the master's transmission gate, on diffusion, and is an input
inputs D
# at 19 to 24 sites nets still share resources when the router's rounds stop
sites 25
device n MN7 -w 0.74 -gate s1 -left Q -right VGND
device n MN11 -w 0.42 -gate RESET_B -left VGND -right x2
device n MN8 -w 0.42 -gate Q -left x2 -right f2
device n MN9 -w 0.42 -gate ckb -left f2 -right s1
device n MN6 -w 0.42 -gate ck -left s1 -right m2
device n MN3 -w 0.42 -gate m1 -left m2 -right x1
device n MN10 -w 0.42 -gate RESET_B -left x1 -right VGND
device n MN4 -w 0.42 -gate m2 -left VGND -right f1
device n MN5 -w 0.42 -gate ck -left f1 -right m1
device n MN2 -w 0.42 -gate ckb -left m1 -right D
device n MN0 -w 0.42 -gate CLK -left VGND -right ckb
device n MN1 -w 0.42 -gate ckb -left ck -right VGND
device p MP7 -w 1.12 -gate s1 -left Q -right VPWR
device p MP11 -w 0.42 -gate RESET_B -left f2 -right VPWR
device p MP8 -w 0.42 -gate Q -left VPWR -right f2
device p MP9 -w 0.42 -gate ck -left f2 -right s1 -pair MN9
device p MP6 -w 0.42 -gate ckb -left s1 -right m2 -pair MN6
device p MP3 -w 0.42 -gate m1 -left VPWR -right m2
device p MP10 -w 0.42 -gate RESET_B -left m2 -right VPWR
device p MP4 -w 0.42 -gate m2 -left VPWR -right f1
device p MP5 -w 0.42 -gate ckb -left f1 -right m1 -pair MN5
device p MP2 -w 0.42 -gate ck -left m1 -right D -pair MN2
device p MP0 -w 0.42 -gate CLK -left VPWR -right ckb
device p MP1 -w 0.42 -gate ckb -left ck -right VPWR
