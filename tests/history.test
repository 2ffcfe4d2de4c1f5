# Held inputs: the Liberty against edges of a settled input

source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach step {arcs logic grid plan deck run library} {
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

# A rise that follows a held input must be no faster than the Liberty's: a
# node of the stacks that floats while the input is high loses its charge,
# so the first edge after a long hold is the slowest.
foreach corner $mux_corners {
    test history-2.[lsearch $mux_corners $corner] "ibt_mux2i_1's S and A1 rises after a settled input agree with the Liberty at $corner" {
        listed_miss release1:char:mux2i_held [held_misses $corner [file join $::root lib ibtrim__$corner.lib] \
            [file join $::root build extracted ibt_mux2i_1.spice]] {}
    } {}
}

cleanupTests
