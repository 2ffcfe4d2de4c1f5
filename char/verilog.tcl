#!/usr/bin/env tclsh
# Verilog models with specify blocks from the typical Liberty

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {arcs logic library} {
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

# the middle entry of a timing group's table, every entry of which must be a number
proc ibt::verilog::middle {timing kind} {
    set table [lindex [ibt::library::groups $timing $kind] 0]
    set related [ibt::library::attribute $timing related_pin]
    if {$table eq ""} {
        error "timing from $related has no $kind table"
    }
    lassign [ibt::library::table $table "the $kind table of timing from $related"] -> -> rows
    set i [expr {[llength $rows] / 2}]
    set j [expr {[llength [lindex $rows $i]] / 2}]
    return [lindex $rows $i $j]
}

# the value of a function that no input changes, or "" where one does
proc ibt::verilog::constant {function inputs} {
    set values [lsort -unique [lmap state [ibt::logic::states $inputs] {ibt::logic::value $function $state}]]
    return [expr {[llength $values] == 1 ? [lindex $values 0] : ""}]
}

# the assignment of one output, and its paths from the Liberty pin group
proc ibt::verilog::output {group cell output function inputs} {
    set pin [lindex [ibt::library::groups $group pin $output] 0]
    if {$pin eq ""} {
        error "the Liberty cell $cell has no pin $output"
    }
    set timings [ibt::library::groups $pin timing]
    set value [constant $function $inputs]
    if {$value ne ""} {
        if {[llength $timings]} {
            error "output $output of $cell is constant but has a timing group"
        }
        return [list "  assign $output = 1'b$value;" {}]
    }
    if {![llength $timings]} {
        error "output $output of $cell depends on its inputs but has no timing group"
    }

    # one path a timing group, conditional where the arc has a when
    set paths {}
    foreach timing $timings {
        set path "([ibt::library::attribute $timing related_pin] => $output) =\
            ([middle $timing cell_rise], [middle $timing cell_fall]);"
        set when [ibt::library::attribute $timing when]
        if {$when ne ""} {
            set path "if ([expression $when]) $path"
        }
        lappend paths "    $path"
    }
    return [list "  assign $output = [expression $function];" $paths]
}

# The state, clocked assignment and paths of a flop: the clock's rising
# edge takes the data, and the clear, active low, holds the output low. Its
# paths are those of the clock's rising edge and of the clear's falling
# edge, from the Liberty's timing groups of those pins.
proc ibt::verilog::flop {group cell roles} {
    dict with roles {}
    set pin [lindex [ibt::library::groups $group pin $output] 0]
    if {$pin eq ""} {
        error "the Liberty cell $cell has no pin $output"
    }
    set paths {}
    foreach related [list $clock $clear] {
        set timing ""
        foreach candidate [ibt::library::groups $pin timing] {
            if {[ibt::library::attribute $candidate related_pin] eq $related} {
                set timing $candidate
            }
        }
        if {$timing eq ""} {
            error "output $output of $cell has no timing group from $related"
        }
        if {$related eq $clock} {
            lappend paths "    (posedge $clock => ($output +: $data)) = ([middle $timing cell_rise], [middle $timing cell_fall]);"
        } else {
            set fall [middle $timing cell_fall]
            lappend paths "    (negedge $clear => ($output +: 1'b0)) = ($fall, $fall);"
        }
    }
    set body [list "  always @(posedge $clock or negedge $clear)" "    if (!$clear)" "      $output <= 1'b0;" \
        "    else" "      $output <= $data;"]
    return [list $body [concat $paths [checks $group $cell $roles]]]
}

# the timing group of an input pin of a Liberty cell with this timing type
proc ibt::verilog::constraint {group cell pin type} {
    set group [lindex [ibt::library::groups $group pin $pin] 0]
    foreach timing [ibt::library::groups $group timing] {
        if {[ibt::library::attribute $timing timing_type] eq $type} {
            return $timing
        }
    }
    error "input $pin of $cell has no $type group"
}

# an attribute of an input pin of a Liberty cell that must be a decimal number
proc ibt::verilog::pin_number {group cell pin name} {
    set value [ibt::library::attribute [lindex [ibt::library::groups $group pin $pin] 0] $name]
    if {[catch {ibt::library::decimal $value}] || $value eq ""} {
        error "input $pin of $cell has no number for $name: '$value'"
    }
    return $value
}

# The timing checks of a flop at the middle of its constraint tables: setup
# and hold of each data edge, recovery and removal of the clear, and the
# least pulse widths of the clock's high and low and of the clear's low
proc ibt::verilog::checks {group cell roles} {
    dict with roles {}
    set setup [constraint $group $cell $data setup_rising]
    set hold [constraint $group $cell $data hold_rising]
    set recovery [constraint $group $cell $clear recovery_rising]
    set removal [constraint $group $cell $clear removal_rising]
    list "    \$setuphold(posedge $clock, posedge $data, [middle $setup rise_constraint], [middle $hold rise_constraint]);" \
        "    \$setuphold(posedge $clock, negedge $data, [middle $setup fall_constraint], [middle $hold fall_constraint]);" \
        "    \$recrem(posedge $clear, posedge $clock, [middle $recovery rise_constraint], [middle $removal rise_constraint]);" \
        "    \$width(posedge $clock, [pin_number $group $cell $clock min_pulse_width_high]);" \
        "    \$width(negedge $clock, [pin_number $group $cell $clock min_pulse_width_low]);" \
        "    \$width(negedge $clear, [pin_number $group $cell $clear min_pulse_width_low]);"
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
    set flop [dict exists $description flop]
    set ports [concat [lmap pin $inputs {string cat "input " $pin}] \
        [lmap pin $outputs {string cat [expr {$flop ? "output reg " : "output "}] $pin}] \
        {{inout VPWR} {inout VGND} {inout VPB} {inout VNB}}]
    set lines [list "module $cell ([join $ports {, }]);"]
    if {$flop} {
        lassign [flop $group $cell [dict get $description flop]] body paths
        lappend lines {*}$body "  specify" {*}$paths "  endspecify" "endmodule"
        return [join $lines \n]
    }
    set paths {}
    foreach output $outputs {
        lassign [output $group $cell $output [dict get $description outputs $output function] $inputs] assign more
        lappend lines $assign
        lappend paths {*}$more
    }
    if {[llength $paths]} {
        lappend lines "  specify" {*}$paths "  endspecify"
    }
    lappend lines "endmodule"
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
