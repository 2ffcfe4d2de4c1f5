# Held inputs: the Liberty against edges of a settled input

source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach step {arcs logic grid plan deck run tables library} {
    source [file join $::root char $step.tcl]
}
source [file join $::root tech models.tcl]

# The arcs of ibt_mux2i_1 whose rise follows a held input: the input stands
# high at the operating point, as after any time held, and falls once. Each
# entry is {related when {side states}}; the slowest state is compared.
set mux_arcs {
    {S "!A0&A1" {{A0 0 A1 1}}}
    {A1 "" {{A0 0 S 1} {A0 1 S 1}}}
}
# the grid points compared, as {slew-index load-index}
set mux_points {{3 3} {0 0}}
set mux_corners {tt_025C_1v80 ss_100C_1v60}

# Whether a Liberty figure agrees with ngspice within 5% or 2 ps, whichever
# is larger; both in ns
proc agrees {liberty simulated} {
    foreach value [list $liberty $simulated] {
        if {![ibt::run::finite $value]} {
            error "'$value' is not a figure to compare"
        }
    }
    expr {abs($liberty - $simulated) <= max(0.05 * abs($simulated), 0.002)}
}

# the timing group of a cell's output for one related pin and when
proc timing_group {library cell output related when} {
    set cells [ibt::library::groups $library cell $cell]
    if {[llength $cells] != 1} {
        error "the Liberty holds [llength $cells] groups of cell $cell"
    }
    set found {}
    foreach pin [ibt::library::groups [lindex $cells 0] pin $output] {
        foreach timing [ibt::library::groups $pin timing] {
            if {[ibt::library::attribute $timing related_pin] eq $related
                    && [ibt::library::attribute $timing when] eq $when} {
                lappend found $timing
            }
        }
    }
    if {[llength $found] != 1} {
        error "$cell holds [llength $found] timing groups of $related to $output with when '$when'"
    }
    return [lindex $found 0]
}

# A table's entry at a grid point, with its input slew and load, as
# {value slew load}
proc table_entry {timing name i j} {
    set tables [ibt::library::groups $timing $name]
    if {[llength $tables] != 1} {
        error "the timing group holds [llength $tables] $name tables"
    }
    lassign [ibt::library::table [lindex $tables 0] $name] slews loads rows
    if {$i >= [llength $slews] || $j >= [llength $loads]} {
        error "$name has no point $i,$j"
    }
    list [lindex $rows $i $j] [lindex $slews $i] [lindex $loads $j]
}

# The control lines of one run: the related pin stands high at the
# operating point and falls at 0.3 ns, the side pins hold, and the delay and
# slew of the output's rise are measured
proc held_run {plan name related state slew load} {
    set vdd [dict get $plan vdd]
    set ramp [expr {$slew / 0.6}]
    set lines {}
    foreach pin [dict get $plan inputs] {
        set node [string tolower $pin]
        if {$pin eq $related} {
            set points "0 $vdd 0.3n $vdd [ibt::deck::ns [expr {0.3 + $ramp}]] 0"
        } else {
            set level [expr {[dict get $state $pin] ? $vdd : 0}]
            set points "0 $level 1n $level"
        }
        lappend lines "alter @vin_$node\[pwl\] = \[ $points \]"
    }
    set in [string tolower $related]
    lappend lines "alter cl_y = [ibt::deck::farads $load]" \
        "tran 1p [ibt::deck::ns [expr {3.3 + $ramp}]] 0 2p" \
        "meas tran ${name}_d trig v($in) val=[expr {$vdd / 2}] fall=1 targ v(y) val=[expr {$vdd / 2}] rise=1" \
        "meas tran ${name}_s trig v(y) val=[expr {0.2 * $vdd}] rise=1 targ v(y) val=[expr {0.8 * $vdd}] rise=1" \
        "echo \"ibt ${name}_d = \$&${name}_d\"" "echo \"ibt ${name}_s = \$&${name}_s\""
    return $lines
}

# the deck of one corner: every arc, side state and point, and the names it prints
proc held_deck {corner netlist runs} {
    set plan [dict create cell ibt_mux2i_1 corner $corner {*}[ibt::plan::corner $corner] netlist $netlist \
        inputs {A0 A1 S} outputs {Y}]
    set lines [ibt::deck::head $plan [ibt::models::lines [dict get $plan process]]]
    set names {}
    foreach run $runs {
        lassign $run name related state slew load
        lappend lines {*}[held_run $plan $name $related $state $slew $load]
        lappend names ${name}_d ${name}_s
    }
    lappend lines "echo \"ibt done = 1\"" "quit" ".endc" ".end"
    list [join $lines \n]\n $names
}

