# Routing nets on li1 and placing pins

# nearest li1 pin track to x inside a cell of this width
proc ibt::draw::track {x width} {
    set x0 [nm $ibt::template::pin_x0]
    set pitch [nm $ibt::template::pin_x_pitch]
    set k [expr {round(double($x - $x0) / $pitch)}]
    set last [expr {($width - $x0) / $pitch}]
    if {$k < 0} { set k 0 }
    if {$k > $last} { set k $last }
    return [expr {$x0 + $k * $pitch}]
}

# met1 pin track ys
proc ibt::draw::met1_tracks {} {
    set ys {}
    for {set j 0} {$j < $ibt::template::pin_y_count} {incr j} {
        lappend ys [nm [expr {$ibt::template::pin_y0 + $j * $ibt::template::pin_y_pitch}]]
    }
    return $ys
}

# how many met1 tracks can drop an mcon onto this li1 rectangle at x
proc ibt::draw::tracks_reached {rect x} {
    lassign $rect x1 y1 x2 y2
    set half [expr {[nm [ibt::rules::kit ct.1]] / 2}]
    if {$x - $half < $x1 || $x + $half > $x2} {
        return 0
    }
    set count 0
    foreach y [met1_tracks] {
        if {$y - $half >= $y1 && $y + $half <= $y2} {
            incr count
        }
    }
    return $count
}

# two rectangles are at least space apart along x or along y
proc ibt::draw::clear {a b space} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$bx1 - $ax2 >= $space || $ax1 - $bx2 >= $space
        || $by1 - $ay2 >= $space || $ay1 - $by2 >= $space}]
}


# largest of the x and y gaps between two rectangles; negative where they overlap
proc ibt::draw::gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {max($bx1 - $ax2, $ax1 - $bx2, $by1 - $ay2, $ay1 - $by2)}]
}

# a new li1 rectangle of a net stays in the band, off the edges and clear of other li1
proc ibt::draw::li_fits {state net rect {obstacles ""}} {
    set m [dict get $state m]
    lassign $rect x1 y1 x2 y2
    if {$y1 < [dict get $m inner_low] || $y2 > [dict get $m inner_high]
        || $x1 < [dict get $m li_edge] || $x2 > [dict get $state width] - [dict get $m li_edge]} {
        return 0
    }
    if {$obstacles eq ""} {
        set obstacles [li_obstacles $state $net]
    }
    # other nets keep the spacing; the net's own li1 touches or keeps it too, to leave no notch
    set space [dict get $m li_space]
    foreach {other own} $obstacles {
        set distance [gap $rect $other]
        if {$distance < $space && (!$own || $distance > 0)} {
            return 0
        }
    }
    return 1
}

# every li1 rectangle, flagged where it is the net's own
proc ibt::draw::li_obstacles {state net} {
    set result {}
    foreach shape [dict get $state shapes] {
        if {[lindex $shape 0] eq "li"} {
            lappend result [lrange $shape 1 4] [expr {[lindex $shape 5] eq $net}]
        }
    }
    return $result
}

# li1 rectangles of a net
proc ibt::draw::net_li {state net} {
    set rects {}
    foreach shape [dict get $state shapes] {
        if {[lindex $shape 0] eq "li" && [lindex $shape 5] eq $net} {
            lappend rects [lrange $shape 1 4]
        }
    }
    return $rects
}

# groups of a net's li1 rectangles that li1, or mcons and met1, join; as lists of indices
proc ibt::draw::components {state net} {
    set items {}
    foreach layer {li metal1 mcon} {
        foreach shape [dict get $state shapes] {
            if {[lindex $shape 0] eq $layer && [lindex $shape 5] eq $net} {
                lappend items [list $layer {*}[lrange $shape 1 4]]
            }
        }
    }
    set count [llength $items]
    set group {}
    for {set i 0} {$i < $count} {incr i} { lappend group $i }
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $items $i]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $items $j]
            set distance [gap [lrange $a 1 4] [lrange $b 1 4]]
            set layers [lsort [list [lindex $a 0] [lindex $b 0]]]
            if {($layers in {{li li} {metal1 metal1}} && $distance <= 0)
                || ($layers in {{li mcon} {mcon metal1}} && $distance < 0)} {
                set from [lindex $group $j]
                set to [lindex $group $i]
                set group [lmap g $group {expr {$g == $from ? $to : $g}}]
            }
        }
    }
    set result [dict create]
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $items $i 0] eq "li"} {
            dict lappend result [lindex $group $i] $i
        }
    }
    return [dict values $result]
}

