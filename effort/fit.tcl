#!/usr/bin/env tclsh
# The g and p of each input of each logic cell, fitted to ngspice's delays
# against fanout ("Logic effort and gate sizing", pages 5 and 6)

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {arcs logic grid plan deck run} {
    source [file join $root char $step.tcl]
}
source [file join $root tech files.tcl]
source [file join $root tech models.tcl]
source [file join $root effort fit_report.tcl]

namespace eval ibt::fit {
    # the fanouts h of each sweep, the ramp of the first driver's input
    # (ns), its edges' times (ns) and the run's end (ns)
    variable fanouts {1 2 3 4 5 6 7 8}
    variable ramp 0.1
    variable rise_at 0.2
    variable fall_at 2.0
    variable stop 4.0
    # Each logic cell's swept inputs, as {label pin side-state}: the side
    # inputs hold the swept one sensitive; the trimmed stage at its least
    # and its greatest code
    variable inputs {
        ibt_inv_1   {A A {}}
        ibt_inv_4   {A A {}}
        ibt_buf_2   {A A {}}
        ibt_nand2_1 {A A {B 1} B B {A 1}}
        ibt_mux2i_1 {A0 A0 {A1 0 S 0} A1 A1 {A0 0 S 1} S S {A0 1 A1 0}}
        ibt_dlyt3_1 {A_code0 A {T0 0 T1 0 T2 0} A_code7 A {T0 1 T1 1 T2 1}}
    }
    # the inverter whose slope and intercept give tau and p_inv
    variable reference ibt_inv_1
}

# the labels of a cell's sweeps, and each one's pin and side state
proc ibt::fit::sweeps {cell} {
    variable inputs
    if {![dict exists $inputs $cell]} {
        error "no inputs of $cell are named for the fit"
    }
    return [dict get $inputs $cell]
}

# an instance line of the cell, its swept pin on a node, its side inputs on
# the rails, its output on a node of its own
proc ibt::fit::instance {name cell ports pin node side output_node} {
    set description [ibt::arcs::cell $cell]
    set outputs [dict keys [dict get $description outputs]]
    set nodes {}
    foreach port $ports {
        switch -- $port {
            VPWR - VPB { lappend nodes vpwr }
            VGND - VNB { lappend nodes vgnd }
            default {
                if {$port eq $pin} {
                    lappend nodes $node
                } elseif {[dict exists $side $port]} {
                    lappend nodes [expr {[dict get $side $port] ? "vpwr" : "vgnd"}]
                } elseif {$port in $outputs} {
                    lappend nodes $output_node
                } else {
                    error "port $port of $cell is neither the swept pin, a side input nor an output"
                }
            }
        }
    }
    return "$name $nodes $cell"
}

# The decks of one cell at one corner: for each sweep and fanout h, a chain
# in a circuit of its own, whose driver copy of the cell takes the ramp on
# the swept pin and drives the measured copy, whose output drives h copies
# on the same pin; and the session's deck, which loads each chain's circuit
# in turn, runs it and removes it. The delays NAME_r and NAME_f run from the
# measured copy's input crossing half the swing to its output's, at the
# input's first and second crossing. The result: {session {chain text ...} names}.
proc ibt::fit::deck {plan models folder} {
    variable fanouts
    variable ramp
    variable rise_at
    variable fall_at
    variable stop
    set cell [dict get $plan cell]
    set vdd [dict get $plan vdd]
    set ports [ibt::deck::ports [dict get $plan netlist] $cell]
    set head [list {*}$models ".include \"[file normalize [dict get $plan netlist]]\"" ".temp [dict get $plan temp]" \
        "vpwr vpwr 0 $vdd" "vgnd vgnd 0 0" \
        "vin in 0 pwl(0 0 ${rise_at}n 0 [expr {$rise_at + $ramp}]n $vdd ${fall_at}n $vdd [expr {$fall_at + $ramp}]n 0)"]
    set half [format %.6g [expr {$vdd / 2}]]
    set chains {}
    set names {}
    set control [list "* the fanout sweeps of $cell at [dict get $plan corner], written by effort/fit.tcl" ".control" \
        "set num_threads=1" "set noaskquit"]
    foreach {label pin side} [sweeps $cell] {
        foreach h $fanouts {
            set n ${label}_$h
            set lines [list "* $cell $label, fanout $h" {*}$head [instance xd $cell $ports $pin in $side d] \
                [instance xm $cell $ports $pin d $side o]]
            for {set k 1} {$k <= $h} {incr k} {
                lappend lines [instance xl$k $cell $ports $pin o $side l$k]
            }
            lappend lines ".end"
            set path [file join [file normalize $folder] chain_$n.sp]
            dict set chains $path "[join $lines \n]\n"
            lappend control "source $path" "save v(d) v(o)" "tran $ibt::deck::least_step ${stop}n 0 $ibt::deck::least_step"
            foreach edge {r f} count {1 2} {
                lappend control "meas tran ${n}_$edge trig v(d) val=$half cross=$count targ v(o) val=$half cross=$count" \
                    "echo \"ibt ${n}_$edge = \$&${n}_$edge\""
            }
            lappend control "remcirc"
            lappend names $n
        }
    }
    lappend control "echo \"ibt done = 1\"" "quit" ".endc" ".end"
    return [list "[join $control \n]\n" $chains $names]
}

