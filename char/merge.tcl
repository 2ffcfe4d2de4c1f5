#!/usr/bin/env tclsh
# Merge the cells of one corner into its Liberty file

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build]
if {[info exists env(IBT_BUILD)]} {
    set build [file normalize $env(IBT_BUILD)]
}
foreach step {arcs logic grid plan liberty library} {
    source [file join $root char $step.tcl]
}

# the text of one cell's group, refused unless it is exactly that cell's group
proc cell_group {path cell} {
    if {![file readable $path]} {
        error "no Liberty group of $cell at $path; run tclsh char/char.tcl $cell CORNER"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    if {$text eq ""} {
        error "the Liberty group of $cell at $path is empty"
    }
    if {[catch {ibt::library::statements [ibt::library::tokens $text] 0} parsed]} {
        error "the Liberty group of $cell at $path can't be read: $parsed"
    }
    lassign $parsed statements at
    if {$at != [llength [ibt::library::tokens $text]] || [llength $statements] != 1
            || [lindex $statements 0 0] ne "group" || [lindex $statements 0 1] ne "cell"
            || [lindex $statements 0 2] ne [list $cell]} {
        error "$path does not hold exactly one cell group of $cell"
    }
    return "    $text"
}

proc merge {build corner cells} {
    set groups [list [ibt::liberty::header $corner]]
    foreach cell $cells {
        lappend groups [cell_group [file join $build char $cell $corner $cell.lib] $cell]
    }
    file mkdir [file join $build lib]
    set path [file join $build lib ibtrim__$corner.lib]
    set channel [open $path.part w]
    puts $channel [join $groups \n]
    puts $channel "\}"
    close $channel

    # read the merged file back before it takes the place of the old one
    set written [llength [ibt::library::groups [ibt::library::read $path.part] cell]]
    if {$written != [llength $cells]} {
        error "$path.part holds $written cells, not [llength $cells]"
    }
    file rename -force $path.part $path
    puts "merge: $written cells into $path"
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh char/merge.tcl CORNER CELL... (reads BUILD/char, writes BUILD/lib, where BUILD is IBT_BUILD or build)"
    exit 2
}
if {[catch {merge $build [lindex $argv 0] [lrange $argv 1 end]} message]} {
    puts stderr "merge: $message"
    exit 1
}
