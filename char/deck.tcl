# The ngspice deck of one cell at one corner

source [file join [file dirname [file dirname [file normalize [info script]]]] tech files.tcl]

namespace eval ibt::deck {
    # Largest time step (s) of a transient whose output moves fast. Trial
    # runs put the fastest slews 17% off the 1 ps result at 10 ps and within
    # 1% at 2 ps.
    variable least_step 2e-12
    # A transient whose expected output transition over points exceeds
    # coarse_step takes that as its largest step. Below it the time points
    # that a coarse step needs (next) would cost more than the step saves.
    # The step follows the output, never the input ramp: a step that grew
    # with the input ramp moved ibt_buf_2's fast output edges after slow
    # inputs by up to 7%.
    variable points 50
    variable coarse_step 3e-12
    # With a coarse step, breakpoints cut each input ramp into at most
    # ramp_points equal parts of at least least_step, and go on margin_spacing
    # times as far apart to ramp_margin (ns) after it, for the charge drawn
    # while the input and the stages behind it switch. In runs at commit
    # 6e43713 against the fixed 2 ps tables, a 30 ps step with no breakpoints
    # put ibt_inv_1's fall energy at the fastest ramp and greatest load 50%
    # off, a margin of 0.05 ns put ibt_buf_2's rise energy at ss 3.6% off, and
    # breakpoints that did not divide the ramp moved ibt_nand2_1's smallest
    # energies by 0.47% of their table, against 0.25% when they divide it.
    # ngspice 45 drops an alter list of about 1,000 values without a word, so
    # a longer list than longest_ticks values is refused.
    variable ramp_points 100
    variable ramp_margin 0.2
    variable margin_spacing 4
    variable longest_ticks 600
    # Time before the first edge (ns), and after each ramp a settling time of
    # least_settle plus transitions times the point's expected output
    # transition, its share of the slew limit by load, at both corners. With
    # five, the second edge of ibt_inv_1 at ss after the fastest ramp at the
    # greatest load ended 5.6 ns before its window, under three of its own
    # transitions of 1.91 ns (a trial run, not kept). A node that floats in
    # the unselected half of ibt_mux2i_1 draws supply current for tens of
    # nanoseconds after an edge, so its energies and its second edge move
    # with the window: with five expected transitions they moved by 2.4% and
    # 0.7% against windows of 12 ns at the greatest load, so that cell names a
    # count of its own in char/arcs.tcl.
    variable start 0.1
    variable transitions 6
    variable least_settle 0.5
    # A window must leave tail expected output transitions after its ramp, at
    # the process's slowdown from tt, and each measured output edge must reach
    # 80% of its swing tail of its own transitions before its window ends. At
    # the greatest load the fixed 2 ps ss tables of commit 6e43713 hold
    # transitions up to 1.35 times those at tt.
    variable tail 3
    variable slower {tt 1.0 ss 1.5}
    # a coarse step must fit this many times in each measured output transition
    variable least_points 10
    # loads that start the search for the greatest load (pF), the settling
    # time of each search run in expected output transitions, and the share
    # of the slew limit within which a search run stays
    variable search_loads {0.05 0.3}
    variable search_settle 5
    variable search_tolerance 1e-4
    # the results of each grid transient
    variable keys {d1 s1 d2 s2 e1 e2 q1 q2 c1 c2 m}
}

# a time in ns as ngspice text
proc ibt::deck::ns {value} { format %.6gn $value }

# a load (pF) as ngspice text
proc ibt::deck::farads {load} {
    format %.7gp $load
}

# a load (pF) as an ngspice expression in farads
proc ibt::deck::load_expression {load} {
    format %.7ge-12 $load
}

# The expected output transition (s) of a grid point as an ngspice
# expression: the slew limit times the point's share of the greatest load.
# At tt it is the slower edge after the fastest ramp, which meets the limit
# at the greatest load.
proc ibt::deck::expected {plan job} {
    set index [dict get $plan loads [dict get $job output]]
    set greatest [load_expression [lindex $index end]]
    return "[format %ge-9 $ibt::grid::slew_limit] * [load_expression [dict get $job load]] / $greatest"
}

# how much slower than at tt the plan's process is
proc ibt::deck::slowdown {plan} {
    variable slower
    set process [dict get $plan process]
    if {![dict exists $slower $process]} {
        error "no slowdown of process $process is known to size the windows; the processes are [dict keys $slower]"
    }
    return [dict get $slower $process]
}

# The expected output transition of a grid point (ns): the slew limit times
# the point's share of the greatest load
proc ibt::deck::expected_ns {plan job} {
    set index [dict get $plan loads [dict get $job output]]
    expr {$ibt::grid::slew_limit * [dict get $job load] / [lindex $index end]}
}

