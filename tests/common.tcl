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

# write a text file under build/tests and return its path
proc case_file {name text} {
    set folder [file join $::root build tests scratch]
    file mkdir $folder
    set path [file join $folder $name]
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
