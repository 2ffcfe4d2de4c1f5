# Table look-up between grid points

namespace eval ibt::sheet {}

# a number of a results file, refused unless it is a decimal number
proc ibt::sheet::number {value what} {
    if {![ibt::library::decimal $value]} {
        error "$what holds '$value', which is not a number"
    }
    return $value
}

# a table's name for a refusal, with the file it comes from where known
proc ibt::sheet::table_name {table where} {
    expr {$where eq "" ? "table [lindex $table 1]" : "table [lindex $table 1] in $where"}
}

# the points of an index of a table group, every entry of the table checked
proc ibt::sheet::index {table name {where ""}} {
    lassign [ibt::library::table $table [table_name $table $where]] index_1 index_2
    return [set $name]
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
# Every entry of the table is checked, not only the four that a point uses.
proc ibt::sheet::interpolate {table slew load {where ""}} {
    lassign [ibt::library::table $table [table_name $table $where]] slews loads rows
    if {[llength $slews] < 2 || [llength $loads] < 2} {
        error "[table_name $table $where] is not a table in two indexes"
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
        set $name [lindex $rows $a $b]
    }
    return [expr {(1 - $u) * (1 - $v) * $q00 + (1 - $u) * $v * $q01 + $u * (1 - $v) * $q10 + $u * $v * $q11}]
}
