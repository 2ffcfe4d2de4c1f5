* ibt_dlyt3_1: middle-stage delay of three stages at each trim code

.param code = 0
vdd vdd 0 {vdd}

* the trim code T2 T1 T0 on every stage
vt0 t0 0 {vdd * (code - 2 * floor(code / 2))}
vt1 t1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 t2 0 {vdd * floor(code / 4)}

* a 0.1 ns ramp up at 1 ns and down at 4 ns into the first stage
vin in 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)

* the line: the first stage shapes the edge, the third loads the middle one
x1 in t0 t1 t2 0 0 vdd vdd n1 ibt_dlyt3_1
x2 n1 t0 t1 t2 0 0 vdd vdd n2 ibt_dlyt3_1
x3 n2 t0 t1 t2 0 0 vdd vdd n3 ibt_dlyt3_1

.control
set num_threads=1
* code 0
tran 1p 7n
let half = v(vdd)[0] / 2
meas tran rise trig v(n1) val=$&half fall=1 targ v(n2) val=$&half rise=1
meas tran fall trig v(n1) val=$&half rise=1 targ v(n2) val=$&half fall=1
set rise0 = "$&rise"
set fall0 = "$&fall"
* code 1
alterparam code = 1
reset
tran 1p 7n
let half = v(vdd)[0] / 2
meas tran rise trig v(n1) val=$&half fall=1 targ v(n2) val=$&half rise=1
meas tran fall trig v(n1) val=$&half rise=1 targ v(n2) val=$&half fall=1
set rise1 = "$&rise"
set fall1 = "$&fall"
* code 2
alterparam code = 2
reset
tran 1p 7n
let half = v(vdd)[0] / 2
meas tran rise trig v(n1) val=$&half fall=1 targ v(n2) val=$&half rise=1
meas tran fall trig v(n1) val=$&half rise=1 targ v(n2) val=$&half fall=1
set rise2 = "$&rise"
set fall2 = "$&fall"
* code 3
alterparam code = 3
reset
tran 1p 7n
let half = v(vdd)[0] / 2
meas tran rise trig v(n1) val=$&half fall=1 targ v(n2) val=$&half rise=1
meas tran fall trig v(n1) val=$&half rise=1 targ v(n2) val=$&half fall=1
set rise3 = "$&rise"
set fall3 = "$&fall"
* code 4
alterparam code = 4
reset
tran 1p 7n
let half = v(vdd)[0] / 2
meas tran rise trig v(n1) val=$&half fall=1 targ v(n2) val=$&half rise=1
meas tran fall trig v(n1) val=$&half rise=1 targ v(n2) val=$&half fall=1
set rise4 = "$&rise"
set fall4 = "$&fall"
* code 5
alterparam code = 5
reset
tran 1p 7n
let half = v(vdd)[0] / 2
meas tran rise trig v(n1) val=$&half fall=1 targ v(n2) val=$&half rise=1
meas tran fall trig v(n1) val=$&half rise=1 targ v(n2) val=$&half fall=1
set rise5 = "$&rise"
set fall5 = "$&fall"
* code 6
alterparam code = 6
reset
tran 1p 7n
let half = v(vdd)[0] / 2
meas tran rise trig v(n1) val=$&half fall=1 targ v(n2) val=$&half rise=1
meas tran fall trig v(n1) val=$&half rise=1 targ v(n2) val=$&half fall=1
set rise6 = "$&rise"
set fall6 = "$&fall"
* code 7
alterparam code = 7
reset
tran 1p 7n
let half = v(vdd)[0] / 2
meas tran rise trig v(n1) val=$&half fall=1 targ v(n2) val=$&half rise=1
meas tran fall trig v(n1) val=$&half rise=1 targ v(n2) val=$&half fall=1
set rise7 = "$&rise"
set fall7 = "$&fall"

* each edge's delays, their least step and d(7)/d(0)
setplot const
compose rises values $rise0 $rise1 $rise2 $rise3 $rise4 $rise5 $rise6 $rise7
let rises_ps = rises * 1e12
let rise_steps = rises_ps[1,7] - rises_ps[0,6]
let least_rise = vecmin(rise_steps)
let ratio_rise = rises_ps[7] / rises_ps[0]
let rise_code = rises_ps[0]
echo "rise_ps_code0 = $&rise_code"
let rise_code = rises_ps[1]
echo "rise_ps_code1 = $&rise_code"
let rise_code = rises_ps[2]
echo "rise_ps_code2 = $&rise_code"
let rise_code = rises_ps[3]
echo "rise_ps_code3 = $&rise_code"
let rise_code = rises_ps[4]
echo "rise_ps_code4 = $&rise_code"
let rise_code = rises_ps[5]
echo "rise_ps_code5 = $&rise_code"
let rise_code = rises_ps[6]
echo "rise_ps_code6 = $&rise_code"
let rise_code = rises_ps[7]
echo "rise_ps_code7 = $&rise_code"
echo "least_step_rise_ps = $&least_rise"
echo "ratio_rise = $&ratio_rise"
compose falls values $fall0 $fall1 $fall2 $fall3 $fall4 $fall5 $fall6 $fall7
let falls_ps = falls * 1e12
let fall_steps = falls_ps[1,7] - falls_ps[0,6]
let least_fall = vecmin(fall_steps)
let ratio_fall = falls_ps[7] / falls_ps[0]
let fall_code = falls_ps[0]
echo "fall_ps_code0 = $&fall_code"
let fall_code = falls_ps[1]
echo "fall_ps_code1 = $&fall_code"
let fall_code = falls_ps[2]
echo "fall_ps_code2 = $&fall_code"
let fall_code = falls_ps[3]
echo "fall_ps_code3 = $&fall_code"
let fall_code = falls_ps[4]
echo "fall_ps_code4 = $&fall_code"
let fall_code = falls_ps[5]
echo "fall_ps_code5 = $&fall_code"
let fall_code = falls_ps[6]
echo "fall_ps_code6 = $&fall_code"
let fall_code = falls_ps[7]
echo "fall_ps_code7 = $&fall_code"
echo "least_step_fall_ps = $&least_fall"
echo "ratio_fall = $&ratio_fall"
quit
.endc
.end
