# The routed block's count of cells against its netlist

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root blocks tally.tcl]
source [file join $::root blocks antenna_report.tcl]
source [file join $::root tech platform.tcl]

proc case {name} { file join $::root tests cases $name }
set home [file join $::root build blocks trimline]
set final [file join $home results ibt130 trimline base 6_final.odb]

# count a database against a netlist in OpenROAD; {exit-code last-count-line}
proc count {odb netlist} {
    set failed [catch {exec env ODB=$odb NETLIST=$netlist openroad -exit -no_init \
        [file join $::root blocks count.tcl] 2>@1} output]
    return [list $failed [lindex [lsearch -all -inline -glob [split $output \n] "count: *"] end]]
}

test block-1.1 {the trimline netlist names its nineteen cells by master} {
    lsort -stride 2 [ibt::tally::netlist [file join $::root blocks trimline trimline.v]]
} {ibt_buf_2 1 ibt_dfrtp_1 1 ibt_dlyt3_1 4 ibt_inv_1 8 ibt_inv_4 1 ibt_mux2i_1 1 ibt_nand2_1 1 ibt_tie_1 2}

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

test block-1.5 {a statement that names two instances counts both} {
    lsort -stride 2 [ibt::tally::netlist [case trimline_listed.v]]
} {ibt_buf_2 1 ibt_inv_1 8 ibt_inv_4 1 ibt_mux2i_1 1 ibt_nand2_1 1}

