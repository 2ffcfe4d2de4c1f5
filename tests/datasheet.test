# Datasheet generator: look-ups, picks and refusals

source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach step {arcs logic grid plan library} {
    source [file join $::root char $step.tcl]
}
source [file join $::root datasheet datasheet.tcl]

set typical [file join $::root lib ibtrim__tt_025C_1v80.lib]

# a table group of a cell's output timing, by kind
proc timing_table {path cell output kind} {
    set group [ibt::sheet::cell $path $cell]
    set timing [lindex [ibt::library::groups [ibt::sheet::pin $group $output] timing] 0]
    return [lindex [ibt::library::groups $timing $kind] 0]
}

# the case Liberty with its placeholders filled
proc case_liberty {name map} {
    set channel [open [file join $::root tests cases sheet_groups.lib] r]
    set text [string map [dict merge {@TEMPLATE@ delay_2x2} $map] [read $channel]]
    close $channel
    set ibt::sheet::texts {}
    return [case_file $name $text]
}

# Between grid points the look-up must agree with the four entries around the
# point, interpolated here first along the slew and then along the load, the
# other order from the product's formula.
test datasheet-1.1 {a look-up between grid points agrees with a calculation from the four entries} {
    set table [timing_table $typical ibt_inv_1 Y cell_rise]
    set slews [ibt::sheet::index $table index_1]
    set loads [ibt::sheet::index $table index_2]
    set rows [ibt::library::values $table]
    set slew 0.08
    set load 0.006
    lassign [list [lindex $slews 2] [lindex $slews 3] [lindex $loads 2] [lindex $loads 3]] x0 x1 y0 y1
    set low [expr {[lindex $rows 2 2] + ($slew - $x0) / ($x1 - $x0) * ([lindex $rows 3 2] - [lindex $rows 2 2])}]
    set high [expr {[lindex $rows 2 3] + ($slew - $x0) / ($x1 - $x0) * ([lindex $rows 3 3] - [lindex $rows 2 3])}]
    set expected [expr {$low + ($load - $y0) / ($y1 - $y0) * ($high - $low)}]
    set found [ibt::sheet::interpolate $table $slew $load]
    puts "  ibt_inv_1 cell_rise at 0.08 ns, 0.006 pF: [format %.6f $found] ns, from the entries [format %.6f $expected] ns"
    list [expr {$x0 < $slew && $slew < $x1 && $y0 < $load && $load < $y1}] [expr {abs($found - $expected) < 1e-12}]
} {1 1}

test datasheet-1.2 {a kit Liberty value at a grid point equals its table entry} {
    set table [timing_table [ibt::kit::hd_liberty tt_025C_1v80] sky130_fd_sc_hd__inv_1 Y cell_rise]
    set slews [ibt::sheet::index $table index_1]
    set loads [ibt::sheet::index $table index_2]
    set entry [lindex [ibt::library::values $table] 3 3]
    list [expr {[ibt::sheet::interpolate $table [lindex $slews 3] [lindex $loads 3]] == $entry}] \
        [expr {[ibt::sheet::interpolate $table [lindex $slews end] [lindex $loads end]] == [lindex [ibt::library::values $table] end end]}]
} {1 1}

test datasheet-1.3 {a point just outside a table's index is refused, its edges are not} {
    set table [timing_table $typical ibt_inv_1 Y cell_rise]
    set loads [ibt::sheet::index $table index_2]
    list [error_of {ibt::sheet::interpolate $table 1.5 0.0005}] [error_of {ibt::sheet::interpolate $table 1.501 0.0005}] \
        [error_of {ibt::sheet::interpolate $table 0.1 0.0004}] \
        [error_of {ibt::sheet::interpolate $table 0.1 [expr {[lindex $loads end] * 1.001}]}]
} [list {no error} {1.501 lies outside the input transition index 0.01 to 1.5} \
    "0.0004 lies outside the load index 0.0005 to [lindex [ibt::sheet::index [timing_table $typical ibt_inv_1 Y cell_rise] index_2] end]" \
    "[expr {[lindex [ibt::sheet::index [timing_table $typical ibt_inv_1 Y cell_rise] index_2] end] * 1.001}] lies outside the load index 0.0005 to [lindex [ibt::sheet::index [timing_table $typical ibt_inv_1 Y cell_rise] index_2] end]"]

