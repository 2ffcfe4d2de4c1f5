#!/usr/bin/env tclsh
# Same-bench runs beside the hd cells

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {arcs logic grid plan deck search run liberty} {
    source [file join $root char $step.tcl]
}
foreach step {kit bench_deck} {
    source [file join $root datasheet $step.tcl]
}
source [file join $root tech files.tcl]
source [file join $root tech models.tcl]

namespace eval ibt::bench {
    variable root $::root
    variable extracted [file join $::root build extracted]
    variable corner tt_025C_1v80
    variable step 2p
    # time before the first edge, and settling time after each ramp (ns): a
    # fixed part and a part that grows with the load
    variable start 0.1
    variable settle 2.0
    variable settle_per_pF 100.0
    # a settled output lies within this share of VDD from its rail
    variable settled 0.02
    variable sides {ours hd}
    variable slew 0.1
    variable load 0.01
}

# One side's figures of one output edge (ns). The output must have settled at
# its new rail before the next edge, and its transition must be positive.
proc ibt::bench::edge_figures {results key vdd what} {
    variable settled
    set level [dict get $results ${key}_level]
    set rail [expr {[string match *_rise $key] ? $vdd : 0.0}]
    if {abs($level - $rail) > $settled * $vdd} {
        error "$what: the output is at [format %.4g $level] V, not settled at $rail V"
    }
    set transition [expr {[dict get $results ${key}_transition] * 1e9}]
    if {$transition <= 0} {
        error "$what: the output transition is [format %.4g $transition] ns"
    }
    return [dict create delay [expr {[dict get $results ${key}_delay] * 1e9}] transition $transition]
}

# the measured figures of every arc, state, edge and side
proc ibt::bench::figures {cell kitcell slew load results} {
    variable sides
    variable corner
    set vdd [dict get [ibt::plan::corner $corner] vdd]
    set arcs {}
    set a 0
    foreach arc [ibt::plan::arcs $cell] {
        set s 0
        set states {}
        foreach state [dict get $arc states] {
            set edges {}
            foreach edge {rise fall} {
                foreach side $sides name [list $cell $kitcell] {
                    set what "$name, [dict get $arc related] to [dict get $arc output] in {$state}, output $edge"
                    dict set edges $edge $side [edge_figures $results a${a}s${s}_${side}_$edge $vdd $what]
                }
            }
            lappend states $state $edges
            incr s
        }
        lappend arcs [dict replace $arc states $states]
        incr a
    }
    return [dict create cell $cell kitcell $kitcell slew $slew load $load arcs $arcs]
}

# Simulate one cell pair at one input slew (ns, 20% to 80%) and load (pF) in
# one ngspice session; the figures of each arc, state, edge and side (ns).
proc ibt::bench::run {cell kitcell slew load folder} {
    variable corner
    file mkdir $folder
    set deck [file join $folder bench.sp]
    file delete $deck [file join $folder ngspice.log]
    set models [ibt::models::lines [dict get [ibt::plan::corner $corner] process]]
    set text [deck $cell $kitcell $slew $load $models]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set run [ibt::run::ngspice $folder $deck [expected $cell]]
    set figures [figures $cell $kitcell $slew $load [dict get $run results]]
    return [dict replace $figures seconds [dict get $run seconds] transients [llength [transients $cell]]]
}

# the figures in the log of an earlier run
proc ibt::bench::from_log {cell kitcell slew load log} {
    figures $cell $kitcell $slew $load [ibt::run::read_log $log [expected $cell]]
}

# the state of an arc's states with the greatest delay of ours at one output edge
proc ibt::bench::slowest {states edge} {
    set delays [lmap {state edges} $states {dict get $edges $edge ours delay}]
    return [lindex [dict keys $states] [ibt::logic::slowest $delays]]
}

# a side state as a Liberty condition, or - when there is no side pin
proc ibt::bench::condition {state} {
    set condition [ibt::liberty::condition $state]
    return [expr {$condition eq "" ? "-" : $condition}]
}

