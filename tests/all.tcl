#!/usr/bin/env tclsh
# Ibtrim unit suites

# Each suite runs in its own tclsh, up to one a core side by side, and its
# tcltest summary is added up here. A suite's output is printed whole when it
# ends, so that the lines of two suites never mix.
set here [file dirname [file normalize [info script]]]
set files [lsort [glob -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $here $name}]
}

# the suites that take longest start first, to keep the cores busy to the end
set longest {functions.test place.test char.test checks.test trim.test effort.test bench.test faults.test n042.test flop.test}
set first [lmap name $longest {expr {[file join $here $name] in $files ? [file join $here $name] : [continue]}}]
set queue [concat $first [lmap file $files {expr {$file in $first ? [continue] : $file}}]]

set cores 1
catch {set cores [exec nproc]}

set passed 0
set failed 0
set skipped 0
set broken {}
set running 0

# start the next suite in the queue
proc start_next {} {
    global queue running output started
    if {![llength $queue]} {
        return
    }
    set file [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set pipe [open |[list [info nameofexecutable] $file -verbose {start pass fail error} 2>@1] r]
    fconfigure $pipe -blocking 0
    set output($pipe) ""
    set started($pipe) [list $file [clock seconds]]
    fileevent $pipe readable [list collect $pipe]
    incr running
    puts "suite [file tail $file] started"
}

# gather a suite's output, and at its end count its summary
proc collect {pipe} {
    global output
    append output($pipe) [read $pipe]
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        set closed [catch {close $pipe} message]
        finish $pipe $closed $message
    }
}

# print a finished suite and add its counts; one with no summary counts as a failure
proc finish {pipe closed message} {
    global output started running passed failed skipped broken done
    lassign $started($pipe) file start
    set name [file tail $file]
    set summary ""
    foreach line [split [string trimright $output($pipe)] \n] {
        puts "  $line"
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            set summary [list $total $pass $skip $fail]
        }
    }
    if {$summary eq ""} {
        lappend broken $name
        incr failed
        puts "  $name ended without a tcltest summary: $message"
    } else {
        lassign $summary total pass skip fail
        incr passed $pass
        incr failed $fail
        incr skipped $skip
        puts "suite $name: $pass passed, $fail failed in [expr {[clock seconds] - $start}] s"
    }
    unset output($pipe) started($pipe)
    incr running -1
    start_next
    if {$running == 0} {
        set done 1
    }
}

puts "suites: [llength $queue] suites, up to $cores side by side"
set begin [clock seconds]
for {set k 0} {$k < $cores} {incr k} {
    start_next
}
if {$running} {
    vwait done
}
puts "suites: ended in [expr {[clock seconds] - $begin}] s"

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
