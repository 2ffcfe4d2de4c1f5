# The routing grid of one placement

# Every node, edge, mcon, pad site and pin bar of the grid is a resource with
# a whole-number id. Each resource keeps its painted shapes, its base cost and
# the nets that the fixed shapes let use it; each vertex keeps its neighbours.
namespace eval ibt::grid {
    variable count 0
    variable kind
    variable shapes
    variable base
    variable allowed
    variable adjacent
    variable place
    # the pad and pin vertices, which a search passes through only from its sources
    variable ends
    variable columns {}
    variable rows {}
    variable tracks {}
    variable li_node
    variable met1_node
    # half the width of a li1 node
    variable half 85
    # base costs: li1 and met1 per 10 nm, an mcon, a pad site and a pin bar
    variable li_cost 1
    variable met1_cost 3
    variable mcon_cost 60
    variable pad_cost 20
    variable pin_cost 20
    # the pad sites that a run offers at the most
    variable pad_limit 16
}

# forget the grid of the last placement
proc ibt::grid::reset {} {
    foreach name {kind shapes base allowed adjacent place ends li_node met1_node} {
        variable $name
        array unset $name
        array set $name {}
    }
    variable count 0
    variable columns {}
    variable rows {}
    variable tracks {}
}

# a new resource of this kind with its shapes {layer x1 y1 x2 y2} and base cost
proc ibt::grid::add {what shapes_list cost {where ""}} {
    variable count
    variable kind
    variable shapes
    variable base
    variable allowed
    variable adjacent
    variable place
    variable ends
    set id $count
    incr count
    set kind($id) $what
    if {$what in {pad pin}} {
        set ends($id) 1
    }
    set shapes($id) $shapes_list
    set base($id) $cost
    set allowed($id) *
    set adjacent($id) {}
    set place($id) $where
    return $id
}

# join two vertices, through an edge resource or directly (-1)
proc ibt::grid::join {a b edge} {
    variable adjacent
    lappend adjacent($a) [list $b $edge]
    lappend adjacent($b) [list $a $edge]
}

# The rows every 185 nm from the lowest met1 track that keep a li1 node in
# the band, and the met1 tracks among them
proc ibt::grid::make_rows {m} {
    variable rows
    variable tracks
    set half [expr {[dict get $m li_width] / 2}]
    set first [nm $ibt::template::pin_y0]
    set step [expr {[nm $ibt::template::pin_y_pitch] / 2}]
    set rows {}
    for {set y $first} {$y + $half <= [dict get $m inner_high]} {incr y $step} {
        if {$y - $half >= [dict get $m inner_low]} {
            lappend rows $y
        }
    }
    set tracks [ibt::draw::met1_tracks]
}

# Columns from x positions, sorted. Every contact, pad and pin has its own
# column, because li1 that joins a shape from a column a little off its
# centre leaves a jog narrower than the li1 width.
proc ibt::grid::make_columns {xs} {
    variable columns
    set columns [lsort -integer -unique $xs]
}

proc ibt::grid::nm {um} { ibt::draw::nm $um }

# li1 nodes and edges on every column and row that keep off the cell sides
proc ibt::grid::make_li {m width} {
    variable columns
    variable rows
    variable li_node
    variable li_cost
    variable half [expr {[dict get $m li_width] / 2}]
    set edge [dict get $m li_edge]
    foreach x $columns c [iota [llength $columns]] {
        if {$x - $half < $edge || $x + $half > $width - $edge} continue
        foreach y $rows r [iota [llength $rows]] {
            set li_node($c,$r) [add li [list [list li [expr {$x - $half}] [expr {$y - $half}] \
                [expr {$x + $half}] [expr {$y + $half}]]] 1 [list $x $y]]
        }
    }
    make_edges li_node $rows li $half $li_cost
}

