# Writing the Liberty group of a flop

namespace eval ibt::flop {}

# the lines of a scalar internal power group of an input pin, from its edge energies (pJ)
proc ibt::flop::input_power {energies} {
    set lines [list "            internal_power () {"]
    foreach edge {rise fall} {
        if {[dict exists $energies $edge]} {
            lappend lines "                ${edge}_power (\"scalar\") {" \
                "                    values (\"[ibt::liberty::number [dict get $energies $edge]]\");" "                }"
        }
    }
    lappend lines "            }"
    return $lines
}

# the input pins: capacitance from the charge over swing at the middle point,
# the clock marked as one, and the energies of the data and clear edges
proc ibt::flop::input_pins {plan measured} {
    set lines {}
    foreach pin [dict get $plan inputs] {
        if {![dict exists $measured charges $pin rise] || ![dict exists $measured charges $pin fall]} {
            error "input $pin has no capacitance from any run"
        }
        set rise [dict get $measured charges $pin rise]
        set fall [dict get $measured charges $pin fall]
        lappend lines "        pin (\"$pin\") {" "            direction : \"input\";"
        if {$pin eq [dict get $plan flop clock]} {
            lappend lines "            clock : \"true\";"
        }
        lappend lines "            capacitance : [ibt::liberty::number [expr {($rise + $fall) / 2}]];" \
            "            rise_capacitance : [ibt::liberty::number $rise];" \
            "            fall_capacitance : [ibt::liberty::number $fall];" \
            "            related_power_pin : \"VPWR\";" "            related_ground_pin : \"VGND\";"
        if {[dict exists $measured inputs $pin]} {
            lappend lines {*}[input_power [dict get $measured inputs $pin]]
        }
        lappend lines {*}[constraint_groups $plan $measured $pin] "        }"
    }
    return $lines
}

# The constraint groups of an input: setup and hold of the data, recovery
# and removal of the clear, each against the clock's rising edge, with a
# 3 by 3 table in the clock's and the pin's slews for each of the pin's edges
proc ibt::flop::constraint_groups {plan measured pin} {
    if {![dict exists $measured constraints]} {
        return {}
    }
    set tables [dict get $measured constraints]
    set slews [slews_3]
    set groups [dict create [dict get $plan flop data] {setup_rising {rise setup_rise fall setup_fall} \
        hold_rising {rise hold_rise fall hold_fall}} [dict get $plan flop clear] {recovery_rising {rise recovery} \
        removal_rising {rise removal}} [dict get $plan flop clock] {}]
    set widths [dict create [dict get $plan flop clock] {width_high min_pulse_width_high width_low min_pulse_width_low} \
        [dict get $plan flop clear] {width_clear min_pulse_width_low}]
    if {![dict exists $groups $pin]} {
        return {}
    }
    set lines {}
    if {[dict exists $widths $pin]} {
        dict for {kind attribute} [dict get $widths $pin] {
            if {![dict exists $tables $kind]} {
                error "the pulse width $kind of $pin has no value"
            }
            lappend lines "            $attribute : [ibt::liberty::number [dict get $tables $kind]];"
        }
    }
    dict for {type edges} [dict get $groups $pin] {
        lappend lines "            timing () {" "                related_pin : \"[dict get $plan flop clock]\";" \
            "                timing_type : \"$type\";"
        dict for {edge kind} $edges {
            if {![dict exists $tables $kind]} {
                error "the constraint $kind of $pin has no table"
            }
            lappend lines {*}[ibt::liberty::table ${edge}_constraint ibt_constraint_3x3 $slews $slews [dict get $tables $kind] 16]
        }
        lappend lines "            }"
    }
    return $lines
}

# the output pin: its state, its energies and its clock and clear arcs
proc ibt::flop::output_pin {plan measured} {
    set slews [ibt::grid::slews]
    set output [dict get $plan flop output]
    set loads [ibt::grid::check [dict get $plan loads $output]]
    set clock [dict get $plan flop clock]
    set clear [dict get $plan flop clear]
    set lines [list "        pin (\"$output\") {" "            direction : \"output\";" "            function : \"IQ\";" \
        "            max_capacitance : [ibt::liberty::number [lindex $loads end]];" \
        "            related_power_pin : \"VPWR\";" "            related_ground_pin : \"VGND\";"]
    foreach {related kind edges sense type} [list $clock clock {rise fall} non_unate rising_edge \
            $clear clear {fall} positive_unate clear] {
        lappend lines "            internal_power () {" "                related_pin : \"$related\";"
        foreach edge $edges {
            lappend lines {*}[ibt::liberty::table ${edge}_power ibt_energy_7x7 $slews $loads \
                [dict get $measured $kind $edge energy] 16]
        }
        lappend lines "            }" "            timing () {" "                related_pin : \"$related\";" \
            "                timing_sense : \"$sense\";" "                timing_type : \"$type\";"
        foreach edge $edges {
            lappend lines {*}[ibt::liberty::table cell_$edge ibt_delay_7x7 $slews $loads [dict get $measured $kind $edge delay] 16]
            lappend lines {*}[ibt::liberty::table ${edge}_transition ibt_delay_7x7 $slews $loads [dict get $measured $kind $edge slew] 16]
        }
        lappend lines "            }"
    }
    lappend lines "        }"
    return $lines
}

# the whole cell group of a flop
proc ibt::flop::liberty {plan measured area} {
    set leakage [dict get $measured leakage]
    set total 0.0
    foreach {state power} $leakage { set total [expr {$total + $power}] }
    set lines [list "    cell (\"[dict get $plan cell]\") {" "        area : $area;" \
        "        cell_leakage_power : [ibt::liberty::number [expr {$total / ([llength $leakage] / 2)}]];"]
    foreach {state power} $leakage {
        lappend lines "        leakage_power () {" "            value : [ibt::liberty::number $power];" \
            "            when : \"[ibt::liberty::condition $state]\";" "        }"
    }
    lappend lines "        ff (\"IQ\", \"IQ_N\") {" "            clocked_on : \"[dict get $plan flop clock]\";" \
        "            next_state : \"[dict get $plan flop data]\";" "            clear : \"![dict get $plan flop clear]\";" "        }"
    lappend lines {*}[ibt::liberty::pg_pins] {*}[input_pins $plan $measured] {*}[output_pin $plan $measured] "    }"
    return [join $lines \n]
}
