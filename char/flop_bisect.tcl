# A flop's constraint runs and their bisections in the ngspice control block

namespace eval ibt::flop {}

# Lines that set every source of one constraint run from the vector NAME_x
# (s), run it, and leave NAME_pass (1 or 0) in the const plot. With nominal
# set, the run instead leaves the delay to the output as NAME_nominal (s).
proc ibt::flop::trial {plan job n nominal} {
    set sources [expr {[dict get $job kind] in {width_high width_low width_clear} ? "width_sources" : "edge_sources"}]
    lassign [$sources $plan $job $n] lines reference
    concat $lines [judge $plan $job $n $nominal $reference]
}

# The sources of a setup, hold, recovery or removal run: the clock's
# measured edge, and the constrained edge NAME_x before or after it, 50% to
# 50%. The earlier of the two comes first after the lead-in, so that a run
# lasts only as long as its own distance asks; the reference that the judge
# measures from is the clock's edge.
proc ibt::flop::edge_sources {plan job n} {
    variable quick
    variable release
    variable set_pulse
    variable data_drop
    set vdd [dict get $plan vdd]
    set spec [dict get $job spec]
    foreach role {clock data clear} { set $role [dict get $plan flop $role] }
    set t [constraint_times $job]
    dict with t {}
    set from [dict get $spec from]
    set base [format %ge-9 $base]
    set lead [expr {[dict get $spec before] ? "${n}_x" : "(0 - ${n}_x)"}]
    set lines [list "setplot const" "let ${n}_lead = $lead" \
        "let ${n}_tc50 = $base + ${n}_lead * (${n}_lead gt 0)" "let ${n}_t50 = $base - ${n}_lead * (${n}_lead lt 0)" \
        "let ${n}_tca = ${n}_tc50 - [format %ge-9 [expr {$rc / 2}]]" "let ${n}_e1 = ${n}_tc50 + [format %ge-9 [expr {$rc / 2}]]" \
        "let ${n}_ta = ${n}_t50 - [format %ge-9 [expr {$ra / 2}]]" "let ${n}_tb = ${n}_t50 + [format %ge-9 [expr {$ra / 2}]]"]
    set set_corners {}
    if {$from} {
        lassign $set_pulse rise fall
        set set_corners [list [format %ge-9 $rise] 0 [format %ge-9 [expr {$rise + $quick}]] $vdd \
            [format %ge-9 $fall] $vdd [format %ge-9 [expr {$fall + $quick}]] 0]
    }
    lappend lines "compose ${n}_pc values 0 0 $set_corners \$&${n}_tca 0 \$&${n}_e1 $vdd" \
        "alter @vin_[string tolower $clock]\[pwl\] = \[ \$&${n}_pc \]"
    set before [expr {[dict get $spec edge] eq "rise" ? 0 : $vdd}]
    set after [expr {$vdd - $before}]
    if {[dict get $job pin] eq $data} {
        set prefix {}
        set level $before
        if {$from && $before == 0} {
            set level $vdd
            set prefix [list [format %ge-9 $data_drop] $vdd [format %ge-9 [expr {$data_drop + $quick}]] 0]
        }
        lappend lines "compose ${n}_pd values 0 $level $prefix \$&${n}_ta $before \$&${n}_tb $after" \
            "alter @vin_[string tolower $data]\[pwl\] = \[ \$&${n}_pd \]" [pwl $clear 0 [list $release 0 [expr {$release + $quick}] $vdd]]
    } else {
        lappend lines [pwl $data $vdd {}] "compose ${n}_pr values 0 0 \$&${n}_ta 0 \$&${n}_tb $vdd" \
            "alter @vin_[string tolower $clear]\[pwl\] = \[ \$&${n}_pr \]"
    }
    return [list $lines [list ${n}_tc50 $clock rise [expr {$from ? 2 : 1}]]]
}

