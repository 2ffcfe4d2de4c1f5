# Writing Liberty

namespace eval ibt::liberty {}
source [file join [file dirname [file dirname [file normalize [info script]]]] tech lef.tcl]

proc ibt::liberty::number {value} { format %.6g $value }

# a quoted, comma-separated index or table row
proc ibt::liberty::row {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

# one 7 by 7 table group
proc ibt::liberty::table {kind template slews loads rows indent} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind (\"$template\") {" \
        "$pad    index_1 ([row $slews]);" "$pad    index_2 ([row $loads]);"]
    set values [lmap values $rows {row $values}]
    lappend lines "$pad    values ([join $values ", \\\n$pad            "]);" "$pad}"
    return $lines
}

# the area of a cell from the SIZE of its macro in its LEF
proc ibt::liberty::area {lef cell} {
    lassign [ibt::lef::size $lef $cell] width height
    return [format %.6g [expr {$width * $height}]]
}

# the power and ground pins of every cell
proc ibt::liberty::pg_pins {} {
    set lines {}
    foreach {pin type} $ibt::arcs::supplies {
        lappend lines "        pg_pin (\"$pin\") {" "            pg_type : \"$type\";"
        if {$type in {pwell nwell}} {
            lappend lines "            physical_connection : \"device_layer\";"
        }
        lappend lines "            voltage_name : \"$pin\";" "        }"
    }
    return $lines
}

# a when condition over the cell's inputs for one state
proc ibt::liberty::condition {state} {
    return [join [lmap {pin value} $state {expr {$value ? $pin : "!$pin"}}] "&"]
}

# the input pins with their capacitance (pF): charge over swing at each edge,
# the largest of the arcs that start at the pin, or of its own capacitance runs
proc ibt::liberty::inputs {plan measured} {
    set lines {}
    foreach pin [dict get $plan inputs] {
        set rise 0
        set fall 0
        foreach arc [dict get $measured arcs] {
            if {[dict get $arc arc related] ne $pin} continue
            set rise [expr {max($rise, [dict get $arc charge rise])}]
            set fall [expr {max($fall, [dict get $arc charge fall])}]
        }
        if {[dict exists $measured pins $pin]} {
            set rise [expr {max($rise, [dict get $measured pins $pin rise])}]
            set fall [expr {max($fall, [dict get $measured pins $pin fall])}]
        }
        if {$rise <= 0 || $fall <= 0} {
            error "input $pin has no capacitance from any arc"
        }
        lappend lines "        pin (\"$pin\") {" "            direction : \"input\";" \
            "            capacitance : [number [expr {($rise + $fall) / 2}]];" \
            "            rise_capacitance : [number $rise];" "            fall_capacitance : [number $fall];" \
            "            related_power_pin : \"VPWR\";" "            related_ground_pin : \"VGND\";" "        }"
    }
    return $lines
}

# the timing and internal power groups of one arc
proc ibt::liberty::arc {measured slews loads} {
    set arc [dict get $measured arc]
    set when [dict get $arc when]
    set head [list "            related_pin : \"[dict get $arc related]\";"]
    if {$when ne ""} {
        lappend head "            when : \"$when\";" "            sdf_cond : \"$when\";"
    }
    set lines [list "        internal_power () {" {*}$head]
    foreach edge {rise fall} {
        lappend lines {*}[table ${edge}_power ibt_energy_7x7 $slews $loads [dict get $measured $edge energy] 12]
    }
    lappend lines "        }" "        timing () {" {*}$head \
        "            timing_sense : \"[dict get $arc sense]\";" "            timing_type : \"combinational\";"
    foreach edge {rise fall} {
        lappend lines {*}[table cell_$edge ibt_delay_7x7 $slews $loads [dict get $measured $edge delay] 12]
        lappend lines {*}[table ${edge}_transition ibt_delay_7x7 $slews $loads [dict get $measured $edge slew] 12]
    }
    lappend lines "        }"
    return [lmap line $lines {string cat "    " $line}]
}

