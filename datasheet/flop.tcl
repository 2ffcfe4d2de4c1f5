# The datasheet page of a flop

namespace eval ibt::sheet {
    # the flop's arcs on the page, as {related timing_type edges}
    variable flop_arcs {
        CLK rising_edge {rise fall}
        RESET_B clear {fall}
    }
    # its constraints, as {pin timing_type table name}
    variable flop_constraints {
        D setup_rising rise_constraint "setup, D rising"
        D setup_rising fall_constraint "setup, D falling"
        D hold_rising rise_constraint "hold, D rising"
        D hold_rising fall_constraint "hold, D falling"
        RESET_B recovery_rising rise_constraint "recovery of RESET_B"
        RESET_B removal_rising rise_constraint "removal of RESET_B"
    }
    # the slew (ns) of the constraints on the page: the middle of Ibtrim's 3 by 3 tables
    variable constraint_slew 0.122474
    # its pulse widths, as {pin attribute edge name}, Ibtrim's as attributes at
    # the fastest slew and the kits' as min_pulse_width tables, read there
    variable flop_widths {
        CLK min_pulse_width_high rise_constraint "CLK high"
        CLK min_pulse_width_low fall_constraint "CLK low"
        RESET_B min_pulse_width_low fall_constraint "RESET_B low"
    }
    variable width_slew 0.01
}

# The figure of every view of a flop's page, in the order of its columns:
# Ibtrim, hd and hs at tt, then Ibtrim and hd at ss. The lambda takes the
# view's name, its cell, its Liberty path and its cell group.
proc ibt::sheet::over_views {views lambda} {
    lmap view {ours_tt_025C_1v80 hd_tt_025C_1v80 hs_tt_025C_1v80 ours_ss_100C_1v60 hd_ss_100C_1v60} {
        apply $lambda $view {*}[dict get $views $view]
    }
}

# the timing group of a pin of a Liberty cell group from a related pin with a
# timing type, or "" where it has none
proc ibt::sheet::timing_of {group pin related type} {
    set pin [lindex [ibt::library::groups $group pin $pin] 0]
    foreach timing [ibt::library::groups $pin timing] {
        if {[ibt::library::attribute $timing related_pin] eq $related && [ibt::library::attribute $timing timing_type] eq $type} {
            return $timing
        }
    }
    return ""
}

# a table of a timing group at two index points, or - where the group or the table is missing
proc ibt::sheet::table_at {timing kind x y where} {
    if {$timing eq ""} {
        return -
    }
    set table [lindex [ibt::library::groups $timing $kind] 0]
    if {$table eq ""} {
        return -
    }
    interpolate $table $x $y $where
}

# the delays and transitions of the clock and clear arcs at each load, for every view
proc ibt::sheet::flop_timing {views} {
    variable flop_arcs
    variable slew
    variable loads
    set rows {}
    foreach {related type edges} $flop_arcs {
        foreach edge $edges {
            foreach load $loads {
                foreach kind [list cell_$edge ${edge}_transition] label {Delay Transition} {
                    set values [over_views $views [list {view cell path group} \
                        "ibt::sheet::table_at \[ibt::sheet::timing_of \$group Q $related $type\] $kind $slew $load \$path"]]
                    lassign $values tt hd hs ss hd_ss
                    lappend rows [list "$related to Q" "$edge, $label" $load [dash_or ps $tt] [dash_or ps $hd] [ratio $tt $hd] \
                        [dash_or ps $hs] [ratio $tt $hs] [dash_or ps $ss] [dash_or ps $hd_ss] [ratio $ss $hd_ss]]
                }
            }
        }
    }
    set text "## Clock and clear arcs\n\nDelay and transition in ps at an input transition of $slew ns, interpolated from each Liberty.\n\n"
    append text [table {Arc "Edge, figure" "Load (pF)" "Ibtrim tt" "hd tt" Ratio "hs tt" Ratio "Ibtrim ss" "hd ss" Ratio} $rows]
    return $text
}

