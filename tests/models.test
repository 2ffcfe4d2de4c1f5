# The kit's transistor models as lines of a deck

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root tech models.tcl]

proc case {name} { file join $::root tests cases $name }

test models-1.1 {a process takes its section's parameters and the kit's global and FET models, and the other process its own} {
    set result {}
    foreach process {tt ss} {
        set lines [ibt::models::lines $process]
        set includes [lmap line $lines {
            expr {[string match .include* $line] ? [file tail [string trim [lindex $line 1] {"}]] : [continue]}
        }]
        set params [llength [lsearch -all -glob $lines .param*]]
        set missing [lmap line $lines {
            expr {[string match .include* $line] && ![file isfile [string trim [lindex $line 1] {"}]] ? $line : [continue]}
        }]
        lappend result $process $params $includes $missing
    }
    set result
} {tt 5 {parameters_fet_tt.spice parameters_res_nom.spice parameters_cap_nom.spice models_global.spice models_fet.spice} {} ss 5 {parameters_fet_ss.spice parameters_res_nom.spice parameters_cap_nom.spice models_global.spice models_fet.spice} {}}

# a section's body as the kit writes one, with the kit's own relative names
set kit_folder [file dirname [ibt::models::library]]
set good ".param mismatch_factor=1\n* a comment\n.include continuous/parameters_fet_tt.spice\n.include continuous/models_global.spice\n.include continuous/models_fet.spice\n.include corners/tt.spice"

# the lines of a section with this body, read as if it stood in the kit's
# folder, so that its includes resolve as the kit's own do
proc case_lines {process body} {
    set text "* case\n.lib $process\n$body\n.endl $process\n"
    ibt::models::lines_of_text $process $text $::kit_folder case.lib.spice
}

test models-1.2 {a section of parameters and kept includes gives its lines, and the legacy corner file is left out} {
    set lines [case_lines tt $good]
    list [llength $lines] [lindex $lines 0] [file tail [string trim [lindex [lindex $lines end] 1] {"}]]
} {4 {.param mismatch_factor=1} models_fet.spice}

test models-1.3 {a missing library or section, a garbled line, a missing kept file, no FET models and no .endl are refused} {
    set result {}
    lappend result [string match "*is missing or unreadable" [error_of {ibt::models::lines tt [scratch_path nosuch.lib.spice]}]]
    lappend result [string match "*has no section xx" [error_of {ibt::models::lines xx}]]
    lappend result [string match "can't read line '.option seed=1' of section tt*" [error_of {case_lines tt "$good\n.option seed=1"}]]
    lappend result [string match "model file continuous/parameters_fet_xx.spice of section tt*is missing" \
        [error_of {case_lines tt ".include continuous/parameters_fet_xx.spice"}]]
    lappend result [string match "section tt*includes no FET models" \
        [error_of {case_lines tt ".include continuous/parameters_fet_tt.spice"}]]
    set text "* case\n.lib tt\n.include continuous/models_fet.spice\n"
    lappend result [string match "section tt*has no .endl" \
        [error_of {ibt::models::lines_of_text tt $text $::kit_folder case}]]
    set result
} {1 1 1 1 1 1}

# an operating point and a transient of the test inverter, with these model lines, as its printed lines
proc inverter_run {name models} {
    set deck [list "* models case" {*}$models ".include \"[case models_inverter.spice]\"" ".temp 25" \
        "vdd vdd 0 1.8" "vin a 0 pwl(0 0 0.1n 0 0.15n 1.8 1n 1.8 1.05n 0)" "cl y 0 10f" "x1 a y vdd 0 models_inverter" \
        ".control" "op" {echo "result supply $&i(vdd)"} "tran 1p 2n" \
        "meas tran fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1" \
        "meas tran rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1" \
        {echo "result fall $&fall"} {echo "result rise $&rise"} "quit" ".endc" ".end"]
    set path [case_file $name.sp [join $deck \n]\n]
    set output [exec ngspice -b $path 2>@1]
    lsearch -all -inline -glob [split $output \n] "result *"
}

test models-2.1 {a deck with these lines prints the same figures as one with the kit's whole section, at both corners} {
    set result {}
    foreach process {tt ss} {
        set whole [inverter_run whole_$process [list ".lib \"[ibt::models::library]\" $process"]]
        set kept [inverter_run kept_$process [ibt::models::lines $process]]
        lappend result $process [llength $whole] [expr {$whole eq $kept}]
        puts "  $process: [join $kept {, }]"
    }
    set result
} {tt 3 1 ss 3 1}

cleanupTests
