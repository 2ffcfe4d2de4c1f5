#!/usr/bin/env tclsh
# Characterise one cell at one corner

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build]
if {[info exists env(IBT_BUILD)]} {
    set build [file normalize $env(IBT_BUILD)]
}
foreach step {arcs logic grid plan deck search run tables liberty flop flop_deck flop_plan flop_tables flop_constraints flop_bisect flop_liberty} {
    source [file join $root char $step.tcl]
}
source [file join $root tech files.tcl]
source [file join $root tech models.tcl]

# the file of the load index that a cell's search writes and every corner reads
proc loads_path {build cell} {
    file join $build char $cell search loads.txt
}

# the loads that the search found, as written by its run
proc read_loads {path} {
    set loads [ibt::files::read $path "no load index at $path; run the search of the cell first (tclsh char/char.tcl CELL search)"]
    if {[catch {dict size $loads}]} {
        error "can't read the load index at $path"
    }
    dict for {output index} $loads {
        ibt::grid::check $index
    }
    return $loads
}

# whether a cell is a flop, whose runs, tables and Liberty group are its own
proc flop {cell} {
    dict exists [ibt::arcs::cell $cell] flop
}

# write a deck and run it in one ngspice session; the run's results and seconds
proc simulate {folder cell plan} {
    set deck [file join $folder $cell.sp]
    set models [ibt::models::lines [dict get $plan process]]
    set flop [dict exists $plan flop]
    set channel [open $deck w]
    puts -nonewline $channel [expr {$flop ? [ibt::flop::text $plan $models] : [ibt::deck::text $plan $models]}]
    close $channel
    ibt::run::ngspice $folder $deck [expr {$flop ? [ibt::flop::expected $plan] : [ibt::tables::expected $plan]}]
}

# Search each output's greatest load at the typical corner in a session of
# its own, and write the load index that both corners then take, so that
# the corners can run side by side
proc search {root build cell} {
    set folder [file dirname [loads_path $build $cell]]
    file delete -force $folder
    file mkdir $folder
    set netlist [file join $build extracted $cell.spice]
    set flop [flop $cell]
    set plan [expr {$flop ? [ibt::flop::search_plan $cell $netlist] : [ibt::plan::search $cell $netlist]}]
    set count [expr {$flop ? [ibt::flop::count $plan] : [ibt::plan::count $plan]}]
    puts "char: $cell search: $count transients"
    if {$count} {
        set run [simulate $folder $cell $plan]
        [expr {$flop ? "ibt::flop::check_search" : "ibt::tables::check_search"}] $plan [dict get $run results]
        set plan [ibt::tables::resolve $plan [dict get $run results]]
        puts "char: $cell search: $count in [format %.1f [dict get $run seconds]] s"
    }
    ibt::files::write [loads_path $build $cell] [dict get $plan loads]\n
}

proc characterise {root build cell corner} {
    set folder [file join $build char $cell $corner]
    file delete -force $folder
    file mkdir $folder
    set loads [read_loads [loads_path $build $cell]]
    set netlist [file join $build extracted $cell.spice]
    set flop [flop $cell]
    set plan [expr {$flop ? [ibt::flop::plan $cell $corner $netlist $loads] : [ibt::plan::make $cell $corner $netlist $loads]}]

    # write the deck and run every transient of the corner in one session
    set count [expr {$flop ? [ibt::flop::count $plan] : [ibt::plan::count $plan]}]
    set bisections [expr {$flop ? [llength [dict get $plan constraints]] : 0}]
    puts "char: $cell $corner: $count transients and operating points[expr {$bisections ? " and $bisections bisections" : ""}]"
    set run [simulate $folder $cell $plan]
    set results [dict get $run results]
    if {$bisections} {
        set runs [ibt::flop::bisection_runs $plan $results]
        puts "char: $cell $corner: the bisections took $runs transients"
        incr count $runs
    }

    # the tables, and the cell's Liberty group
    set area [ibt::liberty::area [file join $root lef $cell.lef] $cell]
    if {$flop} {
        set measured [ibt::flop::tables $plan $results]
        dict set measured constraints [ibt::flop::constraint_tables $plan $results]
        set group [ibt::flop::liberty $plan $measured $area]
    } else {
        set group [ibt::liberty::cell $plan [ibt::tables::arcs $plan $results] $area]
    }
    ibt::files::write [file join $folder $cell.lib] $group\n
    set seconds [dict get $run seconds]
    puts "char: $cell $corner: $count in [format %.1f $seconds] s, [format %.3f [expr {$seconds / $count}]] s each"
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh char/char.tcl CELL search|CORNER (reads BUILD/extracted/CELL.spice and writes BUILD/char/CELL/search or BUILD/char/CELL/CORNER, where BUILD is IBT_BUILD or build)"
    exit 2
}
lassign $argv cell corner
set step [expr {$corner eq "search" ? [list search $root $build $cell] : [list characterise $root $build $cell $corner]}]
if {[catch $step message]} {
    puts stderr "char: [lindex $argv 0] [lindex $argv 1]: $message"
    exit 1
}