test block-1.6 {an instance array, and a list of instances without its comma or its last instance, are refused} {
    set statements {
        "ibt_inv_1 u\[1:0\] (.A(a), .Y(b))"
        "ibt_inv_1 u1 (.A(a), .Y(b)) u2 (.A(b), .Y(c))"
        "ibt_inv_1 u1 (.A(a), .Y(b)),"
    }
    lmap statement $statements {
        set path [case_file listed.v "module x (a, c);\n  $statement;\nendmodule\n"]
        error_of {ibt::tally::netlist $path}
    }
} {{can't read the netlist statement 'ibt_inv_1 u[1:0] (.A(a), .Y(b))'} {can't read the netlist statement 'ibt_inv_1 u1 (.A(a), .Y(b)) u2 (.A(b), .Y(c))'} {can't read the netlist statement 'ibt_inv_1 u1 (.A(a), .Y(b)),'}}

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

# a folder of the four figures that the summary reads
proc figures {name die core cells wire} {
    metrics_folder $name [list \
        2_1_floorplan "{\"floorplan__design__die__area\": $die, \"floorplan__design__core__area\": $core}" \
        3_5_place_dp "{\"detailedplace__design__instance__area__stdcell\": $cells}" \
        5_2_route "{\"detailedroute__route__wirelength\": $wire}"]
}

test block-3.3 {a core area of 0 or below 0 fails the summary, and 0.01 um2 is taken} {
    list [summary [figures core_zero 144 0 25 68]] [summary [figures core_negative 144 -100 25 68]] \
        [summary [figures core_least 144 0.01 0.01 68]]
} {{1 {summary: floorplan__design__core__area is 0 in the flow's metrics, and it must be above zero}} {1 {summary: floorplan__design__core__area is -100 in the flow's metrics, and it must be above zero}} {0 {block: die 144.00 um2, core 0.01 um2, cells with taps 0.01 um2 (100.0%), routed wire 68 um}}}

test block-3.4 {a die or cell area of 0, a cell area below 0 and a routed wire of 0 fail the summary} {
    list [summary [figures die_zero 0 100 25 68]] [summary [figures cells_zero 144 100 0 68]] \
        [summary [figures cells_negative 144 100 -25 68]] [summary [figures wire_zero 144 100 25 0]]
} {{1 {summary: floorplan__design__die__area is 0 in the flow's metrics, and it must be above zero}} {1 {summary: detailedplace__design__instance__area__stdcell is 0 in the flow's metrics, and it must be above zero}} {1 {summary: detailedplace__design__instance__area__stdcell is -25 in the flow's metrics, and it must be above zero}} {1 {summary: detailedroute__route__wirelength is 0 in the flow's metrics, and it must be above zero}}}

test block-3.5 {metrics without the core area, or without the wire length, fail the summary} {
    set coreless [metrics_folder summary_coreless {
        2_1_floorplan {{"floorplan__design__die__area": 144}}
        3_5_place_dp {{"detailedplace__design__instance__area__stdcell": 25}}
        5_2_route {{"detailedroute__route__wirelength": 68}}
    }]
    set wireless [metrics_folder summary_wireless {
        2_1_floorplan {{"floorplan__design__die__area": 144, "floorplan__design__core__area": 100}}
        3_5_place_dp {{"detailedplace__design__instance__area__stdcell": 25}}
        5_2_route {{"detailedroute__route__drc_errors": 0}}
    }]
    list [summary $coreless] [summary $wireless]
} {{1 {summary: the flow's metrics hold no floorplan__design__core__area}} {1 {summary: the flow's metrics hold no detailedroute__route__wirelength}}}

# the width and height of a committed LEF's MACRO or SITE, in um
proc lef_size {name} {
    set channel [open [file join $::root lef $name.lef] r]
    set text [read $channel]
    close $channel
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "lef/$name.lef gives no SIZE"
    }
    return [list $width $height]
}

# the rows' sites and the instances by master of a DEF, as a dict
proc def_figures {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regexp {UNITS DISTANCE MICRONS ([0-9]+) ;} $text -> units
    set rows {}
    foreach {- site count step} [regexp -all -inline -line {^ROW \S+ (\S+) \S+ \S+ \S+ DO ([0-9]+) BY 1 STEP ([0-9]+) 0 ;} $text] {
        lappend rows [list $site $count [expr {double($step) / $units}]]
    }
    regexp {\nCOMPONENTS [0-9]+ ;(.*?)\nEND COMPONENTS} $text -> components
    set masters [dict create]
    foreach {- master} [regexp -all -inline -line {^\s*- \S+ (\S+)} $components] {
        dict incr masters $master
    }
    return [dict create rows $rows masters $masters]
}

# The summary's cell area is taken after placement, before the fills, so it is
# the logic cells and the taps. On the routed block (make block at the commit
# that added the sampling ibt_dfrtp_1) that is 8 ibt_inv_1 of 1.44 um, 4
# ibt_dlyt3_1 of 12.96 um, 2 ibt_tie_1 of 1.44 um, one ibt_nand2_1 of 1.92 um,
# one ibt_mux2i_1 of 3.84 um, one ibt_inv_4 of 2.88 um, one ibt_buf_2 of
# 2.40 um, one ibt_dfrtp_1 of 12.00 um and 21 ibt_tap_1 of 0.48 um, all
# 3.33 um high: (11.52 + 51.84 + 2.88 + 1.92 + 3.84 + 2.88 + 2.40 + 12.00 +
# 10.08) x 3.33 = 99.36 x 3.33 = 330.8688 um2, printed 330.87. The core is
# 12 rows of 91 sites of 0.48 um: 12 x 43.68 x 3.33 = 1745.4528 um2, printed
# 1745.45.
test block-3.6 {the routed trimline's cell and core area agree with the LEF sizes, instance counts and rows} {
    set printed [lindex [summary [file join $home logs ibt130 trimline base]] 1]
    regexp {core ([0-9.]+) um2, cells with taps ([0-9.]+) um2} $printed -> core cells
    set block [def_figures [file join $home results ibt130 trimline base 6_final.def]]
    set height [lindex [lef_size ibtrim_site] 1]
    set cell_area 0.0
    dict for {master count} [dict get $block masters] {
        if {$master eq "ibt_fill_1"} continue
        lassign [lef_size $master] width tall
        set cell_area [expr {$cell_area + $count * $width * $tall}]
    }
    set core_area 0.0
    foreach row [dict get $block rows] {
        lassign $row site count step
        set core_area [expr {$core_area + $count * $step * $height}]
    }
    set differences {}
    foreach {name shown computed} [list cells $cells $cell_area core $core $core_area] {
        if {abs($shown - $computed) > 0.01} {
            lappend differences [format "%s %s um2 printed, %.4f um2 computed" $name $shown $computed]
        }
    }
    list [llength [dict get $block rows]] $differences
} {12 {}}

# check a log folder for the well warnings; {exit-code last-line}
proc warnings {folder} {
    set failed [catch {exec tclsh [file join $::root blocks warnings.tcl] $folder 2>@1} output]
    return [list $failed [lindex [lsearch -all -inline -glob [split $output \n] "warnings: *"] end]]
}

set site_lef [file join $::root lef ibtrim_site.lef]

test block-4.1 {the platform's technology LEF defines nwell and pwell between its sites and its first routing layer} {
    set hs [file join $::env(FLOW_HOME) platforms sky130hs lef sky130_fd_sc_hs.tlef]
    set text [ibt::platform::tech_lef [ibt::files::read $hs] [ibt::files::read $site_lef]]
    list [regexp {\nLAYER nwell\n  TYPE MASTERSLICE ;\n  PROPERTY LEF58_TYPE "TYPE NWELL ;" ;\nEND nwell\n} $text] \
        [regexp {\nLAYER pwell\n  TYPE MASTERSLICE ;\n  PROPERTY LEF58_TYPE "TYPE PWELL ;" ;\nEND pwell\n} $text] \
        [expr {[string first "END ibtunit" $text] < [string first "LAYER nwell" $text]}] \
        [expr {[string first "LAYER pwell" $text] < [string first "LAYER li1" $text]}]
} {1 1 1 1}

test block-4.2 {a technology LEF that defines nwell already, or has no LEF58_TYPE property, is refused} {
    set wells "PROPERTYDEFINITIONS\n  LAYER LEF58_TYPE STRING ;\nEND PROPERTYDEFINITIONS\nSITE unit\n  SIZE 0.48 BY 3.33 ;\nEND unit\nLAYER nwell\n  TYPE MASTERSLICE ;\nEND nwell\nLAYER li1\n  TYPE ROUTING ;\nEND li1\n"
    set plain "SITE unit\n  SIZE 0.48 BY 3.33 ;\nEND unit\nLAYER li1\n  TYPE ROUTING ;\nEND li1\n"
    set site [ibt::files::read $site_lef]
    list [error_of {ibt::platform::tech_lef $wells $site}] [error_of {ibt::platform::tech_lef $plain $site}]
} {{the technology LEF defines nwell already} {the technology LEF defines no LEF58_TYPE layer property}}

# A folder of the made-up logs, each case copied to the name of a step's log.
# The cases are kept as .txt, because the repository ignores every .log file.
proc log_folder {name pairs} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir [file join $folder base]
    foreach {step source} $pairs {
        file copy [case $source] [file join $folder base $step.log]
    }
    return $folder
}

