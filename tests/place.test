# Placing, contacting and routing cells

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc case {name} { file join $::root tests cases $name }
proc cell {name} { file join $::root layout cells $name.tcl }

# rows of a cell source with their contacts marked
proc rows_of {path} {
    set cell [ibt::draw::read_source $path]
    set devices [dict get $cell devices]
    ibt::draw::mark_contacts [dict create n [ibt::draw::row $devices n] p [ibt::draw::row $devices p]] \
        [dict get $cell ports]
}

# the plan of a drawn cell, made once for this file
proc plan_of {name} {
    if {![info exists ::plans($name)]} {
        set ::plans($name) [ibt::draw::plan [ibt::draw::read_source [cell $name]]]
    }
    return $::plans($name)
}

# a small plan state with these shapes and diffusion rectangles
proc state_of {shapes {diffs {}} {width 1920}} {
    dict create m [ibt::draw::metrics] width $width shapes $shapes diffs $diffs npcs {} pins {}
}

# shapes of a plan on a layer, for one net or all
proc layer_shapes {plan layer {net *}} {
    set result {}
    foreach shape [dict get $plan shapes] {
        if {[lindex $shape 0] eq $layer && [string match $net [lindex $shape 5]]} {
            lappend result [lrange $shape 1 4]
        }
    }
    return $result
}

test place-1.1 {a stack of two gates shares an uncontacted n region and a contacted p region} {
    # the contacted p region sets the pitch: 0.075 + 0.17 + 0.075 + 0.15 = 0.47 um
    set rows [rows_of [cell ibt_nand2_1]]
    set placed [ibt::draw::place_gates $rows]
    list [dict get $placed centres] [dict get $placed sites] \
        [lmap region [dict get $rows n regions] {dict get $region contacted}] \
        [lmap region [dict get $rows p regions] {dict get $region contacted}]
} {{545 1015} 4 {1 0 1} {1 1 1}}

test place-1.2 {a stack of four gates draws with cuts only on its outer n regions} {
    # the gates and their four pads fit in the six sites that the gates need
    set cell [ibt::draw::read_source [case stack4.tcl]]
    set plan [ibt::draw::plan $cell]
    list [ibt::draw::sites [dict get $cell devices] [dict get $cell ports]] [dict get $plan sites] \
        [llength [layer_shapes $plan ndc]] [llength [layer_shapes $plan pdc]] [llength [layer_shapes $plan pc]]
} {6 6 4 10 4}

test place-1.3 {a shared region between unequal fingers is long enough for its step, in both orders} {
    # poly.7 plus the margin is 0.27 um and poly.4 plus the margin 0.095 um
    set result {}
    foreach {width_left width_right contacted} {740 740 1 740 420 1 420 740 1 740 420 0} {
        set region [dict create net X width_left $width_left width_right $width_right end 0 contacted $contacted]
        lappend result [ibt::draw::region_length $region]
    }
    set result
} {320 365 365 365}

test place-1.4 {the step between unequal fingers stands poly.7 from the wider gate, in both orders} {
    list [ibt::draw::region_diffusion n [dict create width_left 740 width_right 420] 0 365] \
        [ibt::draw::region_diffusion n [dict create width_left 420 width_right 740] 0 365]
} {{{0 265 270 1005} {270 265 365 685}} {{0 265 95 685} {95 265 365 1005}}}

test place-1.5 {a column's li1 is enclosed at its ends up to the band edge, and at its sides 5 nm past it} {
    set m [ibt::draw::metrics]
    # the top cut ends 0.10 um under the band edge of 3.035 um, then 5 nm over that
    set inside [list {100 2395 270 2565} {100 2755 270 2935}]
    set past [list {100 2400 270 2570} {100 2760 270 2940}]
    list [ibt::draw::column_li $m p Y VPWR $inside] [ibt::draw::column_li $m p Y VPWR $past] \
        [ibt::draw::column_li $m p VPWR VPWR $past]
} {{100 2295 270 3035} {0 2400 370 2940} {100 2300 270 3330}}

test place-1.6 {room asked in front of a gate moves it and every gate after it} {
    set rows [rows_of [cell ibt_nand2_1]]
    list [dict get [ibt::draw::place_gates $rows {0 100}] centres] [dict get [ibt::draw::place_gates $rows {50 0}] centres]
} {{545 1115} {595 1065}}


