# Characterisation: driver, grids, side states and the written views

source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach step {arcs logic grid plan deck run tables liberty library} {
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
    lindex [driver $build ibt_inv_1 tt_025C_1v80] 0
} 1

test char-1.2 {the missing netlist is named in the driver's last line} {
    set build [file join $::root build tests char_missing]
    string match "*netlist*ibt_inv_1.spice is missing*" [lindex [driver $build ibt_inv_1 tt_025C_1v80] 1]
} 1

test char-1.3 {the driver refuses a netlist that ngspice rejects with a non-zero exit and the error line} {
    set build [file join $::root build tests char_rejected]
    file delete -force $build
    file mkdir [file join $build extracted]
    file copy [case char_garbled.spice] [file join $build extracted ibt_inv_1.spice]
    lassign [driver $build ibt_inv_1 tt_025C_1v80] failed message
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

test char-4.1 {a second ngspice run at ibt_inv_1's max_capacitance at tt gives an output slew within 5% of 1.5 ns} {
    set library [ibt::library::read $typical]
    set pin [lindex [ibt::library::groups [lindex [ibt::library::groups $library cell ibt_inv_1] 0] pin Y] 0]
    set load [ibt::library::attribute $pin max_capacitance]
    set folder [file join $::root build tests char_maxcap]
    file delete -force $folder
    file mkdir $folder
    set channel [open [case char_maxcap.sp] r]
    set deck [string map [list @MODELS@ [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] \
        @NETLIST@ [file join $::root build extracted ibt_inv_1.spice] @LOAD@ $load] [read $channel]]
    close $channel
    set path [file join $folder maxcap.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set output [exec sh -c "cd [list $folder] && ngspice -b maxcap.sp" 2>@1]
    if {![regexp -line {^slews (\S+) (\S+)$} $output -> fall rise]} {
        error "no slews from ngspice"
    }
    set slew [expr {max($fall, $rise) * 1e9}]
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
    list [error_of {ibt::library::read $broken}] [error_of {ibt::liberty::area $lef}]
} [list "Liberty group cell never closes its \{" "LEF [file join $::root build tests scratch nosize.lef] has no SIZE line"]

test char-4.4 {a when becomes a Verilog condition} {
    ibt::verilog::expression "!A0&A1"
} {~A0 & A1}

cleanupTests
