#!/usr/bin/env tclsh
# Run one own check on one cell
#
#   tclsh checks/run.tcl DECK CELL GDS RULES REPORT
#
# DECK is contacts or margins. It prints the deck's lines and exits 1 where
# the deck finds a violation, fails or ends without its summary line.

set root [file dirname [file dirname [file normalize [info script]]]]

proc run_check {root deck cell gds rules report} {
    set script [file join $root checks $deck.drc]
    if {![file readable $script]} {
        error "no deck $script"
    }
    # klayout takes a relative report path from the folder of its input
    set report [file normalize $report]
    file mkdir [file dirname $report]
    set failed [catch {exec klayout -b -r $script -rd input=[file normalize $gds] -rd cell=$cell \
        -rd rules=[file normalize $rules] -rd report=$report 2>@1} output]
    set lines [lsearch -all -inline -glob [split $output \n] "$deck: *"]
    foreach line $lines {
        puts $line
    }
    set summary [lsearch -inline -regexp $lines "^$deck: $cell: .* (\[0-9\]+) violations\$"]
    if {$summary eq ""} {
        set reason [lsearch -inline -glob [split $output \n] "ERROR:*"]
        error "the $deck deck ended without its summary line[expr {$reason eq "" ? "" : ": $reason"}]"
    }
    regexp {([0-9]+) violations$} $summary -> count
    # klayout may report an error, such as an unwritten report, and still exit 0
    set problem [lsearch -inline -glob [split $output \n] "ERROR:*"]
    if {$failed || $problem ne ""} {
        error "klayout ended with an error after its summary line: $problem"
    }
    return $count
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh checks/run.tcl DECK CELL GDS RULES REPORT"
        exit 2
    }
    lassign $argv deck cell gds rules report
    if {[catch {run_check $root $deck $cell $gds $rules $report} count]} {
        puts "$deck: $cell: FAIL $count"
        exit 1
    }
    exit [expr {$count > 0}]
}
