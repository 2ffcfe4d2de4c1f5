# Characterisation: driver, grids, side states and the written views

source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach step {arcs logic grid plan deck search run tables liberty library} {
    source [file join $::root char $step.tcl]
}
source [file join $::root char verilog.tcl]

proc case {name} { file join $::root tests cases $name }
set typical [file join $::root lib ibtrim__tt_025C_1v80.lib]

# run the driver with its build folder elsewhere; {exit-code last-line}
proc driver {build args} {
    set failed [catch {exec env IBT_BUILD=$build tclsh [file join $::root char char.tcl] {*}$args 2>@1} output]
    return [list $failed [lindex [lsearch -all -inline -glob [split $output \n] "char: *"] end]]
}

test char-1.1 {the driver refuses a missing netlist with a non-zero exit} {
    set build [file join $::root build tests char_missing]
    file delete -force $build
    lindex [driver $build ibt_inv_1 search] 0
} 1

test char-1.2 {the missing netlist is named in the driver's last line} {
    set build [file join $::root build tests char_missing]
    string match "*netlist*ibt_inv_1.spice is missing*" [lindex [driver $build ibt_inv_1 search] 1]
} 1

test char-1.5 {a corner run before the search of its cell is refused, and names the missing load index} {
    set build [file join $::root build tests char_nosearch]
    file delete -force $build
    file mkdir [file join $build extracted]
    file copy [file join $::root tests cases bench_extracted.spice] [file join $build extracted ibt_inv_1.spice]
    lassign [driver $build ibt_inv_1 tt_025C_1v80] failed message
    list $failed [string match "*no load index at *search/loads.txt; run the search of the cell first*" $message]
} {1 1}

test char-1.3 {the driver refuses a netlist that ngspice rejects with a non-zero exit and the error line} {
    set build [file join $::root build tests char_rejected]
    file delete -force $build
    file mkdir [file join $build extracted]
    file copy [case char_garbled.spice] [file join $build extracted ibt_inv_1.spice]
    lassign [driver $build ibt_inv_1 search] failed message
    list $failed [string match "*ngspice error in *ngspice.log line *" $message]
} {1 1}

test char-1.4 {a deck that ngspice rejects is refused at its error line} {
    set folder [file join $::root build tests char_deck]
    file delete -force $folder
    file mkdir $folder
    set message [error_of {ibt::run::ngspice $folder [case char_rejected.sp] {current}}]
    string match "ngspice error in * line *: Error on line 3*" $message
} 1

test char-1.5 {a missing measurement is refused by name} {
    error_of {ibt::run::read_log [case char_missing.txt] {a0s0i0j0_d1 a0s0i0j0_s1}}
} "no value of a0s0i0j0_s1 in [case char_missing.txt]"

test char-1.6 {a result line that does not parse is refused with its line} {
    error_of {ibt::run::read_log [case char_unparsed.txt] {a0s0i0j0_d1 a0s0i0j0_s1}}
} "can't read [case char_unparsed.txt] line 2: ibt a0s0i0j0_s1 = fast"

test char-1.7 {a run folder given relative to the current folder gets its log there} {
    set folder [file join build tests char_relative]
    file delete -force [file join $::root $folder]
    file mkdir [file join $::root $folder]
    set here [pwd]
    cd $::root
    set message [error_of {ibt::run::ngspice $folder [file join tests cases char_rejected.sp] {current}}]
    cd $here
    list [string match "ngspice error in *char_relative/ngspice.log line *" $message] \
        [file exists [file join $::root $folder ngspice.log]]
} {1 1}

test char-1.8 {a measured nan or inf is refused with its line} {
    list [error_of {ibt::run::read_log [case char_nan.txt] {a0s0i0j0_d1 a0s0i0j0_s1}}] \
        [error_of {ibt::run::read_log [case char_inf.txt] {a0s0i0j0_d1 a0s0i0j0_s1}}]
} [list "can't read [case char_nan.txt] line 1: ibt a0s0i0j0_d1 = nan" \
    "can't read [case char_inf.txt] line 2: ibt a0s0i0j0_s1 = inf"]

