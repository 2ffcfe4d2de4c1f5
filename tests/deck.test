# Characterisation deck: windows, steps, breakpoints and the table comparison

source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach step {arcs logic grid plan deck search run tables library} {
    source [file join $::root char $step.tcl]
}
source [file join $::root char compare.tcl]

proc case {name} { file join $::root tests cases $name }

# a scratch folder under build/tests, emptied
proc scratch {name} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# the ss plan of ibt_inv_1 on a load index that reaches 0.2 pF
set loads {Y {0.0005 0.001363 0.003716 0.01013 0.02762 0.07530 0.2053}}
set plan [ibt::plan::make ibt_inv_1 ss_100C_1v60 none.spice $loads]

# the grid job at slew index i and load index j
proc job_at {plan i j} {
    foreach job [dict get $plan jobs] {
        if {[dict get $job name] eq "a0s0i${i}j$j"} {
            return $job
        }
    }
    error "no job a0s0i${i}j$j"
}

# run control lines in a small deck with no cell; its "NAME VALUE" echo lines as a dict
proc control {folder lines} {
    set deck [list "* deck case" "vin in 0 pwl(0 0 1n 0)" "rin in 0 1k" "cin in 0 1f"]
    foreach k {1 2} {
        lappend deck "vtick$k tick$k 0 pwl(0 0 1 0)" "rtick$k tick$k 0 1meg"
    }
    lappend deck ".control" {*}$lines "quit" ".endc" ".end"
    set path [file join $folder case.sp]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    set output [exec sh -c "cd [list $folder] && ngspice -b case.sp" 2>@1]
    set result {}
    foreach {-> name value} [regexp -all -inline -line {^result (\S+) (\S+)$} $output] {
        dict set result $name $value
    }
    if {![dict size $result]} {
        error "no result from ngspice: $output"
    }
    return $result
}

# the largest step (s) and whether it stays the least step, for a plan's grid job
proc step_of {folder plan job} {
    control $folder [list {*}[ibt::deck::step [ibt::deck::expected $plan $job]] \
        {echo "result step $&span_m"} {echo "result fine $&span_fine"}]
}

# the settling time of a grid job after its ramp (ns)
proc settle_of {job {plan ""}} {
    if {$plan eq ""} { set plan $::plan }
    set t [ibt::deck::job_times $plan $job]
    expr {[dict get $t t2] - [dict get $t t1] - [dict get $t ramp]}
}

test deck-1.1 {a fast output keeps the least step and a short window, a slow one a coarse step and a long window} {
    set folder [scratch deck_step]
    set result {}
    foreach {i j} {0 0 0 6 6 0 6 6} {
        set job [job_at $plan $i $j]
        set step [step_of $folder $plan $job]
        set settle [settle_of $job]
        puts "  ibt_inv_1 at ss, slew $i, load $j: step [dict get $step step] s, settling [format %.4g $settle] ns"
        lappend result [format %.3g [dict get $step step]] [dict get $step fine] [format %.4g $settle]
    }
    set result
} {2e-12 1 0.5219 3e-11 0 9.5 2e-12 1 0.5219 3e-11 0 9.5}

test deck-1.2 {the step follows the output's load, not the input ramp: unequal both ways} {
    set folder [scratch deck_unequal]
    set fast [job_at $plan 6 0]
    set slow [job_at $plan 0 6]
    set fast_step [dict get [step_of $folder $plan $fast] step]
    set slow_step [dict get [step_of $folder $plan $slow] step]
    set fast_times [ibt::deck::job_times $plan $fast]
    set slow_times [ibt::deck::job_times $plan $slow]
    # the slow ramp has the longer ramp and the shorter window; the fast ramp the coarser step
    list [expr {$fast_step < $slow_step}] [expr {[dict get $fast_times t2] < [dict get $slow_times t2]}] \
        [expr {[dict get $fast_times ramp] > [dict get $slow_times ramp]}]
} {1 1 1}

