#!/usr/bin/env tclsh
# Verilog models with specify blocks from the typical Liberty
#
#   tclsh char/verilog.tcl LIBERTY FOLDER CELL...

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {arcs library} {
    source [file join $root char $step.tcl]
}

namespace eval ibt::verilog {}

# a Liberty function or when as a Verilog expression
proc ibt::verilog::expression {function} {
    if {![regexp {^[A-Za-z0-9_!&|() ]+$} $function]} {
        error "function '$function' holds a character other than names, ! & | and parentheses"
    }
    return [string map {! ~ & " & " | " | "} $function]
}

# the middle entry of a timing group's table
proc ibt::verilog::middle {timing kind} {
    set table [lindex [ibt::library::groups $timing $kind] 0]
    if {$table eq ""} {
        error "timing from [ibt::library::attribute $timing related_pin] has no $kind table"
    }
    set rows [ibt::library::values $table]
    set i [expr {[llength $rows] / 2}]
    set j [expr {[llength [lindex $rows $i]] / 2}]
    return [lindex $rows $i $j]
}

# the model of one cell, its path delays taken from its Liberty group
proc ibt::verilog::model {library cell} {
    set description [ibt::arcs::cell $cell]
    set group [lindex [ibt::library::groups $library cell $cell] 0]
    if {$group eq ""} {
        error "the Liberty has no cell $cell"
    }
    set inputs [dict get $description inputs]
    set outputs [dict keys [dict get $description outputs]]
    set ports [concat [lmap pin $inputs {string cat "input " $pin}] [lmap pin $outputs {string cat "output " $pin}] \
        {{inout VPWR} {inout VGND} {inout VPB} {inout VNB}}]
    set lines [list "module $cell ([join $ports {, }]);"]
    foreach output $outputs {
        lappend lines "  assign $output = [expression [dict get $description outputs $output function]];"
    }

    # one path a timing group, conditional where the arc has a when
    lappend lines "  specify"
    foreach output $outputs {
        set pin [lindex [ibt::library::groups $group pin $output] 0]
        foreach timing [ibt::library::groups $pin timing] {
            set path "([ibt::library::attribute $timing related_pin] => $output) =\
                ([middle $timing cell_rise], [middle $timing cell_fall]);"
            set when [ibt::library::attribute $timing when]
            if {$when ne ""} {
                set path "if ([expression $when]) $path"
            }
            lappend lines "    $path"
        }
    }
    lappend lines "  endspecify" "endmodule"
    return [join $lines \n]
}

proc ibt::verilog::write {liberty folder cells} {
    set library [ibt::library::read $liberty]
    file mkdir $folder
    foreach cell $cells {
        set channel [open [file join $folder $cell.v] w]
        puts $channel "// Written by char/verilog.tcl from the tt_025C_1v80 Liberty; do not edit."
        puts $channel "`timescale 1ns / 1ps"
        puts $channel [model $library $cell]
        close $channel
    }
    puts "verilog: [llength $cells] models in $folder"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh char/verilog.tcl LIBERTY FOLDER CELL..."
        exit 2
    }
    if {[catch {ibt::verilog::write [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