# The misses of one corner: each arc's delay and slew at each point, of its
# slowest side state, against the Liberty's rise tables
proc held_misses {corner liberty netlist} {
    set library [ibt::library::read $liberty]
    set runs {}
    set wanted {}
    foreach arc $::mux_arcs {
        lassign $arc related when states
        set timing [timing_group $library ibt_mux2i_1 Y $related $when]
        foreach point $::mux_points {
            lassign $point i j
            lassign [table_entry $timing cell_rise $i $j] delay slew load
            set transition [lindex [table_entry $timing rise_transition $i $j] 0]
            set s 0
            foreach state $states {
                lappend runs [list [string tolower $related]_s${s}_i${i}j$j $related $state $slew $load]
                incr s
            }
            lappend wanted [list $related $when $i $j [llength $states] $delay $transition]
        }
    }
    set folder [file join $::root build tests history $corner]
    file delete -force $folder
    file mkdir $folder
    lassign [held_deck $corner $netlist $runs] text names
    set channel [open [file join $folder held.sp] w]
    puts -nonewline $channel $text
    close $channel
    set results [dict get [ibt::run::ngspice $folder [file join $folder held.sp] $names] results]
    set misses {}
    foreach entry $wanted {
        lassign $entry related when i j count delay transition
        set prefix [string tolower $related]
        set delays {}
        for {set s 0} {$s < $count} {incr s} {
            lappend delays [dict get $results ${prefix}_s${s}_i${i}j${j}_d]
        }
        set s [ibt::logic::slowest $delays]
        set measured [expr {[lindex $delays $s] * 1e9}]
        set measured_slew [expr {[dict get $results ${prefix}_s${s}_i${i}j${j}_s] * 1e9}]
        set label "$corner $related[expr {$when ne "" ? " when $when" : ""}] at $i,$j"
        puts "  $label: delay [format %.2f [expr {$measured * 1e3}]] ps against $delay ns,\
            slew [format %.2f [expr {$measured_slew * 1e3}]] ps against $transition ns"
        if {![agrees $delay $measured]} {
            lappend misses "$label delay"
        }
        if {![agrees $transition $measured_slew]} {
            lappend misses "$label slew"
        }
    }
    return $misses
}

test history-1.1 {the rule takes 5% above 40 ps and 2 ps below it, and fails just past each} {
    list [agrees 0.1049 0.100] [agrees 0.1051 0.100] [agrees 0.0951 0.100] [agrees 0.0949 0.100] \
        [agrees 0.0219 0.020] [agrees 0.0221 0.020] [agrees 0.0181 0.020] [agrees 0.0179 0.020]
} {1 0 1 0 1 0 1 0}

test history-1.2 {a missing or garbled figure is refused} {
    list [error_of {agrees "" 0.1}] [error_of {agrees 0.1 nan}]
} {{'' is not a figure to compare} {'nan' is not a figure to compare}}

test history-1.3 {a missing timing group and a missing table are refused} {
    set library [ibt::library::read [file join $::root lib ibtrim__tt_025C_1v80.lib]]
    set timing [timing_group $library ibt_mux2i_1 Y S "!A0&A1"]
    list [error_of {timing_group $library ibt_mux2i_1 Y S "A0&A1"}] [error_of {timing_group $library nokit_inv Y A ""}] \
        [error_of {table_entry $timing rise_constraint 0 0}] [error_of {table_entry $timing cell_rise 7 0}]
} {{ibt_mux2i_1 holds 0 timing groups of S to Y with when 'A0&A1'} {the Liberty holds 0 groups of cell nokit_inv} {the timing group holds 0 rise_constraint tables} {cell_rise has no point 7,0}}

test history-1.4 {a run starts with its input high at the operating point and falls at 0.3 ns} {
    set plan {vdd 1.8 inputs {A0 A1 S}}
    lrange [held_run $plan s_s0 S {A0 0 A1 1} 0.06 0.001] 0 2
} {{alter @vin_a0[pwl] = [ 0 0 1n 0 ]} {alter @vin_a1[pwl] = [ 0 1.8 1n 1.8 ]} {alter @vin_s[pwl] = [ 0 1.8 0.3n 1.8 0.4n 0 ]}}

# a case inverter that starts its arcs from the levels given
proc starting_inverter {starts} {
    dict set ::ibt::arcs::cells ibt_case_held [dict create starts $starts inputs {A} \
        outputs {Y {function "!A" arcs {{A negative_unate ""}}}}]
    return ibt_case_held
}
set held_loads {Y {0.0005 0.001363 0.003716 0.01013 0.02762 0.07530 0.2053}}

# the job of a plan with this name
proc named_job {plan name} {
    foreach job [dict get $plan jobs] {
        if {[dict get $job name] eq $name} {
            return $job
        }
    }
    error "no job $name"
}

test history-3.1 {ibt_mux2i_1 runs every arc, state and point from both starts, ibt_nand2_1 from a low start alone} {
    set mux [ibt::plan::make ibt_mux2i_1 tt_025C_1v80 none.spice [dict create Y [dict get $held_loads Y]]]
    set nand [ibt::plan::make ibt_nand2_1 tt_025C_1v80 none.spice [dict create Y [dict get $held_loads Y]]]
    set starts {}
    foreach job [dict get $mux jobs] {
        dict incr starts [dict get $job start]
    }
    list [llength [dict get $mux jobs]] $starts [dict get [named_job $mux a2s0i3j3h] start] \
        [lsort -unique [lmap job [dict get $nand jobs] {dict get $job start}]]
} {588 {0 294 1 294} 1 0}