test deck-1.5 {a cell's own least settling time grows with the process, and one under the deck's changes nothing} {
    # ibt_dlyt3_1 asks 0.9 ns at tt, 1.35 ns at ss: its window at the least load
    # settles 1.35 ns and six expected transitions, 6 x 1.5 ns x 0.0005 / 0.2053, after its ramp
    set dlyt3 [ibt::plan::make ibt_dlyt3_1 ss_100C_1v60 none.spice $loads]
    set dlyt3_tt [ibt::plan::make ibt_dlyt3_1 tt_025C_1v80 none.spice $loads]
    # 0.33 and 0.34 ns at tt are 0.495 and 0.51 ns at ss, either side of the deck's 0.5 ns
    set short [dict replace $plan settle 0.33]
    set long [dict replace $plan settle 0.34]
    lmap {p i j} [list $dlyt3 0 0 $dlyt3 0 6 $dlyt3_tt 0 0 $plan 0 0 $short 0 0 $long 0 0] {
        format %.4g [settle_of [job_at $p $i $j] $p]
    }
} {1.372 10.35 0.9219 0.5219 0.5219 0.5319}

test deck-1.6 {a grid job's step follows the longest of its expected transition and the faster edges one load and one slew lower} {
    set folder [scratch deck_transition]
    set job [job_at $plan 2 3]
    set result {}
    foreach {expected load slew} {1e-10 2e-10 3e-10 1e-10 3e-10 2e-10 4e-10 2e-10 3e-10} {
        set lines [list "setplot const" "let a0s0i2j2_low = $load" "let a0s0i1j3_low = $slew" \
            "let picked = [ibt::deck::transition $job $expected]" {echo "result picked $&picked"}]
        lappend result [format %.3g [dict get [control $folder $lines] picked]]
    }
    set first [ibt::deck::transition [job_at $plan 0 0] 1e-10]
    lappend result $first
} {3e-10 3e-10 4e-10 (1e-10)}

test deck-1.7 {a grid job keeps its faster edge's transition for the points after it} {
    set lines [ibt::deck::job $plan [job_at $plan 1 2]]
    lrange $lines end-3 end
} {{let a0s0i1j2_low = a0s0i1j2_s1 * (a0s0i1j2_s1 le a0s0i1j2_s2) + a0s0i1j2_s2 * (a0s0i1j2_s1 gt a0s0i1j2_s2)} {set a0s0i1j2_low = "$&a0s0i1j2_low"} {setplot const} {let a0s0i1j2_low = $a0s0i1j2_low}}

test deck-1.4 {a grid job writes its times as ns text, the form the fixed-step deck used} {
    set lines [ibt::deck::job $plan [job_at $plan 0 6]]
    list [lsearch -inline -glob $lines "tran *"] [lsearch -inline -glob $lines "meas tran a0s0i0j6_q2 *"]
} {{tran 2e-12 19.1333n 0 $&span_m} {meas tran a0s0i0j6_q2 integ i(vpwr) from=9.61667n to=19.1333n}}

test deck-1.9 {a window leaves the cell's own count of expected transitions, or the deck's six, after the least settling time} {
    # ibt_mux2i_1 names eight; at the greatest load the expected transition is the slew limit
    set mux [ibt::plan::make ibt_mux2i_1 tt_025C_1v80 none.spice [dict create Y [dict get $loads Y]]]
    set mux_job [lindex [dict get $mux jobs] 0]
    set mux_job [dict replace $mux_job load 0.2053 j 6]
    set fewer [dict replace $plan transitions 4]
    set more [dict replace $plan transitions 7]
    lmap {p job} [list $mux $mux_job $plan [job_at $plan 0 6] $fewer [job_at $plan 0 6] $more [job_at $plan 0 6]] {
        format %.4g [settle_of $job $p]
    }
} {12.5 9.5 6.5 11}

test deck-1.8 {a deck saves only the pins' voltages, the supply current and the inputs' currents} {
    set tie [ibt::plan::make ibt_tie_1 tt_025C_1v80 none.spice {}]
    list [ibt::deck::save $plan] [ibt::deck::save $tie]
} {{save v(a) v(y) i(vpwr) i(vin_a)} {save v(hi) v(lo) i(vpwr)}}

