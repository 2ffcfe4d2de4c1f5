# The drawn ibt_dfrtp_1 after extraction: Q takes D on the rising edge of
# CLK and stays low while RESET_B is low, in either clock phase

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root tech models.tcl]
foreach step {arcs logic grid plan deck search run tables liberty library flop flop_deck flop_plan flop_tables flop_constraints flop_bisect flop_liberty} {
    source [file join $::root char $step.tcl]
}
source [file join $::root char verilog.tcl]

# the extracted flop, from signoff extract into this suite's scratch folder
proc extracted_flop {} {
    set folder [scratch_path extracted]
    file delete -force $folder
    set failed [catch {exec signoff extract [file join $::root signoff ibtrim.toml] ibt_dfrtp_1 --to $folder 2>@1} output]
    set netlist [file join $folder ibt_dfrtp_1.spice]
    if {$failed || ![file isfile $netlist]} {
        error "signoff extract wrote no netlist of ibt_dfrtp_1: $output"
    }
    return $netlist
}

# The level of Q (1, 0, or - between 10% and 90% of VDD) at each sample
# time (ns) at one corner {process vdd temperature}. CLK rises at 4, 8, ...
# 28 ns and falls 2 ns later. D rises at 3 ns, falls at 5 ns, rises at 9 ns
# and falls at 25 ns. RESET_B is low until 1 ns, from 13.5 to 17 ns (across
# the rising edge at 16 ns, set in the high phase) and from 22.5 to 24.5 ns
# (across the rising edge at 24 ns, set in the low phase).
proc flop_levels {netlist corner times} {
    lassign $corner process vdd temp
    set lines [list "* ibt_dfrtp_1 function" {*}[ibt::models::lines $process] ".include \"$netlist\"" ".temp $temp" \
        "vdd vpwr 0 $vdd" "vclk clk 0 pulse(0 $vdd 3.95n 0.1n 0.1n 1.9n 4n)" \
        "vd d 0 pwl(0 0 2.95n 0 3.05n $vdd 4.95n $vdd 5.05n 0 8.95n 0 9.05n $vdd 24.95n $vdd 25.05n 0)" \
        "vr rb 0 pwl(0 0 0.95n 0 1.05n $vdd 13.45n $vdd 13.55n 0 16.95n 0 17.05n $vdd 22.45n $vdd 22.55n 0 24.45n 0 24.55n $vdd)" \
        "x1 clk d rb 0 0 vpwr vpwr q ibt_dfrtp_1" "cl q 0 5f" ".control" "set num_threads=1" "tran 5p 30n"]
    set k 0
    foreach t $times {
        lappend lines "meas tran q$k find v(q) at=${t}n" "echo \"level $k \$&q$k\""
        incr k
    }
    lappend lines "quit" ".endc" ".end"
    set deck [case_file flop_$process.sp [join $lines \n]\n]
    set output [exec sh -c "cd [list [file dirname $deck]] && ngspice -b [list $deck]" 2>@1]
    set levels {}
    for {set k 0} {$k < [llength $times]} {incr k} {
        if {![regexp -line "^level $k (\\S+)$" $output -> value] || ![string is double -strict $value]} {
            error "no level of Q at [lindex $times $k] ns in the run of $deck"
        }
        lappend levels [expr {$value > 0.9 * $vdd ? 1 : ($value < 0.1 * $vdd ? 0 : "-")}]
    }
    return $levels
}

set times {0.9 3.9 5.5 7.9 9.5 11.9 13.2 14.5 16.5 19.9 21.5 23.5 25 27.9 29.5}

test flop-1.1 {the extracted flop samples D at each rising edge and clears while RESET_B is low, at both corners} {
    set netlist [extracted_flop]
    set result {}
    foreach corner {{tt 1.8 25} {ss 1.6 100}} {
        lappend result [lindex $corner 0] [flop_levels $netlist $corner $::times]
    }
    set result
} {tt {0 0 1 1 0 0 1 0 0 0 1 0 0 0 0} ss {0 0 1 1 0 0 1 0 0 0 1 0 0 0 0}}

test flop-1.2 {a missing netlist and a sample time past the run are refused} {
    list [string match "no level of Q at 40 ns*" [error_of {flop_levels [extracted_flop] {tt 1.8 25} {40}}]] \
        [string match "*none.spice*" [error_of {flop_levels [scratch_path none.spice] {tt 1.8 25} {1}}]]
} {1 1}

