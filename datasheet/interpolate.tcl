# Table look-up between grid points

namespace eval ibt::sheet {}

# a number from a table, refused unless finite
proc ibt::sheet::number {value what} {
    if {![string is double -strict $value] || [catch {expr {$value * 0.0}}]} {
        error "$what holds '$value', which is not a number"
    }
    return $value
}

# the points of an index of a table group
proc ibt::sheet::index {table name} {
    foreach item [lindex $table 3] {
        if {[lindex $item 0] eq "complex" && [lindex $item 1] eq $name} {
            return [lmap value [split [string map {" " ""} [join [lindex $item 2] ,]] ,] {
                number $value "$name of [lindex $table 1]"
            }]
        }
    }
    error "table [lindex $table 1] has no $name"
}

# the position k of the grid interval that holds x, index(k) <= x <= index(k+1)
proc ibt::sheet::bracket {index x what} {
    set last [expr {[llength $index] - 1}]
    if {$last < 1 || $x < [lindex $index 0] || $x > [lindex $index end]} {
        error "$x lies outside the $what index [lindex $index 0] to [lindex $index end]"
    }
    for {set k 0} {$k < $last - 1} {incr k} {
        if {$x <= [lindex $index $k+1]} break
    }
    return $k
}

# Bilinear interpolation of a table in input transition (ns) and load (pF).
# Every variable_1 and variable_2 of the libraries read here is input
# transition and output load, which ibt::sheet::templates holds them to.
proc ibt::sheet::interpolate {table slew load} {
    set slews [index $table index_1]
    set loads [index $table index_2]
    set rows [ibt::library::values $table]
    if {[llength $rows] != [llength $slews] || [llength [lsort -unique [lmap row $rows {llength $row}]]] != 1
            || [llength [lindex $rows 0]] != [llength $loads]} {
        error "table [lindex $table 1] is not [llength $slews] by [llength $loads]"
    }
    set i [bracket $slews $slew "input transition"]
    set j [bracket $loads $load "load"]
    set x0 [lindex $slews $i]
    set x1 [lindex $slews $i+1]
    set y0 [lindex $loads $j]
    set y1 [lindex $loads $j+1]
    set u [expr {($slew - $x0) / ($x1 - $x0)}]
    set v [expr {($load - $y0) / ($y1 - $y0)}]
    foreach {name a b} [list q00 $i $j q01 $i $j+1 q10 $i+1 $j q11 $i+1 $j+1] {
        set $name [number [lindex $rows $a $b] "table [lindex $table 1]"]
    }
    return [expr {(1 - $u) * (1 - $v) * $q00 + (1 - $u) * $v * $q01 + $u * (1 - $v) * $q10 + $u * $v * $q11}]
}
