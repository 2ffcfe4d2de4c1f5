# A flop's constraints: the kinds of setup, hold, recovery, removal and
# pulse width, their jobs and their tables; flop_bisect.tcl runs them

namespace eval ibt::flop {
    # The kinds of constraint: the constrained pin, its edge, whether it
    # comes before the clock edge (a setup) or after it (a hold), the output's
    # level before the clock edge and after it, and whether the run is judged
    # by the clock-to-output push-out or by the output staying cleared
    variable constraints {
        setup_rise  {pin data  edge rise before 1 from 0 to 1 judge pushout}
        setup_fall  {pin data  edge fall before 1 from 1 to 0 judge pushout}
        hold_rise   {pin data  edge rise before 0 from 1 to 0 judge pushout}
        hold_fall   {pin data  edge fall before 0 from 0 to 1 judge pushout}
        recovery    {pin clear edge rise before 1 from 0 to 1 judge pushout}
        removal     {pin clear edge rise before 0 from 0 to 0 judge cleared}
        width_high  {pin clock edge high before 0 from 0 to 1 judge pushout}
        width_low   {pin clock edge low before 0 from 1 to 0 judge pushout}
        width_clear {pin clear edge low before 0 from 1 to 0 judge pushout}
    }
    # the slew indexes of the 3 by 3 tables, of the constrained pin and of the clock
    variable corners_3 {0 3 6}
    # the far side of a constrained edge, where it sets the nominal
    # clock-to-output delay (ns), the
    # push-out that the delay may reach, the resolution of a bisection (ns),
    # the half-width of its first bracket (ns): from the neighbouring
    # point's result, from zero at the first point, or from the plane
    # through three neighbours' results where a point has them, and the
    # most runs a bisection may take. A bracket that misses its value grows
    # until it holds it. On the values of the 8 ps runs below, these brackets
    # take 919 runs for the twelve tables where a bracket of 32 ps from one
    # neighbour, 0.5 ns at the first point, takes 1,117 (a count of the
    # bisection's own steps in a script, not kept)
    variable far 0.5
    variable pushout 1.1
    variable resolution 0.001
    variable bracket 0.032
    variable first_bracket 0.032
    variable plane_bracket 0.004
    variable most_runs 30
    # how long the output must stay cleared after a removal run's clock
    # edge, which is also how long a removal run goes on after its last
    # edge, and how long any other run goes on (ns)
    # The largest time step of a constraint run (s). At the middle slews at
    # tt every kind took the same value with 2 ps and with 4 ps in half the
    # time (trial runs, not kept). Against 4 ps, every one of the 57
    # constraints and pulse widths of commit 833e181 moved by at most 1 ps,
    # the resolution, with 8 ps at tt and ss, in 66 s and 76 s where 4 ps
    # took 101 s and 128 s; with 10 ps and 12 ps one moved by 2 ps at tt,
    # and with 20 ps four moved by 2 to 3 ps (trial runs of the constraint
    # lines alone, not kept).
    variable step 8e-12
    variable cleared_for 1.0
    variable settle_after 0.6
    # the clock pulse that sets the output to 1 where a kind starts from 1,
    # and the data's fall after it where the kind then needs the data low (ns)
    variable set_pulse {0.2 0.6}
    variable data_drop 0.8
    # How long after the clear's release, or the data's drop where a kind
    # starts from 1, a run may bring its first edge (ns). At ss the hold of
    # D rising, the most sensitive kind, moved by up to 90 ps between 0.3 ns
    # and 0.5 ns, by up to 3 ps between 0.5 ns and 0.8 ns, and not at all
    # between 0.8 ns and 1.2 ns (trial runs, not kept).
    variable settled 0.8
}

# How far a constrained edge may stand from the clock's, 50% to 50% (ns):
# far, its own ramp and half the clock's, so that at that distance the whole
# edge lies far from the clock's ramp
proc ibt::flop::far_of {job} {
    variable far
    expr {$far + [dict get $job slew] / 0.6 + [dict get $job clock_slew] / 1.2}
}