test datasheet-1.4 {an ngspice run of the extracted ibt_inv_1 at that point lies within 5% of the look-up, both edges} {
    source [file join $::root datasheet bench.tcl]
    set folder [file join $::root build tests datasheet_point]
    file delete -force $folder
    set run [ibt::bench::run ibt_inv_1 [ibt::kit::nearest ibt_inv_1 hd] 0.08 0.006 $folder]
    set simulated [dict get [lindex [dict get $run arcs] 0] states {}]
    set group [ibt::sheet::cell $typical ibt_inv_1]
    set result {}
    foreach edge {rise fall} {
        set ours [dict get $simulated $edge ours delay]
        set table [lindex [ibt::sheet::timing $typical $group Y A negative_unate $edge 0.08 0.006] 0]
        puts "  ibt_inv_1 $edge at 0.08 ns, 0.006 pF: ngspice [format %.5f $ours] ns, look-up [format %.5f $table] ns"
        lappend result $edge [expr {abs($ours - $table) <= 0.05 * $table}]
    }
    set result
} {rise 1 fall 1}

test datasheet-2.1 {the greater of two figures is picked in either order} {
    list [ibt::sheet::greatest {0.120 0.135}] [ibt::sheet::greatest {0.135 0.120}] [error_of {ibt::sheet::greatest {}}]
} {0.135 0.135 {no figure to choose from}}

test datasheet-2.2 {of two timing groups of one arc the slower is shown with its own transition, in either order} {
    set result {}
    foreach {first second} {0.1 0.3 0.3 0.1} {
        set path [case_liberty groups.lib [list @D1@ $first @D2@ $second @E1@ 0.004 @E2@ 0.004]]
        lappend result [ibt::sheet::timing $path [ibt::sheet::cell $path case_first] Y A negative_unate rise 0.1 0.01]
    }
    set result
} {{0.3 0.022} {0.3 0.011}}

test datasheet-2.3 {of two internal power groups of one input the greater energy is shown, in either order} {
    set result {}
    foreach {first second} {0.004 0.007 0.007 0.004} {
        set path [case_liberty groups.lib [list @D1@ 0.1 @D2@ 0.1 @E1@ $first @E2@ $second]]
        lappend result [ibt::sheet::energy $path [ibt::sheet::cell $path case_first] Y A rise 0.1 0.01]
    }
    set result
} {0.007 0.007}

# The rise + fall row is the same in either split of the load's energy. A copy
# of the committed Liberty files with ibt_inv_1 moved to the old split, which
# took the whole C x VDD^2 from the rising edge, gives each edge half of
# 0.01 pF x 1.8 V x 1.8 V = 16.2 fJ away at tt and of 0.01 pF x 1.6 V x 1.6 V
# = 12.8 fJ at ss, up on the rising edge and down on the falling one.
proc energy_rows {root} {
    set ibt::sheet::texts {}
    set text [ibt::sheet::energy_section [ibt::sheet::views $root ibt_inv_1]]
    set result {}
    foreach edge {rise fall {rise + fall}} {
        set line [lsearch -inline [split $text \n] "| A | Y $edge |*"]
        lassign [lmap field [lrange [split $line |] 3 end-1] {string trim $field}] tt hd hd_ratio hs hs_ratio ss
        dict set result $edge [list $tt $ss]
    }
    return $result
}

