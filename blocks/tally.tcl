# Counting a block's cells by master

source [file join [file dirname [file dirname [file normalize [info script]]]] tech files.tcl]

namespace eval ibt::tally {
    # cells that the flow adds and the netlist never names
    variable physical {ibt_tap_1 ibt_fill_1}
}

# instances of a structural netlist, as a dict of master and count
proc ibt::tally::netlist {path} {
    set text [ibt::files::read $path "netlist $path is missing or unreadable"]
    set text [regsub -all {//[^\n]*} $text ""]
    set text [regsub -all {/\*.*?\*/} $text ""]
    set text [regsub -all {\mendmodule\M} $text ";"]
    set counts [dict create]
    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq "" || [regexp {^(module|input|output|inout|wire|assign) } $statement]} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) (.*)$} $statement -> master rest]
            || [set names [instances $rest]] == 0} {
            error "can't read the netlist statement '$statement'"
        }
        dict incr counts $master $names
    }
    if {![dict size $counts]} {
        error "netlist $path names no cell"
    }
    return $counts
}

# The number of instances in the list "name (ports), name (ports)" of one
# statement, or 0 where the list does not parse. An instance array (u[1:0]) is
# refused, so that every name counts exactly one cell.
proc ibt::tally::instances {list} {
    set count 0
    while 1 {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_$]* ?|\\\S+ )\(} $list whole]} {
            return 0
        }
        set end [closing $list [expr {[string length $whole] - 1}]]
        if {$end < 0} {
            return 0
        }
        incr count
        set list [string trimleft [string range $list $end+1 end]]
        if {$list eq ""} {
            return $count
        }
        if {![regexp {^, ?(.*)$} $list -> list]} {
            return 0
        }
    }
}

# the index of the parenthesis that closes the one at start, or -1
proc ibt::tally::closing {text start} {
    set depth 0
    for {set i $start} {$i < [string length $text]} {incr i} {
        switch -- [string index $text $i] {
            ( { incr depth }
            ) { if {[incr depth -1] == 0} { return $i } }
        }
    }
    return -1
}

# "master count" lines, as written by blocks/count.tcl, as a dict
proc ibt::tally::listing {text} {
    set counts [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^master (\S+) ([0-9]+)$} $line -> master count]} {
            error "can't read the count line '$line'"
        }
        dict set counts $master $count
    }
    return $counts
}

# Compare: every master of the netlist is in the block as often, the block holds
# no other logic cell, and the taps and fills are reported apart.
proc ibt::tally::compare {expected found} {
    variable physical
    set differences {}
    foreach master [lsort -unique [concat [dict keys $expected] [dict keys $found]]] {
        if {$master in $physical} continue
        set want [expr {[dict exists $expected $master] ? [dict get $expected $master] : 0}]
        set have [expr {[dict exists $found $master] ? [dict get $found $master] : 0}]
        if {$want != $have} {
            lappend differences "$master: the netlist names $want, the block holds $have"
        }
    }
    set apart [lmap master $physical {
        list $master [expr {[dict exists $found $master] ? [dict get $found $master] : 0}]
    }]
    return [dict create differences $differences physical $apart]
}
