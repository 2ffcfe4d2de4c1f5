#!/usr/bin/env tclsh
# Ibtrim unit suites

# Each suite runs in its own tclsh, and its tcltest summary is added up here.
set here [file dirname [file normalize [info script]]]
set files [lsort [glob -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $here $name}]
}

set passed 0
set failed 0
set skipped 0
set broken {}
foreach file $files {
    set name [file tail $file]
    puts "suite $name"
    set start [clock seconds]
    set pipe [open |[list [info nameofexecutable] $file -verbose {start pass fail error} 2>@1] r]
    set summary ""
    while {[gets $pipe line] >= 0} {
        puts "  $line"
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            set summary [list $total $pass $skip $fail]
        }
    }
    # a suite that crashed or printed no summary counts as a failure
    if {[catch {close $pipe} message] || $summary eq ""} {
        if {$summary eq ""} {
            lappend broken $name
            incr failed
            puts "  $name ended without a tcltest summary: $message"
            continue
        }
    }
    lassign $summary total pass skip fail
    incr passed $pass
    incr failed $fail
    incr skipped $skip
    puts "suite $name: $pass passed, $fail failed in [expr {[clock seconds] - $start}] s"
}

if {[llength $broken]} {
    puts "suites with no summary: $broken"
}
# no case may be skipped
if {$skipped} {
    puts "$skipped cases were skipped, which counts as failure"
    incr failed $skipped
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
