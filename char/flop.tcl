# The runs of a flop: its clock and clear arcs, input charges and leakage

namespace eval ibt::flop {
    # Every run starts with the clear active, which it releases at release
    # (ns). A clock arc's first clock edge comes at clock_edge. A clear arc
    # first sets the output with a clock edge at set_edge.
    variable release 0.05
    variable clock_edge 0.3
    variable set_edge 0.2
    # ramp of the edges that only set a run's state (ns)
    variable quick 0.01
    # one leakage run ends here (ns), and a level is read this long before
    # a run's end, where ngspice finds it inside the run
    variable leak_time 5.0
    variable read_before 0.01
    # the results of each kind of run
    variable keys {
        clock {d1 s1 e1 d2 s2 e2 q1 qf1 qd1 q2 qf2 qd2 c1 c2 cd1 cd2 m}
        clear {d1 s1 e1 q1 q2 c1 c2 v m}
    }
}

# The runs of a flop at one corner: a clock arc run at each clock slew i and
# load j of the output, and a clear arc run at each clear slew and load in
# each side state s of the clock and the data, whose slowest the tables take
proc ibt::flop::jobs {plan} {
    set slews [ibt::grid::slews]
    set output [dict get $plan flop output]
    set index [dict get $plan loads $output]
    # With the clock high the master is closed, so the data's level is no
    # side state there: in the runs of every state at the commit that
    # weighed them, the clock high with the data high gave each delay the
    # same as with the data low, to the last digit, at both corners.
    set clock [dict get $plan flop clock]
    set data [dict get $plan flop data]
    set sides [lmap state [ibt::logic::states [list $clock $data]] {
        expr {[dict get $state $clock] && [dict get $state $data] ? [continue] : $state}
    }]
    set jobs {}
    foreach kind {clock clear} {
        set states [expr {$kind eq "clock" ? [list {}] : $sides}]
        set s 0
        foreach state $states {
            for {set i 0} {$i < [llength $slews]} {incr i} {
                for {set j 0} {$j < [llength $index]} {incr j} {
                    set name [expr {$kind eq "clock" ? "c${i}_$j" : "r${s}_${i}_$j"}]
                    lappend jobs [dict create name $name kind $kind related [dict get $plan flop $kind] \
                        output $output state $state slew [lindex $slews $i] load [lindex $index $j] i $i j $j]
                }
            }
            incr s
        }
    }
    return $jobs
}

# The states of the leakage runs, as dicts over the clock, data and clear
# pins and the output: every input state, and with the clear released each
# value of the output
proc ibt::flop::states {plan} {
    set clear [dict get $plan flop clear]
    set pins [list [dict get $plan flop clock] [dict get $plan flop data] $clear]
    set states {}
    foreach state [ibt::logic::states $pins] {
        foreach q [expr {[dict get $state $clear] ? {0 1} : {0}}] {
            lappend states [dict merge $state [dict create [dict get $plan flop output] $q]]
        }
    }
    return $states
}

# The half of a run in which the output moves (ns): the related pin's ramp,
# the cell's least settling time and its count of expected output
# transitions (ns)
proc ibt::flop::moving {plan slew expected} {
    expr {$slew / 0.6 + [ibt::deck::least_settle $plan] + [ibt::deck::transitions $plan] * $expected}
}

# The half of a run in which the output stays (ns): the related pin's ramp
# back and the cell's least settling time
proc ibt::flop::staying {plan slew} {
    expr {$slew / 0.6 + [ibt::deck::least_settle $plan]}
}

# The times (ns) of a clock arc run. The clock rises at t1 and t2, where the
# output moves, falls at f1 and f2, and the data moves at d1 and d2, halfway
# through the clock's low level.
proc ibt::flop::clock_times {plan slew expected} {
    variable clock_edge
    set ramp [expr {$slew / 0.6}]
    set high [moving $plan $slew $expected]
    set low [staying $plan $slew]
    set t1 $clock_edge
    set f1 [expr {$t1 + $high}]
    set t2 [expr {$f1 + $low}]
    set f2 [expr {$t2 + $high}]
    set half [expr {($low - $ramp) / 2}]
    dict create ramp $ramp t1 $t1 f1 $f1 d1 [expr {$f1 + $ramp + $half}] t2 $t2 f2 $f2 \
        d2 [expr {$f2 + $ramp + $half}] end [expr {$f2 + $low}]
}

