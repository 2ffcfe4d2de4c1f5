# Timing, energy and leakage sections of a page

namespace eval ibt::sheet {}

# an arc's name on a page, with its condition where it has one
proc ibt::sheet::arc_name {arc} {
    lassign $arc output related sense when
    set name "$related to $output"
    if {$when ne ""} {
        append name " when $when"
    }
    return $name
}

# Delay and transition of every arc, edge and load at one corner. A load over
# the cell's max_capacitance is left out. At tt the hs cell stands beside.
proc ibt::sheet::timing_section {views corner} {
    variable slew
    variable loads
    lassign [dict get $views ours_$corner] cell path group
    lassign [dict get $views hd_$corner] hd hd_path hd_group
    set with_hs [dict exists $views hs_$corner]
    set header {Arc Edge "Load (pF)" "Delay (ps)" hd Ratio "Transition (ps)" hd Ratio}
    if {$with_hs} {
        lassign [dict get $views hs_$corner] hs hs_path hs_group
        set header {Arc Edge "Load (pF)" "Delay (ps)" hd Ratio hs Ratio "Transition (ps)" hd Ratio hs Ratio}
    }
    set rows {}
    set left {}
    if {![llength [arcs $group]]} {
        return "## Timing at $corner\n\n$cell has no timing arc, because no output depends on an input."
    }
    foreach arc [shown_arcs $group] {
        lassign $arc output related sense when
        set limit [attribute [pin $group $output] max_capacitance]
        foreach edge {rise fall} {
            foreach load $loads {
                if {$load > $limit} {
                    lappend left "$load pF on $output"
                    continue
                }
                lassign [timing $path $group $output $related $sense $edge $slew $load $when] delay transition
                lassign [timing $hd_path $hd_group $output $related $sense $edge $slew $load] hd_delay hd_transition
                set row [list [arc_name $arc] "$output $edge" $load [ps $delay] [ps $hd_delay] [ratio $delay $hd_delay]]
                if {$with_hs} {
                    lassign [timing $hs_path $hs_group $output $related $sense $edge $slew $load] hs_delay hs_transition
                    lappend row [ps $hs_delay] [ratio $delay $hs_delay]
                }
                lappend row [ps $transition] [ps $hd_transition] [ratio $transition $hd_transition]
                if {$with_hs} {
                    lappend row [ps $hs_transition] [ratio $transition $hs_transition]
                }
                lappend rows $row
            }
        }
    }
    set text "## Timing at $corner\n\nAt an input transition of $slew ns, interpolated from each Liberty. Where a\
        kit cell splits an arc by state, its slowest group is shown."
    if {[llength [shown_arcs $group]] < [llength [arcs $group]]} {
        append text " Of the trim codes, the first and the last are shown here, and the table of trim codes gives\
            every code."
    }
    if {[llength $left]} {
        append text " Loads over the cell's max_capacitance are left out: [join [lsort -unique $left] {, }]."
    }
    append text "\n\n[table $header $rows]"
    return $text
}

# Energy of each input's transitions at one point, both output edges and their
# sum, at tt and ss
proc ibt::sheet::energy_section {views} {
    variable slew
    variable energy_load
    lassign [dict get $views ours_tt_025C_1v80] cell path group
    set order {ours_tt_025C_1v80 hd_tt_025C_1v80 hs_tt_025C_1v80 ours_ss_100C_1v60 hd_ss_100C_1v60}
    set rows {}
    if {![llength [arcs $group]]} {
        return "## Energy\n\n$cell has no input, so no input transition spends energy."
    }
    foreach arc [lsort -unique -index 1 [arcs $group]] {
        lassign $arc output related
        set sums [lmap view $order {expr 0.0}]
        foreach edge {rise fall} {
            set figures [lmap view $order {
                lassign [dict get $views $view] name view_path view_group
                energy $view_path $view_group $output $related $edge $slew $energy_load
            }]
            set sums [lmap sum $sums figure $figures {expr {$sum + $figure}}]
            lappend rows [energy_row $related "$output $edge" $figures]
        }
        lappend rows [energy_row $related "$output rise + fall" $sums]
    }
    set text "## Energy\n\nInternal energy in fJ of each output edge that an input causes, at an input transition\
        of $slew ns and a load of $energy_load pF. Each edge leaves out half of the load's C x VDD^2, as the\
        kit's own tables do, so rise and fall compare edge by edge. The rise + fall row is the energy of a whole\
        input cycle less the load's C x VDD^2, which is the same in any split between the edges. Where an input\
        has several internal power groups, the greatest is shown. A negative figure means that the supply takes\
        back more charge than it gives during that edge.\n\n"
    append text [table {Input Edge "Ibtrim tt" "hd tt" Ratio "hs tt" Ratio "Ibtrim ss" "hd ss" Ratio} $rows]
    return $text
}

# one energy row from the five views' figures
proc ibt::sheet::energy_row {input edge values} {
    lassign $values tt hd hs ss hd_ss
    list $input $edge [fj $tt] [fj $hd] [ratio $tt $hd] [fj $hs] [ratio $tt $hs] [fj $ss] [fj $hd_ss] [ratio $ss $hd_ss]
}

# leakage of every input state and the mean, at tt and ss
proc ibt::sheet::leakage_section {views} {
    set inputs [pins [lindex [dict get $views ours_tt_025C_1v80] 2] input]
    set order {ours_tt_025C_1v80 hd_tt_025C_1v80 hs_tt_025C_1v80 ours_ss_100C_1v60 hd_ss_100C_1v60}
    foreach view $order {
        set states($view) [state_leakage [lindex [dict get $views $view] 2] $inputs]
    }
    set rows {}
    foreach state [dict keys $states(ours_tt_025C_1v80)] {
        set values [lmap view $order {dict get $states($view) $state}]
        set name [ibt::liberty::condition $state]
        lappend rows [leakage_row [expr {$name eq "" ? "-" : $name}] $values]
    }
    set means [lmap view $order {mean [dict values $states($view)]}]
    lappend rows [leakage_row Mean $means]
    set text "## Leakage\n\nLeakage power in nW of every input state, from each Liberty.\n\n"
    append text [table {State "Ibtrim tt" "hd tt" Ratio "hs tt" Ratio "Ibtrim ss" "hd ss" Ratio} $rows]
    return [list $text [lindex $means 0] [lindex $means 1] [lindex $means 2]]
}

# one leakage row from the five views' figures
proc ibt::sheet::leakage_row {name values} {
    lassign $values tt hd hs ss hd_ss
    list $name [nw $tt] [nw $hd] [ratio $tt $hd] [nw $hs] [ratio $tt $hs] [nw $ss] [nw $hd_ss] [ratio $ss $hd_ss]
}
