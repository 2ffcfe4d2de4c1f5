# One datasheet page

namespace eval ibt::sheet {}

# Figures as text: ns as ps, pF as fF, pJ as fJ, and a ratio to a kit
# figure, which is left out where either figure is zero or negative.
proc ibt::sheet::ps {ns} { format %.1f [expr {$ns * 1000.0}] }
proc ibt::sheet::ff {pf} { format %.2f [expr {$pf * 1000.0}] }
proc ibt::sheet::fj {pj} { format %.2f [expr {$pj * 1000.0}] }
proc ibt::sheet::nw {nw} { format %.4g $nw }
proc ibt::sheet::ratio {ours kit} {
    if {$ours <= 0 || $kit <= 0} {
        return "-"
    }
    return [format %.2f [expr {double($ours) / $kit}]]
}

# a Markdown table from a header and rows
proc ibt::sheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat {---|} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}


# width, height, sites and area of the cell and its kit cells
proc ibt::sheet::size_section {root cell} {
    set hd [ibt::kit::nearest $cell hd]
    set hs [ibt::kit::nearest $cell hs]
    lassign [size [file join $root lef $cell.lef] $cell] width height
    lassign [size [file join [ibt::kit::hd_folder] lef sky130_fd_sc_hd.lef] $hd] hd_width hd_height
    lassign [size [ibt::kit::hs_lef] $hs] hs_width hs_height
    foreach name {width height hd_width hd_height hs_width hs_height} {
        set $name [format %.3f [set $name]]
    }
    set area [expr {$width * $height}]
    set hd_area [expr {$hd_width * $hd_height}]
    set hs_area [expr {$hs_width * $hs_height}]
    set rows [list \
        [list "Width (um)" $width $hd_width [ratio $width $hd_width] $hs_width [ratio $width $hs_width]] \
        [list "Height (um)" $height $hd_height [ratio $height $hd_height] $hs_height [ratio $height $hs_height]] \
        [list "Sites" [expr {round($width / 0.48)}] - - - -] \
        [list "Area (um2)" [format %.4f $area] [format %.4f $hd_area] [ratio $area $hd_area] \
            [format %.4f $hs_area] [ratio $area $hs_area]]]
    set text "## Size\n\nFrom the LEF of each cell.\n\n"
    append text [table [list Figure $cell $hd Ratio $hs Ratio] $rows]
    return [list $text $area $hd_area $hs_area]
}

# a capacitance of a view's pin in fF, or - where the pin or the figure is missing
proc ibt::sheet::pin_figure {views view name attribute} {
    set group [lindex [dict get $views $view] 2]
    set pin [lindex [ibt::library::groups $group pin $name] 0]
    if {$pin eq "" || [ibt::library::attribute $pin $attribute] eq ""} {
        return -
    }
    return [attribute $pin $attribute]
}

# one pin row: ours and the kit's figures, each as fF, with ratios
proc ibt::sheet::pin_row {views name direction attribute} {
    set row [list $name $direction]
    foreach {ours kit} {ours_tt_025C_1v80 hd_tt_025C_1v80 ours_ss_100C_1v60 hd_ss_100C_1v60 ours_tt_025C_1v80 hs_tt_025C_1v80} {
        set mine [pin_figure $views $ours $name $attribute]
        set theirs [pin_figure $views $kit $name $attribute]
        if {$ours ne "ours_tt_025C_1v80" || $kit ne "hs_tt_025C_1v80"} {
            lappend row [dash_or ff $mine]
        }
        lappend row [dash_or ff $theirs]
        if {"-" in [list $mine $theirs]} {
            lappend row -
        } else {
            lappend row [ratio $mine $theirs]
        }
    }
    return $row
}

# a figure through a format, or a dash where it is missing
proc ibt::sheet::dash_or {format value} {
    if {$value eq "-"} {
        return -
    }
    return [$format $value]
}

# input capacitance at tt and ss, and each output's max_capacitance
proc ibt::sheet::pin_section {views} {
    set ours [lindex [dict get $views ours_tt_025C_1v80] 2]
    set rows {}
    foreach input [pins $ours input] {
        lappend rows [pin_row $views $input input capacitance]
    }
    foreach output [pins $ours output] {
        lappend rows [pin_row $views $output "output, max_capacitance" max_capacitance]
    }
    set text "## Pins\n\nCapacitance in fF from each Liberty. The output rows give max_capacitance, which\
        Ibtrim sets at tt and keeps at ss. A dash marks a pin or a figure that a cell does not have.\n\n"
    append text [table {Pin Direction "Ibtrim tt" "hd tt" Ratio "Ibtrim ss" "hd ss" Ratio "hs tt" Ratio} $rows]
    return $text
}

# the transistors of the schematic
proc ibt::sheet::transistor_section {root cell} {
    set rows [lmap device [transistors [file join $root cdl $cell.cdl] $cell] {
        lassign $device name model width length count
        list $name $model $width $length $count
    }]
    set text "## Transistors\n\nFrom the schematic `cdl/$cell.cdl`. m is the number of parallel devices.\n\n"
    append text [table {Device Model "W (um)" "L (um)" m} $rows]
    return $text
}