# the slews (ns) of a 3 by 3 constraint table's index
proc ibt::flop::slews_3 {} {
    variable corners_3
    set slews [ibt::grid::slews]
    lmap k $corners_3 {lindex $slews $k}
}

# The constraint jobs of a flop: for each kind of edge, each slew a of the
# constrained pin and each slew c of the clock, in the order in which each
# bisection starts from the one before it, or from the plane through the
# three points before it in both slews where it has them; for each pulse
# width, one job at the fastest slew, whose ramps fit inside the narrowest
# pulse
proc ibt::flop::constraint_jobs {plan} {
    variable constraints
    set slews [slews_3]
    set jobs {}
    dict for {kind spec} $constraints {
        set first 1
        set size [expr {[string match width_* $kind] ? 1 : 3}]
        for {set c 0} {$c < $size} {incr c} {
            for {set a 0} {$a < $size} {incr a} {
                # the neighbour: one pin slew lower, or at the lowest one clock slew lower
                set previous [expr {$a ? "k_${kind}_[expr {$a - 1}]_$c" : ($c ? "k_${kind}_${a}_[expr {$c - 1}]" : "")}]
                # the plane: the point one lower in each slew, less the one lower in both
                set plane [expr {$a && $c ? [list k_${kind}_[expr {$a - 1}]_$c k_${kind}_${a}_[expr {$c - 1}] \
                    k_${kind}_[expr {$a - 1}]_[expr {$c - 1}]] : {}}]
                lappend jobs [dict create name k_${kind}_${a}_$c kind $kind spec $spec a $a c $c \
                    pin [dict get $plan flop [dict get $spec pin]] slew [lindex $slews $a] clock_slew [lindex $slews $c] \
                    first $first previous $previous plane $plane]
                set first 0
            }
        }
    }
    return $jobs
}

# The fixed times (ns) of a constraint job: the ramps of the clock and of
# the constrained pin, and the 50% time of the earlier of the two edges,
# settled after the clear's release, or after the data's drop where the kind
# starts with the output set to 1
proc ibt::flop::constraint_times {job} {
    variable data_drop
    variable release
    variable settled
    set spec [dict get $job spec]
    set rc [expr {[dict get $job clock_slew] / 0.6}]
    set ra [expr {[dict get $job slew] / 0.6}]
    set start [expr {([dict get $spec from] ? $data_drop : $release) + $settled}]
    dict create rc $rc ra $ra base [expr {$start + max($ra, $rc) / 2}]
}

# the names that the constraint jobs print
proc ibt::flop::constraint_names {plan} {
    set names {}
    foreach job [dict get $plan constraints] {
        set n [dict get $job name]
        lappend names $n ${n}_stage ${n}_runs
    }
    return $names
}

# The 3 by 3 table (ns) of each constraint kind, rows in the clock's slew and
# columns in the constrained pin's, and the value of each pulse width. A
# bisection that did not end as it should is refused.
proc ibt::flop::constraint_tables {plan results} {
    set tables {}
    foreach job [dict get $plan constraints] {
        set n [dict get $job name]
        if {[dict get $results ${n}_stage] != 3} {
            error "the bisection of $n ended at stage [dict get $results ${n}_stage] after [dict get $results ${n}_runs] runs, not at its resolution"
        }
        dict set values [dict get $job kind] [dict get $job c],[dict get $job a] [expr {[dict get $results $n] * 1e9}]
    }
    dict for {kind points} $values {
        if {[string match width_* $kind]} {
            dict set tables $kind [dict get $points 0,0]
            continue
        }
        set rows {}
        for {set c 0} {$c < 3} {incr c} {
            set row {}
            for {set a 0} {$a < 3} {incr a} {
                lappend row [dict get $points $c,$a]
            }
            lappend rows $row
        }
        dict set tables $kind $rows
    }
    return $tables
}
