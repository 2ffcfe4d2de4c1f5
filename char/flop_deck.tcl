# The deck of a flop: its leakage runs, its search and the whole text

namespace eval ibt::flop {}

# The lines of one leakage run: the clear holds the output low, and where
# the state asks the output high, a clock edge with the data high sets it;
# then the clock and the data take their levels, the clock's last rise with
# the data at the output's level, and the supply current and the output are
# read at the end as leakK and leakK_v
proc ibt::flop::leak_lines {plan k state} {
    variable release
    variable quick
    variable leak_time
    variable read_before
    set vdd [dict get $plan vdd]
    foreach role {clock data clear output} { set $role [dict get $plan flop $role] }
    set q [dict get $state $output]
    set clock_corners {}
    set data_corners {}
    if {$q} {
        set clock_corners [list 0.5 0 [expr {0.5 + $quick}] $vdd 1.5 $vdd [expr {1.5 + $quick}] 0]
    }
    if {[dict get $state $clock]} {
        lappend data_corners 2.0 $vdd [expr {2.0 + $quick}] [expr {$q * $vdd}]
        lappend clock_corners 2.5 0 [expr {2.5 + $quick}] $vdd
    }
    set level [expr {[dict get $state $data] * $vdd}]
    lappend data_corners 3.0 [expr {[dict get $state $clock] ? $q * $vdd : $vdd}] [expr {3.0 + $quick}] $level
    set lines [list "* leak$k: [join [lmap {pin value} $state {string cat $pin=$value}]]"]
    lappend lines [pwl $clock 0 $clock_corners] [pwl $data $vdd $data_corners]
    set clear_corners {}
    if {[dict get $state $clear]} {
        set clear_corners [list $release 0 [expr {$release + $quick}] $vdd]
    }
    lappend lines [pwl $clear 0 $clear_corners] "alter cl_[string tolower $output] = 1f" \
        "tran $ibt::deck::least_step [ibt::deck::ns $leak_time] 0 $ibt::deck::least_step" \
        "meas tran leak$k find i(vpwr) at=[ibt::deck::ns [expr {$leak_time - $read_before}]]" \
        "meas tran leak${k}_v find v([string tolower $output]) at=[ibt::deck::ns [expr {$leak_time - $read_before}]]" \
        "echo \"ibt leak$k = \$&leak$k\"" "echo \"ibt leak${k}_v = \$&leak${k}_v\""
    return $lines
}

# The search for the output's greatest load at the fastest clock slew: two
# runs, then three secant steps, as the search of a logic cell's arcs
proc ibt::flop::search_lines {plan} {
    set output [dict get $plan flop output]
    set node [string tolower $output]
    set slew [lindex [ibt::grid::slews] 0]
    set limit $ibt::grid::slew_limit
    set lines [list "* search the greatest load of $output: [dict get $plan flop clock] to $output"]
    for {set k 0} {$k < 5} {incr k} {
        set name search_c_$k
        if {$k < 2} {
            lappend lines "setplot const" "let ${name}_load = [format %ge-12 [lindex $ibt::deck::search_loads $k]]"
        } else {
            lappend lines {*}[ibt::deck::secant search_c $k]
        }
        lappend lines {*}[clock_lines $plan $name $slew $limit "\$&${name}_load"]
        lappend lines "let $name = ${name}_s1 * (${name}_s1 ge ${name}_s2) + ${name}_s2 * (${name}_s1 lt ${name}_s2)" \
            "set $name = \"\$&$name\"" "setplot const" "let ${name}_slew = \$$name"
    }
    lappend lines {*}[ibt::deck::least $node c] \
        "echo \"ibt cmax_c = \$&search_c_4_load\"" "echo \"ibt cmaxslew_c = \$&search_c_4_slew\"" \
        "echo \"ibt cmax_$node = \$&cmax_$node\"" "echo \"ibt cmaxslew_$node = \$&cmaxslew_$node\""
    return $lines
}

# the whole deck of a flop's plan as text: its search, or its grid and leakage runs
proc ibt::flop::text {plan models} {
    set lines [ibt::deck::head $plan $models]
    if {[dict get $plan search]} {
        lappend lines {*}[search_lines $plan]
    }
    foreach job [dict get $plan jobs] {
        lappend lines {*}[job $plan $job]
    }
    set k 0
    foreach state [dict get $plan leakage] {
        lappend lines {*}[leak_lines $plan $k $state]
        incr k
    }
    if {[llength [dict get $plan constraints]]} {
        lappend lines "save v(x1.[dict get $plan flop master]) v(x1.[dict get $plan flop slave])"
    }
    foreach job [dict get $plan constraints] {
        lappend lines {*}[bisect_lines $plan $job]
    }
    lappend lines "echo \"ibt done = 1\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# the names that a flop's deck must print
proc ibt::flop::expected {plan} {
    variable keys
    set names {}
    if {[dict get $plan search]} {
        set node [string tolower [dict get $plan flop output]]
        lappend names cmax_c cmaxslew_c cmax_$node cmaxslew_$node
    }
    foreach job [dict get $plan jobs] {
        foreach key [dict get $keys [dict get $job kind]] {
            lappend names [dict get $job name]_$key
        }
    }
    for {set k 0} {$k < [llength [dict get $plan leakage]]} {incr k} {
        lappend names leak$k leak${k}_v
    }
    return [concat $names [constraint_names $plan]]
}
