# Reading Liberty

namespace eval ibt::library {}
source [file join [file dirname [file dirname [file normalize [info script]]]] tech files.tcl]

# the words of a Liberty text: names, numbers, quoted strings and ( ) { } : ; ,
proc ibt::library::tokens {text} {
    # join continued lines and drop comments
    set text [regsub -all {\\\n} $text " "]
    set text [regsub -all {/\*.*?\*/} $text " "]
    set tokens {}
    set pattern {\s*("(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+)}
    set start 0
    while {[regexp -start $start -indices $pattern $text whole word]} {
        lassign $whole -> end
        lappend tokens [string range $text {*}$word]
        set start [expr {$end + 1}]
    }
    if {[string trim [string range $text $start end]] ne ""} {
        error "Liberty text that can't be read from character $start"
    }
    return $tokens
}

proc ibt::library::unquote {word} {
    if {[string match {"*"} $word]} {
        return [string range $word 1 end-1]
    }
    return $word
}

# Parse the tokens from position at into a list of statements: {attr NAME VALUE},
# {complex NAME ARGS} or {group NAME ARGS BODY}; returns {statements next}.
proc ibt::library::statements {tokens at} {
    set result {}
    while {$at < [llength $tokens] && [lindex $tokens $at] ne "\}"} {
        set name [lindex $tokens $at]
        set next [lindex $tokens $at+1]
        if {$next eq ":"} {
            set value [unquote [lindex $tokens $at+2]]
            if {[lindex $tokens $at+3] ne ";"} {
                error "Liberty attribute $name is not closed by ;"
            }
            lappend result [list attr $name $value]
            incr at 4
            continue
        }
        if {$next ne "("} {
            error "Liberty statement $name is followed by '$next'"
        }
        set args {}
        incr at 2
        while {[lindex $tokens $at] ne ")"} {
            if {$at >= [llength $tokens]} { error "Liberty statement $name never closes its (" }
            if {[lindex $tokens $at] ne ","} { lappend args [unquote [lindex $tokens $at]] }
            incr at
        }
        incr at
        if {[lindex $tokens $at] eq "\{"} {
            lassign [statements $tokens [expr {$at + 1}]] body at
            if {[lindex $tokens $at] ne "\}"} { error "Liberty group $name never closes its \{" }
            lappend result [list group $name $args $body]
            incr at
        } else {
            if {[lindex $tokens $at] eq ";"} { incr at }
            lappend result [list complex $name $args]
        }
    }
    return [list $result $at]
}

# the library group of a Liberty file
proc ibt::library::read {path} {
    set text [ibt::files::read $path "Liberty $path is missing or unreadable"]
    lassign [statements [tokens $text] 0] top at
    if {[llength $top] != 1 || [lindex $top 0 0] ne "group" || [lindex $top 0 1] ne "library"} {
        error "Liberty $path does not hold exactly one library group"
    }
    return [lindex $top 0]
}

# the statements of a group with this name (and first argument), or its attribute's value
proc ibt::library::groups {group name {argument *}} {
    lmap item [lindex $group 3] {
        expr {[lindex $item 0] eq "group" && [lindex $item 1] eq $name
            && [string match $argument [lindex $item 2 0]] ? $item : [continue]}
    }
}

proc ibt::library::attribute {group name {default ""}} {
    foreach item [lindex $group 3] {
        if {[lindex $item 0] eq "attr" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    return $default
}

# the values of a table group as a list of rows
# whether a word is a decimal number as Liberty writes one; Tcl reads more
# forms, such as 0x10 or 1_000, that no Liberty writer means
proc ibt::library::decimal {value} {
    regexp {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# the entries of a complex attribute's quoted strings, each a decimal number
proc ibt::library::decimals {strings what} {
    set result {}
    foreach row $strings {
        set entries [lmap value [split [string map {" " ""} $row] ,] {
            if {![decimal $value]} {
                error "$what holds '$value', which is not a decimal number"
            }
            set value
        }]
        lappend result $entries
    }
    return $result
}

# A table group's indexes and rows, as {index_1 index_2 rows}. Every entry
# must be a decimal number, each index strictly ascending, and the values as
# many rows as index_1 has points, each with as many entries as index_2 (a
# table with one index has one row). where names the table in a refusal.
proc ibt::library::table {table where} {
    set found [dict create]
    foreach item [lindex $table 3] {
        lassign $item type name strings
        if {$type ne "complex" || $name ni {index_1 index_2 values}} continue
        if {[dict exists $found $name]} {
            error "$where gives $name twice"
        }
        dict set found $name [decimals $strings "$name of $where"]
    }
    if {![dict exists $found values]} {
        error "$where has no values"
    }
    set indexes {}
    foreach name {index_1 index_2} {
        set index [expr {[dict exists $found $name] ? [concat {*}[dict get $found $name]] : {}}]
        foreach a [lrange $index 0 end-1] b [lrange $index 1 end] {
            if {$b <= $a} {
                error "$name of $where is not strictly ascending: $a then $b"
            }
        }
        lappend indexes $index
    }
    lassign $indexes first second
    set rows [dict get $found values]
    if {[llength $second]} {
        set shape [list [llength $first] [llength $second]]
    } elseif {[llength $first]} {
        set shape [list 1 [llength $first]]
    } else {
        set shape {1 1}
    }
    if {[llength $rows] != [lindex $shape 0] || [llength [lsort -unique [lmap row $rows {llength $row}]]] != 1
            || [llength [lindex $rows 0]] != [lindex $shape 1]} {
        error "values of $where are [join [lmap row $rows {llength $row}] {, }] entries a row, not [lindex $shape 0]\
            rows of [lindex $shape 1] as its indexes ask"
    }
    return [list $first $second $rows]
}

proc ibt::library::values {table} {
    foreach item [lindex $table 3] {
        if {[lindex $item 0] eq "complex" && [lindex $item 1] eq "values"} {
            return [lmap row [lindex $item 2] {split [string map {" " ""} $row] ,}]
        }
    }
    error "table [lindex $table 1] has no values"
}