# The sources of a pulse width run, the pulse NAME_x wide from 50% to 50%
# at the middle input slew. A high clock pulse must clock the data, high,
# into the output; a low clock pulse, after the clock has set the output
# high and the data has dropped, must let the master take the low data; a
# low clear pulse must clear the output that the clock has set.
proc ibt::flop::width_sources {plan job n} {
    variable quick
    variable release
    variable set_pulse
    variable data_drop
    variable far
    set vdd [dict get $plan vdd]
    foreach role {clock data clear} { set $role [dict get $plan flop $role] }
    set r [expr {[dict get $job slew] / 0.6}]
    set tc [expr {$data_drop + 2 * $quick + $far + $r}]
    set middle [expr {$tc + $r / 2}]
    set lines [list "setplot const"]
    lassign $set_pulse rise fall
    switch -- [dict get $job kind] {
        width_high {
            lappend lines [pwl $data $vdd {}] [pwl $clear 0 [list $release 0 [expr {$release + $quick}] $vdd]] \
                "let ${n}_ta = [format %ge-9 $middle] + ${n}_x - [format %ge-9 [expr {$r / 2}]]" \
                "let ${n}_tb = ${n}_ta + [format %ge-9 $r]" \
                "compose ${n}_pc values 0 0 [format %ge-9 $tc] 0 [format %ge-9 [expr {$tc + $r}]] $vdd \$&${n}_ta $vdd \$&${n}_tb 0" \
                "alter @vin_[string tolower $clock]\[pwl\] = \[ \$&${n}_pc \]"
            set reference [list [format %ge-9 $middle] $clock rise 1]
        }
        width_low {
            lappend lines [pwl $data $vdd [list $data_drop $vdd [expr {$data_drop + $quick}] 0]] \
                [pwl $clear 0 [list $release 0 [expr {$release + $quick}] $vdd]] \
                "let ${n}_ta = [format %ge-9 $middle] - ${n}_x - [format %ge-9 [expr {$r / 2}]]" \
                "let ${n}_tb = ${n}_ta + [format %ge-9 $r]" \
                "compose ${n}_pc values 0 0 [format %ge-9 $rise] 0 [format %ge-9 [expr {$rise + $quick}]] $vdd \$&${n}_ta $vdd \$&${n}_tb 0 [format %ge-9 $tc] 0 [format %ge-9 [expr {$tc + $r}]] $vdd" \
                "alter @vin_[string tolower $clock]\[pwl\] = \[ \$&${n}_pc \]"
            set reference [list [format %ge-9 $middle] $clock rise 2]
        }
        width_clear {
            lappend lines [pwl $data $vdd {}] [pwl $clock 0 [list $rise 0 [expr {$rise + $quick}] $vdd $fall $vdd [expr {$fall + $quick}] 0]] \
                "let ${n}_ta = [format %ge-9 $middle] + ${n}_x - [format %ge-9 [expr {$r / 2}]]" \
                "let ${n}_tb = ${n}_ta + [format %ge-9 $r]" \
                "compose ${n}_pr values 0 0 [format %ge-9 $release] 0 [format %ge-9 [expr {$release + $quick}]] $vdd [format %ge-9 $tc] $vdd [format %ge-9 [expr {$tc + $r}]] 0 \$&${n}_ta 0 \$&${n}_tb $vdd" \
                "alter @vin_[string tolower $clear]\[pwl\] = \[ \$&${n}_pr \]"
            set reference [list [format %ge-9 $middle] $clear fall 1]
        }
    }
    lappend lines "let ${n}_e1 = [format %ge-9 [expr {$tc + $r}]]"
    return [list $lines $reference]
}

