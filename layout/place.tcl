# Placing gates and diffusion

# one row as gates and the diffusion regions between them
proc ibt::draw::row {devices kind} {
    set gates {}
    set regions {}
    set joins {}
    set previous ""
    foreach device $devices {
        if {[dict get $device kind] ne $kind} {
            continue
        }
        for {set i 0} {$i < [dict get $device fingers]} {incr i} {
            # alternate source and drain so that fingers share diffusion
            if {$i % 2 == 0} {
                set left [dict get $device left]
                set right [dict get $device right]
            } else {
                set left [dict get $device right]
                set right [dict get $device left]
            }
            set w [dict get $device w]
            if {$previous ne "" && [dict get [lindex $regions end] net] eq $left} {
                # share the last region
                set last [lindex $regions end]
                dict set last width_right $w
                dict set last end 0
                lset regions end $last
                lappend joins shared
            } else {
                if {$previous ne ""} {
                    lappend joins break
                }
                lappend regions [dict create net $left width_left 0 width_right $w end 1]
            }
            set left_region [expr {[llength $regions] - 1}]
            lappend regions [dict create net $right width_left $w width_right 0 end 1]
            lappend gates [dict create net [dict get $device gate] w $w left $left_region \
                right [expr {$left_region + 1}] device [dict get $device name] pair [partner $device]]
            set previous $device
        }
    }
    return [dict create gates $gates regions $regions joins $joins]
}

# a region needs contacts unless it is an inner node of a series stack
proc ibt::draw::mark_contacts {rows ports} {
    set count [dict create]
    set gate_nets {}
    foreach kind {n p} {
        foreach region [dict get $rows $kind regions] {
            dict incr count [dict get $region net]
        }
        foreach gate [dict get $rows $kind gates] {
            lappend gate_nets [dict get $gate net]
        }
    }
    foreach kind {n p} {
        set marked {}
        foreach region [dict get $rows $kind regions] {
            set net [dict get $region net]
            set contacted [expr {$net in $ports || $net in {VGND VPWR} || $net in $gate_nets
                || [dict get $count $net] > 1}]
            dict set region contacted $contacted
            lappend marked $region
        }
        dict set rows $kind regions $marked
    }
    return $rows
}

# length of a region along x, between gate edges or out to its diffusion end
proc ibt::draw::region_length {region} {
    set cut [kit_rule licon.1]
    set cut_to_gate [rule licon.11]
    if {[dict get $region end]} {
        if {[dict get $region contacted]} {
            return [expr {$cut_to_gate + $cut + [rule licon.5c]}]
        }
        return [rule poly.7]
    }
    if {[dict get $region contacted]} {
        set length [expr {2 * $cut_to_gate + $cut}]
    } else {
        set length [rule poly.2]
    }
    # A shared region between unequal fingers steps down to the narrower width.
    # The wide side must keep poly.7 past its gate and the step poly.4 from the
    # narrow gate's poly, which goes on past the narrow diffusion.
    if {[dict get $region width_left] != [dict get $region width_right]} {
        set length [expr {max($length, [rule poly.7] + [rule poly.4])}]
    }
    return $length
}

# x of every column centre and the cell width, from the drawn rules and any room asked in front of a column
proc ibt::draw::place_gates {rows {spread {}}} {
    set gate [nm $ibt::template::gate_length]
    set half [expr {$gate / 2}]
    set columns [columns $rows]
    if {[llength $columns] == 0} {
        error "the cell has no gate"
    }

    # each column sits as far left as its rows allow, and keeps poly.2 from the one before
    set centres {}
    set last [dict create n "" p ""]
    foreach column $columns {
        set x 0
        if {[llength $centres]} {
            set x [expr {[lindex $centres end] + $gate + [rule poly.2]}]
        }
        foreach kind {n p} i $column {
            if {$i eq ""} continue
            set x [expr {max($x, [gate_need $rows $kind $i [dict get $last $kind]])}]
        }
        # room that the plan gives in front of this column for pads and routes
        if {[llength $centres] < [llength $spread]} {
            incr x [lindex $spread [llength $centres]]
        }
        lappend centres $x
        foreach kind {n p} i $column {
            if {$i ne ""} { dict set last $kind $x }
        }
    }

    # the last region of each row and the edge rule set the span
    set span 0
    foreach kind {n p} {
        if {[dict get $last $kind] eq ""} continue
        set final [lindex [dict get $rows $kind gates] end]
        set right [lindex [dict get $rows $kind regions] [dict get $final right]]
        set span [expr {max($span, [dict get $last $kind] + $half + [region_length $right] + [nm [ibt::rules::edge difftap.3]])}]
    }
    set site [nm $ibt::template::site_width]
    set sites [expr {($span + $site - 1) / $site}]
    return [dict create centres $centres span $span sites $sites width [expr {$sites * $site}]]
}