test datasheet-2.4 {each energy edge of ibt_inv_1 lies half of C x VDD^2 from the old split, and rise + fall is the same} {
    set old [file join $::root build tests datasheet_split]
    file delete -force $old
    file mkdir [file join $old lib]
    foreach corner {tt_025C_1v80 ss_100C_1v60} vdd {1.8 1.6} {
        set channel [open [file join $::root lib ibtrim__$corner.lib] r]
        set text [read $channel]
        close $channel
        set channel [open [file join $old lib ibtrim__$corner.lib] w]
        puts -nonewline $channel [old_split $text ibt_inv_1 ibt_inv_4 $vdd]
        close $channel
    }
    set new [energy_rows $::root]
    set before [energy_rows $old]
    puts "  ibt_inv_1 energy (fJ) at tt and ss: $new, in the old split: $before"
    set result {}
    foreach edge {rise fall {rise + fall}} half {{16.2 12.8} {-16.2 -12.8} {0 0}} {
        foreach now [dict get $new $edge] then [dict get $before $edge] expected $half {
            lappend result [expr {abs($now - $then - $expected) <= 0.011}]
        }
    }
    set result
} {1 1 1 1 1 1}

test datasheet-3.1 {a missing Liberty, a missing cell and a kit cell that the kit does not hold are refused by name} {
    set ibt::sheet::texts {}
    set saved $ibt::kit::cells
    dict set ibt::kit::cells ibt_inv_1 hd sky130_fd_sc_hd__nokit_1
    set kit [error_of {ibt::sheet::views $::root ibt_inv_1}]
    set ibt::kit::cells $saved
    list [error_of {ibt::sheet::cell [file join $::root build tests nosuch.lib] ibt_inv_1}] \
        [error_of {ibt::sheet::cell $typical ibt_nosuch_1}] $kit
} [list "Liberty [file join $::root build tests nosuch.lib] is missing or unreadable" \
    "Liberty $typical has no cell ibt_nosuch_1" \
    "Liberty [ibt::kit::hd_liberty tt_025C_1v80] has no cell sky130_fd_sc_hd__nokit_1"]

test datasheet-3.2 {a garbled table value and a table over load first are refused} {
    set garbled [case_liberty garbled.lib {@D1@ abc @D2@ 0.1 @E1@ 0.004 @E2@ 0.004}]
    set turned [case_liberty turned.lib {@D1@ 0.1 @D2@ 0.1 @E1@ 0.004 @E2@ 0.004 @TEMPLATE@ load_first_2x2}]
    list [error_of {ibt::sheet::timing $garbled [ibt::sheet::cell $garbled case_first] Y A negative_unate rise 0.1 0.01}] \
        [error_of {ibt::sheet::timing $turned [ibt::sheet::cell $turned case_first] Y A negative_unate rise 0.1 0.01}]
} [list "values of table cell_rise in Liberty [scratch_path garbled.lib] holds 'abc', which is not a decimal number" {table cell_rise of template load_first_2x2 runs over total_output_net_capacitance and input_net_transition}]

test datasheet-3.3 {a library in other units is refused} {
    set path [case_liberty units.lib {@D1@ 0.1 @D2@ 0.1 @E1@ 0.004 @E2@ 0.004 {time_unit : "1ns"} {time_unit : "1ps"}}]
    error_of {ibt::sheet::cell $path case_first}
} "Liberty [scratch_path units.lib] does not give time_unit as 1ns"

test datasheet-3.4 {each input state must meet exactly one leakage group} {
    set path [case_liberty leakage.lib {@D1@ 0.1 @D2@ 0.1 @E1@ 0.004 @E2@ 0.004 {when : "!A"} {when : "A"}}]
    error_of {ibt::sheet::state_leakage [ibt::sheet::cell $path case_first] A}
} {0 leakage groups of case_first hold in state A 0}

