#!/usr/bin/env tclsh
# Trim order of the trimmed stage's tables

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech files.tcl]
foreach step {library logic} {
    source [file join $root char $step.tcl]
}

namespace eval ibt::trim {
    variable cell ibt_dlyt3_1
    variable output Y
    variable related A
    # the trim pins, most significant first, and the delay tables judged
    variable pins {T2 T1 T0}
    variable kinds {cell_rise cell_fall}
}

# The code (0 to 7) in which a when holds, read as T2 T1 T0; a when that
# holds in no code or in more than one is refused
proc ibt::trim::code {when where} {
    variable pins
    set found [ibt::logic::codes $when $pins]
    if {[llength $found] != 1} {
        error "$where: when \"$when\" holds in [expr {[llength $found] ? "codes [join $found {, }]" : "no code"}], not in one"
    }
    return [lindex $found 0]
}

# The delay tables of the cell in a Liberty file as {kind {code table ...} ...},
# each table {index_1 index_2 rows}, found by each timing group's when alone
proc ibt::trim::tables {path} {
    variable cell
    variable output
    variable related
    variable kinds
    set library [ibt::library::read $path]
    set group [lindex [ibt::library::groups $library cell $cell] 0]
    if {$group eq ""} {
        error "Liberty $path holds no cell $cell"
    }
    set pin [lindex [ibt::library::groups $group pin $output] 0]
    if {$pin eq ""} {
        error "$cell in $path has no pin $output"
    }
    set result [dict create]
    foreach timing [ibt::library::groups $pin timing] {
        if {[ibt::library::attribute $timing related_pin] ne $related} continue
        set when [ibt::library::attribute $timing when]
        set code [code $when "$cell in $path"]
        foreach kind $kinds {
            set where "$cell in $path, $kind of code $code"
            set table [lindex [ibt::library::groups $timing $kind] 0]
            if {$table eq ""} {
                error "$where is missing"
            }
            if {[dict exists $result $kind $code]} {
                error "$where is given twice"
            }
            dict set result $kind $code [ibt::library::table $table $where]
        }
    }
    foreach kind $kinds {
        for {set code 0} {$code < 8} {incr code} {
            if {![dict exists $result $kind $code]} {
                error "$cell in $path has no $kind table for code $code"
            }
        }
    }
    return $result
}

# The points of one kind of table where a code's step to the next is not
# above zero or under half the mean step (d(7) - d(0)) / 14, each as a
# line, and the least step over half the mean step at any point
proc ibt::trim::judge {tables kind} {
    set first [dict get $tables $kind 0]
    lassign $first slews loads
    for {set code 1} {$code < 8} {incr code} {
        lassign [dict get $tables $kind $code] other_slews other_loads
        if {$other_slews ne $slews || $other_loads ne $loads} {
            error "the $kind table of code $code has other indexes than that of code 0"
        }
    }
    set failures {}
    set least ""
    foreach slew $slews i [ibt::trim::points $slews] {
        foreach load $loads j [ibt::trim::points $loads] {
            set delays [lmap code {0 1 2 3 4 5 6 7} {lindex [dict get $tables $kind $code] 2 $i $j}]
            set half [expr {([lindex $delays 7] - [lindex $delays 0]) / 14.0}]
            for {set code 0} {$code < 7} {incr code} {
                set step [expr {[lindex $delays $code+1] - [lindex $delays $code]}]
                set share [expr {$half > 0 ? $step / $half : -1.0}]
                if {$least eq "" || $share < $least} {
                    set least $share
                }
                if {$step <= 0 || $share < 1.0} {
                    lappend failures [format "%s at slew %s ns and load %s pF: code %d to %d steps %.2f ps, under half the mean step of %.2f ps" \
                        $kind $slew $load $code [expr {$code + 1}] [expr {$step * 1000}] [expr {$half * 1000}]]
                }
            }
        }
    }
    return [list $failures $least]
}

# the positions 0 to n - 1 of a list
proc ibt::trim::points {items} {
    set result {}
    for {set k 0} {$k < [llength $items]} {incr k} {
        lappend result $k
    }
    return $result
}

# judge every delay table of one Liberty file; the failures, and the least share
proc ibt::trim::check {path} {
    variable kinds
    set tables [tables $path]
    set failures {}
    set least ""
    foreach kind $kinds {
        lassign [judge $tables $kind] found share
        lappend failures {*}$found
        if {$least eq "" || $share < $least} {
            set least $share
        }
    }
    return [list $failures $least]
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}
if {![llength $argv]} {
    puts stderr "usage: tclsh char/trim_order.tcl LIBERTY ..."
    exit 2
}
set status 0
foreach path $argv {
    if {[catch {ibt::trim::check $path} result]} {
        puts "trim-order: FAIL $path: $result"
        set status 1
        continue
    }
    lassign $result failures least
    foreach line $failures {
        puts "trim-order: $path: $line"
    }
    set verdict [expr {[llength $failures] ? "FAIL" : "pass"}]
    puts [format "trim-order: %s %s: %d failing steps, least step %.2f times half the mean step" $verdict $path [llength $failures] $least]
    if {[llength $failures]} {
        set status 1
    }
}
exit $status
