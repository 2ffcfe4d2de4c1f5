# Same-bench runs, kit cells and their device types

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root datasheet bench.tcl]
source [file join $::root datasheet devices.tcl]
source [file join $::root char library.tcl]

proc case {name} { file join $::root tests cases $name }

# a scratch folder under build/tests, emptied
proc scratch {name} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# the figures of one state of a mux input arc, as the bench returns them
proc edges {ours_rise ours_fall hd_rise hd_fall} {
    set result {}
    foreach edge {rise fall} ours [list $ours_rise $ours_fall] hd [list $hd_rise $hd_fall] {
        dict set result $edge ours [dict create delay $ours transition 0.05]
        dict set result $edge hd [dict create delay $hd transition 0.06]
    }
    return $result
}

# a mux input arc with two side states
proc mux_figures {first second} {
    set arc [dict create output Y related A0 sense negative_unate when "" \
        states [list {A1 0 S 0} $first {A1 1 S 0} $second]]
    return [dict create cell ibt_mux2i_1 kitcell sky130_fd_sc_hd__mux2i_1 slew 0.1 load 0.01 arcs [list $arc]]
}

test bench-1.1 {each cell names its nearest hd and hs cells} {
    lmap cell {ibt_inv_1 ibt_mux2i_1} {list [ibt::kit::nearest $cell hd] [ibt::kit::nearest $cell hs]}
} {{sky130_fd_sc_hd__inv_1 sky130_fd_sc_hs__inv_1} {sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hs__mux2i_1}}

test bench-1.2 {a library or a cell that the map does not hold is refused by name} {
    list [error_of {ibt::kit::nearest ibt_inv_1 nokit}] [error_of {ibt::kit::nearest ibt_nokit_1 hd}]
} {{no nokit cell is named for ibt_inv_1} {no hd cell is named for ibt_nokit_1}}