# The constraint of a kind in the committed typical Liberty (ns): the middle
# entry of a table, or a pulse width
proc liberty_constraint {kind} {
    set library [ibt::library::read [file join $::root lib ibtrim__tt_025C_1v80.lib]]
    set cell [lindex [ibt::library::groups $library cell ibt_dfrtp_1] 0]
    switch -- $kind {
        width_high  { return [ibt::verilog::pin_number $cell ibt_dfrtp_1 CLK min_pulse_width_high] }
        width_low   { return [ibt::verilog::pin_number $cell ibt_dfrtp_1 CLK min_pulse_width_low] }
        width_clear { return [ibt::verilog::pin_number $cell ibt_dfrtp_1 RESET_B min_pulse_width_low] }
    }
    set where [dict create setup_rise {D setup_rising rise_constraint} setup_fall {D setup_rising fall_constraint} \
        hold_rise {D hold_rising rise_constraint} hold_fall {D hold_rising fall_constraint} \
        recovery {RESET_B recovery_rising rise_constraint} removal {RESET_B removal_rising rise_constraint}]
    lassign [dict get $where $kind] pin type table
    ibt::verilog::middle [ibt::verilog::constraint $cell ibt_dfrtp_1 $pin $type] $table
}

# Whether the extracted flop passes each kind's judgement at its committed
# constraint plus and minus a margin (ns), at the constraint's middle slews,
# or at the fastest for a pulse width, in one ngspice session at tt
proc sides {netlist kinds margin} {
    set plan [ibt::flop::plan ibt_dfrtp_1 tt_025C_1v80 $netlist {Q {0.0005 0.001 0.002 0.004 0.008 0.016 0.2}}]
    set lines [ibt::deck::head $plan [ibt::models::lines tt]]
    lappend lines "save v(x1.m2) v(x1.s1)"
    set values {}
    foreach job [dict get $plan constraints] {
        set kind [dict get $job kind]
        if {$kind ni $kinds} continue
        set width [string match width_* $kind]
        if {!$width && ([dict get $job a] != 1 || [dict get $job c] != 1)} continue
        set value [liberty_constraint $kind]
        dict set values $kind $value
        foreach side {above below} sign {+ -} {
            set n ${kind}_$side
            if {[dict get $job spec judge] eq "pushout"} {
                lappend lines "setplot const" "let ${n}_x = [format %ge-9 $ibt::flop::far]" {*}[ibt::flop::trial $plan $job $n 1]
            }
            lappend lines "setplot const" "let ${n}_x = [format %ge-9 [expr "$value $sign $margin"]]" \
                {*}[ibt::flop::trial $plan $job $n 0] "echo \"result $n \$&${n}_pass\""
        }
    }
    lappend lines "quit" ".endc" ".end"
    set deck [case_file sides.sp [join $lines \n]\n]
    set output [exec sh -c "cd [list [file dirname $deck]] && ngspice -b [list $deck]" 2>@1]
    set result {}
    foreach kind $kinds {
        foreach side {above below} {
            if {![regexp -line "^result ${kind}_$side (\\S+)$" $output -> pass]} {
                error "no judgement of $kind $side its limit in the run of $deck"
            }
            lappend result ${kind}_$side [expr {int($pass)}]
        }
    }
    return $result
}

test flop-2.1 {at each committed constraint and pulse width plus 2 ps the extracted flop works, and 2 ps short of it it does not} {
    sides [extracted_flop] {setup_rise setup_fall hold_rise hold_fall recovery removal width_high width_low width_clear} 0.002
} {setup_rise_above 1 setup_rise_below 0 setup_fall_above 1 setup_fall_below 0 hold_rise_above 1 hold_rise_below 0 hold_fall_above 1 hold_fall_below 0 recovery_above 1 recovery_below 0 removal_above 1 removal_below 0 width_high_above 1 width_high_below 0 width_low_above 1 width_low_below 0 width_clear_above 1 width_clear_below 0}

test flop-2.2 {the committed Verilog model's setup of D rising is the middle entry of the typical Liberty's setup table} {
    set channel [open [file join $::root verilog ibt_dfrtp_1.v] r]
    set model [read $channel]
    close $channel
    if {![regexp {\$setuphold\(posedge CLK, posedge D, (\S+), (\S+)\);} $model -> setup hold]} {
        error "no setuphold of D rising in the model"
    }
    list [expr {$setup == [liberty_constraint setup_rise]}] [expr {$hold == [liberty_constraint hold_rise]}]
} {1 1}

cleanupTests
