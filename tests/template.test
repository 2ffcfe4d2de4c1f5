# Row template arithmetic

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc um3 {value} { format %.3f $value }

test template-1.1 {a contacted gate pitch fits one site with the margin} {
    set pitch [expr {$ibt::template::gate_length + 2 * [ibt::rules::drawn licon.11] + [ibt::rules::kit licon.1]}]
    list [um3 $pitch] [expr {$pitch <= $ibt::template::site_width}]
} {0.470 1}

test template-1.2 {rail li1 encloses the rail mcon by 0.02 um} {
    set enclosure [expr {($ibt::template::rail_li_width - [ibt::rules::kit ct.1]) / 2}]
    list [um3 $enclosure] [expr {round($enclosure * 1000) >= round([ibt::rules::drawn ct.4] * 1000)}]
} {0.020 1}

test template-1.3 {rail met1 encloses the rail mcon past met1.5 with the margin} {
    set enclosure [expr {($ibt::template::rail_width - [ibt::rules::kit ct.1]) / 2}]
    expr {$enclosure >= [ibt::rules::drawn met1.5]}
} 1

test template-1.4 {inner li1 keeps the drawn li1 spacing from both rail li1 strips} {
    set half [expr {$ibt::template::rail_li_width / 2}]
    list [um3 [expr {$ibt::template::inner_li_bottom - $half}]] \
        [um3 [expr {$ibt::template::site_height - $half - $ibt::template::inner_li_top}]] \
        [ibt::rules::drawn li.3]
} {0.190 0.190 0.19}

test template-1.5 {the lowest and highest met1 pin tracks clear the rails} {
    set half [expr {[ibt::rules::kit met1.1] / 2}]
    set rail [expr {$ibt::template::rail_width / 2}]
    set low $ibt::template::pin_y0
    set high [expr {$low + ($ibt::template::pin_y_count - 1) * $ibt::template::pin_y_pitch}]
    set below [expr {$low - $half - $rail}]
    set above [expr {$ibt::template::site_height - $rail - $high - $half}]
    list [um3 $below] [um3 $above] [expr {min($below, $above) >= [ibt::rules::drawn met1.2]}]
} {0.245 0.245 1}

test template-1.6 {the met1 pin tracks lie on the met1 routing grid} {
    set result {}
    foreach y [ibt::draw::met1_tracks] {
        lappend result [expr {($y - 185) % 370}]
    }
    lsort -unique $result
} 0

test template-1.7 {pin tracks in x lie on the li1 routing grid and the site centres} {
    list [expr {[ibt::draw::nm $ibt::template::pin_x0] * 2 == [ibt::draw::nm $ibt::template::site_width]}] \
        [ibt::draw::nm $ibt::template::pin_x_pitch]
} {1 480}

test template-1.8 {the edge rule keeps half the spacing plus 0.01 um} {
    list [ibt::rules::edge difftap.3] [ibt::rules::edge poly.2] [ibt::rules::edge li.3] [ibt::rules::edge npc.2]
} {0.145 0.115 0.095 0.145}

test template-1.9 {the n row stands where its poly end keeps the edge rule across the rail} {
    set m [ibt::draw::metrics]
    list [dict get $m nbottom] [dict get $m ptop]
} {265 3065}

test template-1.10 {the widest n and p fingers still clear the nwell edge} {
    set m [ibt::draw::metrics]
    set nwell [ibt::draw::nm $ibt::template::nwell_bottom]
    list [expr {$nwell - [ibt::draw::rule difftap.9] - [dict get $m nbottom]}] \
        [expr {[dict get $m ptop] - $nwell - [ibt::draw::rule difftap.8]}]
} {1040 1200}

cleanupTests
