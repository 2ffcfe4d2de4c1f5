#!/usr/bin/env tclsh
# Characterise one cell at one corner

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build]
if {[info exists env(IBT_BUILD)]} {
    set build [file normalize $env(IBT_BUILD)]
}
foreach step {arcs logic grid plan deck search run tables liberty} {
    source [file join $root char $step.tcl]
}
source [file join $root tech files.tcl]

# the loads that the typical corner's search found, as written by its run
proc read_loads {path} {
    set loads [ibt::files::read $path "no load index at $path; characterise the $ibt::plan::typical corner first"]
    if {[catch {dict size $loads}]} {
        error "can't read the load index at $path"
    }
    dict for {output index} $loads {
        ibt::grid::check $index
    }
    return $loads
}

proc characterise {root build cell corner} {
    set folder [file join $build char $cell $corner]
    file delete -force $folder
    file mkdir $folder
    set typical [file join $build char $cell $ibt::plan::typical loads.txt]
    set loads [expr {$corner eq $ibt::plan::typical ? "" : [read_loads $typical]}]
    set plan [ibt::plan::make $cell $corner [file join $build extracted $cell.spice] $loads]

    # write the deck and run every transient of the corner in one session
    set count [ibt::plan::count $plan]
    puts "char: $cell $corner: $count transients and operating points"
    set deck [file join $folder $cell.sp]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set channel [open $deck w]
    puts -nonewline $channel [ibt::deck::text $plan $models]
    close $channel
    set run [ibt::run::ngspice $folder $deck [ibt::tables::expected $plan]]
    set results [dict get $run results]

    # the tables, and the cell's Liberty group
    if {[dict get $plan search]} {
        ibt::tables::check_search $plan $results
    }
    set plan [ibt::tables::resolve $plan $results]
    set measured [ibt::tables::arcs $plan $results]
    set area [ibt::liberty::area [file join $root lef $cell.lef] $cell]
    ibt::files::write [file join $folder $cell.lib] [ibt::liberty::cell $plan $measured $area]\n
    if {[dict get $plan search]} {
        ibt::files::write [file join $folder loads.txt] [dict get $plan loads]\n
    }
    set seconds [dict get $run seconds]
    puts "char: $cell $corner: $count in [format %.1f $seconds] s, [format %.3f [expr {$seconds / $count}]] s each"
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh char/char.tcl CELL CORNER (reads BUILD/extracted/CELL.spice and writes BUILD/char/CELL/CORNER, where BUILD is IBT_BUILD or build)"
    exit 2
}
if {[catch {characterise $root $build {*}$argv} message]} {
    puts stderr "char: [lindex $argv 0] [lindex $argv 1]: $message"
    exit 1
}
