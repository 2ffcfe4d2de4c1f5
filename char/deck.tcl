# The ngspice deck of one cell at one corner

namespace eval ibt::deck {
    # Print step, which is also ngspice's largest time step. Trial runs that
    # are not kept put the fastest slews 17% off the 1 ps result at 10 ps and
    # within 1% at 2 ps, and a step that grew with the input ramp moved
    # ibt_buf_2's fast output edges after slow inputs by up to 7%, so the step
    # stays fixed at 2 ps.
    variable step 2p
    # time before the first edge, and settling time after each ramp at the
    # greatest load (ns); smaller loads settle in less, down to the least settle
    variable start 0.1
    variable settle 12.0
    variable least_settle 0.5
    # loads that start the search for the greatest load (pF)
    variable search_loads {0.05 0.3}
}

# a time in ns as ngspice text
proc ibt::deck::ns {value} { format %.6gn $value }

# a load as ngspice text: pF, or a control vector that holds farads
proc ibt::deck::farads {load} {
    if {[string match {$&*} $load]} {
        return $load
    }
    return [format %.7gp $load]
}

# The edge times of one transient: first edge, ramp, second edge, end. The
# settling time shrinks with the load index as the loads do for a greatest load
# of 0.05 pF; every pin's greatest load is larger, so its loads are smaller.
proc ibt::deck::times {slew j} {
    variable start
    variable settle
    variable least_settle
    set last [expr {$ibt::grid::size - 1}]
    set share [expr {pow($ibt::grid::load_first / 0.05, double($last - $j) / $last)}]
    set ramp [expr {$slew / 0.6}]
    set window [expr {$ramp + $least_settle + $settle * $share}]
    return [dict create t1 $start ramp $ramp t2 [expr {$start + $window}] stop [expr {$start + 2 * $window}]]
}

# alter lines that drive the related pin up and down and hold each side pin
proc ibt::deck::drive {plan related state slew j} {
    set vdd [dict get $plan vdd]
    set t [times $slew $j]
    set lines {}
    foreach pin [dict get $plan inputs] {
        set node [string tolower $pin]
        if {$pin eq $related} {
            set points [list 0 0 [ns [dict get $t t1]] 0 [ns [expr {[dict get $t t1] + [dict get $t ramp]}]] $vdd \
                [ns [dict get $t t2]] $vdd [ns [expr {[dict get $t t2] + [dict get $t ramp]}]] 0]
        } else {
            set level [expr {[dict get $state $pin] ? $vdd : 0}]
            set points [list 0 $level [ns [dict get $t stop]] $level]
        }
        lappend lines "alter @vin_$node\[pwl\] = \[ $points \]"
    }
    return $lines
}

# the output edges of an arc: first for the related pin rising, then falling
proc ibt::deck::edges {sense} {
    expr {$sense eq "positive_unate" ? {rise fall} : {fall rise}}
}

# meas lines for delay and slew of both output edges, named NAME_d1 NAME_s1 NAME_d2 NAME_s2
proc ibt::deck::timing {plan name related output sense} {
    set vdd [dict get $plan vdd]
    set half [format %.6g [expr {$vdd / 2}]]
    set low [format %.6g [expr {0.2 * $vdd}]]
    set high [format %.6g [expr {0.8 * $vdd}]]
    set in [string tolower $related]
    set out [string tolower $output]
    set lines {}
    foreach k {1 2} edge [edges $sense] input {rise fall} {
        lappend lines "meas tran ${name}_d$k trig v($in) val=$half $input=1 targ v($out) val=$half $edge=1"
        set from [expr {$edge eq "rise" ? $low : $high}]
        set to [expr {$edge eq "rise" ? $high : $low}]
        lappend lines "meas tran ${name}_s$k trig v($out) val=$from $edge=1 targ v($out) val=$to $edge=1"
    }
    return $lines
}

# one transient of the grid, with its supply and input charge
proc ibt::deck::job {plan job} {
    variable step
    set t [times [dict get $job slew] [dict get $job j]]
    set name [dict get $job name]
    set related [dict get $job related]
    set lines [list "* $name: [dict get $job related] to [dict get $job output] in [dict get $job state]"]
    lappend lines {*}[drive $plan $related [dict get $job state] [dict get $job slew] [dict get $job j]]
    lappend lines "alter cl_[string tolower [dict get $job output]] = [farads [dict get $job load]]"
    lappend lines "tran $step [ns [dict get $t stop]]"
    lappend lines {*}[timing $plan $name $related [dict get $job output] [dict get $job sense]]
    set t1 [ns [dict get $t t1]]
    set t2 [ns [dict get $t t2]]
    set stop [ns [dict get $t stop]]
    set in [string tolower $related]
    lappend lines "meas tran ${name}_q1 integ i(vpwr) from=$t1 to=$t2" \
        "meas tran ${name}_q2 integ i(vpwr) from=$t2 to=$stop" \
        "meas tran ${name}_c1 integ i(vin_$in) from=$t1 to=$t2" \
        "meas tran ${name}_c2 integ i(vin_$in) from=$t2 to=$stop"
    foreach key {d1 s1 d2 s2 q1 q2 c1 c2} {
        lappend lines "echo \"ibt ${name}_$key = \$&${name}_$key\""
    }
    return $lines
}

