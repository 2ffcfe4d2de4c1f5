# Characterisation of a flop: its plan, windows, refusals, energies and views

source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach step {arcs logic grid plan deck search run tables liberty library flop flop_deck flop_plan flop_tables flop_constraints flop_bisect flop_liberty} {
    source [file join $::root char $step.tcl]
}
source [file join $::root char verilog.tcl]

set loads {Q {0.0005 0.001360325 0.003700968 0.01006904 0.02739432 0.07453036 0.202771}}
set plan [ibt::flop::plan ibt_dfrtp_1 tt_025C_1v80 none.spice $loads]
set ss [ibt::flop::plan ibt_dfrtp_1 ss_100C_1v60 none.spice $loads]

# the job of a plan by its name
proc job_named {plan name} {
    foreach job [dict get $plan jobs] {
        if {[dict get $job name] eq $name} {
            return $job
        }
    }
    error "no job $name"
}

test flopchar-1.1 {a flop runs a clock arc at each slew and load, a clear arc there in each side state but the clock high with the data high, and leaks in twelve states} {
    set jobs [dict get $plan jobs]
    set cleared [lmap s [dict get $plan leakage] {expr {[dict get $s RESET_B] ? [continue] : [dict get $s Q]}}]
    list [llength $jobs] [llength [lsearch -all -regexp [lmap j $jobs {dict get $j name}] {^c}]] \
        [dict get [lindex $jobs end] name] [llength [dict get $plan leakage]] [lsort -unique $cleared] \
        [ibt::flop::count $plan] [ibt::flop::count [ibt::flop::search_plan ibt_dfrtp_1 none.spice]] \
        [llength [dict get $plan constraints]]
} {196 49 r2_6_6 12 0 208 5 57}

test flopchar-1.2 {a cell that is no flop, a flop with a role missing and a role off its pins are refused} {
    dict set ibt::arcs::cells ibt_case_flop {inputs {CK D R} flop {clock CK data D output Q} outputs {Q {function "IQ" arcs {}}}}
    dict set ibt::arcs::cells ibt_case_flop2 {inputs {CK D} flop {clock CK data D clear R output Q master m slave s} outputs {Q {function "IQ" arcs {}}}}
    set result [list [error_of {ibt::flop::base ibt_inv_1 tt_025C_1v80 none.spice}] \
        [error_of {ibt::flop::base ibt_case_flop tt_025C_1v80 none.spice}] \
        [error_of {ibt::flop::base ibt_case_flop2 tt_025C_1v80 none.spice}] \
        [error_of {ibt::flop::plan ibt_dfrtp_1 tt_025C_1v80 none.spice {Y {1 2}}}]]
    dict unset ibt::arcs::cells ibt_case_flop
    dict unset ibt::arcs::cells ibt_case_flop2
    set result
} {{ibt_inv_1 is not a flop} {flop ibt_case_flop names no clear pin} {the clear pin R of ibt_case_flop2 is not one of its inputs} {ibt_dfrtp_1 at tt_025C_1v80: no load index for Q from the search}}

test flopchar-2.1 {a clock run's edges come in order, each clock half holds its ramp, and a clear run waits for the output it sets} {
    set result {}
    foreach name {c0_0 c6_0 c0_6 c6_6} {
        set t [ibt::flop::job_times $plan [job_named $plan $name]]
        dict with t {}
        lappend result [expr {$t1 < $f1 && $f1 - $t1 > $ramp && $f1 + $ramp < $d1 && $d1 < $t2 && $t2 < $f2 && $f2 < $d2 && $d2 < $end}]
    }
    # the clear's edge comes 1.0 + 6 x 1.5 ns after the setting clock edge at 0.2 ns,
    # and its low half holds its 2.5 ns ramp, 1.0 ns and six expected transitions
    set t [ibt::flop::job_times $plan [job_named $plan r2_6_6]]
    lappend result [format %.4g [dict get $t t1]] [format %.4g [expr {[dict get $t f1] - [dict get $t t1]}]]
} {1 1 1 1 10.2 12.5}

