# The transients of one cell at one corner

namespace eval ibt::plan {
    variable corners {
        tt_025C_1v80 {process tt vdd 1.8 temp 25}
        ss_100C_1v60 {process ss vdd 1.6 temp 100}
    }
    # the corner whose output slew sets each pin's greatest load
    variable typical tt_025C_1v80
}

proc ibt::plan::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name'; the corners are [dict keys $corners]"
    }
    return [dict get $corners $name]
}

# every arc of a cell as {output related sense when state}, one for each side state
proc ibt::plan::arcs {cell} {
    set description [ibt::arcs::cell $cell]
    set inputs [dict get $description inputs]
    set result {}
    dict for {output pin} [dict get $description outputs] {
        set function [dict get $pin function]
        foreach arc [dict get $pin arcs] {
            lassign $arc related sense when
            set states [ibt::logic::side_states $inputs $function $related $when]
            foreach state $states {
                if {[ibt::logic::sense $function $related $state] ne $sense} {
                    error "$cell: arc $related to $output is $sense, but state $state makes it [ibt::logic::sense $function $related $state]"
                }
            }
            lappend result [dict create output $output related $related sense $sense when $when states $states]
        }
    }
    return $result
}

# One transient for each arc, side state, start, input slew and load: from
# a low start the related pin rises and then falls, from a high start it
# falls and then rises, and both output edges are measured. A start level
# is held from the operating point, so each first edge follows an input
# held for as long as it can be, and each second edge one held for a window.
proc ibt::plan::jobs {cell loads} {
    set slews [ibt::grid::slews]
    set jobs {}
    set a 0
    foreach arc [arcs $cell] {
        set s 0
        foreach state [dict get $arc states] {
            foreach start [starts $cell] {
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    set index [dict get $loads [dict get $arc output]]
                    for {set j 0} {$j < [llength $index]} {incr j} {
                        lappend jobs [dict create name a${a}s${s}i${i}j${j}[expr {$start ? "h" : ""}] arc $a state $state \
                            output [dict get $arc output] related [dict get $arc related] sense [dict get $arc sense] \
                            start $start slew [lindex $slews $i] load [lindex $index $j] i $i j $j]
                    }
                }
            }
            incr s
        }
        incr a
    }
    return $jobs
}

# the levels, 0 or 1 or both, from which a cell's arcs start
proc ibt::plan::starts {cell} {
    set description [ibt::arcs::cell $cell]
    if {![dict exists $description starts]} {
        return 0
    }
    set starts [dict get $description starts]
    if {![llength $starts] || [llength [lsort -unique $starts]] != [llength $starts]
            || [llength [lmap start $starts {expr {$start in {0 1} ? [continue] : $start}}]]} {
        error "$cell: starts '$starts' must name 0, 1 or both once"
    }
    return $starts
}

# The capacitance runs of the inputs that start no arc, such as the trim
# inputs of a trimmed stage: the pin rises and falls at the middle input slew
# in every state of the other inputs, as {name pin state slew} each.
proc ibt::plan::pin_jobs {cell} {
    set description [ibt::arcs::cell $cell]
    set related {}
    dict for {output pin} [dict get $description outputs] {
        foreach arc [dict get $pin arcs] {
            lappend related [lindex $arc 0]
        }
    }
    set slew [lindex [ibt::grid::slews] [expr {$ibt::grid::size / 2}]]
    set jobs {}
    set p 0
    foreach pin [dict get $description inputs] {
        if {$pin in $related} continue
        set others [lmap other [dict get $description inputs] {expr {$other eq $pin ? [continue] : $other}}]
        set s 0
        foreach state [ibt::logic::states $others] {
            lappend jobs [dict create name p${p}s$s pin $pin state $state slew $slew]
            incr s
        }
        incr p
    }
    return $jobs
}

# The plan of one corner: the grid, the capacitance runs and leakage in
# every state, on the load index that the cell's search found. An output
# that no input switches (a tie cell's) has no load index.
proc ibt::plan::make {cell corner netlist loads} {
    set plan [base $cell $corner $netlist]
    foreach output [dict get $plan timed] {
        if {![dict exists $loads $output]} {
            error "$cell at $corner: no load index for $output from the search"
        }
        ibt::grid::check [dict get $loads $output]
    }
    set inputs [dict get $plan inputs]
    dict set plan loads $loads
    dict set plan search 0
    dict set plan jobs [jobs $cell $loads]
    dict set plan pins [pin_jobs $cell]
    dict set plan leakage [ibt::logic::states $inputs]
    return $plan
}

# The plan of a cell's search at the typical corner: the greatest load of
# each output that an input switches, and no grid, capacitance or leakage run
proc ibt::plan::search {cell netlist} {
    variable typical
    set plan [base $cell $typical $netlist]
    dict set plan loads {}
    dict set plan search 1
    dict set plan jobs {}
    dict set plan pins {}
    dict set plan leakage {}
    return $plan
}

# what every plan of a cell holds: its corner, netlist, pins, arcs and its own windows
proc ibt::plan::base {cell corner netlist} {
    set description [ibt::arcs::cell $cell]
    set outputs [dict keys [dict get $description outputs]]
    set timed [lmap output $outputs {
        expr {[llength [dict get $description outputs $output arcs]] ? $output : [continue]}
    }]
    set plan [dict create cell $cell corner $corner {*}[corner $corner] netlist $netlist \
        inputs [dict get $description inputs] outputs $outputs timed $timed arcs [arcs $cell]]
    foreach key {settle transitions} {
        if {[dict exists $description $key]} {
            dict set plan $key [dict get $description $key]
        }
    }
    return $plan
}

# the load searches of one output, one for each arc and side state that switch
# it, as {name arc state}; the least load found sets its max_capacitance
proc ibt::plan::searches {plan output} {
    set result {}
    set a 0
    foreach arc [dict get $plan arcs] {
        if {[dict get $arc output] eq $output} {
            set s 0
            foreach state [dict get $arc states] {
                lappend result [list [string tolower $output]_a${a}s$s $arc $state]
                incr s
            }
        }
        incr a
    }
    return $result
}

# how many transients and operating points the plan runs
proc ibt::plan::count {plan} {
    set searches 0
    if {[dict get $plan search]} {
        foreach output [dict get $plan timed] {
            incr searches [expr {5 * [llength [searches $plan $output]]}]
        }
    }
    return [expr {$searches + [llength [dict get $plan jobs]] + [llength [dict get $plan pins]] \
        + [llength [dict get $plan leakage]]}]
}
