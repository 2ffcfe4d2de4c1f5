#!/usr/bin/env tclsh
# Datasheets of the logic cells

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {arcs logic liberty library} {
    source [file join $root char $step.tcl]
}
foreach step {kit devices read interpolate figures views page timing trim summary flop} {
    source [file join $root datasheet $step.tcl]
}

# one cell's page, and its index figures as {kind ours hd hs ...}
proc ibt::sheet::page {root build cell} {
    set views [views $root $cell]
    set hd [ibt::kit::nearest $cell hd]
    set hs [ibt::kit::nearest $cell hs]
    set ours [lindex [dict get $views ours_tt_025C_1v80] 2]
    set functions [lmap output [pins $ours output] {
        string cat "$output = " [ibt::library::attribute [pin $ours $output] function]
    }]
    lassign [size_section $root $cell] size area hd_area hs_area
    lassign [leakage_section $views] leakage leak hd_leak hs_leak
    set sections [list \
        "<!-- Written by datasheet/datasheet.tcl from the committed Liberty, LEF and CDL; do not edit. -->" \
        "# $cell" \
        "Function [join $functions {, }]. The nearest kit cells are $hd and, at the same row height of\
        3.33 um, $hs. Figures of the hs cell are given at tt only, because the sky130hs platform has no\
        Liberty at ss." \
        $size [pin_section $views] [transistor_section $root $cell] \
        [timing_section $views tt_025C_1v80] [timing_section $views ss_100C_1v60]]
    if {[llength [shown_arcs $ours]] < [llength [arcs $ours]]} {
        lappend sections [trim_section $views]
    }
    lappend sections [energy_section $views] $leakage
    if {[llength [arcs $ours]]} {
        set owed [lsort -unique [lmap arc [arcs $ours] {lrange $arc 1 2}]]
        lappend sections [bench_section $views [bench [file join $build datasheets bench $cell.txt] $owed]]
    } else {
        lappend sections "## Same bench\n\n$cell has no timing arc, so it has no same-bench row."
    }

    # gather the index figures at tt
    set figures [list area $area $hd_area $hs_area]
    set means [lmap view {ours_tt_025C_1v80 hd_tt_025C_1v80 hs_tt_025C_1v80} own {1 0 0} {
        means [dict get $views $view] [arcs $ours] $own
    }]
    lappend figures delay {*}[lmap pair $means {lindex $pair 0}] energy {*}[lmap pair $means {lindex $pair 1}] \
        leakage $leak $hd_leak $hs_leak
    return [list "[join $sections \n\n]\n" $figures]
}

# A flop's page, and its index figures: its area and leakage, and no mean
# delay or energy, which its page gives by arc and constraint instead
proc ibt::sheet::flop_sheet {root cell} {
    set views [views $root $cell]
    lassign [size_section $root $cell] - area hd_area hs_area
    set leak [lmap view {ours_tt_025C_1v80 hd_tt_025C_1v80 hs_tt_025C_1v80} {
        attribute [lindex [dict get $views $view] 2] cell_leakage_power
    }]
    list [flop_page $root $cell] [list area $area $hd_area $hs_area delay - - - energy - - - leakage {*}$leak]
}

# write every page and the index into a folder
proc ibt::sheet::write {root build folder cells} {
    file mkdir $folder
    set rows {}
    foreach cell $cells {
        if {[dict exists [ibt::arcs::cell $cell] flop]} {
            lassign [flop_sheet $root $cell] text figures
        } else {
            lassign [page $root $build $cell] text figures
        }
        set channel [open [file join $folder $cell.md] w]
        puts -nonewline $channel $text
        close $channel
        lappend rows [index_row $cell $figures]
        puts "datasheet: $cell"
    }
    set channel [open [file join $folder README.md] w]
    set owed [lsort -unique [concat {*}[lmap cell $cells {list [ibt::kit::nearest $cell hd] [ibt::kit::nearest $cell hs]}]]]
    puts -nonewline $channel [index_page $rows [devices [file join $build datasheets devices.txt] $owed]]
    close $channel
    puts "datasheet: [llength $cells] pages and their index in $folder"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh datasheet/datasheet.tcl FOLDER CELL... (reads BUILD/datasheets/bench and devices.txt, where BUILD is IBT_BUILD or build)"
        exit 2
    }
    set build [file join $root build]
    if {[info exists env(IBT_BUILD)]} {
        set build [file normalize $env(IBT_BUILD)]
    }
    if {[catch {ibt::sheet::write $root $build [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