# results of a clock run whose edges end early and take 20 ps
proc early_clock {name} {
    set results {}
    foreach key {d1 d2} { dict set results ${name}_$key 1e-10 }
    foreach key {s1 s2} { dict set results ${name}_$key 2e-11 }
    dict set results ${name}_e1 5e-10
    dict set results ${name}_e2 5e-10
    dict set results ${name}_m 2e-12
    return $results
}

test flopchar-2.2 {an output edge that ends too near its span's end is refused for either edge, and one just inside passes} {
    set job [job_named $plan c0_0]
    set t [ibt::flop::job_times $plan $job]
    set d1 [expr {[dict get $t f1] * 1e-9}]
    set d2 [expr {[dict get $t f2] * 1e-9}]
    set inside [dict replace [early_clock c0_0] c0_0_e1 [expr {$d1 - 6.1e-11}] c0_0_e2 [expr {$d2 - 6.1e-11}]]
    set late1 [dict replace $inside c0_0_e1 [expr {$d1 - 5.9e-11}]]
    set late2 [dict replace $inside c0_0_e2 [expr {$d2 - 5.9e-11}]]
    list [error_of {ibt::flop::check_run $plan $job $inside}] [error_of {ibt::flop::check_run $plan $job $late1}] \
        [error_of {ibt::flop::check_run $plan $job $late2}]
} {{no error} {output edge 1 of c0_0 ends 0.059 ns before its span, less than 3 times its transition of 0.02 ns} {output edge 2 of c0_0 ends 0.059 ns before its span, less than 3 times its transition of 0.02 ns}}

test flopchar-2.5 {a coarse step that fits fewer than ten times in an output edge is refused, for either edge} {
    set job [job_named $plan c0_0]
    set t [ibt::flop::job_times $plan $job]
    set fine [early_clock c0_0]
    set coarse [dict replace $fine c0_0_m 3e-12 c0_0_s1 2.9e-11 c0_0_s2 3.1e-11]
    set swapped [dict replace $fine c0_0_m 3e-12 c0_0_s1 3.1e-11 c0_0_s2 2.9e-11]
    set fitting [dict replace $fine c0_0_m 3e-12 c0_0_s1 3.1e-11 c0_0_s2 3.1e-11]
    list [error_of {ibt::flop::check_run $plan $job $coarse}] [error_of {ibt::flop::check_run $plan $job $swapped}] \
        [error_of {ibt::flop::check_run $plan $job $fitting}]
} {{the largest step of c0_0, 3 ps, fits fewer than 10 times in output edge 1's transition of 29 ps} {the largest step of c0_0, 3 ps, fits fewer than 10 times in output edge 2's transition of 29 ps} {no error}}

