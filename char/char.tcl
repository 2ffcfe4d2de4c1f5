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

# The procedures of a cell's kind: a flop has its own runs, tables and
# Liberty group, and every other cell is a logic cell
proc steps_of {cell} {
    if {[dict exists [ibt::arcs::cell $cell] flop]} {
        return {search ibt::flop::search_plan plan ibt::flop::plan count ibt::flop::count text ibt::flop::text
            expected ibt::flop::expected check_search ibt::flop::check_search group flop_group}
    }
    return {search ibt::plan::search plan ibt::plan::make count ibt::plan::count text ibt::deck::text
        expected ibt::tables::expected check_search ibt::tables::check_search group logic_group}
}

# the Liberty group of a logic cell from its results
proc logic_group {plan results area} {
    ibt::liberty::cell $plan [ibt::tables::arcs $plan $results] $area
}

# the Liberty group of a flop from its results, with its constraints
proc flop_group {plan results area} {
    set measured [ibt::flop::tables $plan $results]
    dict set measured constraints [ibt::flop::constraint_tables $plan $results]
    ibt::flop::liberty $plan $measured $area
}

# write a deck and run it in one ngspice session; the run's results and seconds
proc simulate {folder cell plan} {
    set steps [steps_of $cell]
    set deck [file join $folder $cell.sp]
    set models [ibt::models::lines [dict get $plan process]]
    set channel [open $deck w]
    puts -nonewline $channel [[dict get $steps text] $plan $models]
    close $channel
    ibt::run::ngspice $folder $deck [[dict get $steps expected] $plan]
}

# Search each output's greatest load at the typical corner in a session of
# its own, and write the load index that both corners then take, so that
# the corners can run side by side
proc search {root build cell} {
    set steps [steps_of $cell]
    set folder [file dirname [loads_path $build $cell]]
    file delete -force $folder
    file mkdir $folder
    set plan [[dict get $steps search] $cell [file join $build extracted $cell.spice]]
    set count [[dict get $steps count] $plan]
    puts "char: $cell search: $count transients"
    if {$count} {
        set run [simulate $folder $cell $plan]
        [dict get $steps check_search] $plan [dict get $run results]
        set plan [ibt::tables::resolve $plan [dict get $run results]]
        puts "char: $cell search: $count in [format %.1f [dict get $run seconds]] s"
    }
    ibt::files::write [loads_path $build $cell] [dict get $plan loads]\n
}

proc characterise {root build cell corner} {
    set steps [steps_of $cell]
    set folder [file join $build char $cell $corner]
    file delete -force $folder
    file mkdir $folder
    set loads [read_loads [loads_path $build $cell]]
    set plan [[dict get $steps plan] $cell $corner [file join $build extracted $cell.spice] $loads]

    # write the deck and run every transient of the corner in one session
    set count [[dict get $steps count] $plan]
    set bisections [expr {[dict exists $plan constraints] ? [llength [dict get $plan constraints]] : 0}]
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
    ibt::files::write [file join $folder $cell.lib] [[dict get $steps group] $plan $results $area]\n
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
