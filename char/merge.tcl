#!/usr/bin/env tclsh
# Merge the cells of one corner into its Liberty file
#
#   tclsh char/merge.tcl CORNER CELL...

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {arcs logic grid plan liberty} {
    source [file join $root char $step.tcl]
}

proc merge {root corner cells} {
    set groups [list [ibt::liberty::header $corner]]
    foreach cell $cells {
        set path [file join $root build char $cell $corner $cell.lib]
        if {![file readable $path]} {
            error "no Liberty group of $cell at $corner; run tclsh char/char.tcl $cell $corner"
        }
        set channel [open $path r]
        lappend groups [string trimright [read $channel]]
        close $channel
    }
    file mkdir [file join $root build lib]
    set path [file join $root build lib ibtrim__$corner.lib]
    set channel [open $path w]
    puts $channel [join $groups \n]
    puts $channel "\}"
    close $channel
    puts "merge: [llength $cells] cells into $path"
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh char/merge.tcl CORNER CELL..."
    exit 2
}
if {[catch {merge $root [lindex $argv 0] [lrange $argv 1 end]} message]} {
    puts stderr "merge: $message"
    exit 1
}
