# Shortest paths on the grid, one net at a time

namespace eval ibt::route {
    # history cost and use of each resource: own(ID,NET) counts the net's
    # resources at or in conflict with ID, distinct(ID) the nets that have any
    variable history
    variable own
    variable distinct
    # the resources of each net's route, and of the net being routed
    variable routes
    variable tree
    # the cost of sharing a resource in this round, and the expansions of the last search
    variable present 100.0
    variable expansions 0
}

# the cost of using a resource for a net, or -1 where it may not
proc ibt::route::cost {id net} {
    variable history
    variable own
    variable distinct
    variable present
    variable tree
    upvar #0 ibt::grid::allowed allowed ibt::grid::own_conflicts own_conflicts ibt::grid::base base
    if {$allowed($id) ne "*" && $allowed($id) ne $net} {
        return -1
    }
    # two cuts of the net too close, or a notch in its poly, count as sharing
    set share $distinct($id)
    if {[info exists own($id,$net)] && $own($id,$net) > 0} {
        incr share -1
    }
    foreach other $own_conflicts($id) {
        if {[info exists tree($other)]} {
            incr share
        }
    }
    return [expr {$base($id) + $history($id) + $present * $share}]
}

# push {cost id} onto a binary heap held in the caller's variable
proc ibt::route::push {name cost id} {
    upvar 1 $name heap
    lappend heap [list $cost $id]
    set i [expr {[llength $heap] - 1}]
    while {$i > 0} {
        set parent [expr {($i - 1) / 2}]
        set up [lindex $heap $parent]
        set item [lindex $heap $i]
        if {[before $up $item]} {
            break
        }
        lset heap $parent $item
        lset heap $i $up
        set i $parent
    }
}

# whether heap item a comes no later than b: the lower cost, then the smaller id
proc ibt::route::before {a b} {
    expr {[lindex $a 0] < [lindex $b 0] || ([lindex $a 0] == [lindex $b 0] && [lindex $a 1] <= [lindex $b 1])}
}

# pop the least {cost id} from a heap, ties to the smaller id
proc ibt::route::pop {name} {
    upvar 1 $name heap
    set top [lindex $heap 0]
    set last [lindex $heap end]
    set heap [lreplace $heap end end]
    set n [llength $heap]
    if {$n == 0} {
        return $top
    }
    lset heap 0 $last
    set i 0
    while 1 {
        set left [expr {2 * $i + 1}]
        if {$left >= $n} break
        set least $left
        set right [expr {$left + 1}]
        if {$right < $n} {
            if {![before [lindex $heap $left] [lindex $heap $right]]} {
                set least $right
            }
        }
        set a [lindex $heap $least]
        set b [lindex $heap $i]
        if {[before $b $a]} {
            break
        }
        lset heap $least $b
        lset heap $i $a
        set i $least
    }
    return $top
}

# Grow a path from the sources ({vertex cost ...}) to the nearest target
# vertex (an array name of the caller's). Pad and pin vertices are passed
# through only where they are sources. The result is {source target
# resources}, the resources being every vertex and edge after the source.
# The search is A*: a vertex's distance to the box round the targets' li1
# and met1 nodes, at the li1 cost, is a bound that no route beats, because
# every edge costs at least its length at that rate.
proc ibt::route::search {net sources targets_name limit} {
    upvar 1 $targets_name targets
    upvar #0 ibt::grid::adjacent adjacent ibt::grid::ends ends
    variable expansions
    set box [target_box targets]
    set heap {}
    array set best {}
    array set from {}
    foreach {vertex start} $sources {
        if {![info exists best($vertex)] || $start < $best($vertex)} {
            set best($vertex) $start
            set from($vertex) {}
            push heap [expr {$start + [bound $vertex $box]}] $vertex
        }
    }
    array set done {}
    set count 0
    while {[llength $heap]} {
        set vertex [lindex [pop heap] 1]
        if {[info exists done($vertex)]} continue
        set done($vertex) 1
        set distance $best($vertex)
        if {[info exists targets($vertex)] && $from($vertex) ne ""} {
            incr expansions $count
            return [trace_back $vertex from]
        }
        if {[incr count] > $limit} {
            incr expansions $count
            error "net $net: the search passed $limit expansions" "" [list IBTLIMIT $net]
        }
        if {[info exists ends($vertex)] && $from($vertex) ne ""} continue
        foreach pair $adjacent($vertex) {
            lassign $pair next edge
            if {[info exists done($next)]} continue
            if {[info exists ends($next)] && ![info exists targets($next)]} continue
            set step [cost $next $net]
            if {$step < 0} continue
            if {$edge >= 0} {
                set through [cost $edge $net]
                if {$through < 0} continue
                set step [expr {$step + $through}]
            }
            set total [expr {$distance + $step}]
            if {![info exists best($next)] || $total < $best($next)} {
                set best($next) $total
                set from($next) [list $vertex $edge]
                push heap [expr {$total + [bound $next $box]}] $next
            }
        }
    }
    incr expansions $count
    return {}
}

