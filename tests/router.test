# The grid router: resources, conflicts, negotiation and refusals

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc case {name} { file join $::root tests cases $name }

# A small graph of li1 nodes in a row at these x positions, each joined to the
# next by an edge, with no fixed shape; the ids of the nodes in order
proc chain {xs {y 1295}} {
    set nodes {}
    foreach x $xs {
        lappend nodes [ibt::grid::add li [list [list li [expr {$x - 85}] [expr {$y - 85}] [expr {$x + 85}] [expr {$y + 85}]]] 1 [list $x $y]]
    }
    foreach a [lrange $nodes 0 end-1] b [lrange $nodes 1 end] x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        set edge [ibt::grid::add li_edge [list [list li [expr {$x1 - 85}] [expr {$y - 85}] [expr {$x2 + 85}] [expr {$y + 85}]]] \
            [expr {($x2 - $x1) / 10}]]
        ibt::grid::join $a $b $edge
    }
    return $nodes
}

# a grid of a cell this wide with columns at these x positions and no fixed shape
proc grid_of {width xs} {
    ibt::grid::reset
    set m [ibt::draw::metrics]
    ibt::grid::make_rows $m
    ibt::grid::make_columns $xs
    ibt::grid::make_li $m $width
    ibt::grid::make_met1 $m $width
    ibt::grid::fix_allowed $m {}
    return $m
}

# the li1 node at column c and row r of the last grid
proc node {c r} { set ibt::grid::li_node($c,$r) }

# the kinds of a net's route in order
proc kinds {net} {
    lmap id $ibt::route::routes($net) {set ibt::grid::kind($id)}
}

test router-1.1 {a net whose only way out is another net's only route is refused with both names after 2 rounds} {
    # A runs from 0 to 2 and B from 3 to 4, and both must pass node 1
    ibt::grid::reset
    lassign [chain {500 1000 1500}] a0 a1 a2
    lassign [chain {1000 1000} 1665] b0 b1
    set b2 [lindex [chain {1000} 2035] 0]
    ibt::grid::join $b0 $a1 -1
    ibt::grid::join $a1 $b2 -1
    ibt::grid::find_conflicts [ibt::draw::metrics]
    set terminals [dict create A [list [list contact $a0] [list contact $a2]] B [list [list contact $b0] [list contact $b2]]]
    error_of {ibt::route::negotiate $terminals [ibt::route::limits_with {rounds 2}]}
} {nets A, B still share a resource after 2 rounds}

test router-1.2 {a limit that is no whole number from 1, and an unknown limit, are refused} {
    list [error_of {ibt::route::limits_with {rounds 0}}] [error_of {ibt::route::limits_with {laps 3}}]
} {{router limit rounds must be a whole number from 1, not '0'} {unknown router limit laps}}

test router-1.3 {a search over its expansion limit is refused with its net} {
    ibt::grid::reset
    set nodes [chain {300 600 900 1200 1500 1800}]
    ibt::grid::find_conflicts [ibt::draw::metrics]
    set terminals [dict create A [list [list contact [lindex $nodes 0]] [list contact [lindex $nodes end]]]]
    list [error_of {ibt::route::negotiate $terminals [ibt::route::limits_with {expansions 3}]}] \
        [error_of {ibt::route::negotiate $terminals [ibt::route::limits_with {expansions 6}]}]
} {{net A: the search passed 3 expansions} {no error}}

test router-2.1 {two nets that must cross do so through met1} {
    # A joins the left and right of the middle row, B the top and bottom of the middle column
    set m [grid_of 1440 {240 720 1200}]
    set middle [expr {[llength $ibt::grid::rows] / 2}]
    set top [expr {[llength $ibt::grid::rows] - 1}]
    set terminals [dict create A [list [list contact [node 0 $middle]] [list contact [node 2 $middle]]] \
        B [list [list contact [node 1 0]] [list contact [node 1 $top]]]]
    ibt::grid::find_conflicts $m
    lassign [ibt::route::negotiate $terminals [ibt::route::limits_with {}]] rounds
    set lifted {}
    foreach net {A B} {
        if {"mcon" in [kinds $net]} { lappend lifted $net }
    }
    list [llength [lindex [ibt::route::shared] 0]] [llength $lifted] [expr {"met1_edge" in [concat [kinds A] [kinds B]]}]
} {0 1 1}