test place-1.7 {a region of one cut across gets a second beside it from 0.68 um between its gates, not at 0.67 um} {
    # 2 x 0.075 um to the gates + 2 x 0.17 um cuts + 0.19 um between them = 0.68 um
    set m [ibt::draw::metrics]
    set one [list {915 2810 1085 2980}]
    set stacked [list {915 2450 1085 2620} {915 2810 1085 2980}]
    list [ibt::draw::side_by_side $m $one 670] [ibt::draw::side_by_side $m $one 680] \
        [ibt::draw::side_by_side $m $stacked 900] \
        [ibt::draw::column_li $m p VPWR VPWR [ibt::draw::side_by_side $m $one 680]]
} {{{915 2810 1085 2980}} {{735 2810 905 2980} {1095 2810 1265 2980}} {{915 2450 1085 2620} {915 2810 1085 2980}} {735 2710 1265 3330}}

test place-1.8 {the long VPWR region of ibt_dlyt3_1 holds two cuts side by side, its short VPWR and VGND regions one} {
    set rows [rows_of [cell ibt_dlyt3_1]]
    set m [ibt::draw::metrics]
    set centres [dict get [ibt::draw::place_gates $rows] centres]
    set widths [dict create n {} p {}]
    foreach column [dict get [ibt::draw::place_diffusion $m $rows $centres] columns] {
        if {[dict get $column net] in {VGND VPWR}} {
            lassign [dict get $column li] x1 -> x2
            dict lappend widths [dict get $column kind] [expr {$x2 - $x1}]
        }
    }
    list [dict get $widths p] [lsort -unique [dict get $widths n]]
} {{530 170} 170}
test place-2.1 {a pad is a cut with its poly, li1 and npc around it} {
    set pad [ibt::draw::pad_shapes [ibt::draw::metrics] A 1000 1500 925 1075 y]
    lmap key {cut poly li npc} {dict get $pad $key}
} {{915 1415 1085 1585} {845 1315 1155 1685} {915 1315 1085 1685} {815 1315 1185 1685}}

test place-2.2 {a pad cut keeps 0.21 um from n diffusion and 0.255 um from p diffusion, not 5 nm less} {
    set m [ibt::draw::metrics]
    set result {}
    foreach {kind space} {n 205 n 210 p 250 p 255} {
        # a diffusion rectangle this far under or over the cut at 1.415 to 1.585 um
        if {$kind eq "n"} {
            set diff [list n 900 1000 1100 [expr {1415 - $space}]]
        } else {
            set diff [list p 900 [expr {1585 + $space}] 1100 3000]
        }
        set state [state_of {} [list $diff]]
        set pad [ibt::draw::pad_shapes $m A 1000 1500 1000 1000 y]
        # keep the poly over the cut alone, so that only the cut is judged
        dict set pad poly {915 1415 1085 1585}
        lappend result [ibt::draw::pad_fits $state [ibt::draw::pad_obstacles $state A] $pad]
    }
    set result
} {0 1 0 1}

test place-2.3 {two pads' npc keep 0.29 um or come under 0.25 um, where Magic merges them} {
    set m [ibt::draw::metrics]
    set result {}
    foreach space {290 285 250 245} {
        set state [state_of {}]
        set pad [ibt::draw::pad_shapes $m A 1000 1500 1000 1000 y]
        set other [list [expr {1185 + $space}] 1315 [expr {1555 + $space}] 1685]
        dict set state npcs [list $other]
        lappend result [ibt::draw::pad_fits $state [ibt::draw::pad_obstacles $state A] $pad]
    }
    set result
} {1 0 0 1}

test place-2.4 {a run with no pad site anywhere is refused with its net} {
    set state [state_of {} [list {n 0 0 1920 3330}]]
    error_of {ibt::draw::route_grid $state {} {} {{A 900 1050 both {}}} [ibt::route::limits_with {}]}
} {no room for the gate contact of net A}

test place-2.5 {neighbouring gates on one net share a pad, a net split by another gate gets two} {
    set rows [rows_of [cell ibt_mux2i_1]]
    set placed [ibt::draw::place_gates $rows]
    lmap run [dict get [ibt::draw::gate_polys [ibt::draw::metrics] $rows [dict get $placed centres]] runs] {lindex $run 0}
} {S A0 Sb A1 S}