test char-2.1 {the side-state choice takes the slower state, in either order} {
    list [ibt::logic::slowest {0.120 0.135}] [ibt::logic::slowest {0.135 0.120}] [ibt::logic::slowest {0.2}]
} {1 0 0}

test char-2.2 {a mux input's arc has two side states, a select arc only the one its when allows} {
    set function "!((A0&!S)|(A1&S))"
    list [ibt::logic::side_states {A0 A1 S} $function A0 ""] [ibt::logic::side_states {A0 A1 S} $function S "!A0&A1"]
} {{{A1 0 S 0} {A1 1 S 0}} {{A0 0 A1 1}}}

test char-2.3 {an arc that no state sensitises, and a function with another character, are refused} {
    list [error_of {ibt::logic::side_states {A B} "A&B" A "!B"}] [error_of {ibt::logic::value "A^B" {A 0 B 1}}]
} {{no side-input state lets A switch 'A&B' with when '!B'} {function 'A^B' holds a character other than names, ! & | and parentheses}}

test char-3.1 {the slew index runs from 0.01 ns to 1.5 ns in seven steps} {
    ibt::grid::slews
} {0.01 0.02305058 0.05313293 0.1224745 0.2823108 0.6507428 1.5}

test char-3.2 {a grid with six loads, or an index out of order, is refused} {
    list [error_of {ibt::grid::check {0.0005 0.001 0.002 0.004 0.008 0.016}}] \
        [error_of {ibt::grid::check {0.0005 0.001 0.004 0.002 0.008 0.016 0.032}}]
} {{an index holds 6 points, not 7: 0.0005 0.001 0.002 0.004 0.008 0.016} {an index is not positive and rising at '0.002': 0.0005 0.001 0.004 0.002 0.008 0.016 0.032}}

test char-3.3 {a greatest load under the least load is refused} {
    error_of {ibt::grid::loads 0.0004}
} {max_capacitance '0.0004' pF is not a number over the least load 0.0005 pF}

# the max_capacitance of a cell's output in the committed typical Liberty
proc max_capacitance {cell output} {
    set library [ibt::library::read $::typical]
    set pin [lindex [ibt::library::groups [lindex [ibt::library::groups $library cell $cell] 0] pin $output] 0]
    return [ibt::library::attribute $pin max_capacitance]
}

# run a case deck on an extracted cell at a load; its "slews NAME FALL RISE" lines as {NAME worst-ns ...}
proc case_slews {deckcase cell load} {
    set folder [file join $::root build tests char_maxcap_$cell]
    file delete -force $folder
    file mkdir $folder
    set channel [open [case $deckcase] r]
    set deck [string map [list @MODELS@ [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] \
        @NETLIST@ [file join $::root build extracted $cell.spice] @LOAD@ $load] [read $channel]]
    close $channel
    set channel [open [file join $folder maxcap.sp] w]
    puts $channel $deck
    close $channel
    set output [exec sh -c "cd [list $folder] && ngspice -b maxcap.sp" 2>@1]
    set result {}
    foreach {-> name fall rise} [regexp -all -inline -line {^slews (?:(\S+) )?(\S+) (\S+)$} $output] {
        if {![ibt::run::finite $fall] || ![ibt::run::finite $rise]} {
            error "no slew from ngspice in $name: $fall $rise"
        }
        lappend result $name [expr {max($fall, $rise) * 1e9}]
    }
    if {![llength $result]} {
        error "no slews from ngspice"
    }
    return $result
}

test char-4.1 {a second ngspice run at ibt_inv_1's max_capacitance at tt gives an output slew within 5% of 1.5 ns} {
    set slew [lindex [case_slews char_maxcap.sp ibt_inv_1 [max_capacitance ibt_inv_1 Y]] 1]
    expr {abs($slew - 1.5) <= 0.05 * 1.5}
} 1

