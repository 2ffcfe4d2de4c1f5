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
} {{table cell_rise holds 'abc', which is not a number} {table cell_rise of template load_first_2x2 runs over total_output_net_capacitance and input_net_transition}}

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

cleanupTests
