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
source [file join $root tech files.tcl]

# the text of one cell's group, refused unless it is exactly that cell's group
proc cell_group {path cell} {
    set text [string trim [ibt::files::read $path "no Liberty group of $cell at $path; run tclsh char/char.tcl $cell CORNER"]]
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

# read the merged file back before it takes the place of the old one
proc count_cells {count path} {
    set written [llength [ibt::library::groups [ibt::library::read $path] cell]]
    if {$written != $count} {
        error "$path holds $written cells, not $count"
    }
}

proc merge {build corner cells} {
    set groups [list [ibt::liberty::header $corner]]
    foreach cell $cells {
        lappend groups [cell_group [file join $build char $cell $corner $cell.lib] $cell]
    }
    set path [file join $build lib ibtrim__$corner.lib]
    ibt::files::write $path "[join $groups \n]\n\}\n" [list count_cells [llength $cells]]
    puts "merge: [llength $cells] cells into $path"
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh char/merge.tcl CORNER CELL... (reads BUILD/char, writes BUILD/lib, where BUILD is IBT_BUILD or build)"
    exit 2
}
if {[catch {merge $build [lindex $argv 0] [lrange $argv 1 end]} message]} {
    puts stderr "merge: $message"
    exit 1
}
