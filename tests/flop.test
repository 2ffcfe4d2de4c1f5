# The drawn ibt_dfrtp_1 after extraction: Q takes D on the rising edge of
# CLK and stays low while RESET_B is low, in either clock phase

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root tech models.tcl]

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

cleanupTests
