# Planning a cell

# The whole plan of a logic cell. Gates sit as far left as the rules allow,
# and where the router finds no routes there, the width left over in the last
# site, then one, two and more sites, is shared among the gaps in front of the
# gates, up to the router's limit of placements.
proc ibt::draw::plan_logic {cell {given {}}} {
    set limits [ibt::route::limits_with $given]
    set rows [mark_contacts [dict create n [row [dict get $cell devices] n] p [row [dict get $cell devices] p]] \
        [dict get $cell ports]]
    set first ""
    set tried 0
    foreach spread [spreads $rows [dict get $limits placements] [dict get $cell sites]] {
        incr tried
        if {![catch {plan_rows $cell $rows $spread $limits} plan]} {
            puts "route: [dict get $plan rounds] rounds, [dict get $plan expansions] expansions,\
                $tried placements tried, [dict get $plan sites] sites"
            return $plan
        }
        if {$first eq ""} {
            set first $plan
        }
    }
    error "$first ($tried placements tried)"
}

# The room asked in front of each gate for each placement the router tries,
# from the tightest, or from the cell's least width in sites where that is wider
proc ibt::draw::spreads {rows most {least 0}} {
    set tight [place_gates $rows]
    set count [llength [dict get $tight centres]]
    set site [nm $ibt::template::site_width]
    set result [list {}]
    set extra 0
    if {$least > [dict get $tight sites]} {
        set result {}
        set extra [expr {($least - [dict get $tight sites]) * $site}]
    }
    set last [expr {$extra + 20 * $site}]
    for {} {[llength $result] < $most} {incr extra $site} {
        set spare [expr {[dict get $tight width] - [dict get $tight span] + $extra}]
        if {$count > 1 && $spare > 0} {
            set share [expr {$spare / ($count - 1) / 5 * 5}]
            lappend result [list 0 {*}[lrepeat [expr {$count - 1}] $share]]
        } elseif {$extra > 0} {
            lappend result [list $spare]
        }
        if {$extra > $last} break
    }
    return [lrange $result 0 [expr {$most - 1}]]
}

# the plan of a logic cell with its gates placed with this room in front of
# each, routed within the router's limits
proc ibt::draw::plan_rows {cell rows spread {limits ""}} {
    if {$limits eq ""} {
        set limits [ibt::route::limits_with {}]
    }
    set m [metrics]
    set ports [dict get $cell ports]
    set placed [place_gates $rows $spread]
    set width [dict get $placed width]
    set centres [dict get $placed centres]

    # draw diffusion with its contacts and the gate poly, then route on the grid
    set diffusion [place_diffusion $m $rows $centres]
    set gates [gate_polys $m $rows $centres]
    set state [dict create m $m width $width diffs [dict get $diffusion diffs] npcs {} pins {} \
        shapes [concat [frame $width] [dict get $diffusion shapes] [dict get $gates shapes]]]
    set state [route_grid $state $ports [dict get $diffusion columns] [dict get $gates runs] $limits]
    check_spacing $state

    # port labels in the order of the ports line
    set drains [lsort -unique [lmap column [dict get $diffusion columns] {dict get $column net}]]
    set pins [dict get $state pins]
    foreach port $ports {
        if {$port in {VGND VPWR VNB VPB}} {
            continue
        }
        if {![dict exists $pins $port]} {
            error "port $port has no pin drawn"
        }
        set direction [expr {$port in $drains && $port ni [dict get $cell inputs] ? "output" : "input"}]
        dict set pins $port [list {*}[dict get $pins $port] $direction signal]
    }
    return [dict create sites [dict get $placed sites] width $width shapes [dict get $state shapes] \
        labels [labels $ports $width $pins] hints [hints $width] rounds [dict get $state rounds] \
        expansions [dict get $state expansions]]
}

# one label a port, numbered in port order; supplies go on rails and wells
proc ibt::draw::labels {ports width pins} {
    set m [metrics]
    set height [dict get $m height]
    # stand between the first two rail mcons
    set x [expr {[nm $ibt::template::rail_mcon_x0] + [dict get $m cut_width]}]
    dict set pins VGND [list metal1 $x 0 bidirectional ground]
    dict set pins VPWR [list metal1 $x $height bidirectional power]
    dict set pins VNB [list pwell $x [expr {[nm $ibt::template::nwell_bottom] / 2}] bidirectional ground]
    dict set pins VPB [list nwell $x [expr {($height + [nm $ibt::template::nwell_top]) / 2}] bidirectional power]
    set labels {}
    set index 1
    foreach port $ports {
        lappend labels [list $port {*}[dict get $pins $port] $index]
        incr index
    }
    return $labels
}

# the plan of any cell, with every shape as {layer x1 y1 x2 y2 net} in nm
proc ibt::draw::plan {cell} {
    switch -- [dict get $cell kind] {
        tap     { return [plan_tap $cell] }
        fill    { return [plan_fill $cell] }
        default { return [plan_logic $cell] }
    }
}