# x positions of a li1-wide leg inside a rectangle
proc ibt::draw::legs {rect w} {
    lassign $rect x1 y1 x2 y2
    if {$x2 - $x1 < $w} {
        return {}
    }
    return [lsort -unique -integer [list $x1 [expr {$x2 - $w}] [expr {($x1 + $x2 - $w) / 10 * 5}]]]
}

# a leg from inside a rectangle to a strap at y1..y2, or nothing where the rectangle holds the strap
proc ibt::draw::leg {rect x w y1 y2} {
    lassign $rect -> ry1 -> ry2
    if {$y1 >= $ry1 && $y2 <= $ry2} {
        return {}
    }
    if {$y2 > $ry2} {
        return [list [list $x [expr {max($ry1, $ry2 - $w)}] [expr {$x + $w}] $y2]]
    }
    return [list [list $x $y1 [expr {$x + $w}] [expr {min($ry2, $ry1 + $w)}]]]
}

# li1 rectangles that join a to b: a leg down or up from each, and a strap across
proc ibt::draw::strap_route {state net a b} {
    set m [dict get $state m]
    set w [dict get $m li_width]
    set middle [expr {([dict get $m n_bottom] + [dict get $m p_top]) / 2}]
    set candidates {}
    foreach xa [legs $a $w] {
        foreach xb [legs $b $w] {
            set sx1 [expr {min($xa, $xb)}]
            set sx2 [expr {max($xa, $xb) + $w}]
            for {set y [dict get $m inner_low]} {$y + $w <= [dict get $m inner_high]} {incr y 10} {
                set rects [list [list $sx1 $y $sx2 [expr {$y + $w}]]]
                lappend rects {*}[leg $a $xa $w $y [expr {$y + $w}]] {*}[leg $b $xb $w $y [expr {$y + $w}]]
                # short routes first, and of those the ones that leave the middle free for pads
                set cost [expr {[dict get $m height] / 2 - abs($y + $w / 2 - $middle)}]
                foreach rect $rects {
                    lassign $rect x1 y1 x2 y2
                    incr cost [expr {4 * max($x2 - $x1, $y2 - $y1)}]
                }
                lappend candidates [list $cost $rects]
            }
        }
    }
    set obstacles [li_obstacles $state $net]
    foreach candidate [lsort -integer -index 0 $candidates] {
        set rects [lindex $candidate 1]
        set fits 1
        foreach rect $rects {
            if {![li_fits $state $net $rect $obstacles]} { set fits 0; break }
        }
        if {$fits} {
            return $rects
        }
    }
    return {}
}

# join every piece of a net's li1 into one
proc ibt::draw::connect_net {state net} {
    # each route joins two groups, so there are never more rounds than pieces
    set rounds [llength [net_li $state $net]]
    while 1 {
        set rects [net_li $state $net]
        set groups [components $state $net]
        if {[llength $groups] < 2} {
            return $state
        }
        if {[incr rounds -1] < 0} {
            error "net $net: its routes leave it in [llength $groups] pieces"
        }
        # try the nearest pairs between the first group and the rest
        set first [lindex $groups 0]
        set pairs {}
        foreach i $first {
            for {set j 0} {$j < [llength $rects]} {incr j} {
                if {$j in $first} continue
                lappend pairs [list [gap [lindex $rects $i] [lindex $rects $j]] $i $j]
            }
        }
        # only the nearest few pairs are worth a search
        set pairs [lrange [lsort -integer -index 0 $pairs] 0 3]
        set route {}
        foreach pair $pairs {
            lassign $pair -> i j
            set route [strap_route $state $net [lindex $rects $i] [lindex $rects $j]]
            if {[llength $route]} break
        }
        if {[llength $route]} {
            foreach rect $route {
                dict lappend state shapes [list li {*}$rect $net]
            }
            continue
        }
        # no li1 route: go up to met1 for the nearest pair that has one
        foreach pair $pairs {
            lassign $pair -> i j
            set route [met1_route $state $net [lindex $rects $i] [lindex $rects $j]]
            if {[llength $route]} break
        }
        if {![llength $route]} {
            error "no li1 or met1 route joins the pieces of net $net"
        }
        dict lappend state shapes {*}$route
    }
}