# the slower of a search run's two output slews, kept in a shell variable
proc ibt::deck::search_run {plan arc name k load} {
    variable step
    set name ${name}_$k
    set output [dict get $arc output]
    set slew [lindex [ibt::grid::slews] 0]
    set t [times $slew [expr {$ibt::grid::size - 1}]]
    set lines [list "setplot const" "let ${name}_load = $load" \
        "alter cl_[string tolower $output] = \$&${name}_load" "tran $step [ns [dict get $t stop]]"]
    lappend lines {*}[timing $plan $name [dict get $arc related] $output [dict get $arc sense]]
    # keep the slower slew as a vector of the const plot, which later runs see
    lappend lines "let $name = ${name}_s1 * (${name}_s1 ge ${name}_s2) + ${name}_s2 * (${name}_s1 lt ${name}_s2)" \
        "set $name = \"\$&$name\"" "setplot const" "let ${name}_slew = \$$name"
    return $lines
}

# Search the load at which the slower output edge reaches the slew limit in
# one arc and side state: two runs, then three secant steps, each from the
# last two runs.
proc ibt::deck::search {plan name arc state} {
    variable search_loads
    set output [dict get $arc output]
    set slew [lindex [ibt::grid::slews] 0]
    set lines [list "* search the greatest load of $output: [dict get $arc related] in $state"]
    lappend lines {*}[drive $plan [dict get $arc related] $state $slew [expr {$ibt::grid::size - 1}]]
    set limit [format %ge-9 $ibt::grid::slew_limit]
    set name search_$name
    foreach k {0 1} load $search_loads {
        lappend lines {*}[search_run $plan $arc $name $k [format %ge-12 $load]]
    }
    foreach k {2 3 4} {
        set a ${name}_[expr {$k - 2}]
        set b ${name}_[expr {$k - 1}]
        # a step that has met the limit exactly stays where it is
        lappend lines "setplot const" "let ${name}_${k}_step = ${b}_slew - ${a}_slew" \
            "let ${name}_${k}_step = ${name}_${k}_step + (${name}_${k}_step eq 0) * 1e-18"
        set load "${b}_load + ($limit - ${b}_slew) * (${b}_load - ${a}_load) / ${name}_${k}_step"
        lappend lines {*}[search_run $plan $arc $name $k $load]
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
    lappend lines {*}[least $node $names]
    set first [format %ge-12 $ibt::grid::load_first]
    for {set j 0} {$j < $ibt::grid::size} {incr j} {
        lappend lines "let load_${output}_$j = $first * (cmax_$node / $first) ^ ($j / [expr {$ibt::grid::size - 1}])"
    }
    foreach name $names {
        lappend lines "echo \"ibt cmax_$name = \$&search_${name}_4_load\"" \
            "echo \"ibt cmaxslew_$name = \$&search_${name}_4_slew\""
    }
    lappend lines "echo \"ibt cmax_$node = \$&cmax_$node\"" "echo \"ibt cmaxslew_$node = \$&cmaxslew_$node\""
    return $lines
}

# the supply current in every input state
proc ibt::deck::leakage {plan} {
    set vdd [dict get $plan vdd]
    set lines [list "* leakage in every input state"]
    set k 0
    foreach state [dict get $plan leakage] {
        foreach pin [dict get $plan inputs] {
            set level [expr {[dict get $state $pin] ? $vdd : 0}]
            lappend lines "alter @vin_[string tolower $pin]\[pwl\] = \[ 0 $level 1n $level \]"
        }
        lappend lines "op" "let leak$k = i(vpwr)" "echo \"ibt leak$k = \$&leak$k\""
        incr k
    }
    return $lines
}

# the ports of the extracted subcircuit, in order
proc ibt::deck::ports {netlist cell} {
    if {![file readable $netlist]} {
        error "netlist $netlist is missing or unreadable; run signoff extract signoff/ibtrim.toml $cell"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "netlist $netlist holds no .subckt $cell"
    }
    return [string trim $ports]
}

# the whole deck as text
proc ibt::deck::text {plan models} {
    set cell [dict get $plan cell]
    set vdd [dict get $plan vdd]
    set nodes {}
    foreach port [ibt::deck::ports [dict get $plan netlist] $cell] {
        switch -- $port {
            VPWR - VPB { lappend nodes vpwr }
            VGND - VNB { lappend nodes vgnd }
            default    { lappend nodes [string tolower $port] }
        }
    }
    set lines [list "* $cell at [dict get $plan corner], written by char/char.tcl" \
        ".lib \"$models\" [dict get $plan process]" \
        ".include \"[file normalize [dict get $plan netlist]]\"" \
        ".temp [dict get $plan temp]" \
        "vpwr vpwr 0 $vdd" "vgnd vgnd 0 0"]
    foreach pin [dict get $plan inputs] {
        set node [string tolower $pin]
        lappend lines "vin_$node $node 0 pwl(0 0 1n 0)"
    }
    foreach output [dict get $plan outputs] {
        set node [string tolower $output]
        lappend lines "cl_$node $node 0 1f"
    }
    lappend lines "x1 $nodes $cell" "" ".control" "set num_threads=1" "set noaskquit"
    if {[dict get $plan search]} {
        foreach output [dict get $plan outputs] {
            lappend lines {*}[searches $plan $output]
        }
    }
    foreach job [dict get $plan jobs] {
        lappend lines {*}[job $plan $job]
    }
    lappend lines {*}[leakage $plan] "echo \"ibt done = 1\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}
