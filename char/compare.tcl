#!/usr/bin/env tclsh
# Compare two Liberty files table by table

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char library.tcl]

namespace eval ibt::compare {
    # largest difference, as a share of the reference value
    variable tolerance 0.005
    # the kind of each number; any other attribute is text and must be equal
    variable kinds {
        cell_rise delay cell_fall delay
        rise_transition transition fall_transition transition
        rise_power energy fall_power energy
        index_1 index index_2 index
        capacitance capacitance rise_capacitance capacitance fall_capacitance capacitance
        max_capacitance max_capacitance
        cell_leakage_power leakage value leakage
        area area
    }
    # An energy can lie near zero, where a share of itself means little, so
    # each energy entry may differ by a share of its table's largest magnitude.
    variable floored {energy}
}

proc ibt::compare::number {value} {
    ibt::library::decimal $value
}

proc ibt::compare::kind {name} {
    variable kinds
    expr {[dict exists $kinds $name] ? [dict get $kinds $name] : "text"}
}

# a group's name inside its parent, with the related pin and when that tell
# timing and power groups apart
proc ibt::compare::label {group} {
    set label "[lindex $group 1] ([join [lindex $group 2] {, }])"
    foreach name {related_pin when} {
        set value [ibt::library::attribute $group $name]
        if {$value ne ""} {
            append label " $name $value"
        }
    }
    return $label
}

# the numbers of a table statement, refusing any that is not one
proc ibt::compare::numbers {item path} {
    set values [concat {*}[lmap row [lindex $item 2] {split [string map {" " ""} $row] ,}]]
    foreach value $values {
        if {![number $value]} {
            error "[join $path { / }] holds '$value', which is not a number"
        }
    }
    return $values
}

# Every figure of a group and its subgroups as a dict of path (a list) and
# {kind values floor columns}. A text attribute has kind text, and the values
# of a table take the kind of their table.
proc ibt::compare::figures {group {path {}} {table ""}} {
    variable floored
    if {![llength $path]} {
        set path [list [label $group]]
    }
    set result [dict create]
    set seen [dict create]
    # a table's entries must be decimal numbers that fill its indexes
    if {[lsearch -exact -index 1 [lindex $group 3] values] >= 0} {
        ibt::library::table $group [join $path { / }]
    }
    foreach item [lindex $group 3] {
        lassign $item type name
        switch -- $type {
            attr {
                set value [lindex $item 2]
                set kind [kind $name]
                if {[dict exists $result [concat $path [list $name]]]} {
                    error "[join $path { / }] gives $name twice"
                }
                if {$kind ne "text" && ![number $value]} {
                    error "[join [concat $path [list $name]] { / }] holds '$value', which is not a number"
                }
                dict set result [concat $path [list $name]] [list $kind [list $value] 0 1]
            }
            complex {
                if {$name ni {values index_1 index_2}} {
                    dict set result [concat $path [list $name]] [list text [list [lindex $item 2]] 0 1]
                    continue
                }
                set kind [kind [expr {$name eq "values" && $table ne "" ? $table : $name}]]
                set values [numbers $item [concat $path [list $name]]]
                set floor 0
                if {$kind in $floored} {
                    set floor [tcl::mathfunc::max 0 {*}[lmap value $values {expr {abs($value)}}]]
                }
                set columns [llength [split [lindex $item 2 0] ,]]
                dict set result [concat $path [list $name]] [list $kind $values $floor $columns]
            }
            group {
                # a second group of the same label gets a count
                set label [label $item]
                dict incr seen $label
                if {[dict get $seen $label] > 1} {
                    append label " #[dict get $seen $label]"
                }
                set result [dict merge $result [figures $item [concat $path [list $label]] $name]]
            }
        }
    }
    return $result
}

# the cell a figure belongs to, or library
proc ibt::compare::cell {path} {
    if {[regexp {^cell \(([^,)]+)\)} [lindex $path 1] -> name]} {
        return $name
    }
    return library
}

# a figure's place for a reader: its path below the cell, and row and column
proc ibt::compare::place {path columns position} {
    set text [join [lrange $path 2 end] { / }]
    if {$columns > 1 || [lindex $path end] in {values index_1 index_2}} {
        append text " row [expr {$position / $columns + 1}] column [expr {$position % $columns + 1}]"
    }
    return $text
}