# every pin bar: a pin track over two neighbouring met1 tracks
proc ibt::draw::pin_bars {state} {
    set c [expr {[dict get $state m li_width] / 2}]
    set ys [met1_tracks]
    set bars {}
    for {set t [nm $ibt::template::pin_x0]} {$t < [dict get $state width]} {incr t [nm $ibt::template::pin_x_pitch]} {
        for {set j 0} {$j + 1 < [llength $ys]} {incr j} {
            lappend bars [list [expr {$t - $c}] [expr {[lindex $ys $j] - $c}] \
                [expr {$t + $c}] [expr {[lindex $ys $j+1] + $c}] $t [lindex $ys $j]]
        }
    }
    return $bars
}

# give a port its pin: grow a piece of the net over a pin bar, or else route a bar to the net
proc ibt::draw::place_pin {state net} {
    set best ""
    set loose {}
    set rects [net_li $state $net]
    set obstacles [li_obstacles $state $net]
    foreach bar [pin_bars $state] {
        lassign $bar bx1 by1 bx2 by2 t y
        if {![li_fits $state $net [lrange $bar 0 3] $obstacles] || ![pin_reachable $state $net $t $y]} continue
        set nearest ""
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            set distance [gap $rect [lrange $bar 0 3]]
            if {$nearest eq "" || $distance < $nearest} { set nearest $distance }
            # a bar grows out of a piece that it overlaps or that stands too near to keep apart
            if {$bx1 >= $x2 + [dict get $state m li_space] || $bx2 <= $x1 - [dict get $state m li_space]} continue
            set grown [list [expr {min($x1, $bx1)}] [expr {min($y1, $by1)}] [expr {max($x2, $bx2)}] [expr {max($y2, $by2)}]]
            set cost [expr {[area $grown] - [area $rect]}]
            if {($best eq "" || $cost < [lindex $best 0]) && [li_fits $state $net $grown $obstacles]} {
                set best [list $cost $grown $t $y]
            }
        }
        lappend loose [list $nearest [lrange $bar 0 3] $t $y]
    }
    if {$best ne ""} {
        lassign $best -> grown t y
        dict lappend state shapes [list li {*}$grown $net]
        dict set state pins $net [list locali $t $y]
        return $state
    }
    foreach candidate [lrange [lsort -integer -index 0 $loose] 0 7] {
        lassign $candidate -> bar t y
        set trial $state
        dict lappend trial shapes [list li {*}$bar $net]
        if {![catch {connect_net $trial $net} joined]} {
            dict set joined pins $net [list locali $t $y]
            return $joined
        }
    }
    error "pin $net: no pin track reaches $ibt::template::pin_least_tracks met1 tracks"
}

# no other net's met1 stands in the way of the two met1 tracks that reach a pin
proc ibt::draw::pin_reachable {state net t y} {
    set m [dict get $state m]
    foreach access [pin_access $m [list locali $t $y]] {
        foreach shape [dict get $state shapes] {
            if {[lindex $shape 0] eq "metal1" && [lindex $shape 5] ne $net
                && ![clear $access [lrange $shape 1 4] [dict get $m met1_kit_space]]} {
                return 0
            }
        }
    }
    return 1
}

proc ibt::draw::area {rect} {
    lassign $rect x1 y1 x2 y2
    return [expr {($x2 - $x1) * ($y2 - $y1)}]
}

# no two nets' li1 or poly come closer than their drawn spacing
proc ibt::draw::check_spacing {state} {
    set m [dict get $state m]
    set space [dict create li [dict get $m li_space] poly [dict get $m poly_space]]
    set shapes [dict get $state shapes]
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] layer ax1 ay1 ax2 ay2 net_a
        if {![dict exists $space $layer]} continue
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] other bx1 by1 bx2 by2 net_b
            if {$other ne $layer || $net_b eq $net_a} continue
            if {![clear [list $ax1 $ay1 $ax2 $ay2] [list $bx1 $by1 $bx2 $by2] [dict get $space $layer]]} {
                error "$layer of $net_a and $net_b come closer than [um [dict get $space $layer]] um"
            }
        }
    }
}
