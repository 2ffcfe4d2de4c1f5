# Routing a net on the met1 tracks where li1 can't join it

# ways to land an mcon on a met1 track from a piece of li1: a leg, a landing and the cut
proc ibt::draw::landings {state net piece} {
    set m [dict get $state m]
    set w [dict get $m li_width]
    set c [expr {[dict get $m mcon_width] / 2}]
    set pad [expr {$c + [dict get $m mcon_li_enclosure]}]
    # the leg joins the landing to its own piece, so that piece is no obstacle here
    set obstacles {}
    foreach {rect own} [li_obstacles $state $net] {
        if {$rect ne $piece} { lappend obstacles $rect $own }
    }
    set result {}
    # the landing is wider than a leg, so it may also stand off to either side
    set shift [expr {$pad - $w / 2}]
    foreach x [legs $piece $w] {
      foreach cx [list [expr {$x + $w / 2}] [expr {$x + $w / 2 + $shift}] [expr {$x + $w / 2 - $shift}]] {
        foreach y [met1_tracks] {
            set landing [list [expr {$cx - $pad}] [expr {$y - $pad}] [expr {$cx + $pad}] [expr {$y + $pad}]]
            set rects [list $landing {*}[leg $piece $x $w [lindex $landing 1] [lindex $landing 3]]]
            set fits [expr {![notch $landing $piece [lrange $rects 1 end] [dict get $m li_space]]}]
            foreach rect $rects {
                if {!$fits || ![li_fits $state $net $rect $obstacles]} { set fits 0; break }
            }
            if {$fits} {
                set cost 0
                foreach rect [lrange $rects 1 end] {
                    lassign $rect x1 y1 x2 y2
                    incr cost [expr {$y2 - $y1}]
                }
                lappend result [dict create x $cx y $y cost $cost li $rects \
                    mcon [list [expr {$cx - $c}] [expr {$y - $c}] [expr {$cx + $c}] [expr {$y + $c}]]]
            }
        }
      }
    }
    return $result
}

# Whether a landing leaves a notch with its own piece: a gap under the li1
# spacing where they face each other that the leg does not fill.
proc ibt::draw::notch {landing piece legs space} {
    set apart [gap $landing $piece]
    if {$apart <= 0 || $apart >= $space} {
        return 0
    }
    lassign $landing lx1 ly1 lx2 ly2
    lassign $piece px1 py1 px2 py2
    # the span along which they face each other, and the axis of the span
    if {min($lx2, $px2) > max($lx1, $px1)} {
        set from [expr {max($lx1, $px1)}]
        set to [expr {min($lx2, $px2)}]
        set axis x
    } elseif {min($ly2, $py2) > max($ly1, $py1)} {
        set from [expr {max($ly1, $py1)}]
        set to [expr {min($ly2, $py2)}]
        set axis y
    } else {
        return 1
    }
    foreach leg $legs {
        lassign $leg gx1 gy1 gx2 gy2
        set low [expr {$axis eq "x" ? $gx1 : $gy1}]
        set high [expr {$axis eq "x" ? $gx2 : $gy2}]
        if {$low <= $from && $high >= $to} {
            return 0
        }
    }
    return 1
}

