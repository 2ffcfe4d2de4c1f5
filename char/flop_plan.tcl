# The plans of a flop: its search and the runs of one corner

namespace eval ibt::flop {}

# a flop's plan at one corner, on the load index of its output that the search found
proc ibt::flop::plan {cell corner netlist loads} {
    set plan [base $cell $corner $netlist]
    set output [dict get $plan flop output]
    if {![dict exists $loads $output]} {
        error "$cell at $corner: no load index for $output from the search"
    }
    ibt::grid::check [dict get $loads $output]
    dict set plan loads $loads
    dict set plan search 0
    dict set plan jobs [jobs $plan]
    dict set plan pins {}
    dict set plan leakage [states $plan]
    dict set plan constraints [constraint_jobs $plan]
    return $plan
}

# a flop's search at the typical corner, with no grid or leakage run
proc ibt::flop::search_plan {cell netlist} {
    set plan [base $cell $ibt::plan::typical $netlist]
    dict set plan loads {}
    dict set plan search 1
    dict set plan jobs {}
    dict set plan pins {}
    dict set plan leakage {}
    dict set plan constraints {}
    return $plan
}

# what every plan of a flop holds: the plan of a logic cell, the roles of
# its pins, and its output as the one that the clock switches
proc ibt::flop::base {cell corner netlist} {
    set description [ibt::arcs::cell $cell]
    if {![dict exists $description flop]} {
        error "$cell is not a flop"
    }
    set plan [ibt::plan::base $cell $corner $netlist]
    set roles [dict get $description flop]
    foreach role {clock data clear output master slave} {
        if {![dict exists $roles $role]} {
            error "flop $cell names no $role pin"
        }
    }
    foreach role {clock data clear} {
        if {[dict get $roles $role] ni [dict get $plan inputs]} {
            error "the $role pin [dict get $roles $role] of $cell is not one of its inputs"
        }
    }
    if {[dict get $roles output] ni [dict get $plan outputs]} {
        error "the output [dict get $roles output] of $cell is not one of its outputs"
    }
    dict set plan flop $roles
    dict set plan timed [list [dict get $roles output]]
    return $plan
}

# how many transients the plan runs before its bisections: five for the
# search, one a job and one a leakage state
proc ibt::flop::count {plan} {
    expr {([dict get $plan search] ? 5 : 0) + [llength [dict get $plan jobs]] + [llength [dict get $plan leakage]]}
}

# how many runs the bisections took, each with its nominal run where it has one
proc ibt::flop::bisection_runs {plan results} {
    set runs 0
    foreach job [dict get $plan constraints] {
        incr runs [expr {int([dict get $results [dict get $job name]_runs]) + ([dict get $job spec judge] eq "pushout" && [dict get $job a] == 0)}]
    }
    return $runs
}

# The search must end at the slew limit within 1%, and give its load as the output's
proc ibt::flop::check_search {plan results} {
    set limit $ibt::grid::slew_limit
    set output [dict get $plan flop output]
    set node [string tolower $output]
    foreach name [list c $node] {
        set slew [expr {[dict get $results cmaxslew_$name] * 1e9}]
        if {abs($slew - $limit) > 0.01 * $limit} {
            error "the search for the greatest load of $output ended at an output slew of [format %.4g $slew] ns"
        }
    }
    if {[dict get $results cmax_$node] != [dict get $results cmax_c]} {
        error "the greatest load of $output is [dict get $results cmax_$node] F, not the search's [dict get $results cmax_c] F"
    }
}