# Compare the entries of one numeric figure with the new file's, adding to
# the worst of its cell and kind ({count share place reference new plain})
# and to the failures. The share is the difference against the reference
# value, or its table's floor, and plain against the value alone.
proc ibt::compare::entries {path figure others worstName failuresName} {
    variable tolerance
    upvar 1 $worstName worst $failuresName failures
    lassign $figure kind values floor columns
    set key [list [cell $path] $kind]
    if {![dict exists $worst $key]} {
        dict set worst $key [list 0 -1 "" "" "" 0]
    }
    set position -1
    foreach was $values now $others {
        incr position
        set difference [expr {abs($now - $was)}]
        set scale [expr {max(abs($was), $floor)}]
        set share [expr {$scale > 0 ? $difference / $scale : ($difference > 0 ? 1e300 : 0.0)}]
        set plain [expr {$was != 0 ? $difference / abs($was) : $share}]
        lassign [dict get $worst $key] count most place old young most_plain
        if {$share > $most} {
            lassign [list $share [place $path $columns $position] $was $now] most place old young
        }
        dict set worst $key [list [incr count] $most $place $old $young [expr {max($most_plain, $plain)}]]
        if {$share > $tolerance} {
            lappend failures "[place $path $columns $position] of [lindex $key 0] is $now against $was, [format %.3f [expr {100 * $share}]]% off"
        }
    }
}

# Compare the figures of a reference and a new file; returns {worst failures}
proc ibt::compare::differences {reference new} {
    set worst [dict create]
    set failures {}
    dict for {path figure} $reference {
        set where [join $path { / }]
        if {![dict exists $new $path]} {
            lappend failures "missing from the new file: $where"
            continue
        }
        lassign $figure kind values
        lassign [dict get $new $path] other others
        if {$kind ne $other || [llength $values] != [llength $others]} {
            lappend failures "$where is $kind of [llength $values] values in the reference and $other of [llength $others] in the new file"
        } elseif {$kind eq "text" && $values ne $others} {
            lappend failures "$where is '[lindex $values 0]' in the reference and '[lindex $others 0]' in the new file"
        } elseif {$kind ne "text"} {
            entries $path $figure $others worst failures
        }
    }
    dict for {path figure} $new {
        if {![dict exists $reference $path]} {
            lappend failures "missing from the reference: [join $path { / }]"
        }
    }
    return [list $worst $failures]
}

# compare two Liberty files, print the worst of each cell and kind, and
# return whether every figure is within the tolerance
proc ibt::compare::files {reference new} {
    variable tolerance
    variable floored
    lassign [differences [figures [ibt::library::read $reference]] [figures [ibt::library::read $new]]] worst failures
    set most -1
    set total 0
    dict for {key row} $worst {
        lassign $key cell kind
        lassign $row count share place was now plain
        incr total $count
        set line "compare: $cell $kind: $count values, worst [format %.4f [expr {100 * $share}]]%"
        if {$kind in $floored} {
            append line " of its table's largest magnitude (against their own values, worst [format %.4f [expr {100 * $plain}]]%)"
        }
        puts "$line, at $place ($now against $was)"
        if {$share > $most} {
            lassign [list $share "$cell $kind"] most at
        }
    }
    foreach failure $failures {
        puts "compare: $failure"
    }
    if {$total == 0} {
        lappend failures "no figures to compare"
        puts "compare: no figures to compare"
    }
    set verdict [expr {[llength $failures] ? "FAIL" : "PASS"}]
    set worst_text [expr {$most >= 0 ? ", worst [format %.4f [expr {100 * $most}]]% in $at" : ""}]
    puts "compare: $verdict, $total values against a tolerance of [expr {100 * $tolerance}]%$worst_text, [llength $failures] failures"
    return [expr {[llength $failures] == 0}]
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh char/compare.tcl REFERENCE.lib NEW.lib"
    exit 2
}
if {[catch {ibt::compare::files {*}$argv} passed]} {
    puts stderr "compare: $passed"
    exit 1
}
exit [expr {!$passed}]
