# A flop's tables, input charges, energies and leakage from its runs

namespace eval ibt::flop {}

# Leakage power (nW) of each state, as {state power ...}. Each run must end
# with the output at the state's level, within 10% of the swing.
proc ibt::flop::leakage {plan results} {
    set vdd [dict get $plan vdd]
    set output [dict get $plan flop output]
    set powers {}
    set k 0
    foreach state [dict get $plan leakage] {
        set level [expr {[dict get $state $output] * $vdd}]
        set v [dict get $results leak${k}_v]
        if {abs($v - $level) > 0.1 * $vdd} {
            error "the leakage run of state $state ended with $output at [format %.4g $v] V, not at $level V"
        }
        lappend powers $state [expr {-$vdd * [dict get $results leak$k] * 1e9}]
        incr k
    }
    return $powers
}

# the leakage power (nW) of one state
proc ibt::flop::leak_of {leakage state} {
    foreach {candidate power} $leakage {
        if {$candidate eq $state} {
            return $power
        }
    }
    error "no leakage run of state $state"
}

# a state of the flop's pins in the order of its leakage states
proc ibt::flop::state {plan clock data clear q} {
    dict create [dict get $plan flop clock] $clock [dict get $plan flop data] $data \
        [dict get $plan flop clear] $clear [dict get $plan flop output] $q
}

# Refuse a run whose output edge reaches 80% of its swing less than tail of
# its own transitions before the span that measures its energy ends, whose
# coarse step fits fewer than least_points times in that edge's transition,
# and a clear run whose output does not stay low after the clear's release.
proc ibt::flop::check_run {plan job results} {
    set tail $ibt::deck::tail
    set name [dict get $job name]
    set t [job_times $plan $job]
    set ends [expr {[dict get $job kind] eq "clock" ? [list 1 [dict get $t f1] 2 [dict get $t f2]] : [list 1 [dict get $t f1]]}]
    foreach {k end} $ends {
        set slew [dict get $results ${name}_s$k]
        set left [expr {$end * 1e-9 - [dict get $results ${name}_e$k]}]
        if {$left < $tail * $slew} {
            error "output edge $k of $name ends [format %.4g [expr {$left * 1e9}]] ns before its span, less than $tail times its transition of [format %.4g [expr {$slew * 1e9}]] ns"
        }
        set step [dict get $results ${name}_m]
        if {$step > $ibt::deck::least_step && $step * $ibt::deck::least_points > $slew} {
            error "the largest step of $name, [format %.4g [expr {$step * 1e12}]] ps, fits fewer than $ibt::deck::least_points times in output edge $k's transition of [format %.4g [expr {$slew * 1e12}]] ps"
        }
    }
    if {[dict get $job kind] eq "clear"} {
        set vdd [dict get $plan vdd]
        if {[dict get $results ${name}_v] > 0.1 * $vdd} {
            error "the output of $name is at [format %.4g [dict get $results ${name}_v]] V after the clear's release, not low"
        }
    }
}

# the energy (pJ) of a span: the supply charge, less the leakage of the
# state after it over its length (ns), less half the load's C VDD^2 where the
# output moves in it
proc ibt::flop::energy {plan charge leak length load moved} {
    set vdd [dict get $plan vdd]
    set joules [expr {-$vdd * $charge - $leak * 1e-9 * $length * 1e-9 - ($moved ? 0.5 * $load * 1e-12 * $vdd * $vdd : 0)}]
    expr {$joules * 1e12}
}

# the energy (pJ) of one span of a run's results, with the leakage of the state after it
proc ibt::flop::span {plan results leakage name from to load moved after} {
    energy $plan [dict get $results $name] [leak_of $leakage [state $plan {*}$after]] [expr {$to - $from}] $load $moved
}