test datasheet-3.5 {a same-bench line that does not parse and a device line of an unknown source are refused} {
    set bench [case_file bench.txt "# Written by datasheet/bench.tcl; do not edit.\nA negative_unate rise 0.1 0.1 fast 0.1 -\n"]
    set devices [case_file devices.txt "sky130_fd_sc_hd__inv_1 guess sky130_fd_pr__nfet_01v8\n"]
    list [error_of {ibt::sheet::bench $bench}] [error_of {ibt::sheet::devices $devices}]
} [list "same-bench line 'A negative_unate rise 0.1 0.1 fast 0.1 -' of [scratch_path bench.txt] holds 'fast', which is not a number" \
    "can't read the device line 'sky130_fd_sc_hd__inv_1 guess sky130_fd_pr__nfet_01v8' of [scratch_path devices.txt]"]

test datasheet-3.6 {the transistors of a schematic, and a subcircuit that the file lacks} {
    list [ibt::sheet::transistors [file join $::root cdl ibt_inv_4.cdl] ibt_inv_4] \
        [error_of {ibt::sheet::transistors [file join $::root cdl ibt_inv_4.cdl] ibt_inv_1}]
} [list {{MMN0 sky130_fd_pr__nfet_01v8 0.74 0.15 4} {MMP0 sky130_fd_pr__pfet_01v8 1.12 0.15 4}} \
    "ibt_inv_1 is missing from [file join $::root cdl ibt_inv_4.cdl]"]