test deck-2.1 {with a coarse step the breakpoints of the ramp reach ngspice, and without them the ramp gets few points} {
    set folder [scratch deck_ticks]
    set ramp 0.0166667
    set head [list {*}[ibt::deck::step 1.5e-9] "alter @vin\[pwl\] = \[ 0 0 1n 0 1.0166667n 1 3n 1 3.0166667n 0 \]"]
    set count {let inside = (time ge 1e-9) * (time le 1.2167e-9)} 
    set tail [list "tran 2e-12 5n 0 \$&span_m" $count {let points = mean(inside) * length(inside)} \
        {echo "result points $&points"} {echo "result step $&span_m"}]
    set with [control $folder [list {*}$head {*}[ibt::deck::ticks $ramp 1e-9 3e-9] {*}$tail]]
    set without [control $folder [list {*}$head {*}$tail]]
    puts "  points in the first ramp and its margin: [dict get $with points] with breakpoints, [dict get $without points] without"
    list [format %.3g [dict get $with step]] [expr {[dict get $with points] >= 100}] [expr {[dict get $without points] < 20}]
} {3e-11 1 1}

test deck-2.2 {breakpoints just past the longest list that ngspice keeps are refused, just inside it pass} {
    set margin $ibt::deck::ramp_margin
    set result {}
    foreach ibt::deck::ramp_margin {2.42 2.43} {
        lappend result [error_of {ibt::deck::ticks 0.0166667 1e-9 3e-9}]
    }
    set ibt::deck::ramp_margin $margin
    set result
} {{no error} {a ramp of 0.01667 ns needs 602 breakpoint values, more than 600}}

test deck-2.3 {a process with no known slowdown is refused} {
    error_of {ibt::deck::slowdown {process ff}}
} {no slowdown of process ff is known to size the windows; the processes are tt ss}

test deck-2.4 {an output with no arc to search its greatest load in is refused} {
    dict set ibt::arcs::cells ibt_case_tie {inputs {} outputs {HI {function "1" arcs {}}}}
    set tie [ibt::plan::search ibt_case_tie none.spice]
    set message [error_of {ibt::deck::searches $tie HI}]
    dict unset ibt::arcs::cells ibt_case_tie
    set message
} {output HI of ibt_case_tie has no arc to search its greatest load in}

test deck-2.5 {a search run within 0.01% of the slew limit stays, one just past it takes its secant step, from either side} {
    set folder [scratch deck_secant]
    set result {}
    foreach slew {1.49987e-9 1.49982e-9 1.50013e-9 1.50018e-9} {
        set lines [list "setplot const" "let s_0_load = 1e-13" "let s_0_slew = 1e-9" "let s_1_load = 1.5e-13" \
            "let s_1_slew = $slew" {*}[ibt::deck::secant s 2] {echo "result load $&s_2_load"}]
        lappend result [format %.6g [dict get [control $folder $lines] load]]
    }
    set result
} {1.5e-13 1.50018e-13 1.5e-13 1.49982e-13}

# A plan on a 0.032 pF index, whose job at 0.001 pF settles 0.5 ns and six
# expected transitions of 0.046875 ns after its ramp, and results whose edges
# end early and take 20 ps.
set small [dict create process tt loads {Y {0.0005 0.001 0.002 0.004 0.008 0.016 0.032}}]
proc small_job {load} {
    dict create name x slew 0.01 j 0 output Y load $load
}
set early [dict create x_m 2e-12 x_s1 2e-11 x_s2 2e-11 x_e1 2e-10 x_e2 9e-10]

test deck-3.1 {a window that would end before three expected transitions is refused, just inside it passes} {
    # with two transitions, 0.5 ns + 2 E falls under 3 E past E = 0.5 ns, a load of 0.0106667 pF
    set two [dict replace $small transitions 2]
    list [error_of {ibt::tables::check_window $two [small_job 0.0106] $early}] \
        [error_of {ibt::tables::check_window $two [small_job 0.0107] $early}]
} {{no error} {the window of x settles 1.503 ns after its ramp, less than 3 times its expected output transition of 0.5016 ns}}

test deck-3.2 {an output edge that ends too near its window's end is refused, for either edge} {
    # the first window ends at 0.1 + 0.0166667 + 0.5 + 0.28125 = 0.8979167 ns and the second at 1.6958333 ns
    set late1 [dict replace $early x_e1 [expr {0.8979167e-9 - 5.9e-11}]]
    set late2 [dict replace $early x_e2 [expr {1.6958333e-9 - 5.9e-11}]]
    set inside [dict replace $early x_e1 [expr {0.8979167e-9 - 6.1e-11}] x_e2 [expr {1.6958333e-9 - 6.1e-11}]]
    list [error_of {ibt::tables::check_window $small [small_job 0.001] $inside}] \
        [error_of {ibt::tables::check_window $small [small_job 0.001] $late1}] \
        [error_of {ibt::tables::check_window $small [small_job 0.001] $late2}]
} {{no error} {output edge 1 of x ends 0.059 ns before its window, less than 3 times its transition of 0.02 ns} {output edge 2 of x ends 0.059 ns before its window, less than 3 times its transition of 0.02 ns}}

