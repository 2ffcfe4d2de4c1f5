# Shared set-up of the unit suites

package require tcltest 2
namespace import -force tcltest::*

set ::root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::root layout draw.tcl]

# run a command in the project root and return {exit-code output}
proc run_in_root {args} {
    set failed [catch {exec {*}$args 2>@1} output]
    if {$failed} {
        return [list 1 $output]
    }
    return [list 0 $output]
}

# the path of a file in this suite's scratch folder; each suite has its own,
# because the suites run side by side
proc scratch_path {name} {
    file join $::root build tests scratch [file rootname [file tail $::argv0]] $name
}

# write a text file into the scratch folder and return its path
proc case_file {name text} {
    set path [scratch_path $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# error message of a script, or "no error"
proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# whether signoff/pending holds a row with this key
proc pending_has {key} {
    set channel [open [file join $::root signoff pending] r]
    set lines [split [read $channel] \n]
    close $channel
    return [expr {[lsearch -regexp $lines "^[string map {. \\. * \\*} $key]\\s"] >= 0}]
}

# A case that signoff/pending lists as a miss: while the row stands, its
# result is printed and the case passes; a case that is mended while the row
# still stands fails, so that the row is removed.
proc listed_miss {key result expected} {
    set listed [pending_has $key]
    if {$result eq $expected} {
        return [expr {$listed ? "mended, but $key still stands in signoff/pending" : $expected}]
    }
    if {$listed} {
        puts "  listed miss $key: $result"
        return $expected
    }
    return $result
}