test bench-1.3 {the kit files lie under PDK_ROOT and FLOW_HOME} {
    set hd [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
    set hs [file join $::env(FLOW_HOME) platforms sky130hs]
    list [expr {[ibt::kit::hd_liberty ss_100C_1v60] eq [file join $hd lib sky130_fd_sc_hd__ss_100C_1v60.lib]}] \
        [expr {[ibt::kit::hd_cdl] eq [file join $hd cdl sky130_fd_sc_hd.cdl]}] \
        [expr {[ibt::kit::hd_gds] eq [file join $hd gds sky130_fd_sc_hd.gds]}] \
        [expr {[ibt::kit::hs_liberty] eq [file join $hs lib sky130_fd_sc_hs__tt_025C_1v80.lib]}] \
        [expr {[ibt::kit::hs_lef] eq [file join $hs lef sky130_fd_sc_hs_merged.lef]}] \
        [expr {[ibt::kit::hs_gds] eq [file join $hs gds sky130_fd_sc_hs.gds]}]
} {1 1 1 1 1 1}

test bench-1.4 {a map entry naming an hd cell that the kit does not hold fails its extraction by name} {
    set saved $ibt::kit::cells
    dict set ibt::kit::cells ibt_inv_1 hd sky130_fd_sc_hd__nokit_1
    set config [file join [scratch bench_nokit] kit.toml]
    set message [error_of {ibt::bench::extract [list [ibt::kit::nearest ibt_inv_1 hd]] $config}]
    set ibt::kit::cells $saved
    puts "  $message"
    string match "signoff extract *: *sky130_fd_sc_hd__nokit_1*" $message
} 1

test bench-2.1 {the side state of each edge is the one with the greatest delay of ours, in either order} {
    # the hd delays run the other way, so a choice by the hd cell picks the other state
    set slow [edges 0.135 0.090 0.120 0.080]
    set fast [edges 0.120 0.095 0.135 0.070]
    set result {}
    foreach figures [list [mux_figures $slow $fast] [mux_figures $fast $slow]] {
        lappend result [lmap line [ibt::bench::table $figures] {lindex $line end}]
    }
    set result
} {{!A1&!S A1&!S} {A1&!S !A1&!S}}

test bench-2.2 {a table line gives both cells' figures at the chosen state} {
    ibt::bench::table [mux_figures [edges 0.135 0.090 0.120 0.080] [edges 0.120 0.095 0.135 0.070]]
} {{A0 negative_unate rise 0.135 0.05 0.12 0.06 !A1&!S} {A0 negative_unate fall 0.095 0.05 0.07 0.06 A1&!S}}

test bench-2.3 {a side state becomes a Liberty condition, and no side pin a dash} {
    list [ibt::bench::condition {A1 1 S 0}] [ibt::bench::condition {A0 0 A1 1}] [ibt::bench::condition {}]
} {A1&!S !A0&A1 -}

test bench-2.4 {the deck of ibt_mux2i_1 runs six transients, one for each arc and side state} {
    lmap transient [ibt::bench::transients ibt_mux2i_1] {lrange $transient 0 0}
} {a0s0 a0s1 a1s0 a1s1 a2s0 a3s0}

test bench-3.1 {a good log gives both cells' figures in ns} {
    set figures [ibt::bench::from_log ibt_inv_1 sky130_fd_sc_hd__inv_1 0.1 0.01 [case bench_inv.txt]]
    set rise [dict get [lindex [dict get $figures arcs] 0] states {} rise]
    dict map {side pair} $rise {dict map {key value} $pair {format %.6g $value}}
} {ours {delay 0.101268 transition 0.0875874} hd {delay 0.136954 transition 0.11986}}

test bench-3.2 {a garbled result line is refused with its line} {
    error_of {ibt::bench::from_log ibt_inv_1 sky130_fd_sc_hd__inv_1 0.1 0.01 [case bench_garbled.txt]}
} "can't read [case bench_garbled.txt] line 10: ibt a0s0_hd_rise_delay = 1.36954E-1O"

# a variant of the good log, its lines changed by a string map
proc log_variant {name map} {
    set channel [open [case bench_inv.txt] r]
    set text [read $channel]
    close $channel
    case_file $name [string map $map $text]
}

test bench-3.3 {a missing value, a nan, an empty value and an ngspice error are refused} {
    set result {}
    foreach {name map} {
        missing.txt {"ibt a0s0_ours_rise_transition = 8.75874E-11\n" ""}
        nan.txt {"= 1.1986E-10" "= nan"}
        empty.txt {"= 1.1986E-10" "= "}
        error.txt {"ibt done = 1" "Error: no such vector a0s0_hd_rise_level\nibt done = 1"}
    } {
        set log [log_variant $name $map]
        lappend result [lindex [split [error_of {ibt::bench::from_log ibt_inv_1 sky130_fd_sc_hd__inv_1 0.1 0.01 $log}] :] 0]
    }
    set result
} [list "no value of a0s0_ours_rise_transition in [scratch_path missing.txt]" \
    "can't read [scratch_path nan.txt] line 11" \
    "ngspice error in [scratch_path empty.txt] line 11" \
    "ngspice error in [scratch_path error.txt] line 13"]

test bench-3.4 {an output 2% of VDD from its rail has settled, and one just past has not} {
    set result {}
    foreach level {1.765 1.763} {
        set log [log_variant settled.txt [list "rise_level = 1.8\nibt a0s0_hd_fall_delay" "rise_level = $level\nibt a0s0_hd_fall_delay"]]
        lappend result [error_of {ibt::bench::from_log ibt_inv_1 sky130_fd_sc_hd__inv_1 0.1 0.01 $log}]
    }
    set result
} {{no error} {ibt_inv_1, A to Y in {}, output rise: the output is at 1.763 V, not settled at 1.8 V}}

test bench-3.5 {a transition that is not positive is refused} {
    set log [log_variant negative.txt {"= 5.59031E-11" "= -5.59031E-11"}]
    error_of {ibt::bench::from_log ibt_inv_1 sky130_fd_sc_hd__inv_1 0.1 0.01 $log}
} {sky130_fd_sc_hd__inv_1, A to Y in {}, output fall: the output transition is -0.0559 ns}

test bench-3.6 {a missing extracted netlist of either cell is refused by name before ngspice runs} {
    set folder [scratch bench_missing]
    set saved $ibt::bench::extracted
    set ibt::bench::extracted [file join $folder extracted]
    file mkdir $ibt::bench::extracted
    set ours [error_of {ibt::bench::run ibt_inv_1 sky130_fd_sc_hd__inv_1 0.1 0.01 [file join $folder run]}]
    file copy [file join $saved ibt_inv_1.spice] $ibt::bench::extracted
    set hd [error_of {ibt::bench::run ibt_inv_1 sky130_fd_sc_hd__inv_1 0.1 0.01 [file join $folder run]}]
    set ibt::bench::extracted $saved
    list $ours $hd [file exists [file join $folder run ngspice.log]]
} [list "the extracted netlist [file join $::root build tests bench_missing extracted ibt_inv_1.spice] of ibt_inv_1 is missing; run signoff extract signoff/ibtrim.toml ibt_inv_1" \
    "the extracted netlist [file join $::root build tests bench_missing extracted sky130_fd_sc_hd__inv_1.spice] of sky130_fd_sc_hd__inv_1 is missing; run signoff extract build/datasheets/kit/kit.toml sky130_fd_sc_hd__inv_1" 0]

# the group of one cell in a large Liberty file, parsed from its own text
proc liberty_cell {path cell} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "Liberty $path holds no cell $cell"
    }
    set end [string first "cell (\"" $text [expr {$start + 1}]]
    set tokens [ibt::library::tokens [string range $text $start [expr {$end < 0 ? "end" : $end - 1}]]]
    return [lindex [lindex [ibt::library::statements $tokens 0] 0] 0]
}