# least x of gate i of a row, from the row's gate before it at x before
proc ibt::draw::gate_need {rows kind i before} {
    set gate [nm $ibt::template::gate_length]
    set half [expr {$gate / 2}]
    set regions [dict get $rows $kind regions]
    set this [lindex [dict get $rows $kind gates] $i]
    set left [lindex $regions [dict get $this left]]
    if {$i == 0} {
        return [expr {[nm [ibt::rules::edge difftap.3]] + [region_length $left] + $half}]
    }
    if {[lindex [dict get $rows $kind joins] [expr {$i - 1}]] eq "shared"} {
        return [expr {$before + $gate + [region_length $left]}]
    }
    set previous [lindex [dict get $rows $kind gates] [expr {$i - 1}]]
    set right [lindex $regions [dict get $previous right]]
    return [expr {$before + $half + [region_length $right] + [rule difftap.3] + [region_length $left] + $half}]
}

# least whole number of sites that holds a device list
proc ibt::draw::sites {devices {ports {}}} {
    set rows [dict create n [row $devices n] p [row $devices p]]
    set rows [mark_contacts $rows $ports]
    return [dict get [place_gates $rows] sites]
}

proc ibt::draw::y_span {kind w} {
    set m [metrics]
    if {$kind eq "n"} {
        return [list [dict get $m n_bottom] [expr {[dict get $m n_bottom] + $w}]]
    }
    return [list [expr {[dict get $m p_top] - $w}] [dict get $m p_top]]
}

# cut rectangles of a region; rail regions crowd their rail, the rest the middle
proc ibt::draw::cuts {kind rail cx h} {
    set m [metrics]
    set cut [dict get $m cut_width]
    set step [expr {$cut + [dict get $m cut_space]}]
    set count [ibt::rules::cut_count [expr {$h / 1000.0}] diff]
    lassign [y_span $kind $h] y1 y2
    set end [dict get $m diffusion_enclosure]
    if {($kind eq "n") == $rail} {
        set first [expr {$y1 + $end}]
        set direction 1
    } else {
        set first [expr {$y2 - $end - $cut}]
        set direction -1
    }
    set rects {}
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$first + $direction * $i * $step}]
        lappend rects [list [expr {$cx - $cut / 2}] $y [expr {$cx + $cut / 2}] [expr {$y + $cut}]]
    }
    return [lsort -integer -index 1 $rects]
}

# x span of each region of a row, from the gates on either side of it
proc ibt::draw::region_spans {gates centres regions} {
    set half [expr {[nm $ibt::template::gate_length] / 2}]
    set spans {}
    set index 0
    foreach region $regions {
        set before ""
        set after ""
        foreach gate $gates x $centres {
            if {[dict get $gate right] == $index} { set before $x }
            if {[dict get $gate left] == $index} { set after $x }
        }
        set length [region_length $region]
        if {$before ne "" && $after ne ""} {
            set span [list [expr {$before + $half}] [expr {$after - $half}] both]
        } elseif {$after ne ""} {
            set span [list [expr {$after - $half - $length}] [expr {$after - $half}] right]
        } else {
            set span [list [expr {$before + $half}] [expr {$before + $half + $length}] left]
        }
        lappend spans $span
        incr index
    }
    return $spans
}

# diffusion rectangles of one region; unequal fingers step at poly.7 past the wider gate
proc ibt::draw::region_diffusion {kind region x1 x2} {
    set width_left [dict get $region width_left]
    set width_right [dict get $region width_right]
    if {$width_left == 0 || $width_right == 0 || $width_left == $width_right} {
        lassign [y_span $kind [expr {max($width_left, $width_right)}]] y1 y2
        return [list [list $x1 $y1 $x2 $y2]]
    }
    if {$width_left > $width_right} {
        set step [expr {$x1 + [rule poly.7]}]
    } else {
        set step [expr {$x2 - [rule poly.7]}]
    }
    lassign [y_span $kind $width_left] ly1 ly2
    lassign [y_span $kind $width_right] ry1 ry2
    return [list [list $x1 $ly1 $step $ly2] [list $step $ry1 $x2 $ry2]]
}