# The times (ns) of a clear arc run: the clock edge that sets the output
# comes at set_edge, the clock and the data take their side levels at s1,
# halfway to t1, the clear falls at t1, once the output has settled, rises
# again at f1, and the run ends when the output has stayed low a while
proc ibt::flop::clear_times {plan slew expected} {
    variable set_edge
    set settled [expr {[moving $plan 0 $expected] / 2}]
    set t1 [expr {$set_edge + 2 * $settled}]
    set f1 [expr {$t1 + [moving $plan $slew $expected]}]
    dict create ramp [expr {$slew / 0.6}] s1 [expr {$set_edge + $settled}] t1 $t1 f1 $f1 \
        end [expr {$f1 + [staying $plan $slew]}]
}

# the times of a grid run
proc ibt::flop::job_times {plan job} {
    set expected [ibt::deck::expected_ns $plan $job]
    [dict get $job kind]_times $plan [dict get $job slew] $expected
}

# an alter line of a pin's source, from a level at 0 through corners {time level ...} (ns)
proc ibt::flop::pwl {pin level corners} {
    set points "0 $level"
    foreach {time value} $corners {
        append points " [ibt::deck::ns $time] $value"
    }
    return "alter @vin_[string tolower $pin]\[pwl\] = \[ $points \]"
}

# the ramp of the data edges (ns), at the grid's middle input slew
proc ibt::flop::data_ramp {} {
    expr {[lindex [ibt::grid::slews] [expr {$ibt::grid::size / 2}]] / 0.6}
}

# meas lines of an output edge: its delay from an edge of the related pin, its
# slew from 20% to 80% and the time it reaches 80%, as NAME_dK, _sK and _eK
proc ibt::flop::edge_meas {plan name k related input count output edge} {
    set vdd [dict get $plan vdd]
    set half [format %.6g [expr {$vdd / 2}]]
    set low [format %.6g [expr {0.2 * $vdd}]]
    set high [format %.6g [expr {0.8 * $vdd}]]
    set from [expr {$edge eq "rise" ? $low : $high}]
    set to [expr {$edge eq "rise" ? $high : $low}]
    set in [string tolower $related]
    set out [string tolower $output]
    list "meas tran ${name}_d$k trig v($in) val=$half $input=$count targ v($out) val=$half $edge=1" \
        "meas tran ${name}_s$k trig v($out) val=$from $edge=1 targ v($out) val=$to $edge=1" \
        "meas tran ${name}_e$k when v($out)=$to $edge=1"
}

# a meas line of the charge from a source over a span (ns)
proc ibt::flop::charge {name source from to} {
    return "meas tran $name integ i($source) from=[ibt::deck::ns $from] to=[ibt::deck::ns $to]"
}

# The lines of a clock arc run at a clock slew (ns), an expected output
# transition (ns) and a load as ngspice text. The clear holds the output low
# until its release and the data is high, so the first clock edge raises the
# output and the second, after the data falls, lowers it. The supply charge
# of each rising clock edge is taken up to the clock's fall, that of each
# fall up to the data's edge, and that of each data edge up to the next
# rise.
proc ibt::flop::clock_lines {plan name slew expected load} {
    variable release
    variable quick
    set vdd [dict get $plan vdd]
    foreach role {clock data clear output} { set $role [dict get $plan flop $role] }
    set t [clock_times $plan $slew $expected]
    dict with t {}
    set rd [data_ramp]
    set lines [list "* $name: $clock to $output"]
    lappend lines [pwl $clock 0 [list $t1 0 [expr {$t1 + $ramp}] $vdd $f1 $vdd [expr {$f1 + $ramp}] 0 \
        $t2 0 [expr {$t2 + $ramp}] $vdd $f2 $vdd [expr {$f2 + $ramp}] 0]]
    lappend lines [pwl $data $vdd [list $d1 $vdd [expr {$d1 + $rd}] 0 $d2 0 [expr {$d2 + $rd}] $vdd]]
    lappend lines [pwl $clear 0 [list $release 0 [expr {$release + $quick}] $vdd]]
    lappend lines {*}[steps $ramp $expected $t1 $t2] "alter cl_[string tolower $output] = $load" [ibt::deck::tran [ibt::deck::ns $end]]
    lappend lines {*}[edge_meas $plan $name 1 $clock rise 1 $output rise] \
        {*}[edge_meas $plan $name 2 $clock rise 2 $output fall]
    set ck vin_[string tolower $clock]
    set d vin_[string tolower $data]
    lappend lines [charge ${name}_q1 vpwr $t1 $f1] [charge ${name}_qf1 vpwr $f1 $d1] [charge ${name}_qd1 vpwr $d1 $t2] \
        [charge ${name}_q2 vpwr $t2 $f2] [charge ${name}_qf2 vpwr $f2 $d2] [charge ${name}_qd2 vpwr $d2 $end] \
        [charge ${name}_c1 $ck $t1 $f1] [charge ${name}_c2 $ck $f1 $d1] \
        [charge ${name}_cd1 $d $d1 $t2] [charge ${name}_cd2 $d $d2 $end] "let ${name}_m = span_m"
    return $lines
}