# The committed typical Liberty with ibt_inv_1's first cell_rise table
# changed by a substitution on its text: {pattern replacement}
proc changed_typical {name pattern replacement} {
    set channel [open $::typical r]
    set text [read $channel]
    close $channel
    set start [string first {cell ("ibt_inv_1")} $text]
    set table [string first {cell_rise (} $text $start]
    set end [string first "\}" $text $table]
    set group [string range $text $table $end]
    if {![regsub $pattern $group $replacement group]} {
        error "the pattern $pattern is not in the cell_rise table of ibt_inv_1"
    }
    set ibt::sheet::texts {}
    return [case_file $name [string replace $text $table $end $group]]
}

# ibt_inv_1's rise delay at the datasheet's point from a Liberty file
proc inv_rise {path} {
    ibt::sheet::timing $path [ibt::sheet::cell $path ibt_inv_1] Y A negative_unate rise 0.1 0.01
}

test datasheet-5.1 {a table value that is not a number is refused by name, also where the point does not use it} {
    # the first entry, at 0.01 ns and 0.0005 pF, lies outside the four round 0.1 ns and 0.01 pF
    set path [changed_typical not_a_number.lib {(values \(")[^,]+} {\1abc}]
    error_of {inv_rise $path}
} "values of table cell_rise in Liberty [scratch_path not_a_number.lib] holds 'abc', which is not a decimal number"

test datasheet-5.2 {a number form that Tcl reads and Liberty does not, such as 0x10, is refused} {
    set path [changed_typical hexadecimal.lib {(values \(")[^,]+} {\10x10}]
    error_of {inv_rise $path}
} "values of table cell_rise in Liberty [scratch_path hexadecimal.lib] holds '0x10', which is not a decimal number"

test datasheet-5.3 {an index that is not strictly ascending, or has a point twice, is refused} {
    set turned [changed_typical turned_index.lib {(index_2 \("[^,]+), ([^,]+), ([^,]+),} {\1, \3, \2,}]
    set twice [changed_typical twice_index.lib {(index_2 \("[^,]+), ([^,]+), ([^,]+),} {\1, \2, \2,}]
    list [string match "index_2 of table cell_rise in Liberty * is not strictly ascending: * then *" [error_of {inv_rise $turned}]] \
        [string match "index_2 of table cell_rise in Liberty * is not strictly ascending: * then *" [error_of {inv_rise $twice}]]
} {1 1}

test datasheet-5.4 {a LEF size of 0 by 0, or 0 by 3.33, is refused, and 0.001 by 3.33 is read} {
    set lef [case_file zero.lef "MACRO ibt_inv_1\n  SIZE 0 BY 0 ;\nEND ibt_inv_1\n"]
    set flat [case_file flat.lef "MACRO ibt_inv_1\n  SIZE 0 BY 3.33 ;\nEND ibt_inv_1\n"]
    set thin [case_file thin.lef "MACRO ibt_inv_1\n  SIZE 0.001 BY 3.33 ;\nEND ibt_inv_1\n"]
    list [error_of {ibt::sheet::size $lef ibt_inv_1}] [error_of {ibt::sheet::size $flat ibt_inv_1}] [ibt::sheet::size $thin ibt_inv_1]
} [list "macro ibt_inv_1 in LEF [scratch_path zero.lef] has SIZE 0 BY 0, which has no area" \
    "macro ibt_inv_1 in LEF [scratch_path flat.lef] has SIZE 0 BY 3.33, which has no area" {0.001 3.33}]

test datasheet-5.5 {a LEF size that is no number is refused with the file and the macro} {
    set lef [case_file garbled_size.lef "MACRO ibt_inv_1\n  SIZE 1.2.3 BY 3.33 ;\nEND ibt_inv_1\n"]
    error_of {ibt::sheet::size $lef ibt_inv_1}
} "macro ibt_inv_1 in LEF [scratch_path garbled_size.lef] has SIZE '1.2.3 BY 3.33 ;', which is not two numbers"

test datasheet-5.6 {a transistor of another model, or of width 0, is refused} {
    set model [case_file other_model.cdl ".subckt ibt_inv_1 A VGND VNB VPB VPWR Y\nMMN0 Y A VGND VNB nfet_bogus w=0.74 l=0.15\n.ends\n"]
    set zero [case_file zero_width.cdl ".subckt ibt_inv_1 A VGND VNB VPB VPWR Y\nMMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0 l=0.15\n.ends\n"]
    set least [case_file least_width.cdl ".subckt ibt_inv_1 A VGND VNB VPB VPWR Y\nMMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.001 l=0.15\n.ends\n"]
    list [error_of {ibt::sheet::transistors $model ibt_inv_1}] [error_of {ibt::sheet::transistors $zero ibt_inv_1}] \
        [ibt::sheet::transistors $least ibt_inv_1]
} [list "transistor MMN0 of ibt_inv_1 in [scratch_path other_model.cdl] is a nfet_bogus, which is neither of the template's devices sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8" \
    "transistor MMN0 of ibt_inv_1 in [scratch_path zero_width.cdl] has w=0 l=0.15 m=1, not all above zero" \
    {{MMN0 sky130_fd_pr__nfet_01v8 0.001 0.15 1}}]

test datasheet-5.7 {a device list with no row, or without a cell that a page owes, is refused} {
    set empty [case_file no_devices.txt "#\n"]
    set short [case_file short_devices.txt "sky130_fd_sc_hd__inv_1 cdl nfet_01v8 pfet_01v8_hvt\n"]
    list [error_of {ibt::sheet::devices $empty {sky130_fd_sc_hd__inv_1}}] \
        [error_of {ibt::sheet::devices $short {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hs__inv_1}}] \
        [dict size [ibt::sheet::devices $short {sky130_fd_sc_hd__inv_1}]]
} [list "device list [scratch_path no_devices.txt] holds no row" \
    "device list [scratch_path short_devices.txt] holds no row of sky130_fd_sc_hs__inv_1" 1]

test datasheet-5.8 {a same-bench file that lacks an arc, or holds a row twice, is refused} {
    set header "# Written by datasheet/bench.tcl; do not edit.\n"
    set rise "A negative_unate rise 0.1 0.1 0.1 0.1 -\n"
    set fall "A negative_unate fall 0.1 0.1 0.1 0.1 -\n"
    set lacking [case_file bench_lacking.txt "$header$rise"]
    set twice [case_file bench_twice.txt "$header$rise$rise$fall"]
    set whole [case_file bench_whole.txt "$header$rise$fall"]
    list [error_of {ibt::sheet::bench $lacking {{A negative_unate}}}] [error_of {ibt::sheet::bench $twice {{A negative_unate}}}] \
        [llength [ibt::sheet::bench $whole {{A negative_unate}}]]
} [list "same-bench results [scratch_path bench_lacking.txt] hold no row of A negative_unate fall" \
    "same-bench results [scratch_path bench_twice.txt] hold the row of A negative_unate rise twice" 2]

test datasheet-5.9 {a trimmed stage's rows of one edge in two trim states are read, one state twice is refused} {
    set header "# Written by datasheet/bench.tcl; do not edit.\n"
    set code0 "A negative_unate rise 0.1 0.1 0.1 0.1 !T0&!T1&!T2\nA negative_unate fall 0.1 0.1 0.1 0.1 !T0&!T1&!T2\n"
    set code1 "A negative_unate rise 0.2 0.1 0.1 0.1 T0&!T1&!T2\nA negative_unate fall 0.2 0.1 0.1 0.1 T0&!T1&!T2\n"
    set both [case_file bench_codes.txt "$header$code0$code1"]
    set again [case_file bench_code_twice.txt "$header$code0$code1$code1"]
    list [llength [ibt::sheet::bench $both {{A negative_unate}}]] [error_of {ibt::sheet::bench $again {{A negative_unate}}}]
} [list 4 "same-bench results [scratch_path bench_code_twice.txt] hold the row of A negative_unate fall in T0&!T1&!T2 twice"]

test datasheet-4.1 {a listed miss passes while its row stands, fails once mended, and an unlisted one fails} {
    set listed release1:datasheet:hd_inv_1_rise_transition
    list [listed_miss $listed {{rise transition}} {}] [listed_miss $listed {} {}] \
        [listed_miss release1:datasheet:nokit {{rise transition}} {}]
} [list {} "mended, but release1:datasheet:hd_inv_1_rise_transition still stands in signoff/pending" {{rise transition}}]

test datasheet-4.2 {a when names its trim code, and one that holds in several codes or none names none} {
    lmap when {"!T2&!T1&!T0" "T2&!T1&T0" "T0&T1&T2" "T2" "T2&!T2"} {ibt::sheet::code_of $when}
} {0 5 7 -1 -1}

# a case Liberty of a trimmed stage whose delay at every point is base + step * code (ns)
proc trim_liberty {name base step {order {0 1 2 3 4 5 6 7}}} {
    set groups {}
    foreach code $order {
        set when [join [lmap pin {T2 T1 T0} bit [list [expr {$code >> 2 & 1}] [expr {$code >> 1 & 1}] [expr {$code & 1}]] {
            expr {$bit ? $pin : "!$pin"}
        }] &]
        set value [expr {$base + $step * $code}]
        set tables {}
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            append tables "                $kind (\"delay_2x2\") \{ index_1 (\"0.01, 1.0\"); index_2 (\"0.001, 0.1\");\
                values (\"$value, $value\", \"$value, $value\"); \}\n"
        }
        append groups "            timing () \{ related_pin : \"A\"; timing_sense : \"negative_unate\"; when : \"$when\";\n$tables            \}\n"
    }
    set text "library (\"trim_case\") \{\n    time_unit : \"1ns\";\n    leakage_power_unit : \"1nW\";\n\
        capacitive_load_unit (1, \"pf\");\n    lu_table_template (\"delay_2x2\") \{ variable_1 : input_net_transition;\
        variable_2 : total_output_net_capacitance; \}\n    cell (\"case_trim\") \{\n        pin (\"Y\") \{\
        direction : \"output\"; max_capacitance : 0.1;\n$groups        \}\n    \}\n\}\n"
    set ibt::sheet::texts {}
    return [case_file $name $text]
}

test datasheet-4.3 {the table of trim codes gives each code's delay and its step from the code below, whatever the file's order} {
    set result {}
    foreach order {{0 1 2 3 4 5 6 7} {7 3 5 1 6 2 4 0}} {
        set tt [trim_liberty trim_tt.lib 0.1 0.01 $order]
        set views [dict create ours_tt_025C_1v80 [list case_trim $tt [ibt::sheet::cell $tt case_trim]]]
        set ss [trim_liberty trim_ss.lib 0.2 0.02 $order]
        dict set views ours_ss_100C_1v60 [list case_trim $ss [ibt::sheet::cell $ss case_trim]]
        set lines [split [ibt::sheet::trim_section $views] \n]
        lappend result [lsearch -inline $lines "| 0 |*"] [lsearch -inline $lines "| 5 |*"] \
            [regexp {d\(7\)/d\(0\) is 1.70 \(rise, tt_025C_1v80\)} [join $lines]]
    }
    set result
} [lrepeat 2 {| 0 | 0 0 0 | 100.0 | - | 100.0 | - | 200.0 | - | 200.0 | - |} {| 5 | 1 0 1 | 150.0 | 10.0 | 150.0 | 10.0 | 300.0 | 20.0 | 300.0 | 20.0 |} 1]

test datasheet-4.4 {a trimmed stage's Liberty that lacks a code is refused by name} {
    set tt [trim_liberty trim_tt.lib 0.1 0.01 {0 1 2 3 4 5 6}]
    set views [dict create ours_tt_025C_1v80 [list case_trim $tt [ibt::sheet::cell $tt case_trim]]]
    set ss [trim_liberty trim_ss.lib 0.2 0.02]
    dict set views ours_ss_100C_1v60 [list case_trim $ss [ibt::sheet::cell $ss case_trim]]
    error_of {ibt::sheet::trim_section $views}
} {the Liberty of case_trim at tt_025C_1v80 has no arc for trim code 7}

test datasheet-6.1 {the flop's page shows the typical Liberty's middle setup of D rising and its CLK high pulse} {
    set text [ibt::sheet::flop_page $::root ibt_dfrtp_1]
    set cell [ibt::sheet::cell $typical ibt_dfrtp_1]
    set setup [ibt::sheet::table_at [ibt::sheet::timing_of $cell D CLK setup_rising] rise_constraint 0.122474 0.122474 $typical]
    set high [ibt::library::attribute [lindex [ibt::library::groups $cell pin CLK] 0] min_pulse_width_high]
    set setup_row [lsearch -inline [split $text \n] "| setup, D rising | *"]
    set high_row [lsearch -inline [split $text \n] "| CLK high | *"]
    list [expr {[lindex [split $setup_row |] 2] == [ibt::sheet::ps $setup]}] [expr {[lindex [split $high_row |] 2] == [ibt::sheet::ps $high]}]
} {1 1}

test datasheet-6.2 {a kit's pulse width table that starts at another slew is refused, and a missing pin gives a dash} {
    set text {cell ("k") { pin ("CLK") { timing () { timing_type : "min_pulse_width"; rise_constraint ("t") { index_1 ("0.02, 0.5"); values ("0.3, 0.4"); } } } }}
    lassign [ibt::library::statements [ibt::library::tokens $text] 0] statements
    set group [lindex $statements 0]
    list [error_of {ibt::sheet::width_of $group CLK min_pulse_width_high rise_constraint 0.01 0 case.lib}] \
        [ibt::sheet::width_of $group D min_pulse_width_high rise_constraint 0.01 0 case.lib] \
        [ibt::sheet::width_of $group CLK min_pulse_width_high rise_constraint 0.02 0 case.lib]
} {{the rise_constraint table of the pulse width of CLK in case.lib starts at 0.02 ns, not at 0.01 ns} - 0.3}

cleanupTests