# One clock arc run's figures: the delay, slew and energy of each output
# edge as {rise {delay slew energy} fall {...}}, the charges of the clock and
# the data, and the energies of the clock's falls and of the data's edges
proc ibt::flop::clock_point {plan results job leakage} {
    set name [dict get $job name]
    set load [dict get $job load]
    set t [job_times $plan $job]
    dict with t {}
    set figures {}
    foreach k {1 2} edge {rise fall} q {1 0} from [list $t1 $t2] to [list $f1 $f2] {
        dict set figures $edge [dict create delay [expr {[dict get $results ${name}_d$k] * 1e9}] \
            slew [expr {[dict get $results ${name}_s$k] * 1e9}] \
            energy [span $plan $results $leakage ${name}_q$k $from $to $load 1 [list 1 $q 1 $q]]]
    }
    set clock [dict get $plan flop clock]
    set data [dict get $plan flop data]
    dict set figures charge $clock [list rise [charge_of $plan $results ${name}_c1] fall [charge_of $plan $results ${name}_c2]]
    dict set figures charge $data [list fall [charge_of $plan $results ${name}_cd1] rise [charge_of $plan $results ${name}_cd2]]
    set falls [list [span $plan $results $leakage ${name}_qf1 $f1 $d1 $load 0 {0 1 1 1}] \
        [span $plan $results $leakage ${name}_qf2 $f2 $d2 $load 0 {0 0 1 0}]]
    dict set figures inputs $clock [list fall [expr {([lindex $falls 0] + [lindex $falls 1]) / 2}]]
    dict set figures inputs $data [list fall [span $plan $results $leakage ${name}_qd1 $d1 $t2 $load 0 {0 0 1 1}] \
        rise [span $plan $results $leakage ${name}_qd2 $d2 $end $load 0 {0 1 1 0}]]
    return $figures
}

# One clear arc run's figures: the delay, slew and energy of the output's
# fall, the charges of the clear, and the energy of the clear's release
proc ibt::flop::clear_point {plan results job leakage} {
    set name [dict get $job name]
    set load [dict get $job load]
    set t [job_times $plan $job]
    dict with t {}
    set side [dict values [dict get $job state]]
    set figures [dict create fall [dict create delay [expr {[dict get $results ${name}_d1] * 1e9}] \
        slew [expr {[dict get $results ${name}_s1] * 1e9}] \
        energy [span $plan $results $leakage ${name}_q1 $t1 $f1 $load 1 [list {*}$side 0 0]]]]
    set clear [dict get $plan flop clear]
    dict set figures charge $clear [list fall [charge_of $plan $results ${name}_c1] rise [charge_of $plan $results ${name}_c2]]
    dict set figures inputs $clear [list rise [span $plan $results $leakage ${name}_q2 $f1 $end $load 0 [list {*}$side 1 0]]]
    return $figures
}

# one grid run's figures, after the refusals of its window and levels
proc ibt::flop::point {plan results job leakage} {
    check_run $plan $job $results
    [dict get $job kind]_point $plan $results $job $leakage
}

# charge over swing (pF) of an input's source
proc ibt::flop::charge_of {plan results name} {
    expr {abs([dict get $results $name]) / [dict get $plan vdd] * 1e12}
}

# The tables of a flop as {clock {rise {delay slew energy} fall {...}} clear
# {fall {...}} charges {PIN {rise fall}} inputs {PIN {edge energy}} leakage
# {...}}: 7 by 7 in the related pin's slew and the output's load, each point
# from the slowest side state, with the input charges and energies at the
# middle point from the slowest side state there
proc ibt::flop::tables {plan results} {
    set leakage [leakage $plan $results]
    set size $ibt::grid::size
    set middle [expr {$size / 2}]
    set result [dict create leakage $leakage charges {} inputs {}]
    foreach kind {clock clear} edges {{rise fall} {fall}} {
        set points [dict create]
        foreach job [dict get $plan jobs] {
            if {[dict get $job kind] ne $kind} continue
            dict lappend points [dict get $job i],[dict get $job j] [point $plan $results $job $leakage]
        }
        dict for {key states} $points {
            set slowest [ibt::logic::slowest [lmap figures $states {dict get $figures [lindex $edges 0] delay}]]
            dict set points $key [lindex $states $slowest]
        }
        set figures [dict get $points $middle,$middle]
        dict set result charges [dict merge [dict get $result charges] [dict get $figures charge]]
        dict set result inputs [dict merge [dict get $result inputs] [dict get $figures inputs]]
        foreach edge $edges {
            foreach key {delay slew energy} {
                set rows {}
                for {set i 0} {$i < $size} {incr i} {
                    set row {}
                    for {set j 0} {$j < $size} {incr j} {
                        lappend row [dict get $points $i,$j $edge $key]
                    }
                    lappend rows $row
                }
                dict set result $kind $edge $key $rows
            }
        }
    }
    return $result
}
