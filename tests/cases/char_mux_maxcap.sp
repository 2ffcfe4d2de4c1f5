* ibt_mux2i_1 at tt driving its max_capacitance from a 0.01 ns ramp, in every arc and side state
.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25
vdd vdd 0 1.8
va0 a0 0 pwl(0 0 1n 0)
va1 a1 0 pwl(0 0 1n 0)
vs s 0 pwl(0 0 1n 0)
x1 a0 a1 s 0 0 vdd vdd y ibt_mux2i_1
cload y 0 @LOAD@p
.control
set num_threads=1
* A0 toggles, A1=0 S=0
alter @va0[pwl] = [ 0 0 0.1n 0 0.11667n 1.8 10n 1.8 10.01667n 0 ]
alter @va1[pwl] = [ 0 0 1n 0 ]
alter @vs[pwl] = [ 0 0 1n 0 ]
tran 1p 20n
meas tran fall trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
meas tran rise trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
echo "slews a0_a1low_s0 $&fall $&rise"
* A0 toggles, A1=1.8 S=0
alter @va0[pwl] = [ 0 0 0.1n 0 0.11667n 1.8 10n 1.8 10.01667n 0 ]
alter @va1[pwl] = [ 0 1.8 1n 1.8 ]
alter @vs[pwl] = [ 0 0 1n 0 ]
tran 1p 20n
meas tran fall trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
meas tran rise trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
echo "slews a0_a1high_s0 $&fall $&rise"
* A1 toggles, A0=0 S=1.8
alter @va0[pwl] = [ 0 0 1n 0 ]
alter @va1[pwl] = [ 0 0 0.1n 0 0.11667n 1.8 10n 1.8 10.01667n 0 ]
alter @vs[pwl] = [ 0 1.8 1n 1.8 ]
tran 1p 20n
meas tran fall trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
meas tran rise trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
echo "slews a1_a0low_s1 $&fall $&rise"
* A1 toggles, A0=1.8 S=1.8
alter @va0[pwl] = [ 0 1.8 1n 1.8 ]
alter @va1[pwl] = [ 0 0 0.1n 0 0.11667n 1.8 10n 1.8 10.01667n 0 ]
alter @vs[pwl] = [ 0 1.8 1n 1.8 ]
tran 1p 20n
meas tran fall trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
meas tran rise trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
echo "slews a1_a0high_s1 $&fall $&rise"
* S toggles, A0=1.8 A1=0
alter @va0[pwl] = [ 0 1.8 1n 1.8 ]
alter @va1[pwl] = [ 0 0 1n 0 ]
alter @vs[pwl] = [ 0 0 0.1n 0 0.11667n 1.8 10n 1.8 10.01667n 0 ]
tran 1p 20n
meas tran fall trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
meas tran rise trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
echo "slews s_a0high_a1low $&fall $&rise"
* S toggles, A0=0 A1=1.8
alter @va0[pwl] = [ 0 0 1n 0 ]
alter @va1[pwl] = [ 0 1.8 1n 1.8 ]
alter @vs[pwl] = [ 0 0 0.1n 0 0.11667n 1.8 10n 1.8 10.01667n 0 ]
tran 1p 20n
meas tran fall trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
meas tran rise trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
echo "slews s_a0low_a1high $&fall $&rise"
quit
.endc
.end
