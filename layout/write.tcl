# Writing a cell's views

# draw one cell and write its .mag, GDS and LEF under build
proc ibt::draw::write {name source build} {
    set cell [read_source $source]
    set plan [plan $cell]
    foreach folder {mag gds lef} {
        file mkdir [file join $build $folder]
    }
    drc off
    units internal
    cellname rename (UNNAMED) $name
    load $name
    render $plan
    property LEFclass CORE
    property LEFsite $ibt::template::site_name
    property LEFsymmetry "X Y"
    select top cell
    gds write [file join $build gds $name.gds]
    set lef [file join $build lef $name.lef]
    lef write $lef
    stamp $lef "# Written by layout/drawcell.tcl (Magic lef write) from layout/cells/$name.tcl; do not edit."

    # save last, because a save to a path renames the cell after the path
    save [file join $build mag $name.mag]
    return $plan
}

# put a generator line on top of a written file
proc ibt::draw::stamp {path line} {
    ibt::files::write $path "$line\n[ibt::files::read $path]"
}

# the site LEF, from the template
proc ibt::draw::site_lef {path} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# Written by layout/drawcell.tcl from tech/template.tcl; do not edit."
    puts $channel "VERSION 5.7 ;"
    puts $channel "SITE $ibt::template::site_name"
    puts $channel "  CLASS CORE ;"
    puts $channel "  SYMMETRY Y ;"
    puts $channel [format "  SIZE %.3f BY %.3f ;" $ibt::template::site_width $ibt::template::site_height]
    puts $channel "END $ibt::template::site_name"
    puts $channel "END LIBRARY"
    close $channel
}
