* ibt_dlyt3_1: middle-stage delay of three stages at each trim code

.param code = 0
vdd vdd 0 {vdd}

* the trim code T2 T1 T0 on every stage
vt0 t0 0 {vdd * (code - 2 * floor(code / 2))}
vt1 t1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 t2 0 {vdd * floor(code / 4)}

* a 0.1 ns ramp up at 1 ns and down at 4 ns into the first stage; each run
* ends at 5 ns, where the middle stage's slowest fall (code 7 at ss) has
* crossed half the swing by about 4.5 ns. Against runs to 7 ns every delay
* printed the same, in 24 s of `signoff sim` on two cores against 38 s.
vin in 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)

* the line: the first stage shapes the edge, the third loads the middle one
x1 in t0 t1 t2 0 0 vdd vdd n1 ibt_dlyt3_1
x2 n1 t0 t1 t2 0 0 vdd vdd n2 ibt_dlyt3_1
x3 n2 t0 t1 t2 0 0 vdd vdd n3 ibt_dlyt3_1

.control
set num_threads=1
set rises = ""
set falls = ""

* the middle stage's delay of each output edge at each code
foreach k 0 1 2 3 4 5 6 7
    alterparam code = $k
    reset
    tran 1p 5n
    let half = v(vdd)[0] / 2
    meas tran rise trig v(n1) val=$&half fall=1 targ v(n2) val=$&half rise=1
    meas tran fall trig v(n1) val=$&half rise=1 targ v(n2) val=$&half fall=1
    set rises = "$rises $&rise"
    set falls = "$falls $&fall"
end

* each edge's delays, their least step and d(7)/d(0)
setplot const
compose rise_ps values $rises
compose fall_ps values $falls
foreach edge rise fall
    let delays = {$edge}_ps * 1e12
    let steps = delays[1,7] - delays[0,6]
    let least = vecmin(steps)
    let ratio = delays[7] / delays[0]
    foreach k 0 1 2 3 4 5 6 7
        let delay = delays[$k]
        echo "{$edge}_ps_code$k = $&delay"
    end
    echo "least_step_{$edge}_ps = $&least"
    echo "ratio_$edge = $&ratio"
end
quit
.endc
.end
