# Routing a placed cell on its grid

# Route a placed cell: build the grid, its pad sites and pin bars, find the
# conflicts, route every net by negotiated congestion and add the shapes. The
# state gains the shapes, the pins and the router's counts (rounds, expansions).
proc ibt::draw::route_grid {state ports columns runs limits} {
    set m [dict get $state m]
    set width [dict get $state width]
    ibt::grid::reset
    ibt::grid::make_rows $m

    # columns at every contact column, the middle of every gate run, every
    # pin track and every pad position
    set xs [lmap column $columns {dict get $column cx}]
    foreach run $runs {
        lassign $run -> gx1 gx2
        lappend xs [expr {($gx1 + $gx2) / 2}]
    }
    for {set t [nm $ibt::template::pin_x0]} {$t < $width} {incr t [nm $ibt::template::pin_x_pitch]} {
        lappend xs $t
    }
    set base [lsort -integer -unique $xs]
    set pad_xs {}
    foreach run $runs {
        set here [pad_xs $state $run $base]
        lappend pad_xs $here
        lappend xs {*}$here
    }
    ibt::grid::make_columns $xs
    ibt::grid::make_li $m $width
    ibt::grid::make_met1 $m $width
    ibt::grid::fix_allowed $m [dict get $state shapes]

    # the pad sites of every run, and the pin bars
    set ys [pad_ys $state $ibt::grid::rows]
    set sites {}
    foreach run $runs here $pad_xs {
        set found [pad_sites $state $run $here $ys]
        if {![llength $found]} {
            error "no room for the gate contact of net [lindex $run 0]"
        }
        lappend sites $found
    }
    dict set state sites $sites
    set first $ibt::grid::count
    set pins [pin_sites $m $width]
    ibt::grid::fix_allowed $m [dict get $state shapes] $first

    # conflicts, terminals and the rounds
    ibt::grid::find_conflicts $m
    set terminals [terminals $state $columns $runs $ports $pins]
    lassign [ibt::route::negotiate $terminals $limits] rounds expansions
    lassign [route_shapes] shapes placed
    dict set state shapes [fill_notches $m [concat [dict get $state shapes] $shapes]]
    dict set state pins $placed
    dict set state rounds $rounds
    dict set state expansions $expansions
    return $state
}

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