test block-4.3 {a log with ODB-0176 or ODB-0034 fails the warning check, a clean one passes} {
    set clean [log_folder logs_clean {2_1_floorplan block_log_clean.txt}]
    set nwell [log_folder logs_nwell {2_1_floorplan block_log_nwell.txt}]
    set iterm [log_folder logs_iterm {2_1_floorplan block_log_clean.txt 6_report block_log_iterm.txt}]
    list [warnings $clean] [warnings $nwell] [warnings $iterm]
} [list [list 0 "warnings: 1 log of [file join $::root build tests logs_clean] holds no ODB-0176 or ODB-0034 warning"] \
    {1 {warnings: FAIL 1 line of the logs holds ODB-0176 or ODB-0034}} \
    {1 {warnings: FAIL 1 line of the logs holds ODB-0176 or ODB-0034}}]

test block-4.4 {a missing log folder, and one that holds no log, fail the warning check} {
    set empty [file join $::root build tests logs_empty]
    file delete -force $empty
    file mkdir $empty
    list [warnings [file join $::root build tests nosuch]] [warnings $empty]
} [list [list 1 "warnings: FAIL log folder [file join $::root build tests nosuch] is missing"] \
    [list 1 "warnings: FAIL log folder [file join $::root build tests logs_empty] holds no log"]]

test block-4.5 {the routed trimline's logs hold neither ODB-0176 nor ODB-0034} -body {
    set logs [file join $home logs]
    lassign [warnings $logs] code line
    list $code [string match "warnings: * logs of $logs hold no ODB-0176 or ODB-0034 warning" $line] $line
} -match glob -result {0 1 *}

# judge an antenna report; its verdict or its error
proc antennas {path} {
    catch {ibt::antenna::verdict $path} message
    return $message
}

test block-5.1 {a clean antenna report passes, and a report with one violation fails} {
    list [antennas [case antennas_clean.rpt]] [antennas [case antennas_violation.rpt]]
} {{no net violates an antenna ratio} {1 net and 1 pin violate an antenna ratio: EN at u_gate/B on met2, 401.93 over 400.00 (Side area)}}

