# Routes as shapes

# The shapes of every routed net as {layer x1 y1 x2 y2 net}, and each port's
# pin place {locali t y}. A pad paints its poly, li1 and cuts; its npc and a
# pin's met1 access are kept clear but not painted.
proc ibt::draw::route_shapes {} {
    set shapes {}
    set pins [dict create]
    foreach net [lsort [array names ibt::route::routes]] {
        foreach id $ibt::route::routes($net) {
            foreach shape $ibt::grid::shapes($id) {
                lassign $shape layer
                if {$layer in {npc access}} continue
                lappend shapes [list {*}$shape $net]
            }
            if {$ibt::grid::kind($id) eq "pin"} {
                dict set pins $net [list locali {*}$ibt::grid::place($id)]
            }
        }
    }
    return [list $shapes $pins]
}

# Close the notches of every net on li1 and met1. The net's rectangles,
# its fixed ones too, cut the plane into cells along their edges; along each
# band of cells, a run of empty cells shorter than the spacing with the net
# on both sides is filled. The steps are filled first, because a step fill
# can stand beside neither of its two rectangles and open a notch of its own
# (in ibt_dfrtp_1 a 0.055 um gap to a pad of ckb). A notch fill lies between
# two of the net's own shapes in their band, so it comes no nearer another
# net than they do; a corner bar can, and the spacing check after routing
# judges it.
proc ibt::draw::fill_notches {m shapes} {
    set rules [dict create li [dict get $m li_space] metal1 [dict get $m met1_space]]
    set groups [dict create]
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2 net
        if {![dict exists $rules $layer] || $net in {VGND VPWR ""}} continue
        dict lappend groups $layer,$net [list $x1 $y1 $x2 $y2]
    }
    dict for {key rects} $groups {
        lassign [split $key ,] layer net
        set width [dict get $m [expr {$layer eq "li" ? "li_width" : "met1_width"}]]
        set steps [step_fills $rects $width]
        set fills [lsort -unique [concat $steps [notch_fills [concat $rects $steps] [dict get $rules $layer]]]]
        set rects [concat $rects $fills]
        foreach rect [concat $fills [corner_fills $rects [dict get $rules $layer] $width]] {
            lappend shapes [list $layer {*}$rect $net]
        }
    }
    return $shapes
}

# Two rectangles of one net whose corners stand nearer than the spacing,
# measured straight across as the kit's deck measures, with nothing of the
# net beside the gap between their corners, get a bar of the layer's width
# across the gap, reaching a width into each along the gap's longer side and
# centred on its shorter side, so that it stands out of their outline as
# little as it can. A gap with the net on one side is an inner corner of the
# net's outline, which needs nothing.
proc ibt::draw::corner_fills {rects space width} {
    set fills {}
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] ax1 ay1 ax2 ay2
        for {set j 0} {$j < $n} {incr j} {
            lassign [lindex $rects $j] bx1 by1 bx2 by2
            # b above and right of a, or above and left of a
            if {$by1 <= $ay2 || $by1 - $ay2 >= $space} continue
            set dy [expr {$by1 - $ay2}]
            if {$bx1 > $ax2 && $bx1 - $ax2 < $space} {
                set dx [expr {$bx1 - $ax2}]
                set beside [list [expr {$ax2 - 1}] [expr {$by1 + 1}] [expr {$bx1 + 1}] [expr {$ay2 - 1}]]
                set left $ax2
                set right $bx1
            } elseif {$bx2 < $ax1 && $ax1 - $bx2 < $space} {
                set dx [expr {$ax1 - $bx2}]
                set beside [list [expr {$ax1 + 1}] [expr {$by1 + 1}] [expr {$bx2 - 1}] [expr {$ay2 - 1}]]
                set left $bx2
                set right $ax1
            } else {
                continue
            }
            lassign $beside p1x p1y p2x p2y
            if {hypot($dx, $dy) >= $space || [inside $p1x $p1y $rects] || [inside $p2x $p2y $rects]} continue
            lappend fills [corner_bar $left $ay2 $right $by1 $width]
        }
    }
    return [lsort -unique $fills]
}

# the bar of this width that joins the two corners of a gap from x1 y1 to x2 y2
proc ibt::draw::corner_bar {x1 y1 x2 y2 width} {
    set half [expr {$width / 2}]
    if {$x2 - $x1 >= $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2}]
        return [list [expr {$x1 - $width}] [expr {$middle - $half}] [expr {$x2 + $width}] [expr {$middle - $half + $width}]]
    }
    set middle [expr {($x1 + $x2) / 2}]
    return [list [expr {$middle - $half}] [expr {$y1 - $width}] [expr {$middle - $half + $width}] [expr {$y2 + $width}]]
}