# mcons of one column on the tracks at 1.295 and 1.665 um: their li1 landings
# stand 0.16 um apart and their met1 boxes 0.1 um, both under the spacing
test router-2.2 {two mcons on neighbouring tracks of one column conflict across nets and within one net} {
    set m [grid_of 1440 {720}]
    ibt::grid::find_conflicts $m
    set c [lsearch -exact -integer $ibt::grid::columns 720]
    set ids {}
    for {set id 0} {$id < $ibt::grid::count} {incr id} {
        if {$ibt::grid::kind($id) eq "mcon" && [lindex $ibt::grid::place($id) 1] in {1295 1665}} { lappend ids $id }
    }
    lassign $ids low high
    list [llength $ids] [expr {$high in $ibt::grid::conflicts($low)}] [expr {$high in $ibt::grid::own_conflicts($low)}]
} {2 1 1}

test router-2.3 {mcons two tracks apart conflict neither across nets nor within one} {
    set m [grid_of 1440 {720}]
    ibt::grid::find_conflicts $m
    set ids {}
    for {set id 0} {$id < $ibt::grid::count} {incr id} {
        if {$ibt::grid::kind($id) eq "mcon" && [lindex $ibt::grid::place($id) 1] in {925 1665}} { lappend ids $id }
    }
    lassign $ids low high
    list [expr {$high in $ibt::grid::conflicts($low)}] [expr {$high in $ibt::grid::own_conflicts($low)}]
} {0 0}

test router-2.4 {an mcon's landing encloses its cut in li1 by 0.02 um on every side} {
    grid_of 1440 {720}
    for {set id 0} {$id < $ibt::grid::count} {incr id} {
        if {$ibt::grid::kind($id) eq "mcon"} break
    }
    lassign $ibt::grid::shapes($id) landing cut box
    lassign $landing -> lx1 ly1 lx2 ly2
    lassign $cut -> x1 y1 x2 y2
    list [expr {$x1 - $lx1}] [expr {$y1 - $ly1}] [expr {$lx2 - $x2}] [expr {$ly2 - $y2}] [expr {$x2 - $x1}] [lindex $box 0]
} {20 20 20 20 170 metal1}

# A met1 edge on the track at 0.925 um ends 0.07 um over it, 0.185 um under the
# access pad of a pin on 1.295 um; an mcon's box there ends 0.12 um under it.
test router-2.5 {a met1 edge leaves a pin's met1 access on the next track free, where an mcon box does not} {
    set m [grid_of 1440 {240 720}]
    set pins [ibt::draw::pin_sites $m 1440]
    ibt::grid::find_conflicts $m
    set bar [lindex [lmap id $pins {expr {$ibt::grid::place($id) eq {720 1295} ? $id : [continue]}}] 0]
    set edge ""
    set mcon ""
    for {set id 0} {$id < $ibt::grid::count} {incr id} {
        set shape [lindex $ibt::grid::shapes($id) 0]
        if {$ibt::grid::kind($id) eq "met1_edge" && [lindex $shape 2] == 855 && [lindex $shape 4] == 995} { set edge $id }
        if {$ibt::grid::kind($id) eq "mcon" && $ibt::grid::place($id) eq {720 925}} { set mcon $id }
    }
    list $ibt::grid::place($bar) [expr {$edge in $ibt::grid::conflicts($bar)}] [expr {$mcon in $ibt::grid::conflicts($bar)}]
} {{720 1295} 0 1}

test router-3.1 {of two pad sites the cheaper is chosen, whichever is listed first} {
    set result {}
    foreach order {{20 40} {40 20}} {
        ibt::grid::reset
        lassign [chain {500 1000}] a b
        set pads {}
        foreach cost $order {
            set pad [ibt::grid::add pad [list [list li 915 900 1085 1100]] $cost [list 1000 1000 y]]
            ibt::grid::join $pad $b -1
            lappend pads $pad
        }
        ibt::grid::find_conflicts [ibt::draw::metrics]
        ibt::route::negotiate [dict create A [list [list contact $a] [list pad {*}$pads]]] [ibt::route::limits_with {}]
        set chosen [lindex [lmap id $ibt::route::routes(A) {expr {$ibt::grid::kind($id) eq "pad" ? $id : [continue]}}] 0]
        lappend result $ibt::grid::base($chosen)
    }
    set result
} {20 20}