test place-2.6 {a gate column with two nets is refused} -body {
    set path [case_file split.tcl "ports A B VGND VNB VPB VPWR Y
device n MN0 -w 0.74 -gate A -left VGND -right Y
device p MP0 -w 1.12 -gate B -left VPWR -right Y
"]
    error_of {ibt::draw::plan [ibt::draw::read_source $path]}
} -match glob -result {gate at 0.545 is A in the n row and B in the p row; *}

test place-2.7 {a pad's cut is looked for only where its poly keeps poly.2 from the neighbouring gate columns} {
    # 0.23 um of spacing, 0.07 um of poly past the cut and half the cut: 0.385 um
    # from each column; a pad's poly that is no whole column does not bound it
    set m [ibt::draw::metrics]
    set obstacles [dict create poly {{1500 100 1650 3230} {300 100 450 3230} {800 1400 1000 1700}}]
    set window [ibt::draw::pad_window $m $obstacles 1000 1150]
    set result [list $window]
    foreach x [list [lindex $window 1] [expr {[lindex $window 1] + 5}]] {
        set pad [ibt::draw::pad_shapes $m A $x 1500 1000 1150 y]
        lappend result [ibt::draw::clear [dict get $pad poly] {1500 100 1650 3230} [dict get $m poly_space]]
    }
    set result
} {{835 1115} 1 0}

test place-2.8 {a pad of two cuts has them one cut and one spacing apart, under one poly bar, li1 and npc} {
    set pad [ibt::draw::pad_shapes [ibt::draw::metrics] A 1000 1500 925 1075 x 2]
    lmap key {cuts cut poly li npc} {dict get $pad $key}
} {{{915 1415 1085 1585} {1275 1415 1445 1585}} {915 1415 1445 1585} {845 1315 1515 1685} {815 1415 1545 1585} {815 1315 1545 1685}}

test place-2.9 {a poly bar of 0.67 um with one cut gets two, one of 0.665 um keeps one} {
    # the cut stands 0.155 um inside the run's left end, so that the bar is the run
    set m [ibt::draw::metrics]
    set result {}
    foreach right {1665 1670} {
        set pad [ibt::draw::pad_for $m [list A 1000 $right] 1155 1500 y]
        lassign [dict get $pad poly] x1 -> x2
        lappend result [expr {$x2 - $x1}] [llength [dict get $pad cuts]]
    }
    set result
} {665 1 670 2}

test place-3.1 {li1 keeps 0.19 um from another net in either order, and touches or keeps it from its own} {
    set a {500 1000 670 1500}
    set result {}
    foreach {other net} {{860 1000 1030 1500} B {855 1000 1025 1500} B {860 1000 1030 1500} A
        {770 1000 940 1500} A {670 1000 840 1500} A} {
        lappend result [ibt::draw::li_fits [state_of [list [list li {*}$other $net]]] A $a]
    }
    # the same pair with the new rectangle on the right
    lappend result [ibt::draw::li_fits [state_of [list [list li {*}$a B]]] A {855 1000 1025 1500}]
    set result
} {1 0 1 0 1 0}

test place-3.2 {inner li1 keeps to the band from 0.295 um to 3.035 um, not 5 nm past it} {
    set state [state_of {}]
    lmap rect {{500 295 670 600} {500 290 670 600} {500 2700 670 3035} {500 2700 670 3040}} {
        ibt::draw::li_fits $state A $rect
    }
} {1 0 1 0}

test place-3.3 {pieces join through touching li1, or through mcons and met1} {
    set apart [list {li 100 100 270 500 A} {li 900 100 1070 500 A}]
    set touching [list {li 100 100 270 500 A} {li 270 300 900 470 A} {li 900 100 1070 500 A}]
    set lifted [list {li 100 100 270 500 A} {li 900 100 1070 500 A} {mcon 100 300 270 470 A} \
        {mcon 900 300 1070 470 A} {metal1 50 250 1120 520 A}]
    lmap shapes [list $apart $touching $lifted [lreverse $lifted]] {
        llength [ibt::draw::components [state_of $shapes] A]
    }
} {2 1 1 1}



test place-3.5 {a pin bar is li1 on a pin track over two met1 tracks, with the met1 access of both kept} {
    ibt::grid::reset
    set m [ibt::draw::metrics]
    ibt::grid::make_rows $m
    ibt::grid::make_columns {240 720}
    ibt::grid::make_li $m 960
    set bar [lindex [ibt::draw::pin_sites $m 960] 1]
    list $ibt::grid::place($bar) $ibt::grid::shapes($bar) [llength $ibt::grid::adjacent($bar)]
} {{240 925} {{li 155 840 325 1380} {access 95 810 385 1040} {access 95 1180 385 1410}} 3}

test place-3.6 {a pin with no free pin bar is refused with its net} {
    set state [state_of [list {li 300 1415 470 1785 A} {li 0 295 1920 1200 B} {li 0 2000 1920 3035 B}]]
    set columns [list [dict create kind n net A cx 385 li {300 1415 470 1785}]]
    error_of {ibt::draw::route_grid $state {A} $columns {} [ibt::route::limits_with {}]}
} {net A: no path reaches its pin terminal}

test place-3.7 {another net's met1 keeps the kit's 0.14 um from a pin's met1 access, not 5 nm less} {
    # the access pad on track 1.295 um ends 0.115 um under it, at 1.180 um
    set result {}
    foreach top {1040 1045} {
        lappend result [ibt::draw::pin_reachable [state_of [list [list metal1 0 800 1920 $top B]]] A 720 1295]
    }
    set result
} {1 0}

test place-3.8 {two nets' li1 closer than 0.19 um stop the plan, either way round} {
    set result {}
    foreach pair [list {{li 100 100 270 500 A} {li 460 100 630 500 B}} {{li 455 100 625 500 B} {li 100 100 270 500 A}}] {
        lappend result [error_of {ibt::draw::check_spacing [state_of $pair]}]
    }
    set result
} {{no error} {li of B and A come closer than 0.190 um at (0.455, 0.100, 0.625, 0.500) and (0.100, 0.100, 0.270, 0.500)}}

test place-3.9 {the spacing check covers mcon and met1 across nets, and cuts within a net} {
    set result {}
    foreach shapes [list {{metal1 0 800 500 940 A} {metal1 0 1100 500 1240 B}} \
            {{metal1 0 800 500 940 A} {metal1 0 1095 500 1235 B}} \
            {{mcon 0 800 170 970 A} {mcon 380 800 550 970 B}} {{mcon 0 800 170 970 A} {mcon 375 800 545 970 B}} \
            {{mcon 0 800 170 970 A} {mcon 375 800 545 970 A}} {{pc 0 800 170 970 A} {pc 360 800 530 970 A}} \
            {{pc 0 800 170 970 A} {pc 355 800 525 970 A}}] {
        lappend result [string range [error_of {ibt::draw::check_spacing [state_of $shapes]}] 0 26]
    }
    set result
} {{no error} {metal1 of A and B come clos} {no error} {mcon of A and B come closer} {two mcon cuts of A come clo} {no error} {two pc cuts of A come close}}











test place-5.1 {ibt_mux2i_1 plans in the eight sites that it took before the grid router} {
    dict get [plan_of ibt_mux2i_1] sites
} 8

test place-5.2 {ibt_buf_2 keeps the five sites that its devices need} {
    set cell [ibt::draw::read_source [cell ibt_buf_2]]
    list [ibt::draw::sites [dict get $cell devices] [dict get $cell ports]] [dict get [plan_of ibt_buf_2] sites]
} {5 5}

test place-5.3 {every pin of the drawn cells reaches two free met1 tracks on a pin track} {
    set result {}
    foreach name {ibt_inv_1 ibt_inv_4 ibt_buf_2 ibt_nand2_1 ibt_mux2i_1} {
        set plan [plan_of $name]
        set state [state_of [dict get $plan shapes] {} [dict get $plan width]]
        foreach label [dict get $plan labels] {
            lassign $label pin layer t y
            if {$layer ne "locali"} continue
            set reached 0
            foreach rect [layer_shapes $plan li $pin] {
                set reached [expr {max($reached, [ibt::draw::tracks_reached $rect $t])}]
            }
            lappend result $pin [expr {($t - 240) % 480}] [expr {$reached >= 2}] \
                [ibt::draw::pin_reachable $state $pin $t $y]
        }
    }
    set result
} {A 0 1 1 Y 0 1 1 A 0 1 1 Y 0 1 1 A 0 1 1 X 0 1 1 A 0 1 1 B 0 1 1 Y 0 1 1 A0 0 1 1 A1 0 1 1 S 0 1 1 Y 0 1 1}

test place-5.4 {each net of the drawn cells is one piece} {
    set result {}
    foreach name {ibt_inv_4 ibt_buf_2 ibt_nand2_1 ibt_mux2i_1} {
        set plan [plan_of $name]
        set state [state_of [dict get $plan shapes] {} [dict get $plan width]]
        foreach net {A Ab X Y B A0 A1 S Sb} {
            if {[llength [layer_shapes $plan li $net]]} {
                lappend result $name $net [llength [ibt::draw::components $state $net]]
            }
        }
    }
    set result
} {ibt_inv_4 A 1 ibt_inv_4 Y 1 ibt_buf_2 A 1 ibt_buf_2 Ab 1 ibt_buf_2 X 1 ibt_nand2_1 A 1 ibt_nand2_1 Y 1 ibt_nand2_1 B 1 ibt_mux2i_1 Y 1 ibt_mux2i_1 A0 1 ibt_mux2i_1 A1 1 ibt_mux2i_1 S 1 ibt_mux2i_1 Sb 1}







# gates of a row as the place step sees them
proc gate {net {pair ""} {device M}} { dict create net $net w 420 device $device pair $pair }

test place-6.1 {rows pair one to one, and a one-row finger takes a column of its own where it comes, the n one first} {
    set rows [dict create n [dict create gates [list [gate A] [gate C none] [gate B]]] \
        p [dict create gates [list [gate D none] [gate A] [gate B]]]]
    set both [dict create n [dict create gates [list [gate C none] [gate A]]] \
        p [dict create gates [list [gate D none] [gate A]]]]
    list [ibt::draw::columns [rows_of [cell ibt_nand2_1]]] [ibt::draw::columns $rows] [ibt::draw::columns $both]
} {{{0 0} {1 1}} {{{} 0} {0 1} {1 {}} {2 2}} {{0 {}} {{} 0} {1 1}}}

test place-6.2 {a row that runs out of fingers while the other has more is refused, either row} {
    set result {}
    foreach {n p} [list [list [gate A] [gate B]] [list [gate A]] [list [gate A]] [list [gate A] [gate B]]] {
        lappend result [string range [error_of {ibt::draw::columns [dict create n [dict create gates $n] p [dict create gates $p]]}] 0 41]
    }
    set result
} {{the n row has 2 gates and the p row 1; the} {the n row has 1 gates and the p row 2; the}}

test place-6.3 {a finger that names a partner stands over a finger of it, named from either row} {
    list [error_of {ibt::draw::check_column [gate A MP1 MN0] [gate A "" MP0]}] \
        [error_of {ibt::draw::check_column [gate A "" MN0] [gate A MN1 MP0]}] \
        [error_of {ibt::draw::check_column [gate A MP0 MN0] [gate B MN0 MP0]}]
} {{device MN0 pairs with MP1, but a finger of it stands over a finger of MP0} {device MP0 pairs with MN1, but a finger of it stands over a finger of MN0} {no error}}

test place-6.4 {a one-row column keeps poly.2 from the column before, and a row places from its own last gate} {
    # the cap after the inverter shares VGND: 0.075 + 0.365 + 0.075 from the inverter's gate
    set rows [rows_of [case split_cap.tcl]]
    set placed [ibt::draw::place_gates $rows]
    list [dict get $placed centres] [ibt::draw::row_centres $rows [dict get $placed centres] n] \
        [ibt::draw::row_centres $rows [dict get $placed centres] p]
} {{545 1060} {545 1060} 545}

test place-6.5 {a shared column has one poly, a split column a half a row with its end, a one-row column one half} {
    set m [ibt::draw::metrics]
    set rows [dict create n [dict create gates [list [gate A] [gate B MP0 MN0] [gate C none]]] \
        p [dict create gates [list [gate A] [gate D MN0 MP0]]]]
    lmap column [ibt::draw::columns $rows] x {500 1000 1500} {ibt::draw::column_pieces $m $rows $column $x}
} {{{both A {425 115 575 3215} {}}} {{n B {925 115 1075 835} {1000 835}} {p D {925 2495 1075 3215} {1000 2495}}} {{n C {1425 115 1575 835} {1500 835}}}}

test place-6.6 {neighbouring halves on one net share a run, each part its own} {
    set m [ibt::draw::metrics]
    set rows [dict create n [dict create gates [list [gate T MP0 MN0] [gate T MP0 MN0] [gate A]]] \
        p [dict create gates [list [gate Tb MN0 MP0] [gate Tb MN0 MP0] [gate A]]]]
    dict get [ibt::draw::gate_polys $m $rows {500 970 1440}] runs
} {{T 425 1045 n {{500 835} {970 835}}} {Tb 425 1045 p {{500 2495} {970 2495}}} {A 1365 1515 both {}}}

test place-6.7 {a half's pad box moves out to touch a gate of its run under poly.2 away, not one 0.23 um away} {
    # the box of a cut at x spans x +- 0.155 um; the gate's edge stands 0.005 um or 0.23 um off it
    set m [ibt::draw::metrics]
    set result {}
    foreach gx {735 960} {
        set pad [ibt::draw::half_pad $m A 500 1200 [list A [expr {$gx - 75}] [expr {$gx + 75}] n [list [list $gx 835]]] y]
        lappend result [dict get $pad poly]
    }
    # the strap runs from the box over the run, and a stem joins each half to it
    lappend result [dict get $pad links]
} {{345 1015 660 1385} {345 1015 655 1385} {{345 1125 1035 1275} {885 835 1035 1125}}}

test place-6.8 {a p half's stem comes down to its strap, and an end in the strap needs none} {
    set m [ibt::draw::metrics]
    set run [list B 925 1075 p [list {1000 2495} {1000 2300}]]
    dict get [ibt::draw::half_pad $m B 1000 2200 $run x] links
} {{845 2125 1155 2275} {925 2275 1075 2495} {925 2275 1075 2300}}



test place-6.10 {a half's window is bounded by other nets' gates of its row, a shared run's by gates of either row} {
    set m [ibt::draw::metrics]
    # an n half at 0.3 um, a p half at 1.7 um, and a whole column at 2.5 um
    set obstacles [dict create poly {{225 115 375 835} {1625 2495 1775 3215} {2425 115 2575 3215}}]
    lmap part {n p both} {ibt::draw::pad_window $m $obstacles 1000 1150 $part}
} {{760 2040} {-1000000 1240} {760 1240}}



test place-6.12 {the pad search keeps every obstacle within 1 um of its window and drops those past it} {
    set obstacles [dict create poly {{0 0 100 100} {2100 0 2200 100} {3201 0 3300 100}} li {{0 0 100 100} 1 {3201 0 3300 100} 0}]
    ibt::draw::near_obstacles $obstacles 1100 2200
} {poly {{0 0 100 100} {2100 0 2200 100}} li {{0 0 100 100} 1}}

test place-6.13 {the pins of ibt_tie_1 reach two free met1 tracks, and each of its nets is one piece} {
    set plan [plan_of ibt_tie_1]
    set state [state_of [dict get $plan shapes] {} [dict get $plan width]]
    set result {}
    foreach label [dict get $plan labels] {
        lassign $label pin layer t y
        if {$layer ne "locali"} continue
        set reached 0
        foreach rect [layer_shapes $plan li $pin] {
            set reached [expr {max($reached, [ibt::draw::tracks_reached $rect $t])}]
        }
        lappend result $pin [expr {$reached >= 2}] [ibt::draw::pin_reachable $state $pin $t $y] \
            [llength [ibt::draw::components $state $pin]]
    }
    set result
} {HI 1 1 1 LO 1 1 1}

test place-6.14 {the load cell of ibt_dlyt3_1 pairs its transmission gates and needs 21 sites for its n row alone} {
    set rows [rows_of [case split_dlyt3.tcl]]
    set columns [ibt::draw::columns $rows]
    list [llength $columns] [llength [lsearch -all -index 1 $columns {}]] [dict get [ibt::draw::place_gates $rows] sites]
} {18 7 21}

# The trimmed stage's device list is a listed miss: at its tightest spread
# the router leaves nets sharing resources when its rounds run out.
test place-6.15 {the device list of ibt_dlyt3_1 plans at its tightest spread, in 21 sites} {
    set path [case split_dlyt3.tcl]
    listed_miss release1:router:dlyt3_21_sites \
        [error_of {ibt::draw::plan_rows [ibt::draw::read_source $path] [rows_of $path] {}}] {no error}
} {no error}

# the widths that the sizing loop will ask of the trimmed stage, each at its tightest spread
test place-6.16 {the device list of ibt_dlyt3_1 plans at other trim units and main inverters} {
    set result {}
    foreach variant {unit055 unit074 main104 main2} {
        set path [case split_dlyt3_$variant.tcl]
        set failed [catch {ibt::draw::plan_rows [ibt::draw::read_source $path] [rows_of $path] {}} message]
        if {$failed} {
            lappend result "$variant: $message"
        }
    }
    listed_miss release1:router:dlyt3_widths $result {}
} {}

test place-7.1 {a least width in sites starts the placements there, one site at a time, and one under the tightest changes nothing} {
    set rows [rows_of [cell ibt_dfrtp_1]]
    set widths [lmap spread [ibt::draw::spreads $rows 3 25] {dict get [ibt::draw::place_gates $rows $spread] sites}]
    list [dict get [ibt::draw::place_gates $rows] sites] $widths \
        [expr {[ibt::draw::spreads $rows 3 10] eq [ibt::draw::spreads $rows 3]}] \
        [expr {[ibt::draw::spreads $rows 3 19] eq [ibt::draw::spreads $rows 3]}]
} {19 {25 26 27} 1 1}

test place-7.2 {a sites line gives the least width; a garbled or second one, and one in a tap or fill source, are refused} {
    set body "ports A VGND VNB VPB VPWR Y\ndevice n MN0 -w 0.74 -gate A -left VGND -right Y\ndevice p MP0 -w 1.12 -gate A -left VPWR -right Y\n"
    set result [list [dict get [ibt::draw::read_source [case_file sites.tcl "sites 4\n$body"]] sites]]
    foreach {name line} {word "sites x" zero "sites 0" two "sites 4 5" twice "sites 4\nsites 5"} {
        set message [error_of {ibt::draw::read_source [case_file sites_$name.tcl "$line\n$body"]}]
        lappend result [regsub {^cell source .*sites_\w+\.tcl } $message {}]
    }
    foreach {name text} {tap "sites 2\ntap\n" tap_after "tap\nsites 2\n" fill "sites 2\nfill -sites 2\n" fill_after "fill\nsites 2\n"} {
        lappend result [regsub {^cell source .*\.tcl } [error_of {ibt::draw::read_source [case_file sites_$name.tcl $text]}] {}]
    }
    set result
} {4 {line 1: sites: one whole number from 1, not 'x'} {line 1: sites: one whole number from 1, not '0'} {line 1: sites: one whole number from 1, not '4 5'} {line 2: sites: given twice} {line 2: tap: a tap cell is one site wide and takes no sites line} {line 2: sites: a tap cell takes no sites line} {line 2: fill: a fill cell takes its width from -sites, not from a sites line} {line 2: sites: a fill cell takes no sites line}}

test place-7.3 {a port named in an inputs line is an input pin though it stands on diffusion, and one that is no port is refused} {
    # a transmission gate from A to Y with its own inverter of S
    set body "ports A S VGND VNB VPB VPWR Y\ndevice n MN1 -w 0.42 -gate S -left Sb -right VGND\ndevice n MN0 -w 0.42 -gate S -left A -right Y
device p MP1 -w 0.42 -gate S -left Sb -right VPWR\ndevice p MP0 -w 0.42 -gate Sb -left A -right Y -pair MN0\n"
    set directions {}
    foreach {name head} {plain "" named "inputs A\n"} {
        set plan [ibt::draw::plan [ibt::draw::read_source [case_file inputs_$name.tcl "$head$body"]]]
        lappend directions [lmap label [dict get $plan labels] {
            expr {[lindex $label 0] in {A Y} ? "[lindex $label 0] [lindex $label 4]" : [continue]}
        }]
    }
    lappend directions [regsub {^cell source \S+ } [error_of {ibt::draw::read_source [case_file inputs_wrong.tcl "inputs B\n$body"]}] {}] \
        [regsub {^cell source \S+ } [error_of {ibt::draw::read_source [case_file inputs_empty.tcl "inputs\n$body"]}] {}]
} {{{A output} {Y output}} {{A input} {Y output}} {input B is not a port} {line 1: inputs: no port named}}

cleanupTests