# A region between two gates that holds one cut across its width but is long
# enough for two along the row, at the two-cut length and licon.11 from each
# gate, gets two side by side about its middle, one cut and one spacing apart.
proc ibt::draw::side_by_side {m cut_rects length} {
    set cut [dict get $m cut_width]
    set space [dict get $m cut_space]
    set need [expr {max([nm [ibt::rules::two_cut_length diff]], 2 * [dict get $m cut_to_gate] + 2 * $cut + $space)}]
    if {[llength $cut_rects] != 1 || $length < $need} {
        return $cut_rects
    }
    lassign [lindex $cut_rects 0] x1 y1 x2 y2
    set shift [expr {($cut + $space) / 2}]
    return [list [list [expr {$x1 - $shift}] $y1 [expr {$x2 - $shift}] $y2] \
        [list [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2]]
}

# li1 over a column of cuts: enclosed at the ends where the band allows, else at the sides
proc ibt::draw::column_li {m kind net rail cut_rects} {
    set enclosure [dict get $m li_enclosure]
    set x1 [lindex $cut_rects 0 0]
    set x2 [lindex $cut_rects end 2]
    set low [expr {[lindex $cut_rects 0 1] - $enclosure}]
    set high [expr {[lindex $cut_rects end 3] + $enclosure}]
    if {$net eq $rail} {
        if {$kind eq "n"} { set low 0 } else { set high [dict get $m height] }
        return [list $x1 $low $x2 $high]
    }
    if {$low >= [dict get $m inner_low] && $high <= [dict get $m inner_high]} {
        return [list $x1 $low $x2 $high]
    }
    # li.5 asks the enclosure on one of two adjacent edges, so the sides will do
    return [list [expr {$x1 - $enclosure}] [lindex $cut_rects 0 1] [expr {$x2 + $enclosure}] [lindex $cut_rects end 3]]
}

# diffusion, cuts and contact columns of both rows
proc ibt::draw::place_diffusion {m rows centres} {
    set half [expr {[dict get $m gate_length] / 2}]
    set cut_half [expr {[dict get $m cut_width] / 2}]
    set shapes {}
    set diffs {}
    set columns {}
    foreach kind {n p} {
        set gates [dict get $rows $kind gates]
        set regions [dict get $rows $kind regions]
        set rail [expr {$kind eq "n" ? "VGND" : "VPWR"}]
        set xs [row_centres $rows $centres $kind]

        # channel under each gate
        foreach gate $gates x $xs {
            lassign [y_span $kind [dict get $gate w]] y1 y2
            set rect [list [expr {$x - $half}] $y1 [expr {$x + $half}] $y2]
            lappend shapes [list ${kind}diff {*}$rect ""]
            lappend diffs [list $kind {*}$rect]
        }

        # source and drain regions with their cuts
        foreach region $regions span [region_spans $gates $xs $regions] {
            lassign $span x1 x2 side
            set net [dict get $region net]
            foreach rect [region_diffusion $kind $region $x1 $x2] {
                lappend shapes [list ${kind}diff {*}$rect $net]
                lappend diffs [list $kind {*}$rect]
            }
            if {![dict get $region contacted]} {
                continue
            }
            switch -- $side {
                both  { set cx [expr {($x1 + $x2) / 2}] }
                right { set cx [expr {$x2 - [dict get $m cut_to_gate] - $cut_half}] }
                left  { set cx [expr {$x1 + [dict get $m cut_to_gate] + $cut_half}] }
            }
            set h [expr {min([dict get $region width_left], [dict get $region width_right])}]
            if {$h == 0} {
                set h [expr {max([dict get $region width_left], [dict get $region width_right])}]
            }
            set cut_rects [cuts $kind [expr {$net eq $rail}] $cx $h]
            if {$side eq "both"} {
                set cut_rects [side_by_side $m $cut_rects [expr {$x2 - $x1}]]
            }
            foreach rect $cut_rects {
                lappend shapes [list ${kind}dc {*}$rect $net]
            }
            set li [column_li $m $kind $net $rail $cut_rects]
            lappend shapes [list li {*}$li $net]
            lappend columns [dict create kind $kind net $net cx $cx li $li]
        }
    }
    return [dict create shapes $shapes diffs $diffs columns $columns]
}