test flopchar-2.3 {a clear run whose output rises again after the release is refused} {
    set job [job_named $plan r0_0_0]
    set results [dict create r0_0_0_d1 1e-10 r0_0_0_s1 2e-11 r0_0_0_e1 1e-9 r0_0_0_v 0.17 r0_0_0_m 2e-12]
    list [error_of {ibt::flop::check_run $plan $job $results}] \
        [error_of {ibt::flop::check_run $plan $job [dict replace $results r0_0_0_v 0.19]}]
} {{no error} {the output of r0_0_0 is at 0.19 V after the clear's release, not low}}

test flopchar-2.4 {leakage is minus VDD times the supply current, and a run whose output is not at its state's level is refused} {
    set results {}
    set k 0
    foreach state [dict get $plan leakage] {
        dict set results leak$k -1e-9
        dict set results leak${k}_v [expr {[dict get $state Q] * 1.8}]
        incr k
    }
    set powers [ibt::flop::leakage $plan $results]
    set wrong [dict replace $results leak3_v 0.9]
    list [format %.4g [lindex $powers 1]] [string match "the leakage run of state * ended with Q at 0.9 V, not at *" \
        [error_of {ibt::flop::leakage $plan $wrong}]]
} {1.8 1}

test flopchar-3.1 {a span's energy is its supply charge times VDD, less its leakage and half the load's C VDD^2 where the output moves} {
    # 1.8 V x 2e-13 C = 0.36 pJ, less 10 nW x 2 ns = 2e-5 pJ, less 0.5 x 0.01 pF x 1.8^2 V^2 = 0.0162 pJ
    list [format %.6g [ibt::flop::energy $plan -2e-13 10 2 0.01 1]] [format %.6g [ibt::flop::energy $plan -2e-13 10 2 0.01 0]]
} {0.34378 0.35998}

# A measured dict of a flop with every table at one value, and each
# constraint's table with its middle entry at a value of its own
proc flat_measured {plan} {
    set rows [lrepeat 7 [lrepeat 7 0.2]]
    set tables [dict create delay $rows slew $rows energy $rows]
    set leakage {}
    foreach state [dict get $plan leakage] { lappend leakage $state 1.0 }
    set constraints {}
    foreach {kind middle} {setup_rise 0.011 setup_fall 0.012 hold_rise 0.013 hold_fall -0.014 recovery 0.015 removal 0.016} {
        dict set constraints $kind [list {0.1 0.1 0.1} [list 0.1 $middle 0.1] {0.1 0.1 0.1}]
    }
    dict set constraints width_high 0.21
    dict set constraints width_low 0.22
    dict set constraints width_clear 0.23
    dict create clock [dict create rise $tables fall $tables] clear [dict create fall $tables] \
        charges {CLK {rise 0.002 fall 0.002} D {rise 0.0015 fall 0.0015} RESET_B {rise 0.003 fall 0.003}} \
        inputs {D {rise 0.001 fall 0.002} RESET_B {rise 0.003}} leakage $leakage constraints $constraints
}

test flopchar-4.1 {a flop's Liberty group has its state, a clock pin, and a rising-edge and a clear arc, and reads back} {
    set text "library (\"case\") {\n[ibt::flop::liberty $plan [flat_measured $plan] 39.96]\n}\n"
    set library [ibt::library::statements [ibt::library::tokens $text] 0]
    set cell [lindex [ibt::library::groups [lindex $library 0 0] cell ibt_dfrtp_1] 0]
    set ff [lindex [ibt::library::groups $cell ff] 0]
    set q [lindex [ibt::library::groups $cell pin Q] 0]
    set clk [lindex [ibt::library::groups $cell pin CLK] 0]
    set d [lindex [ibt::library::groups $cell pin D] 0]
    set r [lindex [ibt::library::groups $cell pin RESET_B] 0]
    list [ibt::library::attribute $ff clear] [ibt::library::attribute $clk clock] \
        [lmap t [ibt::library::groups $q timing] {ibt::library::attribute $t timing_type}] \
        [llength [ibt::library::groups $cell leakage_power]] \
        [lmap t [ibt::library::groups $d timing] {ibt::library::attribute $t timing_type}] \
        [lmap t [ibt::library::groups $r timing] {ibt::library::attribute $t timing_type}] \
        [ibt::library::attribute $clk min_pulse_width_high] [ibt::library::attribute $clk min_pulse_width_low] \
        [ibt::library::attribute $r min_pulse_width_low]
} {!RESET_B true {rising_edge clear} 12 {setup_rising hold_rising} {recovery_rising removal_rising} 0.21 0.22 0.23}

test flopchar-4.2 {an input without a charge, a constraint without a table and a missing pulse width are refused} {
    set measured [flat_measured $plan]
    dict unset measured charges D
    set nohold [flat_measured $plan]
    dict unset nohold constraints hold_fall
    set nowidth [flat_measured $plan]
    dict unset nowidth constraints width_clear
    list [error_of {ibt::flop::liberty $plan $measured 39.96}] [error_of {ibt::flop::liberty $plan $nohold 39.96}] \
        [error_of {ibt::flop::liberty $plan $nowidth 39.96}]
} {{input D has no capacitance from any run} {the constraint hold_fall of D has no table} {the pulse width width_clear of RESET_B has no value}}

test flopchar-4.3 {the flop's Verilog model clears and clocks, with the clock's and the clear's paths at the middle point} {
    set text "library (\"case\") {\n[ibt::flop::liberty $plan [flat_measured $plan] 39.96]\n}\n"
    set path [case_file flop.lib $text]
    set model [ibt::verilog::model [ibt::library::read $path] ibt_dfrtp_1]
    lmap line [split $model \n] {expr {[regexp {always|<=|=>|\$} $line] ? [string trim $line] : [continue]}}
} {{always @(posedge CLK or negedge RESET_B)} {Q <= 1'b0;} {Q <= D;} {(posedge CLK => (Q +: D)) = (0.2, 0.2);} {(negedge RESET_B => (Q +: 1'b0)) = (0.2, 0.2);} {$setuphold(posedge CLK, posedge D, 0.011, 0.013);} {$setuphold(posedge CLK, negedge D, 0.012, -0.014);} {$recrem(posedge RESET_B, posedge CLK, 0.015, 0.016);} {$width(posedge CLK, 0.21);} {$width(negedge CLK, 0.22);} {$width(negedge RESET_B, 0.23);}}

