# The table of trim codes of a trimmed stage

namespace eval ibt::sheet {
    # the trim inputs, most significant first
    variable trim_pins {T2 T1 T0}
}

# the code (0 to 7) in which a when holds, or -1 where it holds in several or none
proc ibt::sheet::code_of {when} {
    variable trim_pins
    set found [ibt::logic::codes $when $trim_pins]
    return [expr {[llength $found] == 1 ? [lindex $found 0] : -1}]
}

# Delay of each trim code at the bench point at tt and ss, with the step from
# the code below, and d(7)/d(0) of each edge
proc ibt::sheet::trim_section {views} {
    variable slew
    variable energy_load
    lassign [dict get $views ours_tt_025C_1v80] cell
    set header {Code "T2 T1 T0"}
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        lassign [dict get $views ours_$corner] name path group
        foreach arc [arcs $group] {
            lassign $arc output related sense when
            set code [code_of $when]
            if {$code < 0} {
                error "the when '$when' of $cell names no single trim code"
            }
            foreach edge {rise fall} {
                dict set delay $corner $edge $code [lindex [timing $path $group $output $related $sense $edge $slew $energy_load $when] 0]
            }
        }
        lappend header "Rise $corner (ps)" Step "Fall $corner (ps)" Step
    }
    set rows {}
    for {set code 0} {$code < 8} {incr code} {
        set row [list $code [format "%d %d %d" [expr {$code >> 2 & 1}] [expr {$code >> 1 & 1}] [expr {$code & 1}]]]
        foreach corner {tt_025C_1v80 ss_100C_1v60} {
            foreach edge {rise fall} {
                if {![dict exists $delay $corner $edge $code]} {
                    error "the Liberty of $cell at $corner has no arc for trim code $code"
                }
                set value [dict get $delay $corner $edge $code]
                set step [expr {$code ? [ps [expr {$value - [dict get $delay $corner $edge [expr {$code - 1}]]}]] : "-"}]
                lappend row [ps $value] $step
            }
        }
        lappend rows $row
    }
    set ratios {}
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        foreach edge {rise fall} {
            lappend ratios "[format %.2f [expr {[dict get $delay $corner $edge 7] / [dict get $delay $corner $edge 0]}]] ($edge, $corner)"
        }
    }
    set text "## Trim codes\n\nThe A to Y delay of each trim code T2 T1 T0 read as a binary number, at an input\
        transition of $slew ns and a load of $energy_load pF, interpolated from the Liberty, with the step from the\
        code below. d(7)/d(0) is [join $ratios {, }].\n\n"
    append text [table $header $rows]
    return $text
}
