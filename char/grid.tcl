# Index grids of the tables

namespace eval ibt::grid {
    variable size 7
    # input slew index (ns), 20% to 80%
    variable slew_first 0.01
    variable slew_last 1.5
    # least load (pF), and the output slew (ns) at tt that sets the greatest
    variable load_first 0.0005
    variable slew_limit 1.5
}

# size points from first to last, evenly spaced on a log scale, to 7 digits
proc ibt::grid::spaced {first last} {
    variable size
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [format %.7g [expr {$first * pow(double($last) / $first, double($i) / ($size - 1))}]]
    }
    return [check $result]
}

proc ibt::grid::slews {} {
    variable slew_first
    variable slew_last
    return [spaced $slew_first $slew_last]
}

# the loads up to the pin's max_capacitance
proc ibt::grid::loads {max_capacitance} {
    variable load_first
    if {![string is double -strict $max_capacitance] || $max_capacitance <= $load_first} {
        error "max_capacitance '$max_capacitance' pF is not a number over the least load $load_first pF"
    }
    return [spaced $load_first $max_capacitance]
}

# an index holds exactly size positive numbers in rising order
proc ibt::grid::check {index} {
    variable size
    if {[llength $index] != $size} {
        error "an index holds [llength $index] points, not $size: $index"
    }
    set previous 0
    foreach value $index {
        if {![string is double -strict $value] || $value <= $previous} {
            error "an index is not positive and rising at '$value': $index"
        }
        set previous $value
    }
    return $index
}