# Edges of one layer between each node and its neighbours to the right and
# above, as wide as the layer, costing so much each 10 nm
proc ibt::grid::make_edges {nodes ys layer half cost} {
    variable columns
    upvar 1 $nodes node
    foreach x $columns c [iota [llength $columns]] {
        foreach y $ys r [iota [llength $ys]] {
            if {![info exists node($c,$r)]} continue
            set right [expr {$c + 1}]
            if {[info exists node($right,$r)]} {
                set x2 [lindex $columns $right]
                set id [add ${layer}_edge [list [list [expr {$layer eq "met1" ? "metal1" : "li"}] [expr {$x - $half}] \
                    [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]]] [expr {$cost * ($x2 - $x) / 10}]]
                join $node($c,$r) $node($right,$r) $id
            }
            set up [expr {$r + 1}]
            if {[info exists node($c,$up)]} {
                set y2 [lindex $ys $up]
                set id [add ${layer}_edge [list [list [expr {$layer eq "met1" ? "metal1" : "li"}] [expr {$x - $half}] \
                    [expr {$y - $half}] [expr {$x + $half}] [expr {$y2 + $half}]]] [expr {$cost * ($y2 - $y) / 10}]]
                join $node($c,$r) $node($c,$up) $id
            }
        }
    }
}

# met1 nodes and edges on every column and track, and an mcon wherever its
# landing and met1 box fit over a li1 node
proc ibt::grid::make_met1 {m width} {
    variable columns
    variable rows
    variable tracks
    variable li_node
    variable met1_node
    variable met1_cost
    variable mcon_cost
    set half [expr {[dict get $m met1_width] / 2}]
    set c2 [expr {[dict get $m mcon_width] / 2}]
    set landing [expr {$c2 + [dict get $m mcon_li_enclosure]}]
    set side [expr {$c2 + [dict get $m met1_enclosure]}]
    set end [expr {$c2 + [dict get $m met1_end]}]
    set edge [dict get $m met1_edge]
    foreach x $columns c [iota [llength $columns]] {
        if {$x - $half < $edge || $x + $half > $width - $edge} continue
        foreach y $tracks j [iota [llength $tracks]] {
            set met1_node($c,$j) [add met1 [list [list metal1 [expr {$x - $half}] [expr {$y - $half}] \
                [expr {$x + $half}] [expr {$y + $half}]]] 1 [list $x $y]]
            # the mcon down to the li1 node of this track's row
            set r [lsearch -exact -integer $rows $y]
            if {$r < 0 || ![info exists li_node($c,$r)]} continue
            if {$x - $end < $edge || $x + $end > $width - $edge || $x - $landing < [dict get $m li_edge]
                || $x + $landing > $width - [dict get $m li_edge] || $y - $landing < [dict get $m inner_low]
                || $y + $landing > [dict get $m inner_high]} continue
            set id [add mcon [list \
                [list li [expr {$x - $landing}] [expr {$y - $landing}] [expr {$x + $landing}] [expr {$y + $landing}]] \
                [list mcon [expr {$x - $c2}] [expr {$y - $c2}] [expr {$x + $c2}] [expr {$y + $c2}]] \
                [list metal1 [expr {$x - $end}] [expr {$y - $side}] [expr {$x + $end}] [expr {$y + $side}]]] \
                $mcon_cost [list $x $y]]
            join $li_node($c,$r) $met1_node($c,$j) $id
        }
    }
    make_edges met1_node $tracks met1 $half $met1_cost
}

# the numbers from 0 to count - 1
proc ibt::grid::iota {count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result $i
    }
    return $result
}

# The li1 nodes on column x whose squares overlap a rectangle. A terminal
# is joined on its own column only, because li1 that reaches a shape from a
# neighbouring column leaves a step whose inner corners come closer than the
# li1 width.
proc ibt::grid::nodes_over {x rect} {
    variable columns
    variable rows
    variable li_node
    variable half
    lassign $rect x1 y1 x2 y2
    set result {}
    set c [lsearch -exact -integer -sorted $columns $x]
    if {$c < 0 || $x + $half <= $x1 || $x - $half >= $x2} {
        return {}
    }
    foreach y $rows r [iota [llength $rows]] {
        if {$y + $half <= $y1 || $y - $half >= $y2} continue
        if {[info exists li_node($c,$r)]} {
            lappend result $li_node($c,$r)
        }
    }
    return $result
}
