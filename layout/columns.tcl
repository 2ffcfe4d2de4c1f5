# Pairing the rows into columns

# the partner that a device or finger names with -pair: a device, none, or "" where it names none
proc ibt::draw::partner {item} {
    if {[dict exists $item pair]} {
        return [dict get $item pair]
    }
    return ""
}

# The two gate contacts of a split column stand one over the other in the band
# between the rows: licon.14 from the n diffusion, the n cut, licon.8a of poly
# over it, poly.2 to the p half, licon.8a under the p cut, the cut and licon.9
# to the p diffusion. This is the widest n and p finger pair that leaves them room, in um.
proc ibt::draw::widest_split {} {
    set band [expr {$ibt::template::site_height - 2 * [ibt::template::row_edge]}]
    set pads [expr {[ibt::rules::drawn licon.14] + 2 * [ibt::rules::kit licon.1] + 2 * [ibt::rules::drawn licon.8a]
        + [ibt::rules::drawn poly.2] + [ibt::rules::drawn licon.9]}]
    return [ibt::template::grid [expr {$band - $pads}]]
}

# every -pair names none or a device of the other row that names this one back
# or nothing, with as many fingers, and a split pair leaves room for two contacts
proc ibt::draw::check_partners {path devices} {
    set by_name [dict create]
    foreach device $devices {
        set name [dict get $device name]
        if {[dict exists $by_name $name]} {
            error "cell source $path: device name $name is used twice"
        }
        dict set by_name $name $device
    }
    foreach device $devices {
        set name [dict get $device name]
        set named [partner $device]
        if {$named in {"" none}} continue
        if {![dict exists $by_name $named]} {
            error "cell source $path: device $name pairs with $named, which is no device of the cell"
        }
        set other [dict get $by_name $named]
        if {[dict get $other kind] eq [dict get $device kind]} {
            error "cell source $path: device $name pairs with $named, which stands in the same row"
        }
        if {[partner $other] ni [list "" $name]} {
            error "cell source $path: device $name pairs with $named, but $named pairs with [partner $other]"
        }
        if {[dict get $other fingers] != [dict get $device fingers]} {
            error "cell source $path: device $name has [dict get $device fingers] fingers and its partner\
                $named [dict get $other fingers]"
        }
        if {[dict get $other gate] ne [dict get $device gate]} {
            check_split $path $device $other
        }
    }
}

# refuse a split pair whose fingers leave no room for two gate contacts
proc ibt::draw::check_split {path a b} {
    set sum [expr {[dict get $a w] + [dict get $b w]}]
    set limit [widest_split]
    if {$sum > [nm $limit]} {
        lassign [lsort -index 1 [list [list [dict get $a name] [dict get $a kind] [dict get $a w]] \
            [list [dict get $b name] [dict get $b kind] [dict get $b w]]]] n p
        error "cell source $path: n [lindex $n 0] [um [lindex $n 2]] um and p [lindex $p 0] [um [lindex $p 2]] um\
            make [um $sum] um in a split column, over the widest split pair $limit um that leaves room for\
            two gate contacts (licon.14, licon.1, licon.8a, poly.2 and licon.9)"
    }
}

# The columns of a cell as {n-gate p-gate} index pairs, "" where a row has no
# gate. The rows pair finger by finger in their order; a finger whose device
# stands in one row (-pair none) takes a column of its own, an n one first.
proc ibt::draw::columns {rows} {
    set n_gates [dict get $rows n gates]
    set p_gates [dict get $rows p gates]
    set i 0
    set j 0
    set result {}
    while {$i < [llength $n_gates] || $j < [llength $p_gates]} {
        set n [lindex $n_gates $i]
        set p [lindex $p_gates $j]
        if {$n ne "" && [partner $n] eq "none"} {
            lappend result [list $i ""]
            incr i
            continue
        }
        if {$p ne "" && [partner $p] eq "none"} {
            lappend result [list "" $j]
            incr j
            continue
        }
        if {$n eq "" || $p eq ""} {
            error "the n row has [llength $n_gates] gates and the p row [llength $p_gates]; the drawing library\
                pairs them one to one, and a device in one row only takes -pair none"
        }
        check_column $n $p
        lappend result [list $i $j]
        incr i
        incr j
    }
    return $result
}

# a finger whose device names a partner stands over a finger of that partner
proc ibt::draw::check_column {n p} {
    foreach this [list $n $p] other [list $p $n] {
        set named [partner $this]
        if {$named ne "" && $named ne [dict get $other device]} {
            error "device [dict get $this device] pairs with $named, but a finger of it stands over\
                a finger of [dict get $other device]"
        }
    }
}

# x of each gate of one row, from the column centres
proc ibt::draw::row_centres {rows centres kind} {
    set index [expr {$kind eq "n" ? 0 : 1}]
    set result {}
    foreach column [columns $rows] x $centres {
        if {[lindex $column $index] ne ""} {
            lappend result $x
        }
    }
    return $result
}
