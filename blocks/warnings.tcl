#!/usr/bin/env tclsh
# Check a block's logs for dropped well shapes
#
#   tclsh blocks/warnings.tcl LOGS

# ODB-0176 is a LEF shape on a layer that the technology LEF lacks, and ODB-0034
# an instance pin whose shapes were all dropped, so either means that OpenROAD
# placed and routed cells without some of their pin shapes.
set codes {ODB-0176 ODB-0034}

# every log under a folder
proc logs {folder} {
    set found [glob -nocomplain -types f -directory $folder *.log]
    foreach sub [glob -nocomplain -types d -directory $folder *] {
        lappend found {*}[logs $sub]
    }
    return [lsort $found]
}

# the lines of a log that hold one of the codes, as "file:line: text"
proc hits {path} {
    set channel [open $path r]
    set number 0
    set found {}
    while {[gets $channel line] >= 0} {
        incr number
        foreach code $::codes {
            if {[string first $code $line] >= 0} {
                lappend found "[file tail $path]:$number: $line"
                break
            }
        }
    }
    close $channel
    return $found
}

proc check {folder} {
    if {![file isdirectory $folder]} {
        error "log folder $folder is missing"
    }
    set paths [logs $folder]
    if {![llength $paths]} {
        error "log folder $folder holds no log"
    }
    # a log that the flow left empty says nothing, so it can't pass
    set found {}
    foreach path $paths {
        if {[file size $path] == 0} {
            error "log $path is empty"
        }
        lappend found {*}[hits $path]
    }

    # show the first few, then fail on all
    if {[llength $found]} {
        foreach line [lrange $found 0 9] { puts "warnings: $line" }
        set lines [expr {[llength $found] == 1 ? "1 line of the logs holds" : "[llength $found] lines of the logs hold"}]
        error "$lines [join $::codes " or "]"
    }
    set logs [expr {[llength $paths] == 1 ? "1 log of $folder holds" : "[llength $paths] logs of $folder hold"}]
    puts "warnings: $logs no [join $::codes " or "] warning"
}

if {$argc != 1} {
    puts stderr "usage: tclsh blocks/warnings.tcl LOGS"
    exit 2
}
if {[catch {check [lindex $argv 0]} message]} {
    puts "warnings: FAIL $message"
    exit 1
}
