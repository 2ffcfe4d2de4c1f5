#!/usr/bin/env tclsh
# Characterise one cell at one corner
#
#   tclsh char/char.tcl CELL CORNER
#
# It reads build/extracted/CELL.spice and writes build/char/CELL/CORNER/, or
# the same under IBT_BUILD where that is set.

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build]
if {[info exists env(IBT_BUILD)]} {
    set build [file normalize $env(IBT_BUILD)]
}
foreach step {arcs logic grid plan deck run tables liberty} {
    source [file join $root char $step.tcl]
}

# the loads that the typical corner's search found, as written by its run
proc read_loads {path} {
    if {![file readable $path]} {
        error "no load index at $path; characterise the $ibt::plan::typical corner first"
    }
    set channel [open $path r]
    set loads [read $channel]
    close $channel
    if {[catch {dict size $loads}]} {
        error "can't read the load index at $path"
    }
    dict for {output index} $loads {
        ibt::grid::check $index
    }
    return $loads
}

# the search must end at the slew limit, within 1%
proc check_search {plan results} {
    foreach output [dict get $plan outputs] {
        set slew [expr {[dict get $results cmaxslew_[string tolower $output]] * 1e9}]
        if {abs($slew - $ibt::grid::slew_limit) > 0.01 * $ibt::grid::slew_limit} {
            error "the search for the greatest load of $output ended at an output slew of [format %.4g $slew] ns"
        }
    }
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
        check_search $plan $results
    }
    set plan [ibt::tables::resolve $plan $results]
    set measured [ibt::tables::arcs $plan $results]
    set area [ibt::liberty::area [file join $root lef $cell.lef]]
    set channel [open [file join $folder $cell.lib] w]
    puts $channel [ibt::liberty::cell $plan $measured $area]
    close $channel
    if {[dict get $plan search]} {
        set channel [open [file join $folder loads.txt] w]
        puts $channel [dict get $plan loads]
        close $channel
    }
    set seconds [dict get $run seconds]
    puts "char: $cell $corner: $count in [format %.1f $seconds] s, [format %.3f [expr {$seconds / $count}]] s each"
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh char/char.tcl CELL CORNER"
    exit 2
}
if {[catch {characterise $root $build {*}$argv} message]} {
    puts stderr "char: [lindex $argv 0] [lindex $argv 1]: $message"
    exit 1
}