# met1 from one landing to another: along a track, or along one track and then
# across. Each mcon has its enclosure box; between them the strap is met1.1 wide,
# so that it leaves the neighbouring tracks to a block router's pin access.
proc ibt::draw::met1_paths {m a b} {
    set side [expr {[dict get $m mcon_width] / 2 + [dict get $m met1_enclosure]}]
    set end [expr {[dict get $m mcon_width] / 2 + [dict get $m met1_end]}]
    set half [expr {[dict get $m met1_width] / 2}]
    set boxes {}
    foreach landing [list $a $b] {
        set x [dict get $landing x]
        set y [dict get $landing y]
        lappend boxes [list [expr {$x - $end}] [expr {$y - $side}] [expr {$x + $end}] [expr {$y + $side}]]
    }
    set xa [dict get $a x]
    set ya [dict get $a y]
    set xb [dict get $b x]
    set yb [dict get $b y]
    if {$ya == $yb} {
        return [list [list {*}$boxes [list [expr {min($xa, $xb)}] [expr {$ya - $half}] [expr {max($xa, $xb)}] [expr {$ya + $half}]]]]
    }
    # the turn stands at either landing
    set paths {}
    foreach {turn y} [list $xb $ya $xa $yb] {
        set flat [list [expr {min($xa, $xb) - $half}] [expr {$y - $half}] [expr {max($xa, $xb) + $half}] [expr {$y + $half}]]
        set upright [list [expr {$turn - $half}] [expr {min($ya, $yb) - $half}] [expr {$turn + $half}] [expr {max($ya, $yb) + $half}]]
        lappend paths [list {*}$boxes $flat $upright]
    }
    return $paths
}

# a met1 rectangle keeps off other nets' met1, the cell sides and the met1 access of every pin
proc ibt::draw::met1_fits {state net rect} {
    set m [dict get $state m]
    lassign $rect x1 y1 x2 y2
    if {$x1 < [dict get $m met1_edge] || $x2 > [dict get $state width] - [dict get $m met1_edge]} {
        return 0
    }
    foreach shape [dict get $state shapes] {
        if {[lindex $shape 0] eq "metal1" && [lindex $shape 5] ne $net
            && ![clear $rect [lrange $shape 1 4] [dict get $m met1_space]]} {
            return 0
        }
    }
    dict for {pin place} [dict get $state pins] {
        if {$pin eq $net} continue
        foreach access [pin_access $m $place] {
            if {![clear $rect $access [dict get $m met1_kit_space]]} {
                return 0
            }
        }
    }
    return 1
}

# the met1 pads by which a block router reaches a pin on its two tracks, at the kit's rules
proc ibt::draw::pin_access {m place} {
    lassign $place layer t y
    set c [expr {[dict get $m mcon_width] / 2}]
    set side [expr {$c + [nm [ibt::rules::kit met1.4]]}]
    set end [expr {$c + [nm [ibt::rules::kit met1.5]]}]
    set result {}
    foreach track [list $y [expr {$y + [nm $ibt::template::pin_y_pitch]}]] {
        lappend result [list [expr {$t - $end}] [expr {$track - $side}] [expr {$t + $end}] [expr {$track + $side}]]
    }
    return $result
}

# join two pieces of a net through an mcon on each and met1 between them
proc ibt::draw::met1_route {state net a b} {
    set m [dict get $state m]
    set candidates {}
    foreach landing_a [landings $state $net $a] {
        foreach landing_b [landings $state $net $b] {
            if {abs([dict get $landing_a x] - [dict get $landing_b x]) < [dict get $m mcon_step]
                && [dict get $landing_a y] != [dict get $landing_b y]} continue
            foreach path [met1_paths $m $landing_a $landing_b] {
                set cost [expr {[dict get $landing_a cost] + [dict get $landing_b cost]}]
                foreach rect $path {
                    lassign $rect x1 y1 x2 y2
                    incr cost [expr {2 * max($x2 - $x1, $y2 - $y1)}]
                }
                lappend candidates [list $cost $landing_a $landing_b $path]
            }
        }
    }
    foreach candidate [lsort -integer -index 0 $candidates] {
        lassign $candidate -> landing_a landing_b path
        set fits 1
        foreach rect $path {
            if {![met1_fits $state $net $rect]} { set fits 0; break }
        }
        if {!$fits} continue
        set shapes {}
        foreach landing [list $landing_a $landing_b] {
            foreach rect [dict get $landing li] { lappend shapes [list li {*}$rect $net] }
            lappend shapes [list mcon {*}[dict get $landing mcon] $net]
        }
        foreach rect $path { lappend shapes [list metal1 {*}$rect $net] }
        return $shapes
    }
    return {}
}
