* ibt_inv_1 at tt driving its max_capacitance from a 0.01 ns ramp, both edges
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25
vdd vdd 0 1.8
vin a 0 pwl(0 0 0.1n 0 0.11667n 1.8 10n 1.8 10.01667n 0)
x1 a 0 0 vdd vdd y ibt_inv_1
cload y 0 @LOAD@p
.control
set num_threads=1
tran 1p 20n
meas tran fall trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
meas tran rise trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
echo "slews $&fall $&rise"
quit
.endc
.end
