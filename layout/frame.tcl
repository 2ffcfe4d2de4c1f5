# Rails, wells, implants, tap and fill cells

# rails, mcons, wells and the cell's properties
proc ibt::draw::frame {width {tap 0}} {
    set m [metrics]
    set height [dict get $m height]
    set rail_half [expr {[nm $ibt::template::rail_width] / 2}]
    set rail_li_half [expr {[nm $ibt::template::rail_li_width] / 2}]
    set half [expr {[dict get $m cut_width] / 2}]
    set shapes {}
    foreach {net y} [list VGND 0 VPWR $height] {
        lappend shapes [list metal1 0 [expr {$y - $rail_half}] $width [expr {$y + $rail_half}] $net]
        lappend shapes [list li 0 [expr {$y - $rail_li_half}] $width [expr {$y + $rail_li_half}] $net]
        set pitch [nm $ibt::template::rail_mcon_pitch]
        for {set x [nm $ibt::template::rail_mcon_x0]} {$x < $width} {incr x $pitch} {
            lappend shapes [list mcon [expr {$x - $half}] [expr {$y - $half}] \
                [expr {$x + $half}] [expr {$y + $half}] $net]
        }
    }
    set side [nm $ibt::template::nwell_side]
    set nwell [list nwell -$side [nm $ibt::template::nwell_bottom] \
        [expr {$width + $side}] [nm $ibt::template::nwell_top] VPB]
    lappend shapes $nwell
    if {!$tap} {
        lappend shapes [list pwell 0 0 $width [nm $ibt::template::nwell_bottom] VNB]
    }
    return $shapes
}

# implant and marker rectangles that Magic adds to its GDS
proc ibt::draw::hints {width {tap 0}} {
    set height [nm $ibt::template::site_height]
    set nsdm [list 0 [nm $ibt::template::nsdm_bottom] $width [nm $ibt::template::nsdm_top]]
    set psdm [list 0 [nm $ibt::template::psdm_bottom] $width [nm $ibt::template::psdm_top]]
    set marker [list 0 0 $width $height]
    if {!$tap} {
        return [dict create NSDM $nsdm PSDM $psdm STDCELL $marker]
    }
    return [dict create {*}[tap_implants $width] STDCELL $marker]
}

# implants of a tap cell, which turns them round: p+ at the bottom, n+ at the top
proc ibt::draw::tap_implants {width} {
    set height [nm $ibt::template::site_height]
    # stay clear of the other row's implants that reach across the rail
    set reach [expr {-[nm $ibt::template::nsdm_bottom]}]
    # keep the p+ corner clear of the neighbour's p+ above the middle line
    set split [expr {[nm $ibt::template::psdm_bottom] - [rule nsd.2]}]
    return [dict create PSDM [list 0 $reach $width $split] \
        NSDM [list 0 $split $width [expr {$height - $reach}]]]
}


# a tap cell: p tap under VGND and n tap under VPWR
proc ibt::draw::plan_tap {cell} {
    set m [metrics]
    set width [expr {[dict get $cell sites] * [dict get $m site_width]}]
    set shapes [frame $width 1]
    set cut [dict get $m cut_width]
    set step [expr {$cut + [dict get $m cut_space]}]
    set end [dict get $m tap_enclosure]
    set edge [dict get $m diff_edge]
    set height [dict get $m height]
    set enclosure [rule nsd.5b]
    set x [nm $ibt::template::rail_mcon_x0]
    set x1 [expr {$x - $cut / 2}]
    set x2 [expr {$x + $cut / 2}]

    # each tap takes all the room that its implant and the nwell leave it
    set implants [tap_implants $width]
    set psd_low [expr {[lindex [dict get $implants PSDM] 1] + $enclosure}]
    set psd_high [expr {min([lindex [dict get $implants PSDM] 3] - $enclosure,
        [nm $ibt::template::nwell_bottom] - [rule difftap.11])}]
    set nsd_low [expr {max([lindex [dict get $implants NSDM] 1] + $enclosure,
        [nm $ibt::template::nwell_bottom] + [rule difftap.10])}]
    set nsd_high [expr {[lindex [dict get $implants NSDM] 3] - $enclosure}]

    foreach {layer contact net y1 y2} [list psd psc VGND $psd_low $psd_high nsd nsc VPWR $nsd_low $nsd_high] {
        set count [tap_cuts [expr {$y2 - $y1}]]
        if {$count == 0} {
            error "tap cell: no room for a cut in the $layer tap"
        }
        # stack the cuts against the rail that the tap feeds
        set span [expr {2 * $end + $count * $cut + ($count - 1) * [dict get $m cut_space]}]
        if {$net eq "VGND"} {
            set y2 [expr {$y1 + $span}]
        } else {
            set y1 [expr {$y2 - $span}]
        }
        lappend shapes [list $layer $edge $y1 [expr {$width - $edge}] $y2 $net]
        set low [expr {$y1 + $end}]
        for {set i 0} {$i < $count} {incr i} {
            set y [expr {$low + $i * $step}]
            lappend shapes [list $contact $x1 $y $x2 [expr {$y + $cut}] $net]
        }
        if {$net eq "VGND"} {
            lappend shapes [list li $x1 0 $x2 [expr {$y2 - $end + [dict get $m li_enclosure]}] $net]
        } else {
            lappend shapes [list li $x1 [expr {$low - [dict get $m li_enclosure]}] $x2 $height $net]
        }
    }
    return [dict create sites [dict get $cell sites] width $width shapes $shapes \
        labels [labels [dict get $cell ports] $width {}] hints [hints $width 1]]
}

# cuts that a tap of this length holds, stacked along it
proc ibt::draw::tap_cuts {length} {
    set m [metrics]
    set room [expr {$length - 2 * [dict get $m tap_enclosure] + [dict get $m cut_space]}]
    set count [expr {$room / ([dict get $m cut_width] + [dict get $m cut_space])}]
    return [expr {min($count, 2)}]
}

# a fill cell: rails, wells and implants
proc ibt::draw::plan_fill {cell} {
    set width [expr {[dict get $cell sites] * [nm $ibt::template::site_width]}]
    return [dict create sites [dict get $cell sites] width $width shapes [frame $width] \
        labels [labels [dict get $cell ports] $width {}] hints [hints $width]]
}
