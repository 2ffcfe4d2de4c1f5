# The routed block's count of cells against its netlist

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root blocks tally.tcl]

proc case {name} { file join $::root tests cases $name }
set final [file join $::root build blocks trimline results ibt130 trimline base 6_final.odb]

# count a database against a netlist in OpenROAD; {exit-code last-count-line}
proc count {odb netlist} {
    set failed [catch {exec env ODB=$odb NETLIST=$netlist openroad -exit -no_init \
        [file join $::root blocks count.tcl] 2>@1} output]
    return [list $failed [lindex [lsearch -all -inline -glob [split $output \n] "count: *"] end]]
}

test block-1.1 {the trimline netlist names its twelve cells by master} {
    lsort -stride 2 [ibt::tally::netlist [file join $::root blocks trimline trimline.v]]
} {ibt_buf_2 1 ibt_inv_1 8 ibt_inv_4 1 ibt_mux2i_1 1 ibt_nand2_1 1}

test block-1.2 {a netlist statement that is no instance, and a missing netlist, are refused} {
    set garbled [case_file garbled.v "module x (A);\n  input A;\n  ibt_inv_1 = A;\nendmodule\n"]
    list [error_of {ibt::tally::netlist $garbled}] [error_of {ibt::tally::netlist [file join $::root build tests nosuch.v]}]
} [list "can't read the netlist statement 'ibt_inv_1 = A'" "netlist [file join $::root build tests nosuch.v] is missing or unreadable"]

test block-1.3 {one cell more or one fewer in the block than in the netlist differs, in both orders} {
    set netlist {ibt_inv_1 8 ibt_buf_2 1}
    list [dict get [ibt::tally::compare $netlist {ibt_inv_1 9 ibt_buf_2 1 ibt_tap_1 3}] differences] \
        [dict get [ibt::tally::compare $netlist {ibt_inv_1 7 ibt_buf_2 1}] differences] \
        [dict get [ibt::tally::compare $netlist {ibt_inv_1 8 ibt_buf_2 1 ibt_tap_1 3 ibt_fill_1 5}] differences]
} {{{ibt_inv_1: the netlist names 8, the block holds 9}} {{ibt_inv_1: the netlist names 8, the block holds 7}} {}}

test block-1.4 {taps and fills are counted apart, and a count line that does not parse is refused} {
    list [dict get [ibt::tally::compare {ibt_inv_1 1} {ibt_inv_1 1 ibt_tap_1 3}] physical] \
        [error_of {ibt::tally::listing "master ibt_inv_1 8\nmaster ibt_buf_2 one"}]
} {{{ibt_tap_1 3} {ibt_fill_1 0}} {can't read the count line 'master ibt_buf_2 one'}}

test block-2.1 {the routed trimline holds every cell of its netlist} {
    count $final [file join $::root blocks trimline trimline.v]
} [list 0 "count: every cell of [file join $::root blocks trimline trimline.v] is in the block as often as the netlist names it"]

test block-2.2 {a netlist with one cell more, or one fewer, than the routed block fails the count} {
    list [count $final [case trimline_more.v]] [count $final [case trimline_fewer.v]]
} {{1 {count: FAIL ibt_inv_1: the netlist names 9, the block holds 8}} {1 {count: FAIL ibt_inv_1: the netlist names 7, the block holds 8}}}

test block-2.3 {a missing database fails the count} {
    count [file join $::root build tests nosuch.odb] [file join $::root blocks trimline trimline.v]
} [list 1 "count: FAIL database [file join $::root build tests nosuch.odb] is missing or unreadable"]

# a folder of flow metrics with these JSON texts
proc metrics_folder {name pairs} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    foreach {step text} $pairs {
        set channel [open [file join $folder $step.json] w]
        puts $channel $text
        close $channel
    }
    return $folder
}

# run the summary; {exit-code output}
proc summary {folder} {
    set failed [catch {exec tclsh [file join $::root blocks summary.tcl] $folder 2>@1} output]
    return [list $failed [lindex [split [string trim $output] \n] 0]]
}

test block-3.1 {the summary gives the cells' share of the core: 25 um2 in 100 um2 is 25.0%} {
    summary [metrics_folder summary_good {
        2_1_floorplan {{"floorplan__design__die__area": 144, "floorplan__design__core__area": 100}}
        3_5_place_dp {{"detailedplace__design__instance__area__stdcell": 25}}
        5_2_route {{"detailedroute__route__wirelength": 68}}
    }]
} {0 {block: die 144.00 um2, core 100.00 um2, cells with taps 25.00 um2 (25.0%), routed wire 68 um}}

test block-3.2 {a missing metrics file, or one without its figure, fails the summary} {
    set short [metrics_folder summary_short {
        2_1_floorplan {{"floorplan__design__die__area": 144, "floorplan__design__core__area": 100}}
        3_5_place_dp {{"detailedplace__design__instance__area": 25}}
        5_2_route {{"detailedroute__route__wirelength": 68}}
    }]
    list [summary [file join $::root build tests nosuch]] [summary $short]
} [list [list 1 "summary: no metrics [file join $::root build tests nosuch 2_1_floorplan.json]"] \
    {1 {summary: the flow's metrics hold no detailedplace__design__instance__area__stdcell}}]

cleanupTests
