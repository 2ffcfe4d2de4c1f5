# Gate poly and gate contact pads

# poly columns, one gate net from the n row through the p row, and the runs of gates on one net
proc ibt::draw::gate_polys {m rows centres} {
    set half [expr {[dict get $m gate_length] / 2}]
    set shapes {}
    set runs {}
    set previous ""
    foreach n_gate [dict get $rows n gates] p_gate [dict get $rows p gates] x $centres {
        set net [dict get $n_gate net]
        if {[dict get $p_gate net] ne $net} {
            error "gate at [um $x] is $net in the n row and [dict get $p_gate net] in the p row; the drawing library draws only shared gates"
        }
        lappend shapes [list poly [expr {$x - $half}] [expr {[dict get $m n_bottom] - [dict get $m poly_extension]}] \
            [expr {$x + $half}] [expr {[dict get $m p_top] + [dict get $m poly_extension]}] $net]
        # neighbouring gates on one net share a pad
        if {$net eq $previous} {
            lset runs end 2 [expr {$x + $half}]
        } else {
            lappend runs [list $net [expr {$x - $half}] [expr {$x + $half}]]
        }
        set previous $net
    }
    return [dict create shapes $shapes runs $runs]
}

# Shapes of a gate pad with its cut at x y, the li1 enclosure along y or x. A
# pad of two cuts has its second one cut and one spacing right of the first.
proc ibt::draw::pad_shapes {m net x y gx1 gx2 along {count 1}} {
    set c [expr {[dict get $m cut_width] / 2}]
    set cuts {}
    for {set k 0} {$k < $count} {incr k} {
        set cx [expr {$x + $k * ([dict get $m cut_width] + [dict get $m cut_space])}]
        lappend cuts [list [expr {$cx - $c}] [expr {$y - $c}] [expr {$cx + $c}] [expr {$y + $c}]]
    }
    set last [expr {$x + ($count - 1) * ([dict get $m cut_width] + [dict get $m cut_space])}]
    set pad_half_x [expr {$c + [dict get $m pad_side]}]
    set pad_half_y [expr {$c + [dict get $m pad_end]}]
    set npc_half [expr {$c + [dict get $m npc_grow]}]
    set enclosure [dict get $m li_enclosure]
    if {$along eq "y"} {
        set li [list [expr {$x - $c}] [expr {$y - $c - $enclosure}] [expr {$last + $c}] [expr {$y + $c + $enclosure}]]
    } else {
        set li [list [expr {$x - $c - $enclosure}] [expr {$y - $c}] [expr {$last + $c + $enclosure}] [expr {$y + $c}]]
    }
    set poly [list [expr {min($x - $pad_half_x, $gx1)}] [expr {$y - $pad_half_y}] \
        [expr {max($last + $pad_half_x, $gx2)}] [expr {$y + $pad_half_y}]]
    set npc [list [expr {$x - $npc_half}] [expr {$y - $npc_half}] [expr {$last + $npc_half}] [expr {$y + $npc_half}]]
    return [dict create net $net cuts $cuts \
        cut [list [expr {$x - $c}] [expr {$y - $c}] [expr {$last + $c}] [expr {$y + $c}]] \
        poly $poly li $li npc $npc]
}

# cut positions for any pad of a cell: leftmost first, then nearest the middle of the band
proc ibt::draw::pad_candidates {state} {
    set m [dict get $state m]
    set band [expr {([dict get $m n_bottom] + [dict get $m p_top]) / 2}]

    # no cut can sit lower than the lowest n diffusion allows, nor higher than the highest p
    set low [dict get $m p_top]
    set high [dict get $m n_bottom]
    foreach diff [dict get $state diffs] {
        lassign $diff kind x1 y1 x2 y2
        if {$kind eq "n"} {
            set low [expr {min($low, $y2 + [dict get $m pad_to_ndiff] + [dict get $m cut_width] / 2)}]
        } else {
            set high [expr {max($high, $y1 - [dict get $m pad_to_pdiff] - [dict get $m cut_width] / 2)}]
        }
    }
    set ys {}
    for {set y [expr {$low / 5 * 5}]} {$y <= $high} {incr y 10} {
        lappend ys [list [expr {abs($y - $band)}] $y]
    }
    set ys [lmap pair [lsort -integer -index 0 $ys] {lindex $pair 1}]
    set candidates {}
    for {set x 0} {$x <= [dict get $state width]} {incr x 10} {
        foreach y $ys {
            lappend candidates [list $x $y]
        }
    }
    return $candidates
}