# whether a point lies inside one of the rectangles
proc ibt::draw::inside {x y rects} {
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {
            return 1
        }
    }
    return 0
}

# Where two rectangles of one net overlap in a step, the overlap grown to the
# layer width inside both's bounding box, so that the step leaves no neck
# narrower than the width at its inner corner
proc ibt::draw::step_fills {rects width} {
    set fills {}
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $rects $j] bx1 by1 bx2 by2
            set x1 [expr {max($ax1, $bx1)}]
            set x2 [expr {min($ax2, $bx2)}]
            set y1 [expr {max($ay1, $by1)}]
            set y2 [expr {min($ay2, $by2)}]
            if {$x2 <= $x1 || $y2 <= $y1 || ($x2 - $x1 >= $width && $y2 - $y1 >= $width)} continue
            lassign [widen $x1 $x2 [expr {min($ax1, $bx1)}] [expr {max($ax2, $bx2)}] $width] x1 x2
            lassign [widen $y1 $y2 [expr {min($ay1, $by1)}] [expr {max($ay2, $by2)}] $width] y1 y2
            lappend fills [list $x1 $y1 $x2 $y2]
        }
    }
    return $fills
}

# a span grown to the width, first towards the high end, inside low to high
proc ibt::draw::widen {from to low high width} {
    if {$to - $from >= $width} {
        return [list $from $to]
    }
    set to [expr {min($high, $from + $width)}]
    set from [expr {max($low, $to - $width)}]
    return [list $from $to]
}

# the fills that close the gaps under the spacing between rectangles of one net
proc ibt::draw::notch_fills {rects space} {
    set xs [lsort -integer -unique [concat {*}[lmap r $rects {list [lindex $r 0] [lindex $r 2]}]]]
    set ys [lsort -integer -unique [concat {*}[lmap r $rects {list [lindex $r 1] [lindex $r 3]}]]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    array set full {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set i [lsearch -exact -integer -sorted $xs $x1]} {[lindex $xs $i] < $x2} {incr i} {
            for {set j [lsearch -exact -integer -sorted $ys $y1]} {[lindex $ys $j] < $y2} {incr j} {
                set full($i,$j) 1
            }
        }
    }
    set fills {}
    # each band along x, then each band along y
    foreach {outer inner along across} [list $ny $nx xs ys $nx $ny ys xs] {
        for {set a 0} {$a < $outer} {incr a} {
            set last ""
            for {set b 0} {$b < $inner} {incr b} {
                set key [expr {$along eq "xs" ? "$b,$a" : "$a,$b"}]
                if {![info exists full($key)]} continue
                if {$last ne "" && $b > $last + 1} {
                    set coords [set $along]
                    set from [lindex $coords [expr {$last + 1}]]
                    set to [lindex $coords $b]
                    if {$to - $from < $space} {
                        set band [set $across]
                        set low [lindex $band $a]
                        set high [lindex $band [expr {$a + 1}]]
                        lappend fills [expr {$along eq "xs" ? [list $from $low $to $high] : [list $low $from $high $to]}]
                        for {set k [expr {$last + 1}]} {$k < $b} {incr k} {
                            set full([expr {$along eq "xs" ? "$k,$a" : "$a,$k"}]) 1
                        }
                    }
                }
                set last $b
            }
        }
    }
    return $fills
}

# No two nets' li1, poly, mcon or met1 come closer than their drawn spacing,
# and no two cuts of one net come closer than theirs
proc ibt::draw::check_spacing {state} {
    set m [dict get $state m]
    set space [dict create li [dict get $m li_space] poly [dict get $m poly_space] \
        mcon [dict get $m mcon_space] metal1 [dict get $m met1_space] pc [dict get $m cut_space]]
    set by_layer [dict create]
    foreach shape [dict get $state shapes] {
        if {[dict exists $space [lindex $shape 0]]} {
            dict lappend by_layer [lindex $shape 0] $shape
        }
    }
    dict for {layer shapes} $by_layer {
        set limit [dict get $space $layer]
        set count [llength $shapes]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $shapes $i] -> ax1 ay1 ax2 ay2 net_a
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $shapes $j] -> bx1 by1 bx2 by2 net_b
                set a [list $ax1 $ay1 $ax2 $ay2]
                set b [list $bx1 $by1 $bx2 $by2]
                if {$net_b ne $net_a} {
                    if {![clear $a $b $limit]} {
                        error "$layer of $net_a and $net_b come closer than [um $limit] um at ([join [lmap v $a {um $v}] {, }]) and ([join [lmap v $b {um $v}] {, }])"
                    }
                } elseif {$layer in {mcon pc} && $a ne $b && [gap $a $b] < $limit} {
                    error "two $layer cuts of $net_a come closer than [um $limit] um"
                }
            }
        }
    }
}
