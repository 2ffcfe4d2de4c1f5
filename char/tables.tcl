# Tables, capacitance and leakage from the measurements

namespace eval ibt::tables {}

# the names that a plan's deck must print
proc ibt::tables::expected {plan} {
    set names {}
    if {[dict get $plan search]} {
        foreach output [dict get $plan timed] {
            foreach search [ibt::plan::searches $plan $output] {
                lappend names cmax_[lindex $search 0] cmaxslew_[lindex $search 0]
            }
            lappend names cmax_[string tolower $output] cmaxslew_[string tolower $output]
        }
    }
    foreach job [dict get $plan jobs] {
        foreach key $ibt::deck::keys {
            lappend names [dict get $job name]_$key
        }
    }
    foreach job [dict get $plan pins] {
        lappend names [dict get $job name]_c1 [dict get $job name]_c2
    }
    for {set k 0} {$k < [llength [dict get $plan leakage]]} {incr k} {
        lappend names leak$k
    }
    return $names
}

# Each search must end at the slew limit within 1%, and the output's greatest
# load must be the least of its searches' loads.
proc ibt::tables::check_search {plan results} {
    set limit $ibt::grid::slew_limit
    foreach output [dict get $plan timed] {
        set node [string tolower $output]
        set least {}
        foreach search [ibt::plan::searches $plan $output] {
            set name [lindex $search 0]
            set slew [expr {[dict get $results cmaxslew_$name] * 1e9}]
            if {abs($slew - $limit) > 0.01 * $limit} {
                lassign $search -> arc state
                set side [expr {[dict size $state] ? " and side state $state" : ""}]
                error "the search for the greatest load of $output with [dict get $arc related] switching$side ended at an output slew of [format %.4g $slew] ns"
            }
            set load [dict get $results cmax_$name]
            if {$least eq "" || $load < $least} {
                set least $load
            }
        }
        if {[dict get $results cmax_$node] != $least} {
            error "the greatest load of $output is [dict get $results cmax_$node] F, not the least search result $least F"
        }
        set slew [expr {[dict get $results cmaxslew_$node] * 1e9}]
        if {abs($slew - $limit) > 0.01 * $limit} {
            error "the search for the greatest load of $output ended at an output slew of [format %.4g $slew] ns"
        }
    }
}

# Refuse a grid transient whose window or step did not fit its output: a
# window that leaves fewer than tail expected output transitions after its
# ramp, an output edge that reaches 80% of its swing less than tail of its own
# transitions before its window ends, or a coarse step that fits fewer than
# least_points times in an output transition.
proc ibt::tables::check_window {plan job results} {
    set tail $ibt::deck::tail
    set name [dict get $job name]
    set t [ibt::deck::job_times $plan $job]
    set window [expr {[dict get $t t2] - [dict get $t t1]}]
    set settle [expr {$window - [dict get $t ramp]}]
    set transition [expr {[ibt::deck::expected_ns $plan $job] * [ibt::deck::slowdown $plan]}]
    if {$settle < $tail * $transition} {
        error "the window of $name settles [format %.4g $settle] ns after its ramp, less than $tail times its expected output transition of [format %.4g $transition] ns"
    }
    set step [dict get $results ${name}_m]
    foreach k {1 2} {
        set slew [dict get $results ${name}_s$k]
        set left [expr {([dict get $t t1] + $k * $window) * 1e-9 - [dict get $results ${name}_e$k]}]
        if {$left < $tail * $slew} {
            error "output edge $k of $name ends [format %.4g [expr {$left * 1e9}]] ns before its window, less than $tail times its transition of [format %.4g [expr {$slew * 1e9}]] ns"
        }
        if {$step > $ibt::deck::least_step && $step * $ibt::deck::least_points > $slew} {
            error "the largest step of $name, [format %.4g [expr {$step * 1e12}]] ps, fits fewer than $ibt::deck::least_points times in output edge $k's transition of [format %.4g [expr {$slew * 1e12}]] ps"
        }
    }
}

# leakage power (nW) in each input state, from the supply current
proc ibt::tables::leakage {plan results} {
    set powers {}
    set k 0
    foreach state [dict get $plan leakage] {
        lappend powers $state [expr {-[dict get $plan vdd] * [dict get $results leak$k] * 1e9}]
        incr k
    }
    return $powers
}

# leakage power (nW) of one state given as a dict of pin values
proc ibt::tables::leak_of {leakage state} {
    foreach {candidate power} $leakage {
        if {[dict size [dict filter $candidate script {pin value} {expr {[dict get $state $pin] != $value}}]] == 0} {
            return $power
        }
    }
    error "no leakage state matches $state"
}

