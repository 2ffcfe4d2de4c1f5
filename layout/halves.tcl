# Poly and pads of split and one-row columns

# the poly pieces of one column as {part net rect end}
proc ibt::draw::column_pieces {m rows column x} {
    set half [expr {[dict get $m gate_length] / 2}]
    set extension [dict get $m poly_extension]
    lassign $column i j
    set n [expr {$i eq "" ? "" : [lindex [dict get $rows n gates] $i]}]
    set p [expr {$j eq "" ? "" : [lindex [dict get $rows p gates] $j]}]
    if {$n ne "" && $p ne "" && [dict get $n net] eq [dict get $p net]} {
        return [list [list both [dict get $n net] [list [expr {$x - $half}] [expr {[dict get $m n_bottom] - $extension}] \
            [expr {$x + $half}] [expr {[dict get $m p_top] + $extension}]] ""]]
    }
    if {$n ne "" && $p ne "" && [partner $n] eq "" && [partner $p] eq ""} {
        error "gate at [um $x] is [dict get $n net] in the n row and [dict get $p net] in the p row; a split\
            column with a gate net in each row names its partner with -pair"
    }
    set pieces {}
    if {$n ne ""} {
        set top [expr {[dict get $m n_bottom] + [dict get $n w] + $extension}]
        lappend pieces [list n [dict get $n net] [list [expr {$x - $half}] [expr {[dict get $m n_bottom] - $extension}] \
            [expr {$x + $half}] $top] [list $x $top]]
    }
    if {$p ne ""} {
        set bottom [expr {[dict get $m p_top] - [dict get $p w] - $extension}]
        lappend pieces [list p [dict get $p net] [list [expr {$x - $half}] $bottom \
            [expr {$x + $half}] [expr {[dict get $m p_top] + $extension}]] [list $x $bottom]]
    }
    return $pieces
}

# The pad of a half: its cut at x y in a box of poly, and a strap as wide as a
# gate from the box over the run, with a stem from each half's end up or down to
# it. A box edge that would stand under poly.2 from a gate of the run moves out
# to touch it, which leaves no notch.
proc ibt::draw::half_pad {m net x y run along} {
    lassign $run -> gx1 gx2 part ends
    set half [expr {[dict get $m gate_length] / 2}]
    set pad [pad_shapes $m $net $x $y $x $x $along]
    lassign [dict get $pad poly] bx1 by1 bx2 by2
    foreach end $ends {
        set left [expr {[lindex $end 0] - $half}]
        set right [expr {[lindex $end 0] + $half}]
        if {$bx1 > $right && $bx1 - $right < [dict get $m poly_space]} { set bx1 $right }
        if {$bx2 < $left && $left - $bx2 < [dict get $m poly_space]} { set bx2 $left }
    }
    # a box that holds two cuts gets two
    if {$bx2 - $bx1 >= [nm [ibt::rules::two_cut_length poly]]} {
        set pad [pad_shapes $m $net $x $y $x $x $along 2]
        lassign [dict get $pad poly] bx1 by1 bx2 by2
    }
    dict set pad poly [list $bx1 $by1 $bx2 $by2]
    set links [list [list [expr {min($gx1, $bx1)}] [expr {$y - $half}] [expr {max($gx2, $bx2)}] [expr {$y + $half}]]]
    foreach end $ends {
        lassign $end ex ey
        if {$part eq "n" && $ey < $y - $half} {
            lappend links [list [expr {$ex - $half}] $ey [expr {$ex + $half}] [expr {$y - $half}]]
        }
        if {$part eq "p" && $ey > $y + $half} {
            lappend links [list [expr {$ex - $half}] [expr {$y + $half}] [expr {$ex + $half}] $ey]
        }
    }
    dict set pad links $links
    return $pad
}
