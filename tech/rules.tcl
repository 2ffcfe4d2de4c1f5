# Kit rules that drawing uses

namespace eval ibt::rules {
    # rule name -> {kit value in um, kind, meaning}
    # A width is drawn at the kit value; a spacing or enclosure gets the margin.
    variable kit {
        difftap.1  {0.15  width     "diffusion or tap width"}
        difftap.3  {0.27  spacing   "diffusion or tap spacing"}
        difftap.8  {0.18  enclosure "nwell enclosure of p diffusion"}
        difftap.9  {0.34  spacing   "n diffusion to nwell"}
        difftap.10 {0.18  enclosure "nwell enclosure of n tap"}
        difftap.11 {0.13  spacing   "p tap to nwell"}
        poly.1a    {0.15  width     "poly width"}
        poly.2     {0.21  spacing   "poly spacing"}
        poly.4     {0.075 spacing   "poly to diffusion"}
        poly.7     {0.25  enclosure "diffusion extension past a gate"}
        poly.8     {0.13  enclosure "poly extension past diffusion"}
        licon.1    {0.17  width     "licon size"}
        licon.2    {0.17  spacing   "licon spacing"}
        licon.5a   {0.04  enclosure "diffusion enclosure of licon"}
        licon.5c   {0.06  enclosure "diffusion enclosure of licon in one direction"}
        licon.7    {0.12  enclosure "tap enclosure of licon in one direction"}
        licon.8    {0.05  enclosure "poly enclosure of licon"}
        licon.8a   {0.08  enclosure "poly enclosure of licon in one direction"}
        licon.9    {0.235 spacing   "poly licon to p diffusion, with psdm.5a"}
        licon.11   {0.055 spacing   "diffusion licon to gate"}
        licon.14   {0.19  spacing   "poly licon to diffusion"}
        npc.2      {0.27  spacing   "npc spacing"}
        nsd.2      {0.38  spacing   "implant spacing"}
        nsd.5a     {0.125 enclosure "implant enclosure of diffusion"}
        nsd.5b     {0.125 enclosure "implant enclosure of tap"}
        li.1       {0.17  width     "li1 width"}
        li.3       {0.17  spacing   "li1 spacing"}
        li.5       {0.08  enclosure "li1 enclosure of licon in one direction"}
        ct.1       {0.17  width     "mcon size"}
        ct.2       {0.19  spacing   "mcon spacing"}
        ct.4       {0.0   enclosure "li1 enclosure of mcon"}
        met1.1     {0.14  width     "met1 width"}
        met1.2     {0.14  spacing   "met1 spacing"}
        met1.4     {0.03  enclosure "met1 enclosure of mcon"}
        met1.5     {0.06  enclosure "met1 enclosure of mcon in one direction"}
    }

    # Magic grows npc this far around each poly licon when it writes GDS
    variable npc_grow 0.10
}

# kit value of a rule
proc ibt::rules::kit {name} {
    variable kit
    if {![dict exists $kit $name]} {
        error "unknown kit rule $name"
    }
    return [lindex [dict get $kit $name] 0]
}

# value that the scripts draw: widths at the kit value, the rest with the margin
proc ibt::rules::drawn {name} {
    variable kit
    set value [kit $name]
    if {[lindex [dict get $kit $name] 1] eq "width"} {
        return $value
    }
    return [expr {round(($value + $ibt::template::margin) * 1000) / 1000.0}]
}

# least clearance of a layer from the left and right cell edge
proc ibt::rules::edge {name} {
    set value [expr {[kit $name] / 2.0 + $ibt::template::edge_extra}]
    return [expr {round($value * 1000) / 1000.0}]
}

# least region length that holds two stacked cuts, on diffusion, poly or tap
proc ibt::rules::two_cut_length {layer} {
    switch -- $layer {
        diff    { set end [drawn licon.5a] }
        poly    { set end [drawn licon.8] }
        tap     { set end [drawn licon.7] }
        default { error "two_cut_length: layer must be diff, poly or tap, not '$layer'" }
    }
    set length [expr {2 * $end + 2 * [kit licon.1] + [drawn licon.2]}]
    return [expr {round($length * 1000) / 1000.0}]
}

# how many cuts a region of this length gets: two where two fit, else one
proc ibt::rules::cut_count {length layer} {
    if {![string is double -strict $length] || $length <= 0} {
        error "cut_count: length must be a positive number, not '$length'"
    }
    # compare in nanometres so that 0.65 is not lost to rounding
    if {round($length * 1000) >= round([two_cut_length $layer] * 1000)} {
        return 2
    }
    return 1
}

# the layers that keep the edge rule, with the spacing rule that sets it
namespace eval ibt::rules {
    variable edge_rules {diff difftap.3 poly poly.2 li1 li.3 npc npc.2 met1 met1.2}
}

# The rule file of the own checks: the margin, every kit rule with its drawn
# value, the two-cut lengths and the edge clearances.
proc ibt::rules::check_file {} {
    variable kit
    variable edge_rules
    set lines [list "# Written by tech/rules.tcl; do not edit." "margin $ibt::template::margin"]
    dict for {name entry} $kit {
        lassign $entry value kind
        lappend lines "rule $name $value [drawn $name] $kind"
    }
    foreach layer {diff poly tap} {
        lappend lines "two_cut $layer [two_cut_length $layer]"
    }
    foreach {layer name} $edge_rules {
        lappend lines "edge $layer [edge $name] $name"
    }
    # li1 and met1 off the rails keep the edge rule in these bands
    set rail [expr {$ibt::template::rail_width / 2.0}]
    lappend lines "band li1 $ibt::template::inner_li_bottom $ibt::template::inner_li_top" \
        "band met1 $rail [expr {$ibt::template::site_height - $rail}]"
    return [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [file normalize [info script]]] template.tcl]
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tech/rules.tcl RULEFILE"
        exit 2
    }
    file mkdir [file dirname [lindex $argv 0]]
    set channel [open [lindex $argv 0] w]
    puts -nonewline $channel [ibt::rules::check_file]
    close $channel
}