# an antenna report of one net with this ratio against a required 400.00
proc ratio_report {name ratio nets pins} {
    case_file $name [join [list "Net: EN" "  Pin:   u_gate/B (ibt_nand2_1)" "    Layer: met2" \
        "      Partial area ratio:  $ratio" "      Required ratio:  400.00 (Side area) " "" \
        "\[INFO ANT-0002\] Found $nets net violations." "\[INFO ANT-0001\] Found $pins pin violations." ""] \n]
}

test block-5.2 {a ratio 0.01 past its limit fails even when the report does not flag it, and one at its limit passes} {
    list [antennas [ratio_report past.rpt 400.01 0 0]] [antennas [ratio_report past_counted.rpt 400.01 1 1]] \
        [antennas [ratio_report at.rpt 400.00 0 0]]
} {{the antenna report counts 0 violating nets and lists 1} {1 net and 1 pin violate an antenna ratio: EN at u_gate/B on met2, 400.01 over 400.00 (Side area)} {no net violates an antenna ratio}}

test block-5.3 {counts of violating nets or pins that disagree with the listed violations fail} {
    list [antennas [ratio_report pins_short.rpt 400.01 1 0]] [antennas [ratio_report nets_over.rpt 400.00 1 0]]
} {{the antenna report counts 0 violating pins and lists 1} {the antenna report counts 1 violating nets and lists 0}}

test block-5.4 {a missing, garbled or uncounted antenna report fails} {
    list [antennas [file join $::root build tests nosuch.rpt]] [antennas [case antennas_garbled.rpt]] \
        [antennas [case antennas_uncounted.rpt]]
} [list "antenna report [file join $::root build tests nosuch.rpt] is missing or unreadable" \
    {can't read the antenna report line '      Required ratio: 4OO.OO (Side area)'} \
    {the antenna report holds no count of violating pins}]

# check the antennas of a database in OpenROAD; {exit-code last-antennas-line}
proc block_antennas {odb} {
    set report [file join $::root build tests antennas.rpt]
    file delete -force $report
    set failed [catch {exec env ODB=$odb REPORT=$report openroad -exit -no_init \
        [file join $::root blocks antennas.tcl] 2>@1} output]
    return [list $failed [lindex [lsearch -all -inline -glob [split $output \n] "antennas: *"] end]]
}

test block-5.5 {the routed trimline's final block violates no antenna ratio, and a missing database fails} {
    list [block_antennas $final] [block_antennas [file join $::root build tests nosuch.odb]]
} [list [list 0 "antennas: no net of $final violates an antenna ratio"] \
    [list 1 "antennas: FAIL database [file join $::root build tests nosuch.odb] is missing or unreadable"]]

test block-6.1 {an antenna report that lists a net with no ratio lines is refused, though its counts are zero} {
    antennas [case_file no_ratio.rpt [join [list "Net: EN" "  Pin:   u_gate/B (ibt_nand2_1)" "    Layer: met2" "" \
        "\[INFO ANT-0002\] Found 0 net violations." "\[INFO ANT-0001\] Found 0 pin violations." ""] \n]]
} {the antenna report lists net EN with no ratio and its required ratio}

test block-6.2 {a ratio is never kept from one net for the next one's required ratio} {
    # A's ratio stands alone, and EN's required ratio follows with no ratio of its own
    antennas [case_file stale_ratio.rpt [join [list "Net: A" "  Pin:   u_inv/A (ibt_inv_1)" "    Layer: met2" \
        "      Partial area ratio:  500.00" "Net: EN" "  Pin:   u_gate/B (ibt_nand2_1)" "    Layer: met2" \
        "      Required ratio:  400.00 (Side area) " "" \
        "\[INFO ANT-0002\] Found 0 net violations." "\[INFO ANT-0001\] Found 0 pin violations." ""] \n]]
} {the antenna report lists net A with no ratio and its required ratio}

test block-6.3 {a log folder whose only log is empty fails the warning check} {
    set folder [file join $::root build tests logs_blank]
    file delete -force $folder
    file mkdir [file join $folder base]
    close [open [file join $folder base 2_1_floorplan.log] w]
    warnings $folder
} [list 1 "warnings: FAIL log [file join $::root build tests logs_blank base 2_1_floorplan.log] is empty"]

cleanupTests