test flopchar-5.1 {a flop's deck prints every name that its tables read, and no other, in its search and at a corner} {
    set result {}
    foreach p [list [ibt::flop::search_plan ibt_dfrtp_1 [file join $::root tests cases flop_ports.spice]] \
            [dict replace $plan netlist [file join $::root tests cases flop_ports.spice]]] {
        set text [ibt::flop::text $p {}]
        set printed [lsort [lmap {- name} [regexp -all -inline -line {^echo "ibt (\S+) =} $text] {set name}]]
        set expected [lsort [concat [ibt::flop::expected $p] done]]
        lappend result [llength $expected] [expr {$printed eq $expected}]
    }
    set result
} {5 1 2352 1}

test flopchar-6.1 {each edge constraint's bisection starts from the one before it, and each kind's first and each width from its own bracket} {
    set jobs [dict get $plan constraints]
    set firsts [lmap j $jobs {expr {[dict get $j first] ? [dict get $j name] : [continue]}}]
    set second [lindex $jobs 1]
    list [llength $firsts] [lindex $firsts 0] [lindex $firsts end] [dict get $second previous] [dict get $second a] [dict get $second c]
} {9 k_setup_rise_0_0 k_width_clear_0_0 k_setup_rise_0_0 1 0}

test flopchar-6.3 {a point with three neighbours starts its bracket at their plane, one with one neighbour at its result, the first at zero, and a pulse width spans two 0.01 ns ramps to 0.5 ns} {
    # the pulse: least 2 * 0.01 / 0.6 = 0.0333 ns, middle (0.5 + 0.0333) / 2, half (0.5 - 0.0333) / 2
    set limit 1.0
    lmap name {k_hold_fall_2_1 k_hold_fall_2_0 k_hold_fall_0_0 k_width_low_0_0} {
        set job [lsearch -inline -index 1 [lmap j [dict get $plan constraints] {list $j [dict get $j name]}] $name]
        lassign [ibt::flop::bracket [lindex $job 0] $limit] start half least
        list $start [format %.3g $half] [format %.3g $least]
    }
} {{{(k_hold_fall_1_1_value + k_hold_fall_2_0_value - k_hold_fall_1_0_value)} 0.004 -1} {k_hold_fall_1_0_value 0.032 -1} {0 0.032 -1} {0.266667e-9 0.233 0.0333}}

test flopchar-6.2 {a constraint table's rows follow the clock's slew and its columns the pin's, and a bisection that did not end is refused} {
    set results {}
    foreach job [dict get $plan constraints] {
        set n [dict get $job name]
        # a value that tells the clock's slew c from the pin's a
        dict set results $n [expr {(10 * [dict get $job c] + [dict get $job a]) * 1e-12}]
        dict set results ${n}_stage 3
        dict set results ${n}_runs 8
    }
    set tables [ibt::flop::constraint_tables $plan $results]
    set broken [dict replace $results k_removal_2_1_stage 4]
    list [lmap row [dict get $tables setup_rise] {lmap v $row {format %.3g [expr {$v * 1000}]}}] \
        [format %.3g [dict get $tables width_low]] [error_of {ibt::flop::constraint_tables $plan $broken}] \
        [ibt::flop::bisection_runs $plan $results]
} {{{0 1 2} {10 11 12} {20 21 22}} 0 {the bisection of k_removal_2_1 ended at stage 4 after 8 runs, not at its resolution} 474}

cleanupTests
