* an inverter of the kit's FETs, for tests/models.test
.subckt models_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
xh y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends models_inverter