test deck-3.3 {a coarse step that fits fewer than ten times in an edge is refused, the least step is not} {
    set coarse [dict replace $early x_m 3e-12 x_s1 2.9e-11 x_s2 3.1e-11]
    set swapped [dict replace $early x_m 3e-12 x_s1 3.1e-11 x_s2 2.9e-11]
    set fitting [dict replace $early x_m 3e-12 x_s1 3.1e-11 x_s2 3.1e-11]
    set least [dict replace $early x_s1 1e-11 x_s2 1e-11]
    list [error_of {ibt::tables::check_window $small [small_job 0.001] $coarse}] \
        [error_of {ibt::tables::check_window $small [small_job 0.001] $swapped}] \
        [error_of {ibt::tables::check_window $small [small_job 0.001] $fitting}] \
        [error_of {ibt::tables::check_window $small [small_job 0.001] $least}]
} {{the largest step of x, 3 ps, fits fewer than 10 times in output edge 1's transition of 29 ps} {the largest step of x, 3 ps, fits fewer than 10 times in output edge 2's transition of 29 ps} {no error} {no error}}

# run char/compare.tcl on two files; {exit-code last-line}
proc compare {reference new} {
    set failed [catch {exec tclsh [file join $::root char compare.tcl] $reference $new 2>@1} output]
    return [list $failed [lindex [lsearch -all -inline -glob [split $output \n] "compare: *"] end]]
}

# the case Liberty with some of its text replaced, as a scratch file
proc variant {name map {pattern ""}} {
    set channel [open [case deck_compare.lib] r]
    set text [string map $map [read $channel]]
    close $channel
    if {$pattern ne ""} {
        set text [regsub $pattern $text ""]
    }
    return [case_file $name $text]
}

test deck-4.1 {a file compared with itself passes} {
    lassign [compare [case deck_compare.lib] [case deck_compare.lib]] failed line
    list $failed [string match "compare: PASS, 43 values *, 0 failures" $line]
} {0 1}

test deck-4.2 {a delay 0.49% off passes and one 0.51% off fails, in both orders} {
    set inside [variant inside.lib {1.0226 1.0276}]
    set past [variant past.lib {1.0226 1.0278}]
    list [lindex [compare [case deck_compare.lib] $inside] 0] [lindex [compare $inside [case deck_compare.lib]] 0] \
        [lindex [compare [case deck_compare.lib] $past] 0] [lindex [compare $past [case deck_compare.lib]] 0]
} {0 0 1 1}

test deck-4.3 {an energy near zero is held to 0.5% of its table's largest magnitude, in both orders} {
    # the fall_power table's largest magnitude is 0.0087 pJ, so 0.0000435 pJ is allowed
    set inside [variant energy_inside.lib {0.0000465 0.0000895}]
    set past [variant energy_past.lib {0.0000465 0.0000915}]
    list [lindex [compare [case deck_compare.lib] $inside] 0] [lindex [compare $inside [case deck_compare.lib]] 0] \
        [lindex [compare [case deck_compare.lib] $past] 0] [lindex [compare $past [case deck_compare.lib]] 0]
} {0 0 1 1}

test deck-4.4 {the worst delay is the larger of two differences, whichever entry holds it} {
    set result {}
    foreach map {{0.0184 0.01842 1.6197 1.6230} {0.0184 0.01844 1.6197 1.6214}} {
        set new [ibt::compare::figures [ibt::library::read [variant worst.lib $map]]]
        lassign [ibt::compare::differences [ibt::compare::figures [ibt::library::read [case deck_compare.lib]]] $new] worst
        lassign [dict get $worst {ibt_case_a delay}] count share place was now
        lappend result $count [format %.3f [expr {100 * $share}]] [lindex [split $place /] end] $was
    }
    set result
} {4 0.204 { values row 2 column 2} 1.6197 4 0.217 { values row 1 column 1} 0.0184}

