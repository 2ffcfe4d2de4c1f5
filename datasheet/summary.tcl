# Same-bench section, page summary and the index

namespace eval ibt::sheet {}

# the same-bench rows beside both Liberty figures at the bench's point
proc ibt::sheet::bench_section {views rows} {
    variable slew
    variable energy_load
    lassign [dict get $views ours_tt_025C_1v80] cell path group
    lassign [dict get $views hd_tt_025C_1v80] hd hd_path hd_group
    set lines {}
    foreach row $rows {
        lassign $row related sense edge delay transition hd_delay hd_transition state
        lassign [bench_arc $group $related $sense $state] output when
        set ours [lindex [timing $path $group $output $related $sense $edge $slew $energy_load $when] 0]
        set kit [lindex [timing $hd_path $hd_group $output $related $sense $edge $slew $energy_load] 0]
        lappend lines [list "$related to $output" "$output $edge" $state [ps $delay] [ps $ours] [ratio $delay $ours] \
            [ps $hd_delay] [ps $kit] [ratio $hd_delay $kit]]
    }
    set text "## Same bench\n\nOne ngspice deck at tt simulates the extracted $cell and the extracted $hd side by\
        side, both from `signoff extract`, with the same input ramp ($slew ns), load ($energy_load pF) and side\
        inputs. Each row is the side state in which $cell is slowest. Beside each simulated delay stands its\
        own Liberty's figure at the same point, so that the ratio shows where a Liberty and its transistors\
        disagree.\n\n"
    append text [table {Arc Edge "Side state" "Ibtrim simulated (ps)" "Ibtrim Liberty" Ratio "hd simulated" "hd Liberty" Ratio} $lines]
    return $text
}

# Our arc of a same-bench row as {output when}: the arc from the related pin
# with that sense whose when holds in the row's side state (such as !T0&T1&!T2)
proc ibt::sheet::bench_arc {group related sense state} {
    set side {}
    if {$state ne "-"} {
        foreach term [split $state &] {
            dict set side [string trimleft $term !] [expr {[string match !* $term] ? 0 : 1}]
        }
    }
    foreach arc [arcs $group] {
        lassign $arc output from other when
        if {$from eq $related && $other eq $sense && ($when eq "" || [ibt::logic::value $when $side])} {
            return [list $output $when]
        }
    }
    error "the same bench has an arc from $related ($sense) in state $state that the Liberty of [lindex $group 2 0] lacks"
}

# Mean delay (ns) at the bench point over every arc and edge, and mean energy
# (pJ) over every input and edge, of one view, or dashes for a cell with no
# arc. A trimmed stage's own arcs are looked up by their when, and a kit
# cell's by related pin and sense.
proc ibt::sheet::means {view arcs own} {
    variable slew
    variable energy_load
    lassign $view name path group
    if {![llength $arcs]} {
        return {- -}
    }
    set delays {}
    set energies {}
    foreach arc $arcs {
        lassign $arc output related sense when
        set when [expr {$own ? $when : ""}]
        foreach edge {rise fall} {
            lappend delays [lindex [timing $path $group $output $related $sense $edge $slew $energy_load $when] 0]
        }
    }
    foreach arc [lsort -unique -index 1 $arcs] {
        lassign $arc output related
        foreach edge {rise fall} {
            lappend energies [energy $path $group $output $related $edge $slew $energy_load]
        }
    }
    return [list [mean $delays] [mean $energies]]
}

# the index row of one cell: each figure with its ratios to hd and hs
proc ibt::sheet::index_row {cell figures} {
    set row [list "\[$cell\]($cell.md)"]
    foreach {kind ours hd hs} $figures {
        if {$ours eq "-"} {
            lappend row - - -
            continue
        }
        set shown [switch -- $kind { area { format %.4f $ours } delay { ps $ours } energy { fj $ours } leakage { nw $ours } }]
        lappend row $shown [ratio $ours $hd] [ratio $ours $hs]
    }
    return $row
}

# the index page
proc ibt::sheet::index_page {rows devices} {
    variable slew
    variable energy_load
    set lines [list "<!-- Written by datasheet/datasheet.tcl from the committed Liberty, LEF and CDL; do not edit. -->" \
        "# Ibtrim datasheets" "" \
        "Each page gives one logic cell beside its nearest cell of the kit's hd library and the same-height hs\
        cell of the sky130hs platform. The table below holds the typical corner (tt_025C_1v80). Delay is the\
        mean over every arc and output edge, and energy the mean internal energy over every input and output\
        edge, both at an input transition of $slew ns and a load of $energy_load pF. Leakage is the mean over\
        every input state. Each ratio is Ibtrim over the kit cell." "" \
        [table {Cell "Area (um2)" "/ hd" "/ hs" "Delay (ps)" "/ hd" "/ hs" "Energy (fJ)" "/ hd" "/ hs" "Leakage (nW)" "/ hd" "/ hs"} $rows] \
        "" "## Device types" "" \
        "Ibtrim uses sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 only. The comparison depends on the\
        kit cells' devices, listed below. The hd cells' come from the kit's CDL. No netlist of the hs cells is\
        on the machine, so theirs come from a Magic extraction of the sky130hs platform's GDS (design review,\
        finding 32). The kit's CDL names its models without the prefix sky130_fd_pr__, which is added here. The\
        hd cells' pfet_01v8_hvt gives them slower rising edges and far less leakage, and the hs cells'\
        nfet_01v8_lvt gives them faster falling edges, for those reasons alone." ""]
    set device_rows {}
    dict for {cell entry} $devices {
        lassign $entry source models
        set models [lmap model $models {expr {[string match sky130_fd_pr__* $model] ? $model : "sky130_fd_pr__$model"}}]
        lappend device_rows [list $cell [expr {$source eq "cdl" ? "kit CDL" : "Magic extraction of the GDS"}] \
            [join $models {, }]]
    }
    lappend lines [table {"Kit cell" Source Devices} $device_rows]
    return [join $lines \n]\n
}