test history-3.2 {starts that repeat a level, name another or none are refused} {
    lmap starts {{0 0} {0 2} {}} {error_of {ibt::plan::starts [starting_inverter $starts]}}
} {{ibt_case_held: starts '0 0' must name 0, 1 or both once} {ibt_case_held: starts '0 2' must name 0, 1 or both once} {ibt_case_held: starts '' must name 0, 1 or both once}}

test history-3.3 {a high start drives the pin down and then up at the low start's times, and measures the fall first} {
    set plan [ibt::plan::make [starting_inverter {0 1}] tt_025C_1v80 none.spice $held_loads]
    set low [ibt::deck::job $plan [named_job $plan a0s0i2j3]]
    set high [ibt::deck::job $plan [named_job $plan a0s0i2j3h]]
    list [lsearch -inline -glob $low "alter @vin_a*"] [lsearch -inline -glob $high "alter @vin_a*"] \
        [lsearch -inline -glob $high "meas tran a0s0i2j3h_d1 *"] [lsearch -inline -glob $high "meas tran a0s0i2j3h_d2 *"]
} {{alter @vin_a[pwl] = [ 0 0 0.1n 0 0.188555n 1.8 1.13264n 1.8 1.22119n 0 ]} {alter @vin_a[pwl] = [ 0 1.8 0.1n 1.8 0.188555n 0 1.13264n 0 1.22119n 1.8 ]} {meas tran a0s0i2j3h_d1 trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1} {meas tran a0s0i2j3h_d2 trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1}}

# Results of a point's two jobs: the high start gives the low start's
# figures of each input edge in its own order, with the delay after the
# input's fall raised by up (s)
proc mirrored_results {plan i j up} {
    set results [dict create leak0 -1e-12 leak1 -2e-12]
    foreach suffix {"" h} {
        set name a0s0i${i}j$j$suffix
        set t [ibt::deck::job_times $plan [named_job $plan $name]]
        set window [expr {([dict get $t t2] - [dict get $t t1]) * 1e-9}]
        set figures {1 {d 2e-11 s 3e-11 q -4e-14 c -5e-15} 2 {d 6e-11 s 7e-11 q -8e-14 c 9e-15}}
        foreach k {1 2} {
            set from [expr {$suffix eq "" ? $k : 3 - $k}]
            dict for {key value} [dict get $figures $from] {
                dict set results ${name}_$key$k $value
            }
            dict set results ${name}_e$k [expr {([dict get $t t1] * 1e-9 + ($k - 1) * $window) + 1e-10}]
        }
        dict set results ${name}_m 2e-12
    }
    dict set results a0s0i${i}j${j}h_d1 [expr {6e-11 + $up}]
    return $results
}

test history-3.4 {a high start's edges map to the same input edges, charges and leakage as a low start's} {
    set plan [ibt::plan::make [starting_inverter {0 1}] tt_025C_1v80 none.spice $held_loads]
    set results [mirrored_results $plan 2 3 0]
    set leakage [ibt::tables::leakage $plan $results]
    set low [ibt::tables::point $plan $results [named_job $plan a0s0i2j3] $leakage]
    set high [ibt::tables::point $plan $results [named_job $plan a0s0i2j3h] $leakage]
    list [expr {[lsort -stride 2 $low] eq [lsort -stride 2 $high]}] [dict get $high rise input] [format %.4g [dict get $high rise delay]]
} {1 fall 0.06}

# the rise delay (ps) that an arc's tables give at point i, j from results
proc rise_at {plan results i j} {
    set tables [ibt::tables::arcs $plan $results]
    format %.4g [expr {[lindex [dict get [lindex [dict get $tables arcs] 0] rise delay] $i $j] * 1e3}]
}

test history-3.5 {at each point the tables take the slower start, whichever it is} {
    set plan [ibt::plan::make [starting_inverter {0 1}] tt_025C_1v80 none.spice $held_loads]
    set slower {}
    set faster {}
    for {set i 0} {$i < 7} {incr i} {
        for {set j 0} {$j < 7} {incr j} {
            set slower [dict merge $slower [mirrored_results $plan $i $j 5e-12]]
            set faster [dict merge $faster [mirrored_results $plan $i $j -5e-12]]
        }
    }
    list [rise_at $plan $slower 2 3] [rise_at $plan $faster 2 3]
} {65 60}

# A rise that follows a held input must agree with the Liberty: a node of
# the stacks that floats while the input is high loses its charge, so the
# first edge after a long hold is the slowest.
foreach corner $mux_corners {
    test history-2.[lsearch $mux_corners $corner] "ibt_mux2i_1's S and A1 rises after a settled input agree with the Liberty at $corner" {
        held_misses $corner [file join $::root lib ibtrim__$corner.lib] [file join $::root build extracted ibt_mux2i_1.spice]
    } {}
}

cleanupTests
