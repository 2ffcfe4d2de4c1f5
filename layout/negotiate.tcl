# Negotiated congestion: every net routed again in rounds

namespace eval ibt::route {
    # the router's limits by count, which a caller may change for one call
    variable limits {rounds 50 stall 8 expansions 20000 placements 12}
    # the cost of sharing starts low and grows each round, and every round
    # that a resource is shared adds to its history cost
    variable present_start 100.0
    variable present_growth 1.05
    variable history_step 100
}

# the default limits with the given ones in their place
proc ibt::route::limits_with {given} {
    variable limits
    set result $limits
    dict for {key value} $given {
        if {![dict exists $limits $key]} {
            error "unknown router limit $key"
        }
        if {![string is integer -strict $value] || $value < 1} {
            error "router limit $key must be a whole number from 1, not '$value'"
        }
        dict set result $key $value
    }
    return $result
}

# add (1) or take away (-1) a net's use of its resources and of those in conflict with them
proc ibt::route::occupy {net ids delta} {
    variable own
    variable distinct
    foreach id $ids {
        foreach other [list $id {*}$ibt::grid::conflicts($id)] {
            if {![info exists own($other,$net)]} { set own($other,$net) 0 }
            set before $own($other,$net)
            incr own($other,$net) $delta
            if {$before == 0 && $own($other,$net) > 0} { incr distinct($other) }
            if {$before > 0 && $own($other,$net) == 0} { incr distinct($other) -1 }
        }
    }
}

# the resources that a net uses while another net uses them or one in
# conflict with them, or while the net itself uses one in conflict with them
# within a net, and the nets involved, as {ids nets}
proc ibt::route::shared {} {
    variable routes
    variable distinct
    variable own
    set ids {}
    set nets {}
    foreach net [lsort [array names routes]] {
        array unset mine
        foreach id $routes($net) {
            set mine($id) 1
        }
        foreach id $routes($net) {
            foreach other $ibt::grid::own_conflicts($id) {
                if {[info exists mine($other)]} {
                    lappend ids $id
                    lappend nets $net
                }
            }
            if {$distinct($id) > 1} {
                lappend ids $id
                lappend nets $net
                foreach other [lsort [array names routes]] {
                    if {$other ne $net && [info exists own($id,$other)] && $own($id,$other) > 0} {
                        lappend nets $other
                    }
                }
            }
        }
    }
    return [list [lsort -integer -unique $ids] [lsort -unique $nets]]
}

# Route every net of {net terminals ...} in rounds until no resource is
# shared. A net is ripped up and routed again each round in a fixed order,
# with the costs of the round. The result is {rounds expansions}.
proc ibt::route::negotiate {terminals limits} {
    variable history
    variable own
    variable distinct
    variable routes
    variable present
    variable expansions
    variable present_start
    variable present_growth
    variable history_step
    array unset history
    array unset own
    array unset distinct
    array unset routes
    for {set id 0} {$id < $ibt::grid::count} {incr id} {
        set history($id) 0
        set distinct($id) 0
    }
    set present $present_start
    set expansions 0
    set least ""
    set stalled 0
    set nets [lsort [dict keys $terminals]]
    for {set round 1} {$round <= [dict get $limits rounds]} {incr round} {
        foreach net $nets {
            if {[info exists routes($net)]} {
                occupy $net $routes($net) -1
            }
            set routes($net) [route_net $net [dict get $terminals $net] [dict get $limits expansions]]
            occupy $net $routes($net) 1
        }
        lassign [shared] ids involved
        if {![llength $ids]} {
            return [list $round $expansions]
        }
        foreach id $ids {
            incr history($id) $history_step
        }
        if {$least eq "" || [llength $ids] < $least} {
            set least [llength $ids]
            set stalled 0
        } elseif {[incr stalled] >= [dict get $limits stall]} {
            break
        }
        set present [expr {$present * $present_growth}]
    }
    error "nets [join $involved {, }] still share a resource after [expr {min($round, [dict get $limits rounds])}] rounds" \
        "" [list IBTSHARED $involved]
}