# The edge times of one transient (ns): first edge, ramp, second edge, end.
# Each window is the ramp, the cell's least settling time, and the cell's
# count of transitions of the expected output transition (ns).
proc ibt::deck::times {plan slew expected} {
    variable start
    set ramp [expr {$slew / 0.6}]
    set window [expr {$ramp + [least_settle $plan] + [transitions $plan] * $expected}]
    return [dict create t1 $start ramp $ramp t2 [expr {$start + $window}] stop [expr {$start + 2 * $window}]]
}

# the edge times of one grid transient (ns)
proc ibt::deck::job_times {plan job} {
    times $plan [dict get $job slew] [expected_ns $plan $job]
}

# how many expected output transitions a cell's windows leave after the least settling time
proc ibt::deck::transitions {plan} {
    variable transitions
    if {[dict exists $plan transitions]} {
        return [dict get $plan transitions]
    }
    return $transitions
}

# The least settling time of a cell's windows (ns): the deck's, or a cell's
# own at tt times the process's slowdown, where its output moves slowly with
# no load at all
proc ibt::deck::least_settle {plan} {
    variable least_settle
    if {[dict exists $plan settle]} {
        return [expr {max($least_settle, [dict get $plan settle] * [slowdown $plan])}]
    }
    return $least_settle
}

# let lines that choose the largest step span_m (s) from an expected output
# transition in the const plot, which later plots see, with span_fine 1 where
# it stays the least step
proc ibt::deck::step {transition} {
    variable least_step
    variable points
    variable coarse_step
    return [list "setplot const" "let span_m = ($transition) / $points" "let span_fine = span_m lt $coarse_step" \
        "let span_m = span_m + ($least_step - span_m) * span_fine"]
}

# Control lines that put the breakpoints of each ramp, from its start (an
# ngspice expression in s), on the sources vtick1 and vtick2 as pairs of
# equal time and value, or park them 1 s away where the step stays the least
# step and needs none.
proc ibt::deck::ticks {ramp first second} {
    variable least_step
    variable ramp_points
    variable ramp_margin
    variable margin_spacing
    variable longest_ticks
    set parts [expr {max(1, min($ramp_points, int(floor($ramp * 1e-9 / $least_step))))}]
    set spacing [expr {$ramp * 1e-9 / $parts}]
    set count [expr {$parts + int(ceil($ramp_margin * 1e-9 / ($spacing * $margin_spacing))) + 1}]
    if {2 * $count > $longest_ticks} {
        error "a ramp of [format %.4g $ramp] ns needs [expr {2 * $count}] breakpoint values, more than $longest_ticks"
    }
    set lines [list "if span_fine" "alter @vtick1\[pwl\] = \[ 0 0 1 0 \]" "alter @vtick2\[pwl\] = \[ 0 0 1 0 \]" "else" \
        "let tick_k = floor(vector([expr {2 * $count}]) / 2)" \
        "let tick_k = (tick_k + (tick_k gt $parts) * (tick_k - $parts) * [expr {$margin_spacing - 1}]) * [format %.7g $spacing]"]
    foreach k {1 2} from [list $first $second] {
        lappend lines "let tick_$k = $from + tick_k" "alter @vtick$k\[pwl\] = \[ \$&tick_$k \]"
    }
    lappend lines "end"
    return $lines
}

# Alter lines that move the related pin from its start level (0 or 1) to
# the other one and back at the given times (ngspice text), and hold each
# side pin to the end
proc ibt::deck::drive {plan related state start first firstend second secondend end} {
    set vdd [dict get $plan vdd]
    set from [expr {$start ? $vdd : 0}]
    set to [expr {$start ? 0 : $vdd}]
    set lines {}
    foreach pin [dict get $plan inputs] {
        set node [string tolower $pin]
        if {$pin eq $related} {
            set points "0 $from $first $from $firstend $to $second $to $secondend $from"
        } else {
            set level [expr {[dict get $state $pin] ? $vdd : 0}]
            set points "0 $level $end $level"
        }
        lappend lines "alter @vin_$node\[pwl\] = \[ $points \]"
    }
    return $lines
}

# the tran line of a transient that ends at stop (ngspice text)
proc ibt::deck::tran {stop} {
    variable least_step
    return "tran $least_step $stop 0 \$&span_m"
}

# the output edges of an arc: first for the related pin rising, then falling
proc ibt::deck::edges {sense} {
    expr {$sense eq "positive_unate" ? {rise fall} : {fall rise}}
}