# the numbers of an index of a table group
proc table_index {table name} {
    set item [lsearch -inline -index 1 [lindex $table 3] $name]
    split [string map {" " ""} [lindex $item 2 0]] ,
}

# a table's value at a point, by bilinear interpolation between the four entries around it
proc interpolate {table slew load} {
    set values [ibt::library::values $table]
    set point [list $slew $load]
    foreach axis {0 1} name {index_1 index_2} {
        set index [table_index $table $name]
        set x [lindex $point $axis]
        set k [expr {[llength $index] - 2}]
        while {$k > 0 && [lindex $index $k] > $x} { incr k -1 }
        if {$x < [lindex $index 0] || $x > [lindex $index end]} {
            error "point $x lies outside $name of [lindex $table 1]"
        }
        set at($axis) $k
        set share($axis) [expr {($x - [lindex $index $k]) / double([lindex $index $k+1] - [lindex $index $k])}]
    }
    set i $at(0)
    set j $at(1)
    set low [expr {[lindex $values $i $j] + $share(1) * ([lindex $values $i $j+1] - [lindex $values $i $j])}]
    set high [expr {[lindex $values $i+1 $j] + $share(1) * ([lindex $values $i+1 $j+1] - [lindex $values $i+1 $j])}]
    return [expr {$low + $share(0) * ($high - $low)}]
}

# the hd Liberty's delay and transition of each edge at one point, as the bench's figures
proc hd_liberty {cell slew load} {
    set group [liberty_cell [ibt::kit::hd_liberty tt_025C_1v80] $cell]
    set timing [lindex [ibt::library::groups [lindex [ibt::library::groups $group pin Y] 0] timing] 0]
    set result {}
    foreach edge {rise fall} {
        foreach quantity {delay transition} table [list cell_$edge ${edge}_transition] {
            dict set result $edge $quantity [interpolate [lindex [ibt::library::groups $timing $table] 0] $slew $load]
        }
    }
    return $result
}

# the figures of one quantity that lie more than 25% from the Liberty's
proc misses {bench liberty quantity} {
    set result {}
    foreach edge {rise fall} {
        set have [dict get $bench $edge $quantity]
        set want [dict get $liberty $edge $quantity]
        if {abs($have - $want) > 0.25 * $want} {
            lappend result "$edge $quantity"
        }
    }
    return $result
}

test bench-4.1 {interpolation gives a table's entry on its grid and the mean in the middle of a cell} {
    set table {group cell_rise {t} {{complex index_1 {{0.1, 0.2}}} {complex index_2 {{0.01, 0.03}}}
        {complex values {{1.0, 3.0} {5.0, 11.0}}}}}
    list [format %.6g [interpolate $table 0.2 0.01]] [format %.6g [interpolate $table 0.15 0.02]] \
        [error_of {interpolate $table 0.25 0.02}]
} {5 5 {point 0.25 lies outside index_1 of cell_rise}}

test bench-4.2 {a figure 25% from the Liberty's passes, and one just past it fails, on either side} {
    set liberty {rise {delay 0.1} fall {delay 0.1}}
    lmap {rise fall} {0.124 0.076 0.126 0.074} {
        misses [dict create rise [dict create delay $rise] fall [dict create delay $fall]] $liberty delay
    }
} {{} {{rise delay} {fall delay}}}

test bench-4.3 {the same-bench hd inverter runs beside ibt_inv_1 at 0.1 ns and 0.01 pF} {
    set folder [scratch bench_inv]
    ibt::bench::extract sky130_fd_sc_hd__inv_1 [file join $folder kit.toml]
    set run [ibt::bench::run ibt_inv_1 sky130_fd_sc_hd__inv_1 0.1 0.01 [file join $folder run]]
    set ::inv_bench [dict get [lindex [dict get $run arcs] 0] states {}]
    set ::inv_liberty [hd_liberty sky130_fd_sc_hd__inv_1 0.1 0.01]
    foreach edge {rise fall} {
        foreach quantity {delay transition} {
            puts "  $edge $quantity: ours [format %.4f [dict get $::inv_bench $edge ours $quantity]] ns,\
                hd [format %.4f [dict get $::inv_bench $edge hd $quantity]] ns,\
                hd Liberty [format %.4f [dict get $::inv_liberty $edge $quantity]] ns"
        }
    }
    dict get $run transients
} 1

