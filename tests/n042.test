# A 0.42 um nfet draws, extracts and simulates

source [file join [file dirname [file normalize [info script]]] common.tcl]

set build [file join $::root build tests n042]
set netlist [file join $::root build extracted ibt_case_n042.spice]

# output voltage of the extracted inverter for each input level, from one ngspice run
proc simulate {netlist levels} {
    set folder [file join $::root build tests n042 sim]
    file mkdir $folder
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set deck [file join $folder inverter.sp]
    set channel [open $deck w]
    puts $channel "* ibt_case_n042 at tt"
    puts $channel ".lib \"$models\" tt"
    puts $channel ".include \"$netlist\""
    puts $channel "X1 A 0 0 VDD VDD Y ibt_case_n042"
    puts $channel "VDD VDD 0 1.8"
    puts $channel "VA A 0 0"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    foreach level $levels {
        puts $channel "alter VA dc=$level"
        puts $channel "op"
        puts $channel "echo out = \$&v(Y)"
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set failed [catch {exec ngspice -b $deck 2>@1} log]
    if {$failed || [regexp -nocase {error|could not find a valid modelname} $log]} {
        error "ngspice failed on $deck:\n$log"
    }
    set values [regexp -all -inline {out = ([-+0-9.eE]+)} $log]
    set result {}
    foreach {-> value} $values {
        lappend result $value
    }
    if {[llength $result] != [llength $levels]} {
        error "ngspice printed [llength $result] values for [llength $levels] levels:\n$log"
    }
    return $result
}

test n042-1.1 {the case cell draws} {
    lassign [run_in_root bash [file join $::root layout draw.sh] ibt_case_n042 \
        [file join $::root tests cases ibt_case_n042.tcl] $build] code output
    list $code [file exists [file join $build gds ibt_case_n042.gds]]
} {0 1}

test n042-1.2 {signoff extract matches it and writes a plain nfet_01v8 of 0.42 um} {
    file delete $netlist
    lassign [run_in_root signoff extract [file join $::root tests cases n042.toml] ibt_case_n042] code output
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    list $code [regexp {sky130_fd_pr__nfet_01v8 [^\n]*w=0\.42 } $text] [regexp {special_nfet} $text]
} {0 1 0}

test n042-1.3 {the extracted inverter inverts in ngspice at tt} {
    lassign [simulate $netlist {0 1.8}] high low
    list [expr {$high > 1.75}] [expr {$low < 0.05}]
} {1 1}

test n042-1.4 {a netlist that is not there fails the simulation} {
    string match "ngspice failed on*" [error_of {simulate [file join $::root build tests n042 none.spice] {0}}]
} 1

cleanupTests