# Least squares of y = a x + c over equal-length lists: a, c and the root
# mean square of the residuals as a share of the mean of y
proc ibt::fit::line {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "a line needs two or more points with one value each, not [llength $xs] and [llength $ys]"
    }
    set mx [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set my [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        error "a line needs two different x"
    }
    set a [expr {$sxy / $sxx}]
    set c [expr {$my - $a * $mx}]
    set squares 0.0
    foreach x $xs y $ys {
        set squares [expr {$squares + ($y - $a * $x - $c) ** 2}]
    }
    list $a $c [expr {sqrt($squares / $n) / $my}]
}

# The slope (ps a fanout), intercept (ps) and residual share of each sweep
# and edge (rise, fall and their mean) from a run's results (s)
proc ibt::fit::lines {cell results} {
    variable fanouts
    set out {}
    foreach {label pin side} [sweeps $cell] {
        set delays [dict create]
        foreach h $fanouts {
            foreach edge {r f} {
                set value [dict get $results ${label}_${h}_$edge]
                if {$value <= 0} {
                    error "the delay of $cell $label at fanout $h, edge $edge, is not above zero: $value"
                }
                dict lappend delays $edge [expr {$value * 1e12}]
            }
        }
        set mean [lmap r [dict get $delays r] f [dict get $delays f] {expr {($r + $f) / 2}}]
        foreach {edge values} [list rise [dict get $delays r] fall [dict get $delays f] mean $mean] {
            dict set out $label $edge [line $fanouts $values]
            dict set out $label ${edge}_delays $values
        }
    }
    return $out
}

# g and p of each sweep and edge against the reference inverter's tau (its
# slope) and p_inv (its intercept over tau), as {label {edge {g p residual}}}
proc ibt::fit::efforts {fits reference} {
    set result {}
    dict for {label edges} $fits {
        foreach edge {rise fall mean} {
            lassign [dict get $reference $edge] tau intercept
            lassign [dict get $edges $edge] a c residual
            dict set result $label $edge [list [expr {$a / $tau}] [expr {$c / $tau}] $residual [expr {$intercept / $tau}]]
        }
    }
    return $result
}

# Run the sweeps of one cell at one corner in one ngspice session and write
# their lines into BUILD/effort/CELL/CORNER/lines.txt
proc ibt::fit::run {build cell corner} {
    set folder [file join $build effort $cell $corner]
    file delete -force $folder
    file mkdir $folder
    set plan [dict merge [ibt::plan::corner $corner] [dict create cell $cell corner $corner \
        netlist [file join $build extracted $cell.spice]]]
    lassign [deck $plan [ibt::models::lines [dict get $plan process]] $folder] text chains names
    dict for {chain body} $chains {
        ibt::files::write $chain $body
    }
    set path [file join $folder fit.sp]
    ibt::files::write $path $text
    set expected [concat {*}[lmap n $names {list ${n}_r ${n}_f}]]
    set run [ibt::run::ngspice $folder $path $expected]
    set fits [lines $cell [dict get $run results]]
    ibt::files::write [file join $folder lines.txt] $fits\n
    puts "fit: $cell $corner: [llength $names] transients in [format %.1f [dict get $run seconds]] s"
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}
set build [file join $root build]
if {[info exists env(IBT_BUILD)]} {
    set build [file normalize $env(IBT_BUILD)]
}
set usage "usage: tclsh effort/fit.tcl run CELL CORNER | report CORNERS CELL... (reads BUILD/extracted, writes BUILD/effort, where BUILD is IBT_BUILD or build)"
if {[lindex $argv 0] eq "run" && [llength $argv] == 3} {
    set step [list ibt::fit::run $build {*}[lrange $argv 1 2]]
} elseif {[lindex $argv 0] eq "report" && [llength $argv] >= 3} {
    set step [list ibt::fit::write_report $build [lindex $argv 1] [lrange $argv 2 end]]
} else {
    puts stderr $usage
    exit 2
}
if {[catch $step message]} {
    puts stderr "fit: $message"
    exit 1
}
