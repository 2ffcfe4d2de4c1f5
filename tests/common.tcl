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

# A Liberty text with one cell's energies moved to the old split, which took
# the load's whole C VDD^2 from the rising edge and none from the falling one;
# the cell's group runs up to the group of the cell named next
proc old_split {text cell next vdd} {
    set start [string first "cell (\"$cell\")" $text]
    set end [string first "cell (\"$next\")" $text]
    set lines {}
    set sign 0
    foreach line [split [string range $text $start $end-1] \n] {
        if {[regexp {^\s*(rise|fall)_power \(} $line -> edge]} {
            set sign [expr {$edge eq "rise" ? -1 : 1}]
        } elseif {$sign && [regexp {index_2 \("([^"]*)"} $line -> loads]} {
            set loads [split [string map {" " ""} $loads] ,]
        } elseif {$sign && [regexp {^(\s*(?:values \()?)"([^"]*)"(.*)$} $line -> head numbers tail]} {
            set moved [lmap value [split [string map {" " ""} $numbers] ,] load $loads {
                format %g [expr {$value + $sign * 0.5 * $load * $vdd * $vdd}]
            }]
            set line "$head\"[join $moved {, }]\"$tail"
        } elseif {[string match *\}* $line]} {
            set sign 0
        }
        lappend lines $line
    }
    return [string replace $text $start $end-1 [join $lines \n]]
}