# The run and its judgement. The run goes on a settling time after the
# later of NAME_e1 and NAME_tb: settle_after, or cleared_for in a removal. A
# push-out kind passes where the output has crossed half its swing towards
# its new level pushout times the nominal delay after the reference edge
# {time pin edge count}, the time an ngspice expression (s), and ends at
# that level; a removal passes where the output stays under 10% of VDD up to
# cleared_for after the clock's edge and the master's and the slave's latch
# nodes are then high, their cleared values.
proc ibt::flop::judge {plan job n nominal reference} {
    variable step
    variable pushout
    variable cleared_for
    variable settle_after
    variable read_before
    set vdd [dict get $plan vdd]
    set spec [dict get $job spec]
    set output [dict get $plan flop output]
    lassign $reference middle pin edge count
    set pushing [expr {[dict get $spec judge] eq "pushout"}]
    set settle [expr {$pushing ? $settle_after : $cleared_for}]
    set lines [list "let ${n}_end = ${n}_e1 * (${n}_e1 ge ${n}_tb) + ${n}_tb * (${n}_e1 lt ${n}_tb) + [format %ge-9 $settle]" \
        "let ${n}_last = ${n}_end - [format %ge-9 $read_before]" \
        "alter cl_[string tolower $output] = [ibt::deck::farads $ibt::grid::load_first]"]
    if {$pushing && !$nominal} {
        lappend lines "let ${n}_at = $middle + ${n}_nominal * $pushout"
    }
    if {!$pushing} {
        lappend lines "let ${n}_from = $middle - 1e-11" "let ${n}_until = $middle + [format %ge-9 $cleared_for]"
    }
    lappend lines "tran $step \$&${n}_end 0 $step"
    set half [format %.6g [expr {$vdd / 2}]]
    set out [string tolower $output]
    set to [dict get $spec to]
    lappend lines "meas tran ${n}_vb find v($out) at=\$&${n}_last"
    if {$nominal} {
        lappend lines "meas tran ${n}_d0 trig v([string tolower $pin]) val=$half $edge=$count targ v($out) val=$half [expr {$to ? "rise" : "fall"}]=1" \
            "set ${n}_dn = \"\$&${n}_d0\"" "setplot const" "let ${n}_nominal = \$${n}_dn"
        return $lines
    }
    if {$pushing} {
        lappend lines "meas tran ${n}_va find v($out) at=\$&${n}_at"
        set good [expr {$to ? "(${n}_va gt $half) * (${n}_vb gt [expr {0.9 * $vdd}])" : "(${n}_va lt $half) * (${n}_vb lt [expr {0.1 * $vdd}])"}]
    } else {
        lappend lines "meas tran ${n}_vm max v($out) from=\$&${n}_from to=\$&${n}_until" \
            "meas tran ${n}_m2 find v(x1.[dict get $plan flop master]) at=\$&${n}_until" \
            "meas tran ${n}_s1 find v(x1.[dict get $plan flop slave]) at=\$&${n}_until"
        set good "(${n}_vm lt [expr {0.1 * $vdd}]) * (${n}_m2 gt [expr {0.9 * $vdd}]) * (${n}_s1 gt [expr {0.9 * $vdd}])"
    }
    lappend lines "let ${n}_p = $good" "set ${n}_p = \"\$&${n}_p\"" "setplot const" "let ${n}_pass = \$${n}_p"
    return $lines
}

# The first bracket of a constraint's bisection {start half least}: its
# middle (an ngspice expression in s), its half-width and the least value
# that it may reach (ns). A pulse width's bracket spans all its values.
proc ibt::flop::bracket {job limit} {
    variable far
    variable bracket
    variable first_bracket
    variable plane_bracket
    if {[string match width_* [dict get $job kind]]} {
        # a pulse is at least two ramps of the fastest slew wide
        set least [expr {2 * [dict get $job slew] / 0.6}]
        return [list [format %ge-9 [expr {($far + $least) / 2}]] [expr {($far - $least) / 2}] $least]
    }
    if {[llength [dict get $job plane]]} {
        lassign [dict get $job plane] lower_a lower_c lower_both
        return [list "(${lower_a}_value + ${lower_c}_value - ${lower_both}_value)" $plane_bracket [expr {-$limit}]]
    }
    if {[dict get $job first]} {
        return [list 0 $first_bracket [expr {-$limit}]]
    }
    return [list "[dict get $job previous]_value" $bracket [expr {-$limit}]]
}

