# Planning a cell

# the whole plan of a logic cell
proc ibt::draw::plan_logic {cell} {
    set rows [mark_contacts [dict create n [row [dict get $cell devices] n] p [row [dict get $cell devices] p]] \
        [dict get $cell ports]]
    set tight [place_gates $rows]
    set count [llength [dict get $tight centres]]
    set site [nm $ibt::template::site_width]

    # Gates sit as far left as the rules allow. Where that leaves no room for a
    # pad or a route, the width left over in the last site, then one site more
    # and then two, is tried in front of each gate in turn and shared among all.
    set first ""
    foreach extra [list 0 $site [expr {2 * $site}]] {
        set spare [expr {[dict get $tight width] - [dict get $tight span] + $extra}]
        set tries [list {}]
        if {$count > 1} {
            set share [expr {$spare / ($count - 1) / 5 * 5}]
            lappend tries [list 0 {*}[lrepeat [expr {$count - 1}] $share]]
        }
        for {set i 0} {$i < $count} {incr i} {
            lappend tries [lreplace [lrepeat $count 0] $i $i $spare]
        }
        foreach spread $tries {
            if {![catch {plan_orders $cell $rows $spread} plan]} {
                return $plan
            }
            if {$first eq ""} {
                set first $plan
            }
        }
    }
    error $first
}

# Plan the gates placed with this spread, trying the order of routes and pins
# again where one fails: the task that failed goes first, once each, so that
# a net that must cross the cell, or a pin that a route walled in, gets its room
# before the others take it.
proc ibt::draw::plan_orders {cell rows spread} {
    set order ""
    set promoted {}
    while 1 {
        if {![catch {plan_rows $cell $rows $spread $order} plan]} {
            return $plan
        }
        if {$order eq ""} {
            set first $plan
        }
        set order [lindex $::errorCode 1]
        set task [lindex $::errorCode 2]
        if {[lindex $::errorCode 0] ne "IBTTASK" || $task in $promoted} {
            error $first
        }
        lappend promoted $task
        set i [lsearch -exact $order $task]
        set order [linsert [lreplace $order $i $i] 0 $task]
    }
}

# the routing tasks after the pads, as {connect NET} and {pin NET}: the pins of
# nets that only diffusion reaches, then each gate port and its pin, then the
# inner gate nets
proc ibt::draw::tasks {ports drain_only gate_nets} {
    set tasks {}
    foreach net $ports {
        if {$net in $drain_only} { lappend tasks [list pin $net] }
    }
    foreach net $ports {
        if {$net in $gate_nets} { lappend tasks [list connect $net] [list pin $net] }
    }
    foreach net $gate_nets {
        if {$net ni $ports} { lappend tasks [list connect $net] }
    }
    return $tasks
}

# the plan of a logic cell with its gates placed with this room in front of
# each, and its routing tasks in this order (the default order where empty)
proc ibt::draw::plan_rows {cell rows spread {order ""}} {
    set m [metrics]
    set ports [dict get $cell ports]
    set placed [place_gates $rows $spread]
    set width [dict get $placed width]
    set centres [dict get $placed centres]

    # draw diffusion with its contacts, then the gate poly
    set diffusion [place_diffusion $m $rows $centres]
    set gates [gate_polys $m $rows $centres]
    set state [dict create m $m width $width diffs [dict get $diffusion diffs] npcs {} pins {} \
        shapes [concat [frame $width] [dict get $diffusion shapes] [dict get $gates shapes]]]

    # contact the gates, join the nets and give each port its pin
    set drains [lsort -unique [lmap column [dict get $diffusion columns] {dict get $column net}]]
    set state [route_cell $state $ports $drains [dict get $gates runs] $order]
    check_spacing $state

    # port labels in the order of the ports line
    set pins [dict get $state pins]
    foreach port $ports {
        if {$port in {VGND VPWR VNB VPB}} {
            continue
        }
        if {![dict exists $pins $port]} {
            error "port $port has no pin drawn"
        }
        set direction [expr {$port in $drains ? "output" : "input"}]
        dict set pins $port [list {*}[dict get $pins $port] $direction signal]
    }
    return [dict create sites [dict get $placed sites] width $width shapes [dict get $state shapes] \
        labels [labels $ports $width $pins] hints [hints $width]]
}

# Join the nets that only diffusion reaches before the gate pads take room,
# then contact the gates, join the rest and give each port its pin. A split or
# one-row column has its pads in a part of the band only, so a cell with such
# halves places its pads first and routes its drain nets round them.
proc ibt::draw::route_cell {state ports drains runs order} {
    set gate_nets [lsort -unique [lmap run $runs {lindex $run 0}]]
    set drain_only [lmap net $drains {expr {$net in $gate_nets || $net in {VGND VPWR} ? [continue] : $net}}]
    set halves [expr {[lsearch -exact -index 3 $runs n] >= 0 || [lsearch -exact -index 3 $runs p] >= 0}]
    if {$halves} {
        set state [place_pads $state $runs]
    }
    foreach net [concat [lmap net $ports {expr {$net in $drain_only ? $net : [continue]}}] \
            [lmap net $drain_only {expr {$net in $ports ? [continue] : $net}}]] {
        set state [connect_net $state $net]
    }
    if {!$halves} {
        set state [place_pads $state $runs]
    }
    if {$order eq ""} {
        set order [tasks $ports $drain_only $gate_nets]
    }
    foreach task $order {
        lassign $task kind net
        if {[catch {
            set state [expr {$kind eq "pin" ? [place_pin $state $net] : [connect_net $state $net]}]
        } message]} {
            error $message "" [list IBTTASK $order $task]
        }
    }
    return $state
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
