# The same-bench deck of one cell pair

namespace eval ibt::bench {}

# the extracted netlist of a cell, which must be there
proc ibt::bench::netlist {cell} {
    variable extracted
    set path [file join $extracted $cell.spice]
    if {![file readable $path]} {
        set config [expr {[string match ibt_* $cell] ? "signoff/ibtrim.toml" : "build/datasheets/kit/kit.toml"}]
        error "the extracted netlist $path of $cell is missing; run signoff extract $config $cell"
    }
    return $path
}

# the edge times of every transient (ns)
proc ibt::bench::times {slew load} {
    variable start
    variable settle
    variable settle_per_pF
    set ramp [expr {$slew / 0.6}]
    set window [expr {$ramp + $settle + $settle_per_pF * $load}]
    return [dict create t1 $start ramp $ramp t2 [expr {$start + $window}] stop [expr {$start + 2 * $window}]]
}

# the sources, load and instance of one side's cell
proc ibt::bench::instance {side cell path inputs outputs load} {
    set nodes {}
    foreach port [ibt::deck::ports $path $cell] {
        switch -- $port {
            VPWR - VPB { lappend nodes vpwr }
            VGND - VNB { lappend nodes vgnd }
            default {
                if {$port ni [concat $inputs $outputs]} {
                    error "$cell has a port $port that is no pin of the bench: [concat $inputs $outputs]"
                }
                lappend nodes ${side}_[string tolower $port]
            }
        }
    }
    set lines [list ".include \"[file normalize $path]\""]
    foreach pin $inputs {
        set node ${side}_[string tolower $pin]
        lappend lines "v$node $node 0 pwl(0 0 1n 0)"
    }
    foreach output $outputs {
        set node ${side}_[string tolower $output]
        lappend lines "c$node $node 0 [format %.7gp $load]"
    }
    lappend lines "x$side $nodes $cell"
    return $lines
}

# alter lines that drive one side's related pin up and down and hold its side pins
proc ibt::bench::drive {side inputs related state times vdd} {
    dict with times {}
    set lines {}
    foreach pin $inputs {
        set node ${side}_[string tolower $pin]
        if {$pin eq $related} {
            lassign [lmap t [list $t1 [expr {$t1 + $ramp}] $t2 [expr {$t2 + $ramp}]] {ibt::deck::ns $t}] rising risen falling fallen
            set points [list 0 0 $rising 0 $risen $vdd $falling $vdd $fallen 0]
        } else {
            set level [expr {[dict get $state $pin] ? $vdd : 0}]
            set points [list 0 $level [ibt::deck::ns $stop] $level]
        }
        lappend lines "alter @v$node\[pwl\] = \[ $points \]"
    }
    return $lines
}

# meas lines of one side: delay, transition and settled level of both output edges
proc ibt::bench::timing {name side related output sense times vdd} {
    set half [format %.6g [expr {$vdd / 2}]]
    set low [format %.6g [expr {0.2 * $vdd}]]
    set high [format %.6g [expr {0.8 * $vdd}]]
    set in v(${side}_[string tolower $related])
    set out v(${side}_[string tolower $output])
    set lines {}
    foreach edge [ibt::deck::edges $sense] input {rise fall} until {t2 stop} {
        set key ${name}_${side}_$edge
        set from [expr {$edge eq "rise" ? $low : $high}]
        set to [expr {$edge eq "rise" ? $high : $low}]
        lappend lines "meas tran ${key}_delay trig $in val=$half $input=1 targ $out val=$half $edge=1" \
            "meas tran ${key}_transition trig $out val=$from $edge=1 targ $out val=$to $edge=1" \
            "meas tran ${key}_level find $out at=[ibt::deck::ns [dict get $times $until]]"
        foreach quantity {delay transition level} {
            lappend lines "echo \"ibt ${key}_$quantity = \$&${key}_$quantity\""
        }
    }
    return $lines
}

# one transient name for each arc and side state, as {name arc state}
proc ibt::bench::transients {cell} {
    set result {}
    set a 0
    foreach arc [ibt::plan::arcs $cell] {
        set s 0
        foreach state [dict get $arc states] {
            lappend result [list a${a}s$s $arc $state]
            incr s
        }
        incr a
    }
    return $result
}

# the whole deck of one cell pair as text, with the model lines of its process
proc ibt::bench::deck {cell kitcell slew load models} {
    variable step
    variable sides
    variable corner
    set operating [ibt::plan::corner $corner]
    dict with operating {}
    set description [ibt::arcs::cell $cell]
    set inputs [dict get $description inputs]
    set outputs [dict keys [dict get $description outputs]]
    set lines [list "* $cell beside $kitcell, written by datasheet/bench.tcl" \
        {*}$models ".temp $temp" "vpwr vpwr 0 $vdd" "vgnd vgnd 0 0"]
    foreach side $sides name [list $cell $kitcell] {
        lappend lines {*}[instance $side $name [netlist $name] $inputs $outputs $load]
    }
    lappend lines "" ".control" "set num_threads=1" "set noaskquit"
    set times [times $slew $load]
    foreach transient [transients $cell] {
        lassign $transient name arc state
        set related [dict get $arc related]
        lappend lines "* $name: $related to [dict get $arc output] in $state"
        foreach side $sides {
            lappend lines {*}[drive $side $inputs $related $state $times $vdd]
        }
        # run a little past the last level check, which ngspice refuses at the very end
        lappend lines "tran $step [ibt::deck::ns [expr {[dict get $times stop] + 0.01}]]"
        foreach side $sides {
            lappend lines {*}[timing $name $side $related [dict get $arc output] [dict get $arc sense] $times $vdd]
        }
    }
    lappend lines "echo \"ibt done = 1\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# the names that a deck must print
proc ibt::bench::expected {cell} {
    variable sides
    set names {}
    foreach transient [transients $cell] {
        foreach side $sides {
            foreach edge {rise fall} {
                foreach quantity {delay transition level} {
                    lappend names [lindex $transient 0]_${side}_${edge}_$quantity
                }
            }
        }
    }
    return $names
}