# the constraints at the middle slew of the clock and of the constrained pin, for every view
proc ibt::sheet::flop_constraints {views} {
    variable flop_constraints
    variable constraint_slew
    set rows {}
    foreach {pin type kind name} $flop_constraints {
        set values [over_views $views [list {view cell path group} \
            "ibt::sheet::table_at \[ibt::sheet::timing_of \$group $pin CLK $type\] $kind $constraint_slew $constraint_slew \$path"]]
        lassign $values tt hd hs ss hd_ss
        lappend rows [list $name [dash_or ps $tt] [dash_or ps $hd] [dash_or ps $hs] [dash_or ps $ss] [dash_or ps $hd_ss]]
    }
    set text "## Constraints\n\nSetup, hold, recovery and removal in ps against the rising edge of CLK, at a\
        transition of $constraint_slew ns of CLK and of the constrained pin, the middle of Ibtrim's 3 by 3 tables,\
        interpolated in the kits' tables. A negative figure lets the pin move after the clock's edge (setup,\
        recovery) or before it (hold, removal). The kits' figures are not ratios to Ibtrim's, as a constraint near\
        zero makes a ratio meaningless.\n\n"
    append text [table {Constraint "Ibtrim tt" "hd tt" "hs tt" "Ibtrim ss" "hd ss"} $rows]
    return $text
}

# a pulse width (ns) of a view: Ibtrim's attribute, or a kit's min_pulse_width table at the slew
proc ibt::sheet::width_of {group pin attribute edge slew own where} {
    set group [lindex [ibt::library::groups $group pin $pin] 0]
    if {$group eq ""} {
        return -
    }
    if {$own} {
        set value [ibt::library::attribute $group $attribute]
        return [expr {$value eq "" ? "-" : [number $value "$attribute of $pin in $where"]}]
    }
    foreach timing [ibt::library::groups $group timing] {
        if {[ibt::library::attribute $timing timing_type] ne "min_pulse_width"} continue
        set table [lindex [ibt::library::groups $timing $edge] 0]
        if {$table eq ""} continue
        lassign [ibt::library::table $table "the $edge table of the pulse width of $pin in $where"] index - values
        if {[lindex $index 0] != $slew} {
            error "the $edge table of the pulse width of $pin in $where starts at [lindex $index 0] ns, not at $slew ns"
        }
        # a table in one index is one row
        return [lindex $values 0 0]
    }
    return -
}

# the least pulse widths, for every view
proc ibt::sheet::flop_widths {views} {
    variable flop_widths
    variable width_slew
    set rows {}
    foreach {pin attribute edge name} $flop_widths {
        set values [over_views $views [list {view cell path group} \
            "ibt::sheet::width_of \$group $pin $attribute $edge $width_slew \[string match ours_* \$view\] \$path"]]
        lassign $values tt hd hs ss hd_ss
        lappend rows [list $name [dash_or ps $tt] [dash_or ps $hd] [ratio $tt $hd] [dash_or ps $hs] [ratio $tt $hs] \
            [dash_or ps $ss] [dash_or ps $hd_ss] [ratio $ss $hd_ss]]
    }
    set text "## Pulse widths\n\nThe least pulse widths in ps at a transition of $width_slew ns: Ibtrim's\
        `min_pulse_width_high` and `min_pulse_width_low`, and the first entry of each kit's `min_pulse_width` table.\n\n"
    append text [table {Pulse "Ibtrim tt" "hd tt" Ratio "hs tt" Ratio "Ibtrim ss" "hd ss" Ratio} $rows]
    return $text
}

# the mean leakage (nW) of every view, its cell_leakage_power
proc ibt::sheet::flop_leakage {views} {
    set values [over_views $views {{view cell path group} {ibt::sheet::attribute $group cell_leakage_power}}]
    set text "## Leakage\n\nThe mean leakage power in nW of each Liberty's states, its cell_leakage_power.\n\n"
    append text [table {Figure "Ibtrim tt" "hd tt" Ratio "hs tt" Ratio "Ibtrim ss" "hd ss" Ratio} \
        [list [leakage_row Mean $values]]]
    return $text
}

# the page of a flop
proc ibt::sheet::flop_page {root cell} {
    set views [views $root $cell]
    set hd [ibt::kit::nearest $cell hd]
    set hs [ibt::kit::nearest $cell hs]
    lassign [size_section $root $cell] size
    set sections [list \
        "<!-- Written by datasheet/datasheet.tcl from the committed Liberty, LEF and CDL; do not edit. -->" \
        "# $cell" \
        "Q takes D at the rising edge of CLK, and is low while RESET_B is low. The nearest kit cells are $hd\
        and, at the same row height of 3.33 um, $hs. Figures of the hs cell are given at tt only, because the\
        sky130hs platform has no Liberty at ss. A flop has no same-bench row." \
        $size [pin_section $views] [transistor_section $root $cell] [flop_timing $views] \
        [flop_constraints $views] [flop_widths $views] [flop_leakage $views]]
    return "[join $sections \n\n]\n"
}
