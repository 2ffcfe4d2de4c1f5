#!/usr/bin/env tclsh
# Shapes of one cell's plan, for the router's stored reference
#
#   tclsh tests/reference.tcl CELL >tests/cases/plan_CELL.txt

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]

# print a header, the router's line and every shape on its own line
set name [lindex $argv 0]
puts "# Written by tests/reference.tcl from layout/cells/$name.tcl; do not edit."
set plan [ibt::draw::plan [ibt::draw::read_source [file join $root layout cells $name.tcl]]]
puts "sites [dict get $plan sites]"
foreach shape [dict get $plan shapes] {
    puts $shape
}
foreach label [dict get $plan labels] {
    puts "label $label"
}
