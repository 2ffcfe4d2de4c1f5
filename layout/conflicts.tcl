# Conflicts between the resources of a grid

namespace eval ibt::grid {
    # resources that would break a spacing if two nets used them, and those
    # that conflict within one net too (cuts too close, a poly notch)
    variable conflicts
    variable own_conflicts
    # bucket size of the search against fixed shapes (nm)
    variable bucket 500
}

# The spacings that resource shapes keep, by pair of layers, as {space kind}:
# kind cross counts only between nets, both counts within a net too, notch
# counts within a net only where the shapes do not touch, and window counts
# where the gap lies between Magic's merge distance and the drawn spacing.
proc ibt::grid::spacings {m} {
    dict create \
        li,li [list [dict get $m li_space] cross] \
        metal1,metal1 [list [dict get $m met1_space] cross] \
        mcon,mcon [list [dict get $m mcon_space] both] \
        pc,pc [list [dict get $m cut_space] both] \
        poly,poly [list [dict get $m poly_space] notch] \
        npc,npc [list [dict get $m npc_space] window] \
        access,metal1 [list [dict get $m met1_kit_space] cross] \
        metal1,access [list [dict get $m met1_kit_space] cross]
}

# whether two shapes conflict across nets and within a net, as {cross own}
proc ibt::grid::judge {m rule gap} {
    lassign $rule space kind
    if {$gap >= $space} {
        return {0 0}
    }
    switch -- $kind {
        cross  { return {1 0} }
        both   { return {1 1} }
        notch  { return [list 1 [expr {$gap > 0}]] }
        window { set bad [expr {$gap >= [dict get $m npc_merge]}]; return [list $bad $bad] }
    }
}

# Find every conflicting pair of resources. A li1 or met1 node needs no pair
# of its own, because a route reaches a node through an edge, an mcon or a
# pin bar that covers it. The one exception is a contact's node that a pad
# joins straight away, which lies on the contact's own li1, and the spacing
# check after routing judges it. The shapes of each layer group are swept
# along x, so each pair is compared once.
proc ibt::grid::find_conflicts {m} {
    variable count
    variable shapes
    variable kind
    variable conflicts
    variable own_conflicts
    array unset conflicts
    array unset own_conflicts
    set rules [spacings $m]
    set groups {li li metal1 metal1 access metal1 mcon mcon pc pc poly poly npc npc}
    set widest 0
    dict for {pair rule} $rules {
        set widest [expr {max($widest, [lindex $rule 0])}]
    }
    set items [dict create]
    for {set id 0} {$id < $count} {incr id} {
        set conflicts($id) {}
        set own_conflicts($id) {}
        if {$kind($id) in {li met1}} continue
        foreach shape $shapes($id) {
            set layer [lindex $shape 0]
            if {[dict exists $groups $layer]} {
                dict lappend items [dict get $groups $layer] [list [lindex $shape 1] $id {*}$shape]
            }
        }
    }
    array set seen {}
    dict for {group list} $items {
        set list [lsort -integer -index 0 $list]
        set n [llength $list]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $list $i] -> ida la ax1 ay1 ax2 ay2
            set reach [expr {$ax2 + $widest}]
            for {set k [expr {$i + 1}]} {$k < $n} {incr k} {
                lassign [lindex $list $k] bx1 idb lb -> by1 bx2 by2
                if {$bx1 >= $reach} break
                if {$idb == $ida || ![dict exists $rules $la,$lb]} continue
                set gap [expr {max($bx1 - $ax2, $ax1 - $bx2, $by1 - $ay2, $ay1 - $by2)}]
                set rule [dict get $rules $la,$lb]
                if {$gap >= [lindex $rule 0]} continue
                set pair [expr {$ida < $idb ? "$ida,$idb" : "$idb,$ida"}]
                set before [expr {[info exists seen($pair)] ? $seen($pair) : 0}]
                if {$before == 3} continue
                lassign [judge $m $rule $gap] cross own
                set now [expr {$before | $cross | ($own << 1)}]
                if {$now == $before} continue
                set seen($pair) $now
                if {$cross && !($before & 1)} {
                    lappend conflicts($ida) $idb
                    lappend conflicts($idb) $ida
                }
                if {$own && !($before & 2)} {
                    lappend own_conflicts($ida) $idb
                    lappend own_conflicts($idb) $ida
                }
            }
        }
    }
}

# Which nets the fixed shapes let use each resource: all (*), one net, or
# none (-). A resource too near the fixed li1, met1 or mcons of one net is
# that net's; one too near two nets' is nobody's. Pads were judged as they
# were made. Only resources from the id given on are judged.
proc ibt::grid::fix_allowed {m fixed {from 0}} {
    variable count
    variable shapes
    variable kind
    variable allowed
    variable bucket
    set rules [dict create li [dict get $m li_space] metal1 [dict get $m met1_space] mcon [dict get $m mcon_space]]
    array set buckets {}
    foreach shape $fixed {
        lassign $shape layer x1 y1 x2 y2 net
        if {![dict exists $rules $layer]} continue
        for {set bx [expr {($x1 - 300) / $bucket}]} {$bx <= ($x2 + 300) / $bucket} {incr bx} {
            for {set by [expr {($y1 - 300) / $bucket}]} {$by <= ($y2 + 300) / $bucket} {incr by} {
                lappend buckets($layer,$bx,$by) $shape
            }
        }
    }
    for {set id $from} {$id < $count} {incr id} {
        if {$kind($id) eq "pad"} continue
        set nets {}
        foreach shape $shapes($id) {
            lassign $shape layer x1 y1 x2 y2
            if {![dict exists $rules $layer]} continue
            for {set bx [expr {$x1 / $bucket}]} {$bx <= $x2 / $bucket} {incr bx} {
                for {set by [expr {$y1 / $bucket}]} {$by <= $y2 / $bucket} {incr by} {
                    if {![info exists buckets($layer,$bx,$by)]} continue
                    foreach other $buckets($layer,$bx,$by) {
                        set net [lindex $other 5]
                        if {$net in $nets} continue
                        if {[ibt::draw::gap [lrange $shape 1 4] [lrange $other 1 4]] < [dict get $rules $layer]} {
                            lappend nets $net
                        }
                    }
                }
            }
        }
        switch -- [llength $nets] {
            0       { }
            1       { set allowed($id) [lindex $nets 0] }
            default { set allowed($id) - }
        }
    }
}