# Pads are placed from left to right, each as far left as the rules allow, so
# that a run of neighbouring gates on different nets leaves room for every pad.
proc ibt::draw::place_pad {state run {candidates ""}} {
    set m [dict get $state m]
    lassign $run net gx1 gx2
    if {$candidates eq ""} {
        set candidates [pad_candidates $state]
    }
    set obstacles [pad_obstacles $state $net]
    lassign [pad_window $m $obstacles $gx1 $gx2] low high
    set two [nm [ibt::rules::two_cut_length poly]]
    foreach candidate $candidates {
        lassign $candidate x y
        if {$x < $low || $x > $high} continue
        foreach along {y x} {
            # a poly bar that holds two cuts gets two
            set pad [pad_shapes $m $net $x $y $gx1 $gx2 $along]
            lassign [dict get $pad poly] px1 -> px2
            if {$px2 - $px1 >= $two} {
                set pad [pad_shapes $m $net $x $y $gx1 $gx2 $along 2]
            }
            if {[pad_fits $state $obstacles $pad]} {
                return $pad
            }
        }
    }
    error "no room for the gate contact of net $net"
}

# The cut of a pad stands between the neighbouring gate columns of other nets,
# far enough from each for its poly to keep poly.2: the poly test of pad_fits
# refuses every position outside, so the search skips them.
proc ibt::draw::pad_window {m obstacles gx1 gx2} {
    set reach [expr {[dict get $m poly_space] + [dict get $m cut_width] / 2 + [dict get $m pad_side]}]
    set low -1000000
    set high 1000000
    foreach rect [dict get $obstacles poly] {
        lassign $rect x1 y1 x2 y2
        # only whole gate columns, which span every height a pad can take
        if {$y1 > [dict get $m n_bottom] || $y2 < [dict get $m p_top]} continue
        if {$x2 <= $gx1} { set low [expr {max($low, $x2 + $reach)}] }
        if {$x1 >= $gx2} { set high [expr {min($high, $x1 - $reach)}] }
    }
    return [list $low $high]
}

# what a pad of this net must keep clear of
proc ibt::draw::pad_obstacles {state net} {
    set m [dict get $state m]
    set result [dict create ndiff {} pdiff {} poly {} cut {} li {} npc [dict get $state npcs]]
    foreach diff [dict get $state diffs] {
        dict lappend result [lindex $diff 0]diff [lrange $diff 1 4]
    }
    foreach shape [dict get $state shapes] {
        lassign $shape layer x1 y1 x2 y2 other
        if {$layer eq "poly" && $other ne $net} { dict lappend result poly [list $x1 $y1 $x2 $y2] }
        if {$layer in {ndc pdc pc}} { dict lappend result cut [list $x1 $y1 $x2 $y2] }
    }
    dict set result li [li_obstacles $state $net]
    return $result
}

# a pad keeps its cut off diffusion, its poly off other poly and diffusion, its li1 off other li1
proc ibt::draw::pad_fits {state obstacles pad} {
    set m [dict get $state m]
    set width [dict get $state width]
    set cut [dict get $pad cut]
    set poly [dict get $pad poly]
    set npc [dict get $pad npc]
    if {[lindex $poly 0] < [dict get $m poly_edge] || [lindex $poly 2] > $width - [dict get $m poly_edge]
        || [lindex $npc 0] < [dict get $m npc_edge] || [lindex $npc 2] > $width - [dict get $m npc_edge]} {
        return 0
    }
    foreach {layer space} [list ndiff pad_to_ndiff pdiff pad_to_pdiff] {
        foreach rect [dict get $obstacles $layer] {
            if {![clear $cut $rect [dict get $m $space]] || ![clear $poly $rect [dict get $m poly_to_diff]]} {
                return 0
            }
        }
    }
    foreach rect [dict get $obstacles poly] {
        if {![clear $poly $rect [dict get $m poly_space]]} { return 0 }
    }
    foreach rect [dict get $obstacles cut] {
        if {![clear $cut $rect [dict get $m cut_space]]} { return 0 }
    }
    # Magic bridges npc gaps under npc.2, so two pads' npc either merge or keep the margin
    foreach rect [dict get $obstacles npc] {
        if {![clear $npc $rect [dict get $m npc_space]] && [gap $npc $rect] >= [dict get $m npc_merge]} {
            return 0
        }
    }
    return [li_fits $state [dict get $pad net] [dict get $pad li] [dict get $obstacles li]]
}

# place a pad for every run of gates and add its shapes
proc ibt::draw::place_pads {state runs} {
    # every pad of the cell looks through the same positions
    set candidates [pad_candidates $state]
    foreach run $runs {
        set net [lindex $run 0]
        set pad [place_pad $state $run $candidates]
        dict lappend state shapes [list poly {*}[dict get $pad poly] $net] [list li {*}[dict get $pad li] $net]
        foreach cut [dict get $pad cuts] {
            dict lappend state shapes [list pc {*}$cut $net]
        }
        dict lappend state npcs [dict get $pad npc]
    }
    return $state
}