test bench-4.4 {the same-bench hd delays of sky130_fd_sc_hd__inv_1 lie within 25% of the hd Liberty at tt, both edges} {
    misses [dict map {edge sides} $::inv_bench {dict get $sides hd}] $::inv_liberty delay
} {}

test bench-4.5 {the same-bench hd transitions of sky130_fd_sc_hd__inv_1 lie within 25% of the hd Liberty at tt, both edges} {
    listed_miss release1:datasheet:hd_inv_1_rise_transition \
        [misses [dict map {edge sides} $::inv_bench {dict get $sides hd}] $::inv_liberty transition] {}
} {}

test bench-4.6 {the comparison fails on swapped edges and on figures off by a factor of 2} {
    set hd [dict map {edge sides} $::inv_bench {dict get $sides hd}]
    set swapped [dict create rise [dict get $hd fall] fall [dict get $hd rise]]
    set result {}
    foreach figures [list $swapped \
        [dict map {edge pair} $hd {dict map {key value} $pair {expr {2 * $value}}}] \
        [dict map {edge pair} $hd {dict map {key value} $pair {expr {0.5 * $value}}}]] {
        lappend result [concat [misses $figures $::inv_liberty delay] [misses $figures $::inv_liberty transition]]
    }
    set result
} [lrepeat 3 {{rise delay} {fall delay} {rise transition} {fall transition}}]

test bench-5.1 {the CDL parse joins continuation lines and gives the sorted distinct models} {
    ibt::devices::of [case bench_devices.cdl] ibt_case_mixed
} {nfet_01v8 nfet_01v8_lvt pfet_01v8_hvt}

test bench-5.2 {a cell missing from the CDL is refused by name} {
    error_of {ibt::devices::of [case bench_devices.cdl] sky130_fd_sc_hd__nokit_1}
} "sky130_fd_sc_hd__nokit_1 is missing from [case bench_devices.cdl]"

test bench-5.3 {a .subckt with no device, one with a line that is no transistor, and one with no .ends are refused} {
    lmap cell {ibt_case_empty ibt_case_resistor ibt_case_open} {error_of {ibt::devices::of [case bench_devices.cdl] $cell}}
} [list "ibt_case_empty in [case bench_devices.cdl] holds no device" \
    "ibt_case_resistor in [case bench_devices.cdl] holds a line that is neither a transistor nor a resistor of a model: RR1 A Y 1000" \
    "the .subckt ibt_case_open in [case bench_devices.cdl] has no .ends"]

test bench-5.4 {the parse of an extracted SPICE case gives the sorted distinct models} {
    ibt::devices::of [case bench_extracted.spice] ibt_case_mux
} {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt}

test bench-5.5 {Magic refuses an hs cell that the platform's GDS does not hold, by name} {
    set message [error_of {ibt::devices::extract sky130_fd_sc_hs__nokit_1 [scratch bench_magic]}]
    puts "  $message"
    string match "Magic: FAIL the GDS * holds no cell sky130_fd_sc_hs__nokit_1 (see *)" $message
} 1

test bench-5.6 {Magic extracts sky130_fd_sc_hs__inv_1 with the hs platform's devices} {
    set netlists [ibt::devices::extract sky130_fd_sc_hs__inv_1 [scratch bench_magic]]
    ibt::devices::of [lindex $netlists 0] sky130_fd_sc_hs__inv_1
} {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8}

test bench-5.7 {a resistor of a model, as the kit's tie cell has in the CDL and in Magic's extraction, gives its model} {
    list [ibt::devices::of [case bench_devices.cdl] ibt_case_tie] [ibt::devices::of [case bench_devices.cdl] ibt_case_extracted_tie]
} {res_generic_po sky130_fd_pr__res_generic_po}

test bench-5.8 {a .subckt that runs into the next .subckt, and one that runs to the end of the file, have no .ends} {
    lmap cell {ibt_case_open ibt_case_next} {error_of {ibt::devices::of [case bench_devices.cdl] $cell}}
} [list "the .subckt ibt_case_open in [case bench_devices.cdl] has no .ends" \
    "the .subckt ibt_case_next in [case bench_devices.cdl] has no .ends"]

cleanupTests
