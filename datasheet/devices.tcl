#!/usr/bin/env tclsh
# Device types of the kit cells

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root datasheet kit.tcl]
source [file join $root tech files.tcl]

namespace eval ibt::devices {
    variable root $::root
}

# the element lines of a cell's .subckt, continuation lines joined
proc ibt::devices::body {text cell path} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {!$inside} {
            set inside [expr {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && $name eq $cell}]
            continue
        }
        if {[regexp -nocase {^\.ends\M} $line]} {
            return $lines
        }
        if {[regexp -nocase {^\.subckt\M} $line]} {
            break
        }
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne "" && ![string match {\**} $line]} {
            lappend lines $line
        }
    }
    if {!$inside} {
        error "$cell is missing from $path"
    }
    error "the .subckt $cell in $path has no .ends"
}

# The sorted distinct models of a cell's transistors. Each element line must be
# a transistor: a name, four nets and the model, then only parameters.
proc ibt::devices::models {text cell path} {
    set models {}
    foreach line [body $text $cell $path] {
        set words [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*]
        if {[regexp -nocase {^[mx]} $line] && [llength $words] == 6} {
            lappend models [lindex $words 5]
        } elseif {[regexp -nocase {^[rx]} $line] && [llength $words] == 4 && ![string is double -strict [lindex $words 3]]} {
            lappend models [lindex $words 3]
        } else {
            error "$cell in $path holds a line that is neither a transistor nor a resistor of a model: $line"
        }
    }
    if {![llength $models]} {
        error "$cell in $path holds no device"
    }
    return [lsort -unique $models]
}

# the models of one cell in a SPICE or CDL file
proc ibt::devices::of {path cell} {
    models [ibt::files::read $path] $cell $path
}

# the Magic script that extracts the hs cells into a folder
proc ibt::devices::magic_script {cells gds folder status} {
    set text [string map [list @STATUS@ [list $status] @GDS@ [list $gds] @FOLDER@ [list $folder] @CELLS@ [list $cells]] {
# Written by datasheet/devices.tcl; do not edit.
set failed [catch {
    gds readonly true
    gds read @GDS@
    foreach cell @CELLS@ {
        # load makes an empty cell of a name that the GDS does not hold
        if {[lsearch -exact [cellname list allcells] $cell] < 0} {
            error "the GDS @GDS@ holds no cell $cell"
        }
        load $cell
        select top cell
        extract path @FOLDER@
        extract all
        ext2spice lvs
        ext2spice cthresh infinite
        ext2spice -p @FOLDER@ -o [file join @FOLDER@ $cell.spice] $cell
    }
} message]
set channel [open @STATUS@ w]
puts $channel [expr {$failed ? "FAIL $message" : "OK"}]
close $channel
quit -noprompt
}]
    return [string trimleft $text]
}

# Extract the hs cells in one Magic process. Magic exits 0 whatever its
# script does, so the result comes from the status file that the script writes.
proc ibt::devices::extract {cells folder} {
    set folder [file normalize $folder]
    file mkdir $folder
    set script [file join $folder extract.tcl]
    set status [file join $folder extract.status]
    set log [file join $folder magic.log]
    file delete $status {*}[lmap cell $cells {file join $folder $cell.spice}]
    set channel [open $script w]
    puts -nonewline $channel [magic_script $cells [ibt::kit::hs_gds] $folder $status]
    close $channel
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $folder
    set failed [catch {exec magic -dnull -noconsole -rcfile $magicrc $script </dev/null >$log 2>@1} message]
    cd $here
    if {![file exists $status]} {
        error "Magic left no status in $folder (see $log): $message"
    }
    set result [string trim [ibt::files::read $status]]
    if {$result ne "OK"} {
        error "Magic: $result (see $log)"
    }
    return [lmap cell $cells {file join $folder $cell.spice}]
}

# one line a kit cell: hd from the kit's CDL, hs from Magic's extraction
proc ibt::devices::main {root cells} {
    set start [clock milliseconds]
    set path [file join $root build datasheets devices.txt]
    file delete $path
    set lines [list "# Written by datasheet/devices.tcl; do not edit."]
    foreach library {hd hs} {
        set $library {}
        foreach cell $cells {
            set kitcell [ibt::kit::nearest $cell $library]
            if {$kitcell ni [set $library]} {
                lappend $library $kitcell
            }
        }
    }
    set cdl [ibt::kit::hd_cdl]
    foreach cell $hd {
        lappend lines [join [list $cell cdl {*}[of $cdl $cell]] " "]
    }
    puts "devices: [llength $hd] hd cells read from the kit's CDL"
    set netlists [extract $hs [file join $root build datasheets hs]]
    foreach cell $hs netlist $netlists {
        lappend lines [join [list $cell magic {*}[of $netlist $cell]] " "]
    }
    puts "devices: [llength $hs] hs cells extracted by Magic"
    ibt::files::write $path [join $lines \n]\n
    puts "devices: wrote $path in [expr {([clock milliseconds] - $start) / 1000.0}] s"
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}
set cells [expr {[llength $argv] ? $argv : [dict keys $ibt::kit::cells]}]
if {[catch {ibt::devices::main $root $cells} message]} {
    puts stderr "devices: $message"
    exit 1
}