# The edges of a grid job's transient in their order, as {input output}
# each: from a low start the related pin rises first, from a high one it
# falls first
proc ibt::deck::order {job} {
    lassign [edges [dict get $job sense]] after_rise after_fall
    if {[dict get $job start]} {
        return [list [list fall $after_fall] [list rise $after_rise]]
    }
    return [list [list rise $after_rise] [list fall $after_fall]]
}

# meas lines for the delay, slew and end (at 80% of the swing) of both output
# edges of a grid job, in its order, named NAME_d1 NAME_s1 NAME_e1 NAME_d2
# NAME_s2 NAME_e2
proc ibt::deck::timing {plan job} {
    set vdd [dict get $plan vdd]
    set half [format %.6g [expr {$vdd / 2}]]
    set low [format %.6g [expr {0.2 * $vdd}]]
    set high [format %.6g [expr {0.8 * $vdd}]]
    set name [dict get $job name]
    set in [string tolower [dict get $job related]]
    set out [string tolower [dict get $job output]]
    set lines {}
    foreach k {1 2} edges [order $job] {
        lassign $edges input edge
        lappend lines "meas tran ${name}_d$k trig v($in) val=$half $input=1 targ v($out) val=$half $edge=1"
        set from [expr {$edge eq "rise" ? $low : $high}]
        set to [expr {$edge eq "rise" ? $high : $low}]
        lappend lines "meas tran ${name}_s$k trig v($out) val=$from $edge=1 targ v($out) val=$to $edge=1" \
            "meas tran ${name}_e$k when v($out)=$to $edge=1"
    }
    return $lines
}

# One transient of the grid, with its supply and input charge and its
# largest step. Its times stay ns text from Tcl: in the runs at commit
# 6e43713, the same time written as 7.36667E-10 moved an input charge of
# ibt_inv_1 by 0.75%, because the breakpoint and the bound of the integral
# then differ by a rounding.
proc ibt::deck::job {plan job} {
    variable keys
    set name [dict get $job name]
    set related [dict get $job related]
    set t [job_times $plan $job]
    dict with t {}
    lassign [lmap time [list $t1 [expr {$t1 + $ramp}] $t2 [expr {$t2 + $ramp}] $stop] {ns $time}] first firstend second secondend end
    set start [expr {[dict get $job start] ? "high" : "low"}]
    set lines [list "* $name: $related to [dict get $job output] in [dict get $job state], from $related $start"]
    lappend lines {*}[step [transition $job [expected $plan $job]]] {*}[ticks $ramp [format %ge-9 $t1] [format %ge-9 $t2]]
    lappend lines {*}[drive $plan $related [dict get $job state] [dict get $job start] $first $firstend $second $secondend $end]
    lappend lines "alter cl_[string tolower [dict get $job output]] = [farads [dict get $job load]]" [tran $end]
    lappend lines {*}[timing $plan $job]
    set in [string tolower $related]
    lappend lines "meas tran ${name}_q1 integ i(vpwr) from=$first to=$second" \
        "meas tran ${name}_q2 integ i(vpwr) from=$second to=$end" \
        "meas tran ${name}_c1 integ i(vin_$in) from=$first to=$second" \
        "meas tran ${name}_c2 integ i(vin_$in) from=$second to=$end" "let ${name}_m = span_m"
    foreach key $keys {
        lappend lines "echo \"ibt ${name}_$key = \$&${name}_$key\""
    }
    # keep the faster edge's transition in the const plot for the points after this one
    lappend lines "let ${name}_low = ${name}_s1 * (${name}_s1 le ${name}_s2) + ${name}_s2 * (${name}_s1 gt ${name}_s2)" \
        "set ${name}_low = \"\$&${name}_low\"" "setplot const" "let ${name}_low = \$${name}_low"
    return $lines
}

# The output transition that sets a grid job's step: the expected one, or
# the faster edge measured at the same point one load or one input slew
# lower, where that is longer. An edge gets no faster as the load or the
# input slew grows, and a cell that loads its own output, as the trim loads
# of ibt_dlyt3_1 do, moves slower than its share of the slew limit.
proc ibt::deck::transition {job expected} {
    set result "($expected)"
    set name [dict get $job name]
    foreach index {i j} {
        set k [dict get $job $index]
        if {$k == 0} continue
        regsub "${index}\[0-9\]+" $name $index[expr {$k - 1}] before
        set result "$result * ($result ge ${before}_low) + ${before}_low * ($result lt ${before}_low)"
    }
    return $result
}

