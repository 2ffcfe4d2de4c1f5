# Reading a macro's size from a LEF file

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval ibt::lef {}

# The width and height (um) of a macro, from the SIZE line between its MACRO
# and END lines. Both must be decimal numbers above zero.
proc ibt::lef::size {path macro} {
    set text [ibt::files::read $path "LEF $path is missing or unreadable"]
    set start [string first "MACRO $macro\n" $text]
    if {$start < 0} {
        error "LEF $path has no macro $macro"
    }
    set end [string first "END $macro" $text $start]
    if {$end < 0} {
        error "macro $macro in LEF $path has no END line"
    }
    if {![regexp -line {^\s*SIZE\s+(.*)$} [string range $text $start $end] -> size]} {
        error "macro $macro in LEF $path has no SIZE"
    }
    set number {([0-9]+(?:\.[0-9]*)?|\.[0-9]+)}
    if {![regexp "^$number\\s+BY\\s+$number\\s*;\\s*\$" $size -> width height]} {
        error "macro $macro in LEF $path has SIZE '[string trim $size]', which is not two numbers"
    }
    if {$width <= 0 || $height <= 0} {
        error "macro $macro in LEF $path has SIZE $width BY $height, which has no area"
    }
    return [list $width $height]
}
