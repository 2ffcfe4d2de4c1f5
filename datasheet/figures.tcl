# Figures of one cell from its Liberty group

namespace eval ibt::sheet {}

# a pin group of a cell, refused when missing
proc ibt::sheet::pin {cell name} {
    set pin [lindex [ibt::library::groups $cell pin $name] 0]
    if {$pin eq ""} {
        error "Liberty cell [lindex $cell 2 0] has no pin $name"
    }
    return $pin
}

# a numeric attribute of a group, refused when missing or garbled
proc ibt::sheet::attribute {group name} {
    set value [ibt::library::attribute $group $name]
    if {$value eq ""} {
        error "[lindex $group 1] [lindex $group 2 0] has no $name"
    }
    return [number $value "$name of [lindex $group 1] [lindex $group 2 0]"]
}

# a table of a group looked up at one point, its template checked first
proc ibt::sheet::look_up {path group kind slew load} {
    set table [lindex [ibt::library::groups $group $kind] 0]
    if {$table eq ""} {
        error "a group from [ibt::library::attribute $group related_pin] has no $kind table"
    }
    lassign [template $path [lindex $table 2 0]] first second
    if {![string match *transition* $first] || $second ne "total_output_net_capacitance"} {
        error "table $kind of template [lindex $table 2 0] runs over $first and $second"
    }
    return [interpolate $table $slew $load "Liberty $path"]
}

# The timing groups of an output from one related pin with one sense, and
# with one when where a when is given
proc ibt::sheet::timings {cell output related sense {when ""}} {
    set found [lmap timing [ibt::library::groups [pin $cell $output] timing] {
        set other [ibt::library::attribute $timing timing_sense]
        expr {[ibt::library::attribute $timing related_pin] eq $related && $other in [list $sense non_unate]
            && ($when eq "" || [ibt::library::attribute $timing when] eq $when) ? $timing : [continue]}
    }]
    if {![llength $found]} {
        set condition [expr {$when eq "" ? "" : " when $when"}]
        error "Liberty cell [lindex $cell 2 0] has no $sense arc from $related to $output$condition"
    }
    return $found
}

# the greatest of several figures; the first of equals
proc ibt::sheet::greatest {values} {
    if {![llength $values]} {
        error "no figure to choose from"
    }
    set best [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value > $best} {
            set best $value
        }
    }
    return $best
}

# Delay and transition (ns) of one arc and output edge at one point. A kit
# cell may split an arc into several groups by state: the slowest is taken.
proc ibt::sheet::timing {path cell output related sense edge slew load {when ""}} {
    set delays {}
    set transitions {}
    foreach timing [timings $cell $output $related $sense $when] {
        lappend delays [look_up $path $timing cell_$edge $slew $load]
        lappend transitions [look_up $path $timing ${edge}_transition $slew $load]
    }
    set k [lsearch -exact $delays [greatest $delays]]
    return [list [lindex $delays $k] [lindex $transitions $k]]
}

# Energy (pJ) of one output edge caused by one input at one point, the
# greatest over the input's internal power groups
proc ibt::sheet::energy {path cell output related edge slew load} {
    set energies {}
    foreach power [ibt::library::groups [pin $cell $output] internal_power] {
        if {[ibt::library::attribute $power related_pin] eq $related} {
            lappend energies [look_up $path $power ${edge}_power $slew $load]
        }
    }
    if {![llength $energies]} {
        error "Liberty cell [lindex $cell 2 0] has no internal power of $output from $related"
    }
    return [greatest $energies]
}

# the leakage (nW) of every input state as {when value ...}
proc ibt::sheet::leakage {cell} {
    set result {}
    foreach group [ibt::library::groups $cell leakage_power] {
        set when [ibt::library::attribute $group when]
        if {$when eq ""} {
            error "a leakage group of [lindex $cell 2 0] has no when"
        }
        lappend result $when [attribute $group value]
    }
    if {![llength $result]} {
        error "Liberty cell [lindex $cell 2 0] has no leakage of an input state"
    }
    return $result
}

# the mean of a list of numbers
proc ibt::sheet::mean {values} {
    if {![llength $values]} {
        error "no figure to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}