test char-4.2 {each specify delay of ibt_nand2_1 is the middle entry of its tt table, rise and then fall} {
    set library [ibt::library::read $typical]
    set pin [lindex [ibt::library::groups [lindex [ibt::library::groups $library cell ibt_nand2_1] 0] pin Y] 0]
    set channel [open [file join $::root verilog ibt_nand2_1.v] r]
    set model [read $channel]
    close $channel
    set result {}
    foreach timing [ibt::library::groups $pin timing] {
        set related [ibt::library::attribute $timing related_pin]
        if {![regexp "\\($related => Y\\) = \\((\[^,\]+), (\[^)\]+)\\);" $model -> rise fall]} {
            error "no path from $related in the model"
        }
        set rows [ibt::library::values [lindex [ibt::library::groups $timing cell_rise] 0]]
        set falls [ibt::library::values [lindex [ibt::library::groups $timing cell_fall] 0]]
        lappend result $related [expr {$rise == [lindex $rows 3 3]}] [expr {$fall == [lindex $falls 3 3]}] \
            [expr {$rise != $fall}]
    }
    set result
} {A 1 1 1 B 1 1 1}

test char-4.3 {a Liberty text that does not close, and a LEF with no SIZE, are refused} {
    set broken [case_file broken.lib "library (x) \{ cell (y) \{ area : 1;"]
    set lef [case_file nosize.lef "MACRO y\nEND y\n"]
    list [error_of {ibt::library::read $broken}] [error_of {ibt::liberty::area $lef y}]
} [list "Liberty group cell never closes its \{" "macro y in LEF [scratch_path nosize.lef] has no SIZE"]

test char-4.4 {a when becomes a Verilog condition} {
    ibt::verilog::expression "!A0&A1"
} {~A0 & A1}

