# Gate poly and gate contact pads

# Poly of every column and the runs of neighbouring gates on one net, as {net
# x1 x2 part ends}. A shared column carries one net through both rows (part
# both). A split column, and a column with a gate in one row, has a half over
# each of its gates (part n or p), which ends poly.8 past its diffusion; ends
# holds {x y} of each half's end, where the pad's stem joins it.
proc ibt::draw::gate_polys {m rows centres} {
    set shapes {}
    set runs {}
    set open [dict create]
    foreach column [columns $rows] x $centres {
        set next [dict create]
        foreach piece [column_pieces $m $rows $column $x] {
            lassign $piece part net rect end
            lappend shapes [list poly {*}$rect $net]
            lassign $rect x1 -> x2
            # neighbouring gates of one part on one net share a pad
            if {[dict exists $open $part] && [lindex $runs [dict get $open $part] 0] eq $net} {
                set index [dict get $open $part]
                lset runs $index 2 $x2
                if {$end ne ""} { lset runs $index 4 [list {*}[lindex $runs $index 4] $end] }
            } else {
                set index [llength $runs]
                lappend runs [list $net $x1 $x2 $part [expr {$end eq "" ? {} : [list $end]}]]
            }
            dict set next $part $index
        }
        set open $next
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

# the pad of a run with its cut at x y: a half's, or a shared run's on its bar,
# which gets two cuts where the bar holds two
proc ibt::draw::pad_for {m run x y along} {
    lassign $run net gx1 gx2 part
    if {$part in {n p}} {
        return [half_pad $m $net $x $y $run $along]
    }
    set pad [pad_shapes $m $net $x $y $gx1 $gx2 $along]
    lassign [dict get $pad poly] px1 -> px2
    if {$px2 - $px1 >= [nm [ibt::rules::two_cut_length poly]]} {
        set pad [pad_shapes $m $net $x $y $gx1 $gx2 $along 2]
    }
    return $pad
}

# The cut of a pad stands between the neighbouring gate columns of other nets,
# far enough from each for its poly to keep poly.2: the poly test of pad_fits
# refuses every position outside, so the search skips them. The pad of a half
# also stays between the other nets' gates of its own row, which keeps its bar
# from crossing over them; the pad of a shared run stays between the gates of either row.
proc ibt::draw::pad_window {m obstacles gx1 gx2 {part both}} {
    set reach [expr {[dict get $m poly_space] + [dict get $m cut_width] / 2 + [dict get $m pad_side]}]
    set low -1000000
    set high 1000000
    foreach rect [dict get $obstacles poly] {
        lassign $rect x1 y1 x2 y2
        set in_n [expr {$y1 <= [dict get $m n_bottom]}]
        set in_p [expr {$y2 >= [dict get $m p_top]}]
        switch -- $part {
            n       { set bounds $in_n }
            p       { set bounds $in_p }
            default { set bounds [expr {$in_n || $in_p}] }
        }
        if {!$bounds} continue
        if {$x2 <= $gx1} { set low [expr {max($low, $x2 + $reach)}] }
        if {$x1 >= $gx2} { set high [expr {min($high, $x1 - $reach)}] }
    }
    return [list $low $high]
}

# The obstacles that overlap x1 to x2 or stand within a margin of it. The pad
# search looks only there, so this leaves out nothing that a pad could meet.
proc ibt::draw::near_obstacles {obstacles x1 x2} {
    set low [expr {$x1 - 1000}]
    set high [expr {$x2 + 1000}]
    set result [dict create]
    dict for {layer rects} $obstacles {
        set kept {}
        if {$layer eq "li"} {
            foreach {rect own} $rects {
                if {[lindex $rect 2] >= $low && [lindex $rect 0] <= $high} { lappend kept $rect $own }
            }
        } else {
            foreach rect $rects {
                if {[lindex $rect 2] >= $low && [lindex $rect 0] <= $high} { lappend kept $rect }
            }
        }
        dict set result $layer $kept
    }
    return $result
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
    if {[dict exists $state reserves]} {
        foreach reserve [dict get $state reserves] {
            lassign $reserve other rect
            if {$other ne $net} { dict lappend result poly $rect }
        }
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
    # the strap and stems of a half are poly of the pad too
    set polys [list $poly]
    if {[dict exists $pad links]} {
        lappend polys {*}[dict get $pad links]
    }
    foreach {layer space} [list ndiff pad_to_ndiff pdiff pad_to_pdiff] {
        foreach rect [dict get $obstacles $layer] {
            if {![clear $cut $rect [dict get $m $space]]} {
                return 0
            }
            foreach shape $polys {
                if {![clear $shape $rect [dict get $m poly_to_diff]]} { return 0 }
            }
        }
    }
    foreach rect [dict get $obstacles poly] {
        foreach shape $polys {
            if {![clear $shape $rect [dict get $m poly_space]]} { return 0 }
        }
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