# One point of one state: delay and slew (ns), energy (pJ) and input charge
# over swing (pF) of each output edge. The energy is what the supplies give
# less the leakage after the edge and less half of the load's C VDD^2, which
# is the kit's split: each edge carries half, so the sum of both is the same.
proc ibt::tables::point {plan results job leakage} {
    set vdd [dict get $plan vdd]
    set name [dict get $job name]
    check_window $plan $job $results
    set t [ibt::deck::job_times $plan $job]
    set window [expr {([dict get $t t2] - [dict get $t t1]) * 1e-9}]
    set load [expr {[dict get $job load] * 1e-12}]
    set result {}
    foreach k {1 2} edges [ibt::deck::order $job] {
        lassign $edges input edge
        set level [expr {$input eq "rise"}]
        set after [dict merge [dict get $job state] [dict create [dict get $job related] $level]]
        set leak [expr {[leak_of $leakage $after] * 1e-9 * $window}]
        set energy [expr {-$vdd * [dict get $results ${name}_q$k] - $leak - 0.5 * $load * $vdd * $vdd}]
        dict set result $edge [dict create delay [expr {[dict get $results ${name}_d$k] * 1e9}] \
            slew [expr {[dict get $results ${name}_s$k] * 1e9}] energy [expr {$energy * 1e12}] \
            charge [expr {abs([dict get $results ${name}_c$k]) / $vdd * 1e12}] \
            input $input]
    }
    return $result
}

# the search plan with the load index of each output that its search found (pF)
proc ibt::tables::resolve {plan results} {
    set loads {}
    foreach output [dict get $plan timed] {
        set cmax [expr {[dict get $results cmax_[string tolower $output]] * 1e12}]
        dict set loads $output [ibt::grid::loads [format %.6g $cmax]]
    }
    dict set plan loads $loads
    return $plan
}

# Each arc's tables for each output edge, 7 by 7 in slew and load: at every
# point the slowest run over the side states and start levels gives the
# delay, and its slew and energy go with it.
proc ibt::tables::arcs {plan results} {
    set leakage [leakage $plan $results]
    set size $ibt::grid::size
    set tables {}
    set a 0
    foreach arc [dict get $plan arcs] {
        set points [dict create]
        foreach job [dict get $plan jobs] {
            if {[dict get $job arc] != $a} continue
            dict lappend points [dict get $job i],[dict get $job j] [point $plan $results $job $leakage]
        }
        set arcresult [dict create arc $arc]
        foreach edge {rise fall} {
            foreach key {delay slew energy} { set rows($key) {} }
            for {set i 0} {$i < $size} {incr i} {
                foreach key {delay slew energy} { set row($key) {} }
                for {set j 0} {$j < $size} {incr j} {
                    set states [dict get $points $i,$j]
                    set slowest [lindex $states [ibt::logic::slowest [lmap s $states {dict get $s $edge delay}]] ]
                    foreach key {delay slew energy} {
                        lappend row($key) [dict get $slowest $edge $key]
                    }
                }
                foreach key {delay slew energy} { lappend rows($key) $row($key) }
            }
            foreach key {delay slew energy} { dict set arcresult $edge $key $rows($key) }
        }
        # input charge over swing at the middle point, of the slowest state
        set middle [expr {$size / 2}]
        set states [dict get $points $middle,$middle]
        foreach edge {rise fall} {
            set slowest [lindex $states [ibt::logic::slowest [lmap s $states {dict get $s $edge delay}]]]
            dict set arcresult charge [dict get $slowest $edge input] [dict get $slowest $edge charge]
        }
        lappend tables $arcresult
        incr a
    }
    return [dict create arcs $tables leakage $leakage pins [pin_charges $plan $results]]
}

# Input charge over swing (pF) of each pin that starts no arc, at each input
# edge, the greatest over the states of the other inputs
proc ibt::tables::pin_charges {plan results} {
    set vdd [dict get $plan vdd]
    set charges {}
    foreach job [dict get $plan pins] {
        set pin [dict get $job pin]
        foreach k {1 2} edge {rise fall} {
            set charge [expr {abs([dict get $results [dict get $job name]_c$k]) / $vdd * 1e12}]
            if {![dict exists $charges $pin $edge] || $charge > [dict get $charges $pin $edge]} {
                dict set charges $pin $edge $charge
            }
        }
    }
    return $charges
}