# the box round the li1 and met1 nodes of the targets, and those that join pad and pin targets
proc ibt::route::target_box {targets_name} {
    upvar 1 $targets_name targets
    set xs {}
    set ys {}
    foreach vertex [array names targets] {
        set nodes [list $vertex]
        if {$ibt::grid::kind($vertex) in {pad pin}} {
            set nodes [lmap pair $ibt::grid::adjacent($vertex) {lindex $pair 0}]
        }
        foreach node $nodes {
            if {$ibt::grid::kind($node) in {li met1}} {
                lassign $ibt::grid::place($node) x y
                lappend xs $x
                lappend ys $y
            }
        }
    }
    if {![llength $xs]} {
        return {}
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# the least cost from a li1 or met1 node to the box; nothing for other vertices
proc ibt::route::bound {vertex box} {
    if {$box eq "" || $ibt::grid::kind($vertex) ni {li met1}} {
        return 0
    }
    lassign $box x1 y1 x2 y2
    lassign $ibt::grid::place($vertex) x y
    set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0)}]
    set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0)}]
    return [expr {($dx + $dy) * $ibt::grid::li_cost / 10}]
}

# the source, the target and the resources between them, from the search's links
proc ibt::route::trace_back {target from_name} {
    upvar 1 $from_name from
    set resources [list $target]
    set vertex $target
    while {$from($vertex) ne ""} {
        lassign $from($vertex) previous edge
        if {$edge >= 0} {
            lappend resources $edge
        }
        set vertex $previous
        if {$from($vertex) ne ""} {
            lappend resources $vertex
        }
    }
    return [list $vertex $target [lreverse $resources]]
}

# Route one net: start from its first terminal and reach the nearest of the
# others until all are reached. Each terminal is {kind vertex ...}; a contact's
# vertices all join the tree once one is reached, because its li1 joins them.
proc ibt::route::route_net {net terminals limit} {
    variable tree
    array unset tree
    set used {}
    set left $terminals
    set first [lindex $left 0]
    set left [lrange $left 1 end]
    set sources {}
    if {[lindex $first 0] eq "contact"} {
        foreach vertex [lrange $first 1 end] {
            set tree($vertex) 1
            lappend sources $vertex 0
        }
    } else {
        foreach vertex [lrange $first 1 end] {
            set start [cost $vertex $net]
            if {$start >= 0} { lappend sources $vertex $start }
        }
    }
    while {[llength $left]} {
        array unset targets
        array set targets {}
        set index 0
        foreach terminal $left {
            foreach vertex [lrange $terminal 1 end] {
                if {![info exists targets($vertex)]} { set targets($vertex) $index }
            }
            incr index
        }
        set found [search $net $sources targets $limit]
        if {![llength $found]} {
            error "net $net: no path reaches its [lindex $left 0 0] terminal" "" [list IBTNOPATH $net]
        }
        lassign $found source target resources
        if {![info exists tree($source)]} {
            set tree($source) 1
            lappend used $source
        }
        foreach id $resources {
            if {![info exists tree($id)]} {
                set tree($id) 1
                lappend used $id
            }
        }
        set reached [lindex $left $targets($target)]
        set left [lreplace $left $targets($target) $targets($target)]
        if {[lindex $reached 0] eq "contact"} {
            foreach vertex [lrange $reached 1 end] { set tree($vertex) 1 }
        }
        set sources {}
        foreach vertex [array names tree] {
            if {$ibt::grid::kind($vertex) in {li met1 pad pin}} { lappend sources $vertex 0 }
        }
        set sources [lsort -stride 2 -integer -index 0 $sources]
    }
    return $used
}