# The lines of a clear arc run in a side state of the clock and the data.
# The clear is released, a clock edge with the data high sets the output,
# the clock and the data take their side levels, and then the clear falls at
# t1 (the output falls) and rises again at f1, where the output must stay low.
proc ibt::flop::clear_lines {plan name slew expected load state} {
    variable release
    variable quick
    variable set_edge
    variable read_before
    set vdd [dict get $plan vdd]
    foreach role {clock data clear output} { set $role [dict get $plan flop $role] }
    set t [clear_times $plan $slew $expected]
    dict with t {}
    set lines [list "* $name: $clear to $output in $state"]
    set clock_corners [list $set_edge 0 [expr {$set_edge + $quick}] $vdd]
    if {![dict get $state $clock]} {
        lappend clock_corners $s1 $vdd [expr {$s1 + $quick}] 0
    }
    set data_corners {}
    if {![dict get $state $data]} {
        set data_corners [list $s1 $vdd [expr {$s1 + $quick}] 0]
    }
    lappend lines [pwl $clock 0 $clock_corners] [pwl $data $vdd $data_corners]
    lappend lines [pwl $clear 0 [list $release 0 [expr {$release + $quick}] $vdd $t1 $vdd [expr {$t1 + $ramp}] 0 \
        $f1 0 [expr {$f1 + $ramp}] $vdd]]
    lappend lines {*}[steps $ramp $expected $t1 $f1] "alter cl_[string tolower $output] = $load" [ibt::deck::tran [ibt::deck::ns $end]]
    # the clear's first falling edge is its own; the output's first fall is the one it causes
    lappend lines {*}[edge_meas $plan $name 1 $clear fall 1 $output fall]
    set r vin_[string tolower $clear]
    lappend lines [charge ${name}_q1 vpwr $t1 $f1] [charge ${name}_q2 vpwr $f1 $end] \
        [charge ${name}_c1 $r $t1 $f1] [charge ${name}_c2 $r $f1 $end] \
        "meas tran ${name}_v find v([string tolower $output]) at=[ibt::deck::ns [expr {$end - $read_before}]]" \
        "let ${name}_m = span_m"
    return $lines
}

# The step lines of a run, as the deck of a logic cell has them: the largest
# step follows the expected output transition (ns), and breakpoints cut the
# related pin's two ramps (ns) at first and second (ns) where the step is coarse
proc ibt::flop::steps {ramp expected first second} {
    concat [ibt::deck::step [format %ge-9 $expected]] \
        [ibt::deck::ticks $ramp [format %ge-9 $first] [format %ge-9 $second]]
}

# the lines of a grid run, with the echo line of each result
proc ibt::flop::job {plan job} {
    variable keys
    set name [dict get $job name]
    set kind [dict get $job kind]
    set lines [${kind}_lines $plan $name [dict get $job slew] [ibt::deck::expected_ns $plan $job] \
        [ibt::deck::farads [dict get $job load]] {*}[expr {$kind eq "clear" ? [list [dict get $job state]] : {}}]]
    foreach key [dict get $keys $kind] {
        lappend lines "echo \"ibt ${name}_$key = \$&${name}_$key\""
    }
    return $lines
}
