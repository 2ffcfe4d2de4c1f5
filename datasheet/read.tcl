# Reading Liberty cells, LEF sizes and CDL transistors for the datasheets

source [file join [file dirname [file dirname [file normalize [info script]]]] tech files.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tech lef.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tech template.tcl]

namespace eval ibt::sheet {
    # library texts read so far, by path
    variable texts {}
    # the units that every figure of a page is given in
    variable units {time_unit "1ns" leakage_power_unit "1nW" capacitive_load_unit {1 pf}}
}

# the whole text of a file, read once a run
proc ibt::sheet::text {path} {
    variable texts
    if {![dict exists $texts $path]} {
        dict set texts $path [ibt::files::read $path "Liberty $path is missing or unreadable"]
    }
    return [dict get $texts $path]
}

# Refuse a library whose units differ from the page's. The kit writes the
# load unit as capacitive_load_unit(1.0000000000, "pf").
proc ibt::sheet::check_units {path text} {
    variable units
    set head [string range $text 0 [string first "cell (" $text]]
    dict for {name want} $units {
        if {$name eq "capacitive_load_unit"} {
            set found [regexp {capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"?(\w+)"?\s*\)} $head -> scale unit]
            set ok [expr {$found && $scale == 1 && [string tolower $unit] eq "pf"}]
        } else {
            set ok [regexp "$name\\s*:\\s*\"$want\"" $head]
        }
        if {!$ok} {
            error "Liberty $path does not give $name as $want"
        }
    }
}

# the group of one cell in a Liberty file, parsed, without parsing the rest
proc ibt::sheet::cell {path cell} {
    set text [text $path]
    check_units $path $text
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "Liberty $path has no cell $cell"
    }
    set open [string first "\{" $text $start]
    set depth 0
    set end -1
    for {set k $open} {$k < [string length $text]} {incr k} {
        switch -- [string index $text $k] {
            "\{" { incr depth }
            "\}" { if {[incr depth -1] == 0} { set end $k; break } }
        }
    }
    if {$end < 0} {
        error "the group of cell $cell in Liberty $path never closes"
    }
    lassign [ibt::library::statements [ibt::library::tokens [string range $text $start $end]] 0] statements
    return [lindex $statements 0]
}

# width and height (um) of a macro in a LEF file
proc ibt::sheet::size {path macro} {
    ibt::lef::size $path $macro
}

# the transistors of a CDL subcircuit as {name model W L m} each, from the
# element lines that the devices reader gives
proc ibt::sheet::transistors {path cell} {
    set lines [ibt::devices::body [ibt::files::read $path "CDL $path is missing or unreadable"] $cell $path]
    set models [list $ibt::template::nfet_model $ibt::template::pfet_model]
    set result {}
    foreach line $lines {
        if {![regexp -nocase {^(M\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+w=([0-9.]+)\s+l=([0-9.]+)(?:\s+m=([0-9]+))?\s*$} \
                $line -> name model width length count]} {
            error "can't read the transistor line '$line' of $cell in $path"
        }
        if {$model ni $models} {
            error "transistor $name of $cell in $path is a $model, which is neither of the template's devices [join $models { and }]"
        }
        if {![ibt::library::decimal $width] || ![ibt::library::decimal $length] || $width <= 0 || $length <= 0
                || ($count ne "" && $count < 1)} {
            error "transistor $name of $cell in $path has w=$width l=$length m=[expr {$count eq "" ? 1 : $count}], not all above zero"
        }
        lappend result [list $name $model $width $length [expr {$count eq "" ? 1 : $count}]]
    }
    if {![llength $result]} {
        error "subcircuit $cell in $path holds no transistor"
    }
    return $result
}

# the two variables of a table template, from the library header
proc ibt::sheet::template {path name} {
    set text [text $path]
    set head [string range $text 0 [string first "cell (" $text]]
    if {![regexp "template \\(\"?$name\"?\\) \\{(\[^\}\]*)\\}" $head -> body]
        || ![regexp {variable_1\s*:\s*"?(\w+)"?} $body -> first]
        || ![regexp {variable_2\s*:\s*"?(\w+)"?} $body -> second]} {
        error "Liberty $path has no template $name with two variables"
    }
    return [list $first $second]
}

# The same-bench rows of a cell as {related sense edge our_delay
# our_transition hd_delay hd_transition state} each: a row for each edge of
# each {related sense} that the cell owes, and never one state twice
proc ibt::sheet::bench {path {owed {}}} {
    set text [ibt::files::read $path "same-bench results $path are missing; run tclsh datasheet/bench.tcl"]
    set lines [split [string trim $text] \n]
    set rows {}
    foreach line $lines {
        if {[string match "#*" $line]} continue
        if {[llength $line] != 8 || [lindex $line 1] ni {positive_unate negative_unate}
                || [lindex $line 2] ni {rise fall}} {
            error "can't read the same-bench line '$line' of $path"
        }
        foreach k {3 4 5 6} {
            number [lindex $line $k] "same-bench line '$line' of $path"
        }
        lappend rows $line
    }
    if {![llength $rows]} {
        error "same-bench results $path hold no row"
    }
    # a trimmed stage has one row an edge for each trim state, told apart by its state
    set keys [lmap row $rows {list {*}[lrange $row 0 2] [lindex $row 7]}]
    foreach key [lsort -unique $keys] {
        if {[llength [lsearch -all -exact $keys $key]] > 1} {
            set state [expr {[lindex $key 3] eq "-" ? "" : " in [lindex $key 3]"}]
            error "same-bench results $path hold the row of [join [lrange $key 0 2] { }]$state twice"
        }
    }
    set arcs [lmap key $keys {lrange $key 0 2}]
    foreach pair $owed {
        foreach edge {rise fall} {
            if {[list {*}$pair $edge] ni $arcs} {
                error "same-bench results $path hold no row of [join $pair { }] $edge"
            }
        }
    }
    return $rows
}

# the device models of each kit cell as {cell {source models} ...}
proc ibt::sheet::devices {path {owed {}}} {
    set text [ibt::files::read $path "device list $path is missing; run tclsh datasheet/devices.tcl"]
    set result {}
    foreach line [split [string trim $text] \n] {
        if {[string match "#*" $line]} continue
        if {[llength $line] < 3 || [lindex $line 1] ni {cdl magic}} {
            error "can't read the device line '$line' of $path"
        }
        dict set result [lindex $line 0] [list [lindex $line 1] [lrange $line 2 end]]
    }
    if {![dict size $result]} {
        error "device list $path holds no row"
    }
    foreach cell $owed {
        if {![dict exists $result $cell]} {
            error "device list $path holds no row of $cell"
        }
    }
    return $result
}