test router-3.2 {a contact that no li1 node of its own column reaches is refused as off the grid} {
    grid_of 1440 {240 720}
    set state [dict create sites {}]
    error_of {ibt::draw::terminals $state [list [dict create kind n net A cx 480 li {395 500 565 900}]] {} {A} {}}
} {the contact of net A at 0.480 um stands off the grid}

test router-4.1 {a missing or garbled cell source is refused by name before any routing} {
    list [string match "cell source * is missing or unreadable" [error_of {ibt::draw::plan [ibt::draw::read_source [case nosuch.tcl]]}]] \
        [string match "cell source *garbled_word.tcl line *" [error_of {ibt::draw::plan [ibt::draw::read_source [case garbled_word.tcl]]}]]
} {1 1}

# the shapes of a cell's plan, one a line, written by tests/reference.tcl
proc reference {name} {
    exec tclsh [file join $::root tests reference.tcl] $name
}

test router-6.1 {two pieces of one net whose corners stand under li.3 apart get a bar of li1 width across the gap, either way} {
    # corners 0.185 um and 0.015 um apart: 0.1856 um straight across, under 0.19 um
    list [ibt::draw::corner_fills {{0 0 500 170} {685 185 855 600}} 190 170] \
        [ibt::draw::corner_fills {{0 0 170 500} {185 685 600 855}} 190 170] \
        [ibt::draw::corner_fills {{685 0 1185 170} {0 185 500 600}} 190 170]
} {{{330 92 855 262}} {{92 330 262 855}} {{330 92 855 262}}}

test router-6.2 {corners 0.1895 um apart straight across are joined, 0.1909 um apart are not, and an inner corner needs nothing} {
    list [ibt::draw::corner_fills {{0 0 500 170} {634 304 804 600}} 190 170] \
        [ibt::draw::corner_fills {{0 0 500 170} {635 305 805 600}} 190 170] \
        [ibt::draw::corner_fills {{0 0 500 170} {685 185 855 600} {400 100 600 300}} 190 170]
} {{{330 152 804 322}} {} {}}

test router-6.3 {a gap of 0.189 um between two pieces of one net is filled, one of 0.19 um is not} {
    list [ibt::draw::notch_fills {{0 0 300 170} {489 0 700 170}} 190] [ibt::draw::notch_fills {{0 0 300 170} {490 0 700 170}} 190]
} {{{300 0 489 170}} {}}

test router-6.4 {a step where two pieces of one net overlap by less than the width is grown to the width} {
    ibt::draw::step_fills {{0 0 300 170} {200 100 370 600}} 170
} {{200 100 370 270}}

test router-6.5 {a step fill that stands beside neither of its rectangles leaves no notch to another piece of the net} {
    # the pad's li1 and a strap meet in a 10 by 5 nm step; its fill reaches 0.055 um from the next pad
    set m [ibt::draw::metrics]
    set rects {{0 0 210 210} {200 -165 370 5} {425 10 595 290}}
    set shapes [ibt::draw::fill_notches $m [lmap r $rects {list li {*}$r ckb}]]
    set after [lmap s $shapes {lrange $s 1 4}]
    list [ibt::draw::step_fills $rects 170] [ibt::draw::notch_fills [concat $rects [ibt::draw::step_fills $rects 170]] 170] \
        [ibt::draw::notch_fills $after 170]
} {{{200 0 370 170}} {{370 10 425 170}} {}}

test router-5.1 {a source draws the same shapes in two separate processes and as the stored reference} {
    set first [reference ibt_inv_4]
    set second [reference ibt_inv_4]
    set channel [open [case plan_ibt_inv_4.txt] r]
    set stored [read $channel]
    close $channel
    list [expr {$first eq $second}] [expr {[string trim $first] eq [string trim $stored]}]
} {1 1}

cleanupTests