# One capacitance run of an input that starts no arc: the pin rises and
# falls at the least step, with windows of the least settling time alone,
# and only its input charge is measured.
proc ibt::deck::pin_job {plan job} {
    variable least_step
    set name [dict get $job name]
    set pin [dict get $job pin]
    set t [times $plan [dict get $job slew] 0]
    dict with t {}
    lassign [lmap time [list $t1 [expr {$t1 + $ramp}] $t2 [expr {$t2 + $ramp}] $stop] {ns $time}] rising risen falling fallen end
    set lines [list "* $name: input charge of $pin in [dict get $job state]" "setplot const" \
        "let span_m = $least_step" "let span_fine = 1"]
    lappend lines {*}[ticks $ramp [format %ge-9 $t1] [format %ge-9 $t2]]
    lappend lines {*}[drive $plan $pin [dict get $job state] 0 $rising $risen $falling $fallen $end] [tran $end]
    set in [string tolower $pin]
    lappend lines "meas tran ${name}_c1 integ i(vin_$in) from=$rising to=$falling" \
        "meas tran ${name}_c2 integ i(vin_$in) from=$falling to=$end"
    foreach key {c1 c2} {
        lappend lines "echo \"ibt ${name}_$key = \$&${name}_$key\""
    }
    return $lines
}

# The save line that keeps only what the measurements read: the pins'
# voltages, the supply current and each input's current. In a trial run of
# ibt_dlyt3_1's tt deck (not kept), keeping every node of the extracted cell
# took 202 s against 148 s, and every result line came out the same.
proc ibt::deck::save {plan} {
    set vectors {}
    foreach pin [concat [dict get $plan inputs] [dict get $plan outputs]] {
        lappend vectors "v([string tolower $pin])"
    }
    lappend vectors "i(vpwr)"
    foreach pin [dict get $plan inputs] {
        lappend vectors "i(vin_[string tolower $pin])"
    }
    return "save [join $vectors]"
}

# the supply current in every input state
proc ibt::deck::leakage {plan} {
    set vdd [dict get $plan vdd]
    set lines [list "* leakage in every input state"]
    set k 0
    foreach state [dict get $plan leakage] {
        foreach pin [dict get $plan inputs] {
            set level [expr {[dict get $state $pin] ? $vdd : 0}]
            lappend lines "alter @vin_[string tolower $pin]\[pwl\] = \[ 0 $level 1n $level \]"
        }
        lappend lines "op" "let leak$k = i(vpwr)" "echo \"ibt leak$k = \$&leak$k\""
        incr k
    }
    return $lines
}

# the ports of the extracted subcircuit, in order
proc ibt::deck::ports {netlist cell} {
    set text [ibt::files::read $netlist "netlist $netlist is missing or unreadable; run signoff extract signoff/ibtrim.toml $cell"]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "netlist $netlist holds no .subckt $cell"
    }
    return [string trim $ports]
}

# The lines of a deck up to its first run: the models of the plan's process,
# the netlist, the supplies, a source on each input, a load on each output,
# the tick sources, the cell and the start of the control block
proc ibt::deck::head {plan models} {
    set cell [dict get $plan cell]
    set vdd [dict get $plan vdd]
    set nodes {}
    foreach port [ibt::deck::ports [dict get $plan netlist] $cell] {
        switch -- $port {
            VPWR - VPB { lappend nodes vpwr }
            VGND - VNB { lappend nodes vgnd }
            default    { lappend nodes [string tolower $port] }
        }
    }
    set lines [list "* $cell at [dict get $plan corner], written by char/char.tcl" {*}$models \
        ".include \"[file normalize [dict get $plan netlist]]\"" \
        ".temp [dict get $plan temp]" \
        "vpwr vpwr 0 $vdd" "vgnd vgnd 0 0"]
    foreach pin [dict get $plan inputs] {
        set node [string tolower $pin]
        lappend lines "vin_$node $node 0 pwl(0 0 1n 0)"
    }
    foreach output [dict get $plan outputs] {
        set node [string tolower $output]
        lappend lines "cl_$node $node 0 1f"
    }
    foreach k {1 2} {
        lappend lines "vtick$k tick$k 0 pwl(0 0 1 0)" "rtick$k tick$k 0 1meg"
    }
    lappend lines "x1 $nodes $cell" "" ".control" "set num_threads=1" "set noaskquit" [save $plan]
    return $lines
}

# the whole deck as text, with the model lines of the plan's process
proc ibt::deck::text {plan models} {
    set lines [head $plan $models]
    if {[dict get $plan search]} {
        foreach output [dict get $plan timed] {
            lappend lines {*}[searches $plan $output]
        }
    }
    foreach job [dict get $plan jobs] {
        lappend lines {*}[job $plan $job]
    }
    foreach job [dict get $plan pins] {
        lappend lines {*}[pin_job $plan $job]
    }
    lappend lines {*}[leakage $plan] "echo \"ibt done = 1\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}
