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
proc ibt::library::values {table} {
    foreach item [lindex $table 3] {
        if {[lindex $item 0] eq "complex" && [lindex $item 1] eq "values"} {
            return [lmap row [lindex $item 2] {split [string map {" " ""} $row] ,}]
        }
    }
    error "table [lindex $table 1] has no values"
}
