#!/usr/bin/env tclsh
# Write the ORFS platform ibt130
#
#   tclsh tech/platform.tcl
#
# It reads $FLOW_HOME/platforms/sky130hs and writes build/platform/ibt130/.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech template.tcl]
source [file join $root tech files.tcl]

namespace eval ibt::platform {
    # files of the sky130hs platform that ibt130 takes as they are
    variable kept {fastroute.tcl setRC.tcl rcx_patterns.rules fill.json}
}

# the SITE blocks of a LEF text, and the text without them, as {sites rest first}
# where first is the line at which the first SITE stood
proc ibt::platform::split_sites {text} {
    set sites {}
    set rest {}
    set first -1
    set inside ""
    foreach line [split $text \n] {
        if {$inside eq "" && [regexp {^SITE\s+(\S+)\s*$} $line -> inside]} {
            if {$first < 0} { set first [llength $rest] }
            lappend sites $line
            continue
        }
        if {$inside ne ""} {
            lappend sites $line
            if {[regexp "^END\\s+$inside\\s*\$" $line]} { set inside "" }
            continue
        }
        lappend rest $line
    }
    if {$inside ne ""} {
        error "SITE $inside has no END"
    }
    return [list $sites $rest $first]
}

# the nwell and pwell layers, written as the kit's hd technology LEF defines them
proc ibt::platform::wells {} {
    set lines {}
    foreach {layer type} {nwell NWELL pwell PWELL} {
        lappend lines "LAYER $layer" "  TYPE MASTERSLICE ;" "  PROPERTY LEF58_TYPE \"TYPE $type ;\" ;" "END $layer" ""
    }
    return $lines
}

# The technology LEF with every SITE replaced by the sites of the site LEF, and
# the wells defined ahead of its first layer. sky130hs defines no well, and
# without one OpenROAD drops every VPB and VNB pin shape and the tap's VPWR.
proc ibt::platform::tech_lef {tlef sitelef} {
    lassign [split_sites $sitelef] sites
    if {![llength $sites]} {
        error "the site LEF holds no SITE"
    }
    lassign [split_sites $tlef] old rest first
    if {![llength $old]} {
        error "the technology LEF holds no SITE to replace"
    }
    foreach layer {nwell pwell} {
        if {[lsearch -regexp $rest "^LAYER\\s+$layer\\s*\$"] >= 0} {
            error "the technology LEF defines $layer already"
        }
    }
    if {![regexp {\mPROPERTYDEFINITIONS\M(.*?)\mEND PROPERTYDEFINITIONS\M} $tlef -> properties]
        || ![regexp {\mLAYER\s+LEF58_TYPE\s+STRING\M} $properties]} {
        error "the technology LEF defines no LEF58_TYPE layer property"
    }
    set lines [linsert $rest $first {*}$sites]
    set layer [lsearch -regexp $lines {^LAYER\s}]
    if {$layer < 0} {
        error "the technology LEF defines no layer"
    }
    return [join [linsert $lines $layer {*}[wells]] \n]
}

# the cell LEFs as one file: the first one's header, every MACRO, one END LIBRARY
proc ibt::platform::cell_lef {paths} {
    set header ""
    set macros {}
    foreach path $paths {
        set text [ibt::files::read $path]
        set start [string first "\nMACRO " $text]
        if {$start < 0} {
            error "$path holds no MACRO"
        }
        if {$header eq ""} {
            set header [string range $text 0 $start]
            set header [regsub {^#[^\n]*\n} $header ""]
        }
        set end [string last "\nEND LIBRARY" $text]
        lappend macros [string trim [string range $text $start+1 [expr {$end < 0 ? "end" : $end}]]]
    }
    return "# Written by tech/platform.tcl from lef/*.lef; do not edit.\n$header[join $macros \n\n]\nEND LIBRARY\n"
}

# one make_tracks line for each layer of the template's track table
proc ibt::platform::tracks {} {
    set lines [list "# Written by tech/platform.tcl from tech/template.tcl; do not edit."]
    foreach row $ibt::template::tracks {
        lassign $row layer xpitch xoffset ypitch yoffset
        lappend lines "make_tracks $layer -x_offset $xoffset -x_pitch $xpitch -y_offset $yoffset -y_pitch $ypitch"
    }
    return [join $lines \n]\n
}

# the KLayout technology, pointed at this platform's layer properties
proc ibt::platform::klayout_tech {lyt folder} {
    set text [regsub {<base-path>[^<]*</base-path>} $lyt "<base-path>$folder</base-path>"]
    return [regsub {<layer-properties_file>[^<]*</layer-properties_file>} $text \
        {<layer-properties_file>ibt130.lyp</layer-properties_file>}]
}

proc ibt::platform::write {root} {
    if {![info exists ::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }
    set source [file join $::env(FLOW_HOME) platforms sky130hs]
    set folder [file join $root build platform ibt130]
    file delete -force $folder
    file mkdir $folder

    # the kit's layer rules with the ibtunit site and the wells, and the template's tracks
    ibt::files::write [file join $folder lef ibt130.tlef] "# Written by tech/platform.tcl from sky130hs and lef/ibtrim_site.lef; do not edit.\n[tech_lef \
        [ibt::files::read [file join $source lef sky130_fd_sc_hs.tlef]] [ibt::files::read [file join $root lef ibtrim_site.lef]]]"
    ibt::files::write [file join $folder make_tracks.tcl] [tracks]

    # Ibtrim's own cells
    set lefs [lsort [glob -nocomplain -directory [file join $root lef] ibt_*.lef]]
    ibt::files::write [file join $folder lef ibtrim_merged.lef] [cell_lef $lefs]
    ibt::files::write [file join $folder lib ibtrim__tt_025C_1v80.lib] [ibt::files::read [file join $root lib ibtrim__tt_025C_1v80.lib]]
    set names [lmap path $lefs {file rootname [file tail $path]}]
    foreach name $names {
        set gds [file join $root build gds $name.gds]
        if {![file readable $gds]} {
            error "$gds is missing; run make draw"
        }
        file mkdir [file join $folder gds]
        file copy $gds [file join $folder gds $name.gds]
    }

    # the platform's own settings, and the sky130hs files that it keeps
    foreach name {config.mk pdn.tcl tapcell.tcl} {
        ibt::files::write [file join $folder $name] [ibt::files::read [file join $root blocks platform $name]]
    }
    variable kept
    foreach name $kept {
        file copy [file join $source $name] [file join $folder $name]
    }
    # The KLayout technology comes from sky130hd, whose LEF/DEF options carry
    # the names that KLayout 0.30 reads. With sky130hs's older names the routes
    # of the final GDS landed on unmapped layers 1/0 to 12/0.
    set hd [file join $::env(FLOW_HOME) platforms sky130hd]
    file copy [file join $hd sky130hd.lyp] [file join $folder ibt130.lyp]
    ibt::files::write [file join $folder ibt130.lyt] [klayout_tech [ibt::files::read [file join $hd sky130hd.lyt]] $folder]
    puts "platform: ibt130 with [llength $names] cells in $folder"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ibt::platform::write $root} message]} {
        puts stderr "platform: $message"
        exit 1
    }
}
