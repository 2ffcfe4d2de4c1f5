# Running ngspice and reading its results

namespace eval ibt::run {}

source [file join [file dirname [file dirname [file normalize [info script]]]] tech files.tcl]

# Run a deck in its folder and return its results as a dict of name and
# value. Every "ibt NAME = VALUE" line must parse, every expected name must
# come, and ngspice must print no error.
proc ibt::run::ngspice {folder deck expected} {
    # the log is written after the cd below, so its path must not be relative
    set folder [file normalize $folder]
    set log [file join $folder ngspice.log]
    set start [clock milliseconds]
    # run in the folder, where ngspice also leaves its model notes
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b [file normalize [file join $here $deck]] >$log 2>@1} message]
    cd $here
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {![file readable $log]} {
        error "ngspice left no log in $folder: $message"
    }
    set results [read_log $log $expected]
    if {$failed} {
        error "ngspice ended with an error in $folder (see $log): $message"
    }
    return [dict create results $results seconds $seconds]
}

# a number that is neither nan nor infinite; Tcl reads both as doubles
proc ibt::run::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {![catch {expr {$value * 0.0}}]}]
}

# the results in an ngspice log, refusing errors, unparsed result lines and gaps
proc ibt::run::read_log {log expected} {
    set text [ibt::files::read $log "ngspice log $log is missing or unreadable"]
    set results [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\s*error} $line] || [regexp {^ibt \S+ = $} $line]} {
            error "ngspice error in $log line $number: $line"
        }
        if {![string match "ibt *" $line]} continue
        if {![regexp {^ibt ([A-Za-z0-9_]+) = (\S+)$} $line -> name value] || ![finite $value]} {
            error "can't read $log line $number: $line"
        }
        dict set results $name $value
    }
    foreach name [concat $expected done] {
        if {![dict exists $results $name]} {
            error "no value of $name in $log"
        }
    }
    return $results
}
