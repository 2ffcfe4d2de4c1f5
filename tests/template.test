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
    list [dict get $m n_bottom] [dict get $m p_top]
} {265 3065}

test template-1.10 {the widest n and p fingers and the widest pair, against the rule values worked by hand} {
    # row edge: poly.2 / 2 + 0.01 = 0.115 and poly.8 0.13 + 0.02: 0.265 um
    # n: nwell edge 1.665 less diff/tap.9 0.34 + 0.02 less 0.265 = 1.040 um
    # p: 3.33 - 0.265 = 3.065 less the nwell edge 1.665 less diff/tap.8 0.18 + 0.02 = 1.200 um
    # pair: 3.065 - 0.265 = 2.80 less licon.14 0.19 + 0.02, licon.1 0.17 and licon.9 0.235 + 0.02 = 2.165 um
    list [ibt::template::row_edge] [ibt::template::widest_n] [ibt::template::widest_p] [ibt::template::widest_pair]
} {0.265 1.040 1.200 2.165}

test template-1.11 {the widest split pair, against the rule values worked by hand} {
    # 2.80 less licon.14 0.21, two cuts 0.34, licon.8a 0.10 twice, poly.2 0.23 and licon.9 0.255: 1.565 um
    ibt::draw::widest_split
} 1.565

# a cell source of one inverter of these widths, and what reading it says
proc read_inverter {n p} {
    set path [case_file inverter.tcl "ports A VGND VNB VPB VPWR Y
device n MN0 -w $n -gate A -left VGND -right Y
device p MP0 -w $p -gate A -left VPWR -right Y
"]
    set failed [catch {ibt::draw::read_source $path} message]
    if {!$failed} {
        return read
    }
    return [regsub {^cell source \S+ (line \d+: )?} $message {}]
}

test template-2.1 {a finger at the widest n and p width is read, and 5 nm over it is refused with the limit} {
    list [read_inverter 1.04 0.42] [read_inverter 1.045 0.42] [read_inverter 0.42 1.2] [read_inverter 0.42 1.205]
} {read {device MN0: width 1.045 um is over the widest n finger 1.040 um (diff/tap.9, n diffusion to nwell)} read {device MP0: width 1.205 um is over the widest p finger 1.200 um (diff/tap.8, nwell enclosure of p diffusion)}}

test template-2.2 {fingers that make the widest pair are read, and 5 nm more is refused with the limit, either side} {
    list [read_inverter 0.965 1.2] [read_inverter 0.97 1.2] [read_inverter 1.04 1.125] [read_inverter 1.04 1.13]
} {read {n MN0 0.970 um and p MP0 1.200 um make 2.170 um, over the widest pair 2.165 um that leaves room for the gate contact (licon.14, licon.1 and licon.9)} read {n MN0 1.040 um and p MP0 1.130 um make 2.170 um, over the widest pair 2.165 um that leaves room for the gate contact (licon.14, licon.1 and licon.9)}}

test template-2.3 {the pair is the cell's widest n and widest p device, whichever comes first} {
    set result {}
    foreach order {{0.42 1.0} {1.0 0.42}} {
        set devices {}
        foreach w $order name {MN0 MN1} {
            lappend devices [dict create kind n name $name w [ibt::draw::nm $w]]
        }
        lappend devices [dict create kind p name MP0 w 1200]
        lappend result [string range [error_of {ibt::draw::check_pair x $devices}] 15 47]
    }
    foreach order {{0.42 1.2} {1.2 0.42}} {
        set devices [list [dict create kind n name MN0 w 1000]]
        foreach w $order name {MP0 MP1} {
            lappend devices [dict create kind p name $name w [ibt::draw::nm $w]]
        }
        lappend result [string range [error_of {ibt::draw::check_pair x $devices}] 15 47]
    }
    set result
} {{n MN1 1.000 um and p MP0 1.200 um} {n MN0 1.000 um and p MP0 1.200 um} {n MN0 1.000 um and p MP1 1.200 um} {n MN0 1.000 um and p MP0 1.200 um}}

cleanupTests
