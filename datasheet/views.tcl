# The Liberty views of one cell and its kit cells

namespace eval ibt::sheet {
    # the points of the pages: input transition (ns), loads (pF) and the energy load
    variable slew 0.1
    variable loads {0.002 0.01 0.04}
    variable energy_load 0.01
    variable corners {tt_025C_1v80 ss_100C_1v60}
}

# Each view of a cell as {name path group}: ours at tt and ss, the hd cell at
# tt and ss, and the hs cell at tt.
proc ibt::sheet::views {root cell} {
    variable corners
    set result {}
    foreach corner $corners {
        set path [file join $root lib ibtrim__$corner.lib]
        dict set result ours_$corner [list $cell $path [ibt::sheet::cell $path $cell]]
        set hd [ibt::kit::nearest $cell hd]
        set path [ibt::kit::hd_liberty $corner]
        dict set result hd_$corner [list $hd $path [ibt::sheet::cell $path $hd]]
    }
    set hs [ibt::kit::nearest $cell hs]
    set path [ibt::kit::hs_liberty]
    dict set result hs_tt_025C_1v80 [list $hs $path [ibt::sheet::cell $path $hs]]
    return $result
}

# the arcs of a cell's Liberty as {output related sense when} each
proc ibt::sheet::arcs {group} {
    set result {}
    foreach pin [ibt::library::groups $group pin] {
        if {[ibt::library::attribute $pin direction] ne "output"} continue
        foreach timing [ibt::library::groups $pin timing] {
            lappend result [list [lindex $pin 2 0] [ibt::library::attribute $timing related_pin] \
                [ibt::library::attribute $timing timing_sense] [ibt::library::attribute $timing when]]
        }
    }
    return $result
}

# The arcs that the timing tables show: where more than two arcs share an
# output, related pin and sense (the trim codes of a trimmed stage), the
# first and the last.
proc ibt::sheet::shown_arcs {group} {
    set result {}
    set arcs [arcs $group]
    foreach arc $arcs {
        set same [lsearch -all -inline -exact -index 0 [lsearch -all -inline -exact -index 1 \
            [lsearch -all -inline -exact -index 2 $arcs [lindex $arc 2]] [lindex $arc 1]] [lindex $arc 0]]
        if {[llength $same] <= 2 || $arc eq [lindex $same 0] || $arc eq [lindex $same end]} {
            lappend result $arc
        }
    }
    return $result
}

# the pins of one direction of a cell's Liberty group
proc ibt::sheet::pins {group direction} {
    lmap pin [ibt::library::groups $group pin] {
        expr {[ibt::library::attribute $pin direction] eq $direction ? [lindex $pin 2 0] : [continue]}
    }
}

# Leakage (nW) of a view in each state of the inputs, matched by evaluating
# each when, so that two libraries that write a state differently agree. A
# cell with no input states only its cell_leakage_power.
proc ibt::sheet::state_leakage {group inputs} {
    if {![llength $inputs] && ![llength [ibt::library::groups $group leakage_power]]} {
        return [dict create {} [attribute $group cell_leakage_power]]
    }
    set leakage [leakage $group]
    set result {}
    foreach state [ibt::logic::states $inputs] {
        set found {}
        foreach {when value} $leakage {
            if {[ibt::logic::value $when $state]} {
                lappend found $value
            }
        }
        if {[llength $found] != 1} {
            error "[llength $found] leakage groups of [lindex $group 2 0] hold in state $state"
        }
        dict set result $state [lindex $found 0]
    }
    return $result
}