# The lines of one constraint's bisection. A push-out kind first measures
# the nominal clock-to-output delay with the constrained edge far from the
# clock's, at the lowest slew of the constrained pin. The bracket starts at
# the neighbouring point's result, at the plane through three neighbours'
# results, or at zero, and grows, inside the far limits, until its high end
# passes and its low end fails, which a low end that an earlier run of the
# growth failed at needs no run to show; then it halves to the resolution.
# The result NAME is the least passing value (s), and NAME_stage is 3 where
# the bisection ended as it should, 4 where it ran out of runs or found no
# passing or no failing value inside the limits.
proc ibt::flop::bisect_lines {plan job} {
    variable far
    variable resolution
    variable most_runs
    set n [dict get $job name]
    set lines [list "* $n: [dict get $job kind] of [dict get $job pin], its slew [dict get $job slew] ns, the clock's [dict get $job clock_slew] ns"]
    set limit [far_of $job]
    if {[string match width_* [dict get $job kind]]} {
        set limit $far
    }
    # the nominal delay depends on the clock's slew, not on that of the far
    # constrained edge, so a kind measures it at its lowest pin slew only
    if {[dict get $job spec judge] eq "pushout"} {
        if {[dict get $job a] == 0} {
            lappend lines "setplot const" "let ${n}_x = [format %ge-9 $limit]" {*}[trial $plan $job $n 1]
        } else {
            lappend lines "setplot const" "let ${n}_nominal = k_[dict get $job kind]_0_[dict get $job c]_nominal"
        }
    }
    lassign [bracket $job $limit] start half least
    set low [format %ge-9 $least]
    set high [format %ge-9 $limit]
    lappend lines "setplot const" "let ${n}_lo = $start - [format %ge-9 $half]" "let ${n}_hi = $start + [format %ge-9 $half]" \
        "let ${n}_lo = ${n}_lo * (${n}_lo ge $low) + $low * (${n}_lo lt $low)" \
        "let ${n}_hi = ${n}_hi * (${n}_hi le $high) + $high * (${n}_hi gt $high)" \
        "let ${n}_span = [format %ge-9 [expr {2 * $half}]]" "let ${n}_stage = 0" "let ${n}_runs = 0" "let ${n}_failed = 0" \
        "while ${n}_stage lt 3" \
        "setplot const" \
        "let ${n}_x = ${n}_hi * (${n}_stage eq 0) + ${n}_lo * (${n}_stage eq 1) + (${n}_lo + ${n}_hi) / 2 * (${n}_stage eq 2)" \
        {*}[trial $plan $job $n 0] \
        "setplot const" "let ${n}_runs = ${n}_runs + 1" \
        "if ${n}_stage eq 0" \
        "if ${n}_pass eq 1" "let ${n}_stage = 1 + ${n}_failed" "else" \
        "if ${n}_hi ge $high" "let ${n}_stage = 4" "else" \
        "let ${n}_lo = ${n}_hi" "let ${n}_failed = 1" "let ${n}_hi = ${n}_hi + ${n}_span" "let ${n}_span = 2 * ${n}_span" \
        "let ${n}_hi = ${n}_hi * (${n}_hi le $high) + $high * (${n}_hi gt $high)" "end" "end" \
        "else" "if ${n}_stage eq 1" \
        "if ${n}_pass eq 1" \
        "if ${n}_lo le $low" "let ${n}_stage = 4" "else" \
        "let ${n}_hi = ${n}_lo" "let ${n}_lo = ${n}_lo - ${n}_span" "let ${n}_span = 2 * ${n}_span" \
        "let ${n}_lo = ${n}_lo * (${n}_lo ge $low) + $low * (${n}_lo lt $low)" "end" \
        "else" "let ${n}_stage = 2" "end" \
        "else" "if ${n}_pass eq 1" "let ${n}_hi = ${n}_x" "else" "let ${n}_lo = ${n}_x" "end" "end" "end" \
        "if ${n}_stage eq 2" "if ${n}_hi - ${n}_lo le [format %ge-9 $resolution]" "let ${n}_stage = 3" "end" "end" \
        "if ${n}_runs ge $most_runs" "let ${n}_stage = 4" "end" \
        "end" "let ${n}_value = ${n}_hi" \
        "echo \"ibt $n = \$&${n}_hi\"" "echo \"ibt ${n}_stage = \$&${n}_stage\"" "echo \"ibt ${n}_runs = \$&${n}_runs\""
    return $lines
}
