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

# one transient for each arc, side state, input slew and load: the related pin
# rises and then falls, and both output edges are measured
proc ibt::plan::jobs {cell loads} {
    set slews [ibt::grid::slews]
    set jobs {}
    set a 0
    foreach arc [arcs $cell] {
        set s 0
        foreach state [dict get $arc states] {
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set index [dict get $loads [dict get $arc output]]
                for {set j 0} {$j < [llength $index]} {incr j} {
                    lappend jobs [dict create name a${a}s${s}i${i}j${j} arc $a state $state \
                        output [dict get $arc output] related [dict get $arc related] sense [dict get $arc sense] \
                        slew [lindex $slews $i] load [lindex $index $j] i $i j $j]
                }
            }
            incr s
        }
        incr a
    }
    return $jobs
}

# the whole plan: the search for each output's greatest load at the typical
# corner, or the loads that it found, then the grid, then leakage in every state
proc ibt::plan::make {cell corner netlist {loads ""}} {
    variable typical
    set description [ibt::arcs::cell $cell]
    set outputs [dict keys [dict get $description outputs]]
    set search [expr {$corner eq $typical}]
    if {$search} {
        # the grid of the typical corner takes the loads that its own search finds
        set loads {}
        foreach output $outputs {
            dict set loads $output [lmap j {0 1 2 3 4 5 6} {format {$&load_%s_%d} $output $j}]
        }
    } else {
        foreach output $outputs {
            if {![dict exists $loads $output]} {
                error "$cell at $corner: no load index for $output from the $typical corner"
            }
            ibt::grid::check [dict get $loads $output]
        }
    }
    return [dict create cell $cell corner $corner {*}[corner $corner] netlist $netlist loads $loads \
        inputs [dict get $description inputs] outputs $outputs search $search arcs [arcs $cell] \
        jobs [jobs $cell $loads] leakage [ibt::logic::states [dict get $description inputs]]]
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
        foreach output [dict get $plan outputs] {
            incr searches [expr {5 * [llength [searches $plan $output]]}]
        }
    }
    return [expr {$searches + [llength [dict get $plan jobs]] + [llength [dict get $plan leakage]]}]
}
