# Terminals of the nets: contact stacks, pad sites and pin bars

# The x positions where a run's pad cut may stand: the run's middle, every
# column inside its window, and the window's two ends, which the rules set and
# no column need meet.
proc ibt::draw::pad_xs {state run xs} {
    set m [dict get $state m]
    lassign $run net gx1 gx2 part
    if {$part eq ""} { set part both }
    lassign [pad_window $m [pad_obstacles $state $net] $gx1 $gx2 $part] low high
    set low [expr {max($low, 0)}]
    set high [expr {min($high, [dict get $state width])}]
    set result {}
    foreach x $xs {
        if {$x >= $low && $x <= $high} { lappend result $x }
    }
    foreach x [list $low $high [expr {($gx1 + $gx2) / 2}]] {
        if {$x >= $low && $x <= $high} { lappend result $x }
    }
    return [lsort -integer -unique $result]
}

# The y positions where a pad cut may stand: every row of the grid and each
# place where a cut keeps exactly its spacing from the top of an n diffusion
# or the bottom of a p diffusion, inside the band that both rows leave.
proc ibt::draw::pad_ys {state rows} {
    set m [dict get $state m]
    set c [expr {[dict get $m cut_width] / 2}]
    set edges {}
    foreach diff [dict get $state diffs] {
        lassign $diff kind x1 y1 x2 y2
        if {$kind eq "n"} {
            lappend edges [expr {$y2 + [dict get $m pad_to_ndiff] + $c}]
        } else {
            lappend edges [expr {$y1 - [dict get $m pad_to_pdiff] - $c}]
        }
    }
    set low [expr {[dict get $m n_bottom] + [nm $ibt::template::least_width] + [dict get $m pad_to_ndiff] + $c}]
    set high [expr {[dict get $m p_top] - [nm $ibt::template::least_width] - [dict get $m pad_to_pdiff] - $c}]
    set result {}
    foreach y [concat $rows $edges] {
        if {$y >= $low && $y <= $high} { lappend result $y }
    }
    return [lsort -integer -unique $result]
}

# The pad sites of a run that clear the fixed shapes, as vertices joined to
# the li1 nodes under their li1: the cheapest few, because every site is a
# resource in conflict with many others. A half prefers the site nearest its
# own row, a shared run the middle of the band, and then the run's middle.
proc ibt::draw::pad_sites {state run xs ys} {
    set m [dict get $state m]
    lassign $run net gx1 gx2 part
    set obstacles [pad_obstacles $state $net]
    set obstacles [near_obstacles $obstacles [tcl::mathfunc::min $gx1 {*}$xs] [tcl::mathfunc::max $gx2 {*}$xs]]
    set middle [expr {([dict get $m n_bottom] + [dict get $m p_top]) / 2}]
    set centre [expr {($gx1 + $gx2) / 2}]
    set found {}
    foreach x $xs {
        foreach y $ys {
            foreach along {y x} {
                set pad [pad_for $m $run $x $y $along]
                if {![pad_fits $state $obstacles $pad]} continue
                set nodes [lmap node [ibt::grid::nodes_over $x [dict get $pad li]] {
                    expr {$ibt::grid::allowed($node) in [list * $net] ? $node : [continue]}
                }]
                if {![llength $nodes]} continue
                # a half's stem and strap grow with its distance from its own
                # row and gate and cross its partner's, so that costs as much as li1
                switch -- $part {
                    n       { set prefer [expr {($y - [dict get $m n_bottom] + abs($x - $centre)) / 10}] }
                    p       { set prefer [expr {([dict get $m p_top] - $y + abs($x - $centre)) / 10}] }
                    default { set prefer [expr {abs($y - $middle) / 50}] }
                }
                lappend found [list $prefer [expr {abs($x - $centre)}] $y $along $x $pad $nodes]
            }
        }
    }
    set sites {}
    foreach item [lrange [lsort -index 0 -integer [lsort -index 1 -integer $found]] 0 [expr {$ibt::grid::pad_limit - 1}]] {
        lassign $item prefer -> y along x pad nodes
        set id [ibt::grid::add pad [pad_resource_shapes $pad] [expr {$ibt::grid::pad_cost + $prefer}] \
            [list $x $y $along $pad]]
        set ibt::grid::allowed($id) $net
        foreach node $nodes {
            ibt::grid::join $id $node -1
        }
        lappend sites $id
    }
    return $sites
}

# the shapes of a pad as the resource paints and keeps them
proc ibt::draw::pad_resource_shapes {pad} {
    set result [list [list poly {*}[dict get $pad poly]] [list li {*}[dict get $pad li]] \
        [list npc {*}[dict get $pad npc]]]
    foreach cut [dict get $pad cuts] {
        lappend result [list pc {*}$cut]
    }
    if {[dict exists $pad links]} {
        foreach link [dict get $pad links] {
            lappend result [list poly {*}$link]
        }
    }
    return $result
}

# Every pin bar: li1 on a pin track over two neighbouring met1 tracks, with
# the met1 pads by which a block router reaches it kept as shapes that no
# other net's met1 may come near
proc ibt::draw::pin_sites {m width} {
    set half [expr {[dict get $m li_width] / 2}]
    set tracks [met1_tracks]
    set sites {}
    for {set t [nm $ibt::template::pin_x0]} {$t < $width} {incr t [nm $ibt::template::pin_x_pitch]} {
        if {$t - $half < [dict get $m li_edge] || $t + $half > $width - [dict get $m li_edge]} continue
        for {set j 0} {$j + 1 < [llength $tracks]} {incr j} {
            set y [lindex $tracks $j]
            set bar [list [expr {$t - $half}] [expr {$y - $half}] [expr {$t + $half}] [expr {[lindex $tracks $j+1] + $half}]]
            set shapes [list [list li {*}$bar]]
            foreach access [pin_access $m [list locali $t $y]] {
                lappend shapes [list access {*}$access]
            }
            set nodes [ibt::grid::nodes_over $t $bar]
            if {![llength $nodes]} continue
            set id [ibt::grid::add pin $shapes $ibt::grid::pin_cost [list $t $y]]
            foreach node $nodes {
                ibt::grid::join $id $node -1
            }
            lappend sites $id
        }
    }
    return $sites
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

# The terminals of every routed net as {net {terminal ...}}, each terminal
# {kind vertex ...}: a contact stack reached at any node under its li1
# (contact), a gate run at any of its pad sites (pad), a port at any pin bar (pin)
proc ibt::draw::terminals {state columns runs ports pins} {
    set result [dict create]
    foreach column $columns {
        set net [dict get $column net]
        if {$net in {VGND VPWR}} continue
        set nodes [ibt::grid::nodes_over [dict get $column cx] [dict get $column li]]
        if {![llength $nodes]} {
            error "the contact of net $net at [um [dict get $column cx]] um stands off the grid"
        }
        dict lappend result $net [list contact {*}$nodes]
    }
    foreach run $runs sites [dict get $state sites] {
        set net [lindex $run 0]
        if {$net in {VGND VPWR}} {
            error "gate net $net: a gate on a supply is not drawn"
        }
        dict lappend result $net [list pad {*}$sites]
    }
    foreach net $ports {
        if {$net in {VGND VPWR VNB VPB}} continue
        dict lappend result $net [list pin {*}$pins]
    }
    # a net with one terminal and no pin needs no route
    dict for {net list} $result {
        if {[llength $list] < 2} {
            dict unset result $net
        }
    }
    return $result
}