# the whole cell group of a logic cell
proc ibt::liberty::cell {plan measured area} {
    set cell [dict get $plan cell]
    set slews [ibt::grid::slews]
    set leakage [dict get $measured leakage]
    set total 0.0
    foreach {state power} $leakage { set total [expr {$total + $power}] }
    set lines [list "    cell (\"$cell\") {" "        area : $area;" \
        "        cell_leakage_power : [number [expr {$total / ([llength $leakage] / 2)}]];"]
    if {[llength [dict get $plan inputs]]} {
        foreach {state power} $leakage {
            lappend lines "        leakage_power () {" "            value : [number $power];" \
                "            when : \"[condition $state]\";" "        }"
        }
    }
    lappend lines {*}[pg_pins] {*}[inputs $plan $measured]
    set description [ibt::arcs::cell $cell]
    foreach output [dict get $plan outputs] {
        lappend lines "        pin (\"$output\") {" "            direction : \"output\";" \
            "            function : \"[dict get $description outputs $output function]\";"
        # an output that no input switches has no load index and no arc
        if {$output in [dict get $plan timed]} {
            set loads [ibt::grid::check [dict get $plan loads $output]]
            lappend lines "            max_capacitance : [number [lindex $loads end]];"
        }
        lappend lines "            related_power_pin : \"VPWR\";" "            related_ground_pin : \"VGND\";"
        foreach arc [dict get $measured arcs] {
            if {[dict get $arc arc output] ne $output} continue
            lappend lines {*}[arc $arc $slews $loads]
        }
        lappend lines "        }"
    }
    lappend lines "    }"
    return [join $lines \n]
}

# the library header of a corner, with its templates
proc ibt::liberty::header {corner} {
    set values [ibt::plan::corner $corner]
    set vdd [dict get $values vdd]
    set slews [row [ibt::grid::slews]]
    set places [row {1 2 3 4 5 6 7}]
    set lines [list "/* Written by char/merge.tcl from the runs of char/char.tcl; do not edit. */" \
        "library (\"ibtrim__$corner\") \{" \
        "    technology (\"cmos\");" "    delay_model : \"table_lookup\";" \
        "    time_unit : \"1ns\";" "    voltage_unit : \"1V\";" "    current_unit : \"1mA\";" \
        "    leakage_power_unit : \"1nW\";" "    pulling_resistance_unit : \"1kohm\";" \
        "    capacitive_load_unit (1, \"pf\");" \
        "    /* input edges are straight ramps; delay at 50%, slew from 20% to 80% */" \
        "    input_threshold_pct_rise : 50;" "    input_threshold_pct_fall : 50;" \
        "    output_threshold_pct_rise : 50;" "    output_threshold_pct_fall : 50;" \
        "    slew_lower_threshold_pct_rise : 20;" "    slew_lower_threshold_pct_fall : 20;" \
        "    slew_upper_threshold_pct_rise : 80;" "    slew_upper_threshold_pct_fall : 80;" \
        "    slew_derate_from_library : 1.0;" \
        "    default_max_transition : $ibt::grid::slew_last;" \
        "    default_cell_leakage_power : 0;" "    default_fanout_load : 1;" \
        "    default_inout_pin_cap : 0;" "    default_input_pin_cap : 0;" "    default_output_pin_cap : 0;" \
        "    nom_process : 1;" "    nom_voltage : $vdd;" "    nom_temperature : [dict get $values temp];" \
        "    operating_conditions (\"$corner\") {" "        process : 1;" "        voltage : $vdd;" \
        "        temperature : [dict get $values temp];" "    }" \
        "    default_operating_conditions : \"$corner\";" \
        "    voltage_map (\"VPWR\", $vdd);" "    voltage_map (\"VPB\", $vdd);" \
        "    voltage_map (\"VGND\", 0);" "    voltage_map (\"VNB\", 0);" \
        "    lu_table_template (\"ibt_delay_7x7\") {" "        variable_1 : input_net_transition;" \
        "        variable_2 : total_output_net_capacitance;" "        index_1 ($slews);" "        index_2 ($places);" "    }" \
        "    power_lut_template (\"ibt_energy_7x7\") {" "        variable_1 : input_transition_time;" \
        "        variable_2 : total_output_net_capacitance;" "        index_1 ($slews);" "        index_2 ($places);" "    }" \
        "    lu_table_template (\"ibt_constraint_3x3\") {" "        variable_1 : related_pin_transition;" \
        "        variable_2 : constrained_pin_transition;" "        index_1 ([row {1 2 3}]);" "        index_2 ([row {1 2 3}]);" "    }"]
    return [join $lines \n]
}