test deck-4.5 {a table missing from either file fails} {
    set gone [variant no_transition.lib {} {rise_transition \(.*?\n                \}\n}]
    list [compare [case deck_compare.lib] $gone] [lindex [compare $gone [case deck_compare.lib]] 0]
} {{1 {compare: FAIL, 35 values against a tolerance of 0.5%, worst 0.0000% in ibt_case_a area, 3 failures}} 1}

test deck-4.6 {a cell missing from either file fails by name} {
    set gone [variant no_cell.lib {} {    cell \("ibt_case_b"\).*?\n    \}\n}]
    catch {exec tclsh [file join $::root char compare.tcl] [case deck_compare.lib] $gone 2>@1} output
    list [lindex [compare [case deck_compare.lib] $gone] 0] [lindex [compare $gone [case deck_compare.lib]] 0] \
        [string match "*missing from the new file: library (deck_compare) / cell (ibt_case_b) / area*" $output]
} {1 1 1}

test deck-4.7 {a garbled table value or number, a changed function and a missing file fail} {
    set garbled [variant garbled.lib {1.0226 1.02x6}]
    set attribute [variant attribute.lib {{max_capacitance : 0.2053} {max_capacitance : 0.2O53}}]
    set function [variant function.lib {{"!A"} {"A"}}]
    list [compare [case deck_compare.lib] $garbled] [lindex [compare [case deck_compare.lib] $attribute] 0] \
        [lindex [compare [case deck_compare.lib] $function] 0] \
        [compare [case deck_compare.lib] [file join $::root build tests none.lib]]
} [list {1 {compare: values of library (deck_compare) / cell (ibt_case_a) / pin (Y) / timing () related_pin A / cell_rise (ibt_delay_2x2) holds '1.02x6', which is not a decimal number}} 1 1 \
    [list 1 "compare: Liberty [file join $::root build tests none.lib] is missing or unreadable"]]

test deck-4.8 {compare refuses a table of another shape with the same number of values, in either file} {
    # the delay table as one row of four against two rows of two, its indexes written to match
    set channel [open [case deck_compare.lib] r]
    set text [read $channel]
    close $channel
    set count [regsub {index_1 \("0.01, 1.5"\);(\s+)index_2 \("0.0005, 0.2053"\);(\s+)values \("0.0184, 1.0226", \\\n\s+"0.1405, 1.6197"\);} \
        $text {index_1 ("0.01");\1index_2 ("0.0005, 0.2053, 0.3, 0.4");\2values ("0.0184, 1.0226, 0.1405, 1.6197");} text]
    set reshaped [case_file reshaped.lib $text]
    list $count [lindex [compare [case deck_compare.lib] $reshaped] 0] [lindex [compare $reshaped [case deck_compare.lib]] 0] \
        [string match "*cell_rise (ibt_delay_2x2) / index_1 is index of 2 values in the reference and index of 1*" \
            [exec sh -c "tclsh [file join $::root char compare.tcl] [case deck_compare.lib] $reshaped; true" 2>@1]]
} {1 1 1 1}

test deck-4.9 {compare refuses a values block that does not fill index_1 by index_2, in either file} {
    # one value moved from the second row to the first
    set moved [variant moved.lib {{"0.0184, 1.0226"} {"0.0184, 1.0226, 0.1405"} {"0.1405, 1.6197"} {"1.6197"}}]
    list [compare [case deck_compare.lib] $moved] [lindex [compare $moved [case deck_compare.lib]] 0]
} {{1 {compare: values of library (deck_compare) / cell (ibt_case_a) / pin (Y) / timing () related_pin A / cell_rise (ibt_delay_2x2) are 3, 1 entries a row, not 2 rows of 2 as its indexes ask}} 1}

test deck-4.10 {compare refuses an attribute given twice in one group, in either file} {
    set twice [variant twice.lib {{area : 4.7952;} {area : 99;
        area : 4.7952;}}]
    list [compare [case deck_compare.lib] $twice] [lindex [compare $twice [case deck_compare.lib]] 0]
} {{1 {compare: library (deck_compare) / cell (ibt_case_a) gives area twice}} 1}

cleanupTests
