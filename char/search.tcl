# The search for each output's greatest load

namespace eval ibt::deck {}

# A search run at the load NAME_k_load, and the slower of its two output
# slews, kept in a shell variable. The first run expects the slew limit, and
# each later one the slew of the run before it, scaled by the loads.
proc ibt::deck::search_run {plan arc state name k} {
    variable start
    variable search_settle
    variable least_settle
    set previous ${name}_[expr {$k - 1}]
    set name ${name}_$k
    set output [dict get $arc output]
    set ramp [expr {[lindex [ibt::grid::slews] 0] / 0.6}]
    set transition [expr {$k ? "${previous}_slew * ${name}_load / ${previous}_load" : "[format %ge-9 $ibt::grid::slew_limit]"}]
    set settle "${name}_settle"
    set lines [list "setplot const" \
        "let $settle = $search_settle * [slowdown $plan] * $transition" \
        "let $settle = $settle + ([format %ge-9 $least_settle] - $settle) * ($settle lt [format %ge-9 $least_settle])" \
        "let ${name}_t2 = [format %ge-9 [expr {$start + $ramp}]] + $settle" \
        "let ${name}_t3 = ${name}_t2 + [format %ge-9 $ramp]" "let ${name}_end = 2 * ${name}_t2 - [format %ge-9 $start]"]
    lappend lines {*}[step $transition] {*}[ticks $ramp [format %ge-9 $start] ${name}_t2]
    lappend lines {*}[drive $plan [dict get $arc related] $state 0 [ns $start] [ns [expr {$start + $ramp}]] \
        "\$&${name}_t2" "\$&${name}_t3" "\$&${name}_end"] "alter cl_[string tolower $output] = \$&${name}_load" \
        [tran "\$&${name}_end"]
    lappend lines {*}[timing $plan [dict create name $name related [dict get $arc related] output $output \
        sense [dict get $arc sense] start 0]]
    # keep the slower slew as a vector of the const plot, which later runs see
    lappend lines "let $name = ${name}_s1 * (${name}_s1 ge ${name}_s2) + ${name}_s2 * (${name}_s1 lt ${name}_s2)" \
        "set $name = \"\$&$name\"" "setplot const" "let ${name}_slew = \$$name"
    return $lines
}

# Let lines that put the next load of a search, from its last two runs a and
# b, in NAME_k_load. A run within search_tolerance of the limit stays where it
# is: two runs that close give a slope of rounding noise, which in a trial run
# with fewer breakpoints sent a secant step of ibt_mux2i_1 to 2.4 ns.
proc ibt::deck::secant {name k} {
    variable search_tolerance
    set a ${name}_[expr {$k - 2}]
    set b ${name}_[expr {$k - 1}]
    set limit [format %ge-9 $ibt::grid::slew_limit]
    set tolerance [format %g [expr {$search_tolerance * $ibt::grid::slew_limit * 1e-9}]]
    set step ${name}_${k}_step
    set move ${name}_${k}_move
    return [list "setplot const" "let $step = ${b}_slew - ${a}_slew" "let $step = $step + ($step eq 0) * 1e-18" \
        "let $move = abs($limit - ${b}_slew) gt $tolerance" \
        "let ${name}_${k}_load = ${b}_load + $move * ($limit - ${b}_slew) * (${b}_load - ${a}_load) / $step"]
}

# Search the load at which the slower output edge reaches the slew limit in
# one arc and side state: two runs, then three secant steps, each from the
# last two runs.
proc ibt::deck::search {plan name arc state} {
    variable search_loads
    set output [dict get $arc output]
    set lines [list "* search the greatest load of $output: [dict get $arc related] in $state"]
    set name search_$name
    foreach k {0 1} load $search_loads {
        lappend lines "setplot const" "let ${name}_${k}_load = [format %ge-12 $load]"
        lappend lines {*}[search_run $plan $arc $state $name $k]
    }
    foreach k {2 3 4} {
        lappend lines {*}[secant $name $k] {*}[search_run $plan $arc $state $name $k]
    }
    return $lines
}

# the least of the searches' loads, with its slew, as cmax_NODE and cmaxslew_NODE
proc ibt::deck::least {node names} {
    set first search_[lindex $names 0]_4
    set lines [list "setplot const" "let cmax_$node = ${first}_load" "let cmaxslew_$node = ${first}_slew"]
    foreach name [lrange $names 1 end] {
        set run search_${name}_4
        lappend lines "let pick_$node = ${run}_load lt cmax_$node" \
            "let cmaxslew_$node = pick_$node * ${run}_slew + (1 - pick_$node) * cmaxslew_$node" \
            "let cmax_$node = pick_$node * ${run}_load + (1 - pick_$node) * cmax_$node"
    }
    return $lines
}

# every search of an output, the least load, and the load index up to it
proc ibt::deck::searches {plan output} {
    set node [string tolower $output]
    set lines {}
    set names {}
    foreach search [ibt::plan::searches $plan $output] {
        lassign $search name arc state
        lappend lines {*}[search $plan $name $arc $state]
        lappend names $name
    }
    if {![llength $names]} {
        error "output $output of [dict get $plan cell] has no arc to search its greatest load in"
    }
    lappend lines {*}[least $node $names]
    foreach name $names {
        lappend lines "echo \"ibt cmax_$name = \$&search_${name}_4_load\"" \
            "echo \"ibt cmaxslew_$name = \$&search_${name}_4_slew\""
    }
    lappend lines "echo \"ibt cmax_$node = \$&cmax_$node\"" "echo \"ibt cmaxslew_$node = \$&cmaxslew_$node\""
    return $lines
}