# the table lines: each arc and output edge at its slowest side state
proc ibt::bench::table {figures} {
    set lines {}
    foreach arc [dict get $figures arcs] {
        set states [dict get $arc states]
        foreach edge {rise fall} {
            set state [slowest $states $edge]
            set row [list [dict get $arc related] [dict get $arc sense] $edge]
            foreach side {ours hd} {
                foreach quantity {delay transition} {
                    lappend row [format %.6g [dict get $states $state $edge $side $quantity]]
                }
            }
            lappend lines [join [concat $row [list [condition $state]]] " "]
        }
    }
    return $lines
}

# extract the hd cells from the kit's GDS with signoff
proc ibt::bench::extract {kitcells config} {
    variable root
    variable extracted
    set text "# Written by datasheet/bench.tcl; do not edit.\nkind = \"cells\"\nkit = \"sky130\"\nname = \"kit\"\n\n"
    append text "\[library\]\ncells = \[[join [lmap name $kitcells {format {"%s"} $name}] {, }]\]\n" \
        "layout = \"\$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds\"\n" \
        "schematic = \"\$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl\"\n"
    ibt::files::write [file join $root $config] $text
    foreach name $kitcells {
        file delete [file join $extracted $name.spice]
    }
    set here [pwd]
    cd $root
    set failed [catch {exec signoff extract $config {*}$kitcells 2>@1} output]
    cd $here
    set output [regsub {\n?child process exited abnormally$} $output ""]
    puts $output
    if {$failed} {
        set lines [lsearch -all -inline -regexp [split $output \n] {^\s*(FAIL|ERROR)}]
        set said [expr {[llength $lines] ? [join $lines "; "] : [lindex [split $output \n] end]}]
        error "signoff extract $config failed: [string trim $said]"
    }
    foreach name $kitcells {
        netlist $name
    }
}

# the cells that have a same-bench row: a cell with no timing arc, such as a
# tie cell, has none
proc ibt::bench::benched {cells} {
    lmap cell $cells {expr {[llength [ibt::plan::arcs $cell]] ? $cell : [continue]}}
}

# extract the hd cells of the benched cells with signoff
proc ibt::bench::extract_all {cells} {
    set start [clock milliseconds]
    set kitcells [lmap cell [benched $cells] {ibt::kit::nearest $cell hd}]
    extract $kitcells [file join build datasheets kit kit.toml]
    puts "bench: extracted [llength $kitcells] hd cells in [expr {([clock milliseconds] - $start) / 1000.0}] s"
}

# run one cell beside its hd cell, which must be extracted, and write its table
proc ibt::bench::run_cell {cell} {
    variable root
    variable slew
    variable load
    set path [file join $root build datasheets bench $cell.txt]
    file delete $path
    if {![llength [benched [list $cell]]]} {
        puts "bench: $cell has no timing arc, so no same-bench row"
        return
    }
    set kitcell [ibt::kit::nearest $cell hd]
    netlist $cell
    netlist $kitcell
    set figures [run $cell $kitcell $slew $load [file join $root build datasheets bench $cell]]
    set lines [list "# Written by datasheet/bench.tcl; do not edit." {*}[table $figures]]
    ibt::files::write $path [join $lines \n]\n
    puts "bench: $cell beside $kitcell: [dict get $figures transients] transients in [format %.1f [dict get $figures seconds]] s"
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}
set usage "usage: tclsh datasheet/bench.tcl extract CELL... | run CELL"
lassign $argv command
set cells [lrange $argv 1 end]
if {$command ni {extract run} || ![llength $cells] || ($command eq "run" && [llength $cells] != 1)} {
    puts stderr $usage
    exit 2
}
if {[catch {
    if {$command eq "extract"} {
        ibt::bench::extract_all $cells
    } else {
        ibt::bench::run_cell [lindex $cells 0]
    }
} message]} {
    puts stderr "bench: $message"
    exit 1
}