# lay out cell groups for char/merge.tcl under a build folder: {cell case}...
proc merge_build {name groups} {
    set build [file join $::root build tests $name]
    file delete -force $build
    foreach {cell file} $groups {
        set folder [file join $build char $cell tt_025C_1v80]
        file mkdir $folder
        set text ""
        if {$file ne ""} {
            set channel [open [case $file] r]
            set text [string map [list @CELL@ $cell] [read $channel]]
            close $channel
        }
        set channel [open [file join $folder $cell.lib] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $build
}

# run char/merge.tcl on a build folder; {exit-code last-line merged-file-exists}
proc merge {build args} {
    set failed [catch {exec env IBT_BUILD=$build tclsh [file join $::root char merge.tcl] tt_025C_1v80 {*}$args 2>@1} output]
    set merged [file exists [file join $build lib ibtrim__tt_025C_1v80.lib]]
    return [list $failed [lindex [lsearch -all -inline -glob [split $output \n] "merge: *"] end] $merged]
}

# the Verilog model of one cell from a variant of the small case Liberty
proc case_model {cell {map {}} {pattern ""}} {
    set channel [open [case verilog_inv.lib] r]
    set text [string map $map [read $channel]]
    close $channel
    if {$pattern ne ""} {
        set text [regsub $pattern $text ""]
    }
    set path [case_file verilog_case.lib $text]
    ibt::verilog::model [ibt::library::read $path] $cell
}

test char-4.5 {at ibt_mux2i_1's max_capacitance at tt, no arc in any side state passes the 1% band over 1.5 ns} {
    set result {}
    foreach {name slew} [case_slews char_mux_maxcap.sp ibt_mux2i_1 [max_capacitance ibt_mux2i_1 Y]] {
        puts "  mux2i $name: [format %.4f $slew] ns"
        lappend result $name [expr {$slew <= 1.01 * 1.5}]
    }
    set result
} {a0_a1low_s0 1 a0_a1high_s0 1 a1_a0low_s1 1 a1_a0high_s1 1 s_a0high_a1low 1 s_a0low_a1high 1}

# search results of ibt_nand2_1's two searches: {load-F slew-s} each, then the chosen
proc nand_search {first second chosen} {
    set results [dict create]
    foreach name {y_a0s0 y_a1s0} values [list $first $second] {
        dict set results cmax_$name [lindex $values 0]
        dict set results cmaxslew_$name [lindex $values 1]
    }
    dict set results cmax_y [lindex $chosen 0]
    dict set results cmaxslew_y [lindex $chosen 1]
    return $results
}

test char-4.6 {the search ends inside the 1% band around 1.5 ns on each side, and fails just past it} {
    set plan [ibt::plan::search ibt_inv_1 none.spice]
    set result {}
    foreach slew {1.514e-9 1.516e-9 1.486e-9 1.484e-9} {
        set results [dict create cmax_y_a0s0 2e-13 cmaxslew_y_a0s0 $slew cmax_y 2e-13 cmaxslew_y $slew]
        lappend result [error_of {ibt::tables::check_search $plan $results}]
    }
    set result
} [list "no error" "the search for the greatest load of Y with A switching ended at an output slew of 1.516 ns" \
    "no error" "the search for the greatest load of Y with A switching ended at an output slew of 1.484 ns"]

test char-4.7 {ibt_mux2i_1 searches its output's load in every arc and side state, five runs each and nothing else} {
    set plan [ibt::plan::search ibt_mux2i_1 none.spice]
    list [lmap search [ibt::plan::searches $plan Y] {lindex $search 0}] [ibt::plan::count $plan]
} {{y_a0s0 y_a0s1 y_a1s0 y_a1s1 y_a2s0 y_a3s0} 30}

test char-4.8 {the greatest load must be the least of the searches' loads, in either order} {
    set plan [ibt::plan::search ibt_nand2_1 none.spice]
    list [error_of {ibt::tables::check_search $plan [nand_search {2e-13 1.5e-9} {3e-13 1.5e-9} {2e-13 1.5e-9}]}] \
        [error_of {ibt::tables::check_search $plan [nand_search {3e-13 1.5e-9} {2e-13 1.5e-9} {2e-13 1.5e-9}]}] \
        [error_of {ibt::tables::check_search $plan [nand_search {2e-13 1.5e-9} {3e-13 1.5e-9} {3e-13 1.5e-9}]}]
} {{no error} {no error} {the greatest load of Y is 3e-13 F, not the least search result 2e-13 F}}

test char-4.9 {the deck's choice of the least load picks the smaller of two runs in either order} {
    set folder [file join $::root build tests char_least]
    file delete -force $folder
    file mkdir $folder
    set result {}
    foreach {first second} {2e-13 3e-13 3e-13 2e-13} {
        set lines [list "* least load" ".control" "setplot const" \
            "let search_y_a0s0_4_load = $first" "let search_y_a0s0_4_slew = 1.49e-9" \
            "let search_y_a1s0_4_load = $second" "let search_y_a1s0_4_slew = 1.51e-9" \
            {*}[ibt::deck::least y {y_a0s0 y_a1s0}] {echo "least $&cmax_y $&cmaxslew_y"} "quit" ".endc" ".end"]
        set path [case_file least.sp [join $lines \n]\n]
        set output [exec sh -c "cd [list $folder] && ngspice -b [list $path]" 2>@1]
        regexp -line {^least (\S+) (\S+)$} $output -> load slew
        lappend result [format %.3g $load] [format %.3g $slew]
    }
    set result
} {2e-13 1.49e-09 2e-13 1.51e-09}

test char-5.1 {the small case Liberty gives the inverter's middle rise and fall delays} {
    lindex [split [case_model ibt_inv_1] \n] end-2
} {    (A => Y) = (0.042, 0.036);}

test char-5.2 {an output that depends on an input and has no timing group is refused} {
    error_of {case_model ibt_inv_1 {} {timing \(\) \{.*?\n            \}\n}}
} {output Y of ibt_inv_1 depends on its inputs but has no timing group}

test char-5.3 {a renamed output pin is refused} {
    error_of {case_model ibt_inv_1 {{pin ("Y")} {pin ("Z")}}}
} {the Liberty cell ibt_inv_1 has no pin Y}

test char-5.4 {a table value that is not a number is refused} {
    error_of {case_model ibt_inv_1 {0.042 abc}}
} {values of the cell_rise table of timing from A holds 'abc', which is not a decimal number}

test char-5.5 {a missing cell_fall table is refused} {
    error_of {case_model ibt_inv_1 {} {cell_fall \(.*?\n                \}\n}}
} {timing from A has no cell_fall table}

test char-5.6 {a constant output gets a plain assignment and no path} {
    dict set ibt::arcs::cells ibt_case_tie {inputs {} outputs {HI {function "1" arcs {}} LO {function "0" arcs {}}}}
    set model [case_model ibt_case_tie]
    dict unset ibt::arcs::cells ibt_case_tie
    set model
} {module ibt_case_tie (output HI, output LO, inout VPWR, inout VGND, inout VPB, inout VNB);
  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule}

test char-5.7 {a constant output that carries a timing group is refused} {
    dict set ibt::arcs::cells ibt_case_tie {inputs {} outputs {HI {function "1" arcs {}} LO {function "0" arcs {}}}}
    set message [error_of {case_model ibt_case_tie {{function : "1";} {function : "1"; timing () { related_pin : "A"; }}}}]
    dict unset ibt::arcs::cells ibt_case_tie
    set message
} {output HI of ibt_case_tie is constant but has a timing group}

# Half of the load's C VDD^2 at load index 3 of ibt_inv_1 at tt, worked out
# from the Liberty's index: 0.5 x 0.0101299 pF x 1.8 V x 1.8 V = 0.0164104 pJ.
set half_load_energy 0.0164104
set third_load 0.0101299

# Energy and leakage of ibt_inv_1 at tt from a deck of the test's own, at slew
# index 3 and load index 3 of the Liberty. Energy of an edge is the supply's
# energy over its 5 ns window less leakage and less half of the load's C VDD^2.
proc inv_energy {liberty} {
    set library [ibt::library::read $liberty]
    set cell [lindex [ibt::library::groups $library cell ibt_inv_1] 0]
    set power [lindex [ibt::library::groups [lindex [ibt::library::groups $cell pin Y] 0] internal_power] 0]
    set table [lindex [ibt::library::groups $power rise_power] 0]
    set slew [lindex [split [string map {" " ""} [lindex [lsearch -inline -index 1 [lindex $table 3] index_1] 2 0]] ,] 3]
    set load [lindex [split [string map {" " ""} [lindex [lsearch -inline -index 1 [lindex $table 3] index_2] 2 0]] ,] 3]
    if {$load != $::third_load} {
        error "load index 3 of ibt_inv_1 is $load pF, not the $::third_load pF that half_load_energy was worked out for"
    }
    set ramp [expr {$slew / 0.6}]
    set folder [file join $::root build tests char_energy]
    file delete -force $folder
    file mkdir $folder
    set channel [open [case char_energy.sp] r]
    set deck [string map [list @MODELS@ [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] \
        @NETLIST@ [file join $::root build extracted ibt_inv_1.spice] @LOAD@ $load \
        @RISEEND@ [format %.6gn [expr {1 + $ramp}]] @FALLEND@ [format %.6gn [expr {6 + $ramp}]]] [read $channel]]
    close $channel
    set channel [open [file join $folder energy.sp] w]
    puts $channel $deck
    close $channel
    set output [exec sh -c "cd [list $folder] && ngspice -b energy.sp" 2>@1]
    foreach key {{charge fall} {charge rise} {leak 0} {leak 1}} {
        if {![regexp -line "^$key (\\S+)\$" $output -> value] || ![ibt::run::finite $value]} {
            error "no $key from ngspice"
        }
        set measured($key) $value
    }
    set leak0 [expr {-1.8 * $measured(leak 0)}]
    set leak1 [expr {-1.8 * $measured(leak 1)}]
    set window 5e-9
    set fall [expr {(-1.8 * $measured(charge fall) - $leak1 * $window) * 1e12 - $::half_load_energy}]
    set rise [expr {(-1.8 * $measured(charge rise) - $leak0 * $window) * 1e12 - $::half_load_energy}]
    return [dict create rise_power $rise fall_power $fall A0 [expr {$leak0 * 1e9}] A1 [expr {$leak1 * 1e9}]]
}

# the figures of ibt_inv_1 in a Liberty that differ from a simulation by more than 3%
proc energy_misses {liberty simulated} {
    set library [ibt::library::read $liberty]
    set cell [lindex [ibt::library::groups $library cell ibt_inv_1] 0]
    set power [lindex [ibt::library::groups [lindex [ibt::library::groups $cell pin Y] 0] internal_power] 0]
    set stated {}
    foreach kind {rise_power fall_power} {
        dict set stated $kind [lindex [ibt::library::values [lindex [ibt::library::groups $power $kind] 0]] 3 3]
    }
    foreach leakage [ibt::library::groups $cell leakage_power] {
        set state [string map {!A A0 A A1} [ibt::library::attribute $leakage when]]
        dict set stated $state [ibt::library::attribute $leakage value]
    }
    set misses {}
    foreach key {rise_power fall_power A0 A1} {
        if {![dict exists $stated $key]} {
            lappend misses "$key missing"
            continue
        }
        set want [dict get $simulated $key]
        set have [dict get $stated $key]
        puts "  ibt_inv_1 $key: Liberty $have, second simulation [format %.6g $want]"
        if {abs($have - $want) > 0.03 * abs($want)} {
            lappend misses $key
        }
    }
    return $misses
}

test char-6.1 {a second simulation of ibt_inv_1 at tt agrees with the Liberty's rise and fall energy, each less half of the load's C VDD^2, and leakage within 3%} {
    set ::inv_energy [inv_energy $typical]
    energy_misses $typical $::inv_energy
} {}

test char-6.2 {a Liberty with ibt_inv_1's rise and fall energy exchanged fails the comparison} {
    set channel [open $typical r]
    set text [read $channel]
    close $channel
    set start [string first {cell ("ibt_inv_1")} $text]
    set end [string first {cell ("ibt_inv_4")} $text]
    set group [string map {rise_power( fall_power( fall_power( rise_power(} \
        [string map {"rise_power (" rise_power( "fall_power (" fall_power(} [string range $text $start $end-1]]]
    set swapped [case_file swapped_energy.lib [string replace $text $start $end-1 $group]]
    energy_misses $swapped $::inv_energy
} {rise_power fall_power}

test char-6.3 {a Liberty of ibt_inv_1 written with the old split of the load's energy fails the comparison} {
    set channel [open $typical r]
    set text [read $channel]
    close $channel
    set old [case_file old_split.lib [old_split $text ibt_inv_1 ibt_inv_4 1.8]]
    energy_misses $old $::inv_energy
} {rise_power fall_power}

test char-6.4 {a Liberty with no leakage group for A=1 fails the comparison} {
    set channel [open $typical r]
    set text [read $channel]
    close $channel
    set gone [case_file no_leakage.lib [regsub {leakage_power \(\) \{\s+value : [^;]+;\s+when : "A";\s+\}} $text ""]]
    energy_misses $gone $::inv_energy
} {{A1 missing}}

test char-7.1 {merge joins two good cell groups and counts what it wrote} {
    set build [merge_build char_merge_good {ibt_inv_1 merge_cell.lib ibt_inv_4 merge_cell.lib}]
    lassign [merge $build ibt_inv_1 ibt_inv_4] failed line merged
    list $failed [string match "merge: 2 cells into *" $line] $merged
} {0 1 1}

test char-7.2 {merge refuses an empty cell file and writes no Liberty} {
    set build [merge_build char_merge_empty {ibt_inv_1 merge_cell.lib ibt_inv_4 ""}]
    lassign [merge $build ibt_inv_1 ibt_inv_4] failed line merged
    list $failed [string match "merge: the Liberty group of ibt_inv_4 at * is empty" $line] $merged
} {1 1 0}

test char-7.3 {merge refuses a cell file that does not close} {
    set build [merge_build char_merge_garbled {ibt_inv_1 merge_cell.lib ibt_inv_4 merge_garbled.lib}]
    lassign [merge $build ibt_inv_1 ibt_inv_4] failed line merged
    list $failed [string match "merge: the Liberty group of ibt_inv_4 at * can't be read: *" $line] $merged
} {1 1 0}

test char-7.4 {merge refuses a cell file that holds another cell's group} {
    set build [merge_build char_merge_other {ibt_inv_1 merge_cell.lib}]
    set folder [file join $build char ibt_inv_4 tt_025C_1v80]
    file mkdir $folder
    file copy [file join $build char ibt_inv_1 tt_025C_1v80 ibt_inv_1.lib] [file join $folder ibt_inv_4.lib]
    lassign [merge $build ibt_inv_1 ibt_inv_4] failed line merged
    list $failed [string match "merge: * does not hold exactly one cell group of ibt_inv_4" $line] $merged
} {1 1 0}

test char-7.5 {a driver run that fails at the Liberty group leaves no cell file behind} {
    set build [file join $::root build tests char_noload]
    file delete -force $build
    file mkdir [file join $build extracted] [file join $build char ibt_inv_1 search]
    file copy [case char_noload.spice] [file join $build extracted ibt_inv_1.spice]
    set channel [open [file join $build char ibt_inv_1 search loads.txt] w]
    puts $channel {Y {0.0005 0.001 0.002 0.004 0.008 0.016 0.032}}
    close $channel
    lassign [driver $build ibt_inv_1 ss_100C_1v60] failed line
    set folder [file join $build char ibt_inv_1 ss_100C_1v60]
    list $failed [string match "*input A has no capacitance*" $line] [glob -nocomplain -directory $folder *.lib*]
} {1 1 {}}

test char-8.1 {the trimmed stage has one arc for each trim code and a capacitance run of each trim input in every state of the others} {
    set plan [ibt::plan::make ibt_dlyt3_1 tt_025C_1v80 none.spice {Y {0.0005 0.001 0.002 0.004 0.008 0.016 0.032}}]
    set pins [dict get $plan pins]
    list [llength [dict get $plan arcs]] [lsort -unique [lmap job $pins {dict get $job pin}]] [llength $pins] \
        [dict get [lindex $pins 0] state] [ibt::plan::count $plan]
} {8 {T0 T1 T2} 24 {A 0 T1 0 T2 0} 432}

test char-8.5 {a corner's plan without a load index for a timed output is refused, one for a tie cell needs none} {
    list [error_of {ibt::plan::make ibt_inv_1 ss_100C_1v60 none.spice {}}] \
        [llength [dict get [ibt::plan::make ibt_tie_1 ss_100C_1v60 none.spice {}] leakage]]
} {{ibt_inv_1 at ss_100C_1v60: no load index for Y from the search} 1}

test char-8.2 {a tie cell has no timed output, no search and one operating point} {
    set plan [ibt::plan::make ibt_tie_1 tt_025C_1v80 none.spice {}]
    list [dict get $plan timed] [dict get $plan jobs] [dict get $plan pins] [ibt::plan::count $plan] [ibt::tables::expected $plan]
} {{} {} {} 1 leak0}

test char-8.3 {a trim input's capacitance is its greatest charge over the states of the others, in either order} {
    set plan [dict create vdd 1.8 pins [list [dict create name p0s0 pin T0] [dict create name p0s1 pin T0]]]
    set result {}
    foreach {first second} {1.8e-15 3.6e-15 3.6e-15 1.8e-15} {
        set results [dict create p0s0_c1 $first p0s0_c2 -$first p0s1_c1 $second p0s1_c2 -$second]
        lappend result [dict map {pin edges} [ibt::tables::pin_charges $plan $results] {
            dict map {edge value} $edges {format %.4g $value}
        }]
    }
    set result
} {{T0 {rise 0.002 fall 0.002}} {T0 {rise 0.002 fall 0.002}}}

test char-8.4 {a tie cell's Liberty group gives constant functions, no max_capacitance, no arc and one leakage figure} {
    set plan [ibt::plan::make ibt_tie_1 tt_025C_1v80 none.spice {}]
    set measured [dict create arcs {} leakage [list {} 0.25] pins {}]
    set text [ibt::liberty::cell $plan $measured 4.7952]
    list [regexp -all {function : "1";} $text] [regexp -all {function : "0";} $text] \
        [regexp -all {max_capacitance|timing|leakage_power \(\)} $text] [regexp {cell_leakage_power : 0.25;} $text]
} {1 1 0 1}

test char-8.5 {an input with neither an arc nor a capacitance run is refused} {
    set plan [dict create inputs {T0} pins {}]
    error_of {ibt::liberty::inputs $plan [dict create arcs {} pins {}]}
} {input T0 has no capacitance from any arc}

cleanupTests
