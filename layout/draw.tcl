# Ibtrim drawing library

# Geometry is worked out in whole nanometres by plain Tcl, so tclsh can test it.
# Only ibt::draw::render and ibt::draw::write need Magic.

namespace eval ibt::draw {
    variable here [file dirname [file normalize [info script]]]
}

source [file join $ibt::draw::here .. tech template.tcl]
source [file join $ibt::draw::here .. tech rules.tcl]

# convert between um and nm
proc ibt::draw::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}

proc ibt::draw::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc ibt::draw::rule {name} {
    return [nm [ibt::rules::drawn $name]]
}

proc ibt::draw::kitrule {name} {
    return [nm [ibt::rules::kit $name]]
}

# ---------------------------------------------------------------------------
# Cell sources

# read a cell source into a dict: kind, devices, ports, sites
proc ibt::draw::read_source {path} {
    if {![file readable $path]} {
        error "cell source $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # evaluate the source in a safe interpreter that knows only the cell words
    set worker [interp create -safe]
    foreach word {device ports tap fill} {
        interp alias $worker $word {} ibt::draw::source_$word
    }
    variable collected [dict create kind logic devices {} ports {} sites 0]
    set command ""
    set first 0
    set number 0
    set failed 0
    foreach line [split $text \n] {
        incr number
        if {$command eq ""} {
            set first $number
        }
        append command $line \n
        if {![info complete $command]} {
            continue
        }
        # run each whole command alone, so that an error names its line
        set failed [catch {interp eval $worker $command} message]
        set command ""
        if {$failed} {
            break
        }
    }
    interp delete $worker
    if {$failed} {
        error "cell source $path line $first: $message"
    }
    if {[string trim $command] ne ""} {
        error "cell source $path line $first: the command never ends (an open brace, bracket or quote)"
    }

    set result $collected
    if {[dict get $result kind] eq "logic"} {
        if {[llength [dict get $result devices]] == 0} {
            error "cell source $path: no device, tap or fill line"
        }
        check_ports $path $result
    }
    return $result
}

proc ibt::draw::source_device {kind name args} {
    variable collected
    if {$kind ni {n p}} {
        error "device $name: kind must be n or p, not '$kind'"
    }
    if {[llength $args] % 2} {
        error "device $name: options must come in pairs"
    }
    set device [dict create kind $kind name $name fingers 1]
    foreach {option value} $args {
        switch -- $option {
            -w       { dict set device w $value }
            -fingers { dict set device fingers $value }
            -gate    { dict set device gate $value }
            -left    { dict set device left $value }
            -right   { dict set device right $value }
            default  { error "device $name: unknown option '$option'" }
        }
    }
    foreach key {w gate left right} {
        if {![dict exists $device $key]} {
            error "device $name: -$key is missing"
        }
    }
    check_width $name [dict get $device w]
    set fingers [dict get $device fingers]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "device $name: -fingers must be a whole number from 1, not '$fingers'"
    }
    foreach key {gate left right} {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $device $key]]} {
            error "device $name: -$key '[dict get $device $key]' is not a net name"
        }
    }
    dict set device w [nm [dict get $device w]]
    dict lappend collected devices $device
    return
}

# refuse widths under the least width and in the avoided band
proc ibt::draw::check_width {name w} {
    if {![string is double -strict $w]} {
        error "device $name: width '$w' is not a number"
    }
    set least [nm $ibt::template::least_width]
    lassign $ibt::template::avoided_widths low high
    if {[nm $w] < $least} {
        error "device $name: width $w um is under the least width $ibt::template::least_width um"
    }
    if {[nm $w] >= [nm $low] && [nm $w] < [nm $high]} {
        error "device $name: width $w um lies in the avoided band from $low um to $high um"
    }
}

proc ibt::draw::source_ports {args} {
    variable collected
    if {[llength $args] == 0} {
        error "ports: no port named"
    }
    dict set collected ports $args
    return
}

proc ibt::draw::source_tap {args} {
    variable collected
    if {[llength $args]} {
        error "tap takes no options"
    }
    dict set collected kind tap
    dict set collected sites 1
    dict set collected ports {VGND VPWR}
    return
}

proc ibt::draw::source_fill {args} {
    variable collected
    set sites 1
    foreach {option value} $args {
        if {$option ne "-sites"} {
            error "fill: unknown option '$option'"
        }
        set sites $value
    }
    if {![string is integer -strict $sites] || $sites < 1} {
        error "fill: -sites must be a whole number from 1, not '$sites'"
    }
    dict set collected kind fill
    dict set collected sites $sites
    dict set collected ports {VGND VNB VPB VPWR}
    return
}

# every port is a net of the cell, and the four supplies are there
proc ibt::draw::check_ports {path cell} {
    set ports [dict get $cell ports]
    if {[llength $ports] == 0} {
        error "cell source $path: no ports line"
    }
    set nets {VNB VPB}
    foreach device [dict get $cell devices] {
        lappend nets [dict get $device gate] [dict get $device left] [dict get $device right]
    }
    foreach supply {VGND VNB VPB VPWR} {
        if {$supply ni $ports} {
            error "cell source $path: port $supply is missing"
        }
    }
    foreach port $ports {
        if {$port ni $nets} {
            error "cell source $path: port $port is on no device"
        }
    }
}

# ---------------------------------------------------------------------------
# Rows of fingers

# one row as gates and the diffusion regions between them
proc ibt::draw::row {devices kind} {
    set gates {}
    set regions {}
    set joins {}
    set previous ""
    foreach device $devices {
        if {[dict get $device kind] ne $kind} {
            continue
        }
        for {set i 0} {$i < [dict get $device fingers]} {incr i} {
            # alternate source and drain so that fingers share diffusion
            if {$i % 2 == 0} {
                set left [dict get $device left]
                set right [dict get $device right]
            } else {
                set left [dict get $device right]
                set right [dict get $device left]
            }
            set w [dict get $device w]
            if {$previous ne "" && [dict get [lindex $regions end] net] eq $left} {
                # share the last region
                set last [lindex $regions end]
                dict set last wr $w
                dict set last end 0
                lset regions end $last
                lappend joins shared
            } else {
                if {$previous ne ""} {
                    lappend joins break
                }
                lappend regions [dict create net $left wl 0 wr $w end 1]
            }
            set leftregion [expr {[llength $regions] - 1}]
            lappend regions [dict create net $right wl $w wr 0 end 1]
            lappend gates [dict create net [dict get $device gate] w $w \
                left $leftregion right [expr {$leftregion + 1}] device [dict get $device name]]
            set previous $device
        }
    }
    return [dict create gates $gates regions $regions joins $joins]
}

# a region needs contacts unless it is an inner node of a series stack
proc ibt::draw::mark_contacts {rows ports} {
    set count [dict create]
    set gatenets {}
    foreach kind {n p} {
        foreach region [dict get $rows $kind regions] {
            dict incr count [dict get $region net]
        }
        foreach gate [dict get $rows $kind gates] {
            lappend gatenets [dict get $gate net]
        }
    }
    foreach kind {n p} {
        set marked {}
        foreach region [dict get $rows $kind regions] {
            set net [dict get $region net]
            set contacted [expr {$net in $ports || $net in {VGND VPWR} || $net in $gatenets
                || [dict get $count $net] > 1}]
            dict set region contacted $contacted
            lappend marked $region
        }
        dict set rows $kind regions $marked
    }
    return $rows
}

# length of a region along x, between gate edges or out to its diffusion end
proc ibt::draw::region_length {region} {
    set cut [kitrule licon.1]
    set togate [rule licon.11]
    if {[dict get $region end]} {
        if {[dict get $region contacted]} {
            return [expr {$togate + $cut + [rule licon.5c]}]
        }
        return [rule poly.7]
    }
    if {[dict get $region contacted]} {
        return [expr {2 * $togate + $cut}]
    }
    return [rule poly.2]
}

# x of every gate centre and the cell width, from the drawn rules
proc ibt::draw::place_gates {rows} {
    set gate [nm $ibt::template::gate_length]
    set half [expr {$gate / 2}]
    set edge [nm [ibt::rules::edge difftap.3]]
    set space [rule difftap.3]
    set ncount [llength [dict get $rows n gates]]
    set pcount [llength [dict get $rows p gates]]
    if {$ncount != $pcount} {
        error "the n row has $ncount gates and the p row $pcount; the drawing library pairs them one to one"
    }
    if {$ncount == 0} {
        error "the cell has no gate"
    }

    # each gate sits as far left as both rows allow
    set centres {}
    for {set i 0} {$i < $ncount} {incr i} {
        set x 0
        foreach kind {n p} {
            set regions [dict get $rows $kind regions]
            set this [lindex [dict get $rows $kind gates] $i]
            set left [lindex $regions [dict get $this left]]
            if {$i == 0} {
                set need [expr {$edge + [region_length $left] + $half}]
            } elseif {[lindex [dict get $rows $kind joins] [expr {$i - 1}]] eq "shared"} {
                set need [expr {[lindex $centres end] + $gate + [region_length $left]}]
            } else {
                set before [lindex [dict get $rows $kind gates] [expr {$i - 1}]]
                set right [lindex $regions [dict get $before right]]
                set need [expr {[lindex $centres end] + $half + [region_length $right] \
                    + $space + [region_length $left] + $half}]
            }
            if {$need > $x} {
                set x $need
            }
        }
        lappend centres $x
    }

    # the last region and the edge rule set the span
    set span 0
    foreach kind {n p} {
        set last [lindex [dict get $rows $kind gates] end]
        set right [lindex [dict get $rows $kind regions] [dict get $last right]]
        set need [expr {[lindex $centres end] + $half + [region_length $right] + $edge}]
        if {$need > $span} {
            set span $need
        }
    }
    set site [nm $ibt::template::site_width]
    set sites [expr {($span + $site - 1) / $site}]
    return [dict create centres $centres span $span sites $sites width [expr {$sites * $site}]]
}

# least whole number of sites that holds a device list
proc ibt::draw::sites {devices {ports {}}} {
    set rows [dict create n [row $devices n] p [row $devices p]]
    set rows [mark_contacts $rows $ports]
    return [dict get [place_gates $rows] sites]
}

# ---------------------------------------------------------------------------
# Plans: every shape as {layer x1 y1 x2 y2 net}, in nm

# the numbers that drawing uses, in nm
proc ibt::draw::metrics {} {
    set m [dict create]
    dict set m gate     [nm $ibt::template::gate_length]
    dict set m cut      [kitrule licon.1]
    dict set m cutspace [rule licon.2]
    dict set m togate   [rule licon.11]
    dict set m cutend   [rule licon.5a]
    dict set m tapend   [rule licon.7]
    dict set m lienc    [rule li.5]
    dict set m lispace  [rule li.3]
    dict set m polyspace [rule poly.2]
    dict set m endcap   [rule poly.8]
    dict set m padside  [rule licon.8]
    dict set m padend   [rule licon.8a]
    dict set m padtodiff  [rule licon.14]
    dict set m padtopdiff [rule licon.9]
    dict set m npc      [nm $ibt::rules::npc_grow]
    dict set m npcspace [rule npc.2]
    dict set m npcedge  [nm [ibt::rules::edge npc.2]]
    dict set m polyedge [nm [ibt::rules::edge poly.2]]
    dict set m diffedge [nm [ibt::rules::edge difftap.3]]
    dict set m height   [nm $ibt::template::site_height]
    dict set m site     [nm $ibt::template::site_width]
    dict set m innerlo  [nm $ibt::template::inner_li_bottom]
    dict set m innerhi  [nm $ibt::template::inner_li_top]
    # the n row stands on its bottom edge and the p row hangs from its top edge
    dict set m nbottom  [expr {[dict get $m polyedge] + [dict get $m endcap]}]
    dict set m ptop     [expr {[dict get $m height] - [dict get $m nbottom]}]
    return $m
}

# rails, mcons, wells and the cell's properties
proc ibt::draw::frame {width {tap 0}} {
    set m [metrics]
    set height [dict get $m height]
    set rail [expr {[nm $ibt::template::rail_width] / 2}]
    set railli [expr {[nm $ibt::template::rail_li_width] / 2}]
    set half [expr {[dict get $m cut] / 2}]
    set shapes {}
    foreach {net y} [list VGND 0 VPWR $height] {
        lappend shapes [list metal1 0 [expr {$y - $rail}] $width [expr {$y + $rail}] $net]
        lappend shapes [list li 0 [expr {$y - $railli}] $width [expr {$y + $railli}] $net]
        set pitch [nm $ibt::template::rail_mcon_pitch]
        for {set x [nm $ibt::template::rail_mcon_x0]} {$x < $width} {incr x $pitch} {
            lappend shapes [list mcon [expr {$x - $half}] [expr {$y - $half}] \
                [expr {$x + $half}] [expr {$y + $half}] $net]
        }
    }
    set side [nm $ibt::template::nwell_side]
    set nwell [list nwell -$side [nm $ibt::template::nwell_bottom] \
        [expr {$width + $side}] [nm $ibt::template::nwell_top] VPB]
    lappend shapes $nwell
    if {!$tap} {
        lappend shapes [list pwell 0 0 $width [nm $ibt::template::nwell_bottom] VNB]
    }
    return $shapes
}

# implant and marker rectangles that Magic adds to its GDS
proc ibt::draw::hints {width {tap 0}} {
    set height [nm $ibt::template::site_height]
    set low [list 0 [nm $ibt::template::nsdm_bottom] $width [nm $ibt::template::nsdm_top]]
    set high [list 0 [nm $ibt::template::psdm_bottom] $width [nm $ibt::template::psdm_top]]
    set marker [list 0 0 $width $height]
    if {!$tap} {
        return [dict create NSDM $low PSDM $high STDCELL $marker]
    }
    return [dict create {*}[tap_implants $width] STDCELL $marker]
}

# implants of a tap cell, which turns them round: p+ at the bottom, n+ at the top
proc ibt::draw::tap_implants {width} {
    set height [nm $ibt::template::site_height]
    # stay clear of the other row's implants that reach across the rail
    set reach [expr {-[nm $ibt::template::nsdm_bottom]}]
    # keep the p+ corner clear of the neighbour's p+ above the middle line
    set split [expr {[nm $ibt::template::psdm_bottom] - [rule nsd.2]}]
    return [dict create PSDM [list 0 $reach $width $split] \
        NSDM [list 0 $split $width [expr {$height - $reach}]]]
}

# y span of a finger of width w in a row
proc ibt::draw::yspan {kind w} {
    set m [metrics]
    if {$kind eq "n"} {
        return [list [dict get $m nbottom] [expr {[dict get $m nbottom] + $w}]]
    }
    return [list [expr {[dict get $m ptop] - $w}] [dict get $m ptop]]
}

# cut rectangles of a region; rail regions crowd their rail, the rest the middle
proc ibt::draw::cuts {kind rail cx h} {
    set m [metrics]
    set cut [dict get $m cut]
    set step [expr {$cut + [dict get $m cutspace]}]
    set count [ibt::rules::cut_count [expr {$h / 1000.0}] diff]
    lassign [yspan $kind $h] y1 y2
    set end [dict get $m cutend]
    if {($kind eq "n") == $rail} {
        set first [expr {$y1 + $end}]
        set direction 1
    } else {
        set first [expr {$y2 - $end - $cut}]
        set direction -1
    }
    set rects {}
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$first + $direction * $i * $step}]
        lappend rects [list [expr {$cx - $cut / 2}] $y [expr {$cx + $cut / 2}] [expr {$y + $cut}]]
    }
    return [lsort -integer -index 1 $rects]
}

# nearest li1 pin track to x inside a cell of this width
proc ibt::draw::track {x width} {
    set x0 [nm $ibt::template::pin_x0]
    set pitch [nm $ibt::template::pin_x_pitch]
    set k [expr {round(double($x - $x0) / $pitch)}]
    set last [expr {($width - $x0) / $pitch}]
    if {$k < 0} { set k 0 }
    if {$k > $last} { set k $last }
    return [expr {$x0 + $k * $pitch}]
}

# met1 pin track ys
proc ibt::draw::met1_tracks {} {
    set ys {}
    for {set j 0} {$j < $ibt::template::pin_y_count} {incr j} {
        lappend ys [nm [expr {$ibt::template::pin_y0 + $j * $ibt::template::pin_y_pitch}]]
    }
    return $ys
}

# how many met1 tracks can drop an mcon onto this li1 rectangle at x
proc ibt::draw::tracks_reached {rect x} {
    lassign $rect x1 y1 x2 y2
    set half [expr {[nm [ibt::rules::kit ct.1]] / 2}]
    if {$x - $half < $x1 || $x + $half > $x2} {
        return 0
    }
    set count 0
    foreach y [met1_tracks] {
        if {$y - $half >= $y1 && $y + $half <= $y2} {
            incr count
        }
    }
    return $count
}

# two rectangles are at least space apart along x or along y
proc ibt::draw::clear {a b space} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$bx1 - $ax2 >= $space || $ax1 - $bx2 >= $space
        || $by1 - $ay2 >= $space || $ay1 - $by2 >= $space}]
}

# the whole plan of a logic cell
proc ibt::draw::plan_logic {cell} {
    set m [metrics]
    set devices [dict get $cell devices]
    set ports [dict get $cell ports]
    set rows [mark_contacts [dict create n [row $devices n] p [row $devices p]] $ports]
    set placed [place_gates $rows]
    set width [dict get $placed width]
    set centres [dict get $placed centres]
    set half [expr {[dict get $m gate] / 2}]
    set cuthalf [expr {[dict get $m cut] / 2}]
    set lienc [dict get $m lienc]

    set shapes [frame $width]
    set labels {}
    set columns {}
    set ntop 0
    set pbottom [dict get $m height]

    # draw each row's diffusion, then its contacts
    foreach kind {n p} {
        set gates [dict get $rows $kind gates]
        set regions [dict get $rows $kind regions]
        set rail [expr {$kind eq "n" ? "VGND" : "VPWR"}]
        foreach gate $gates x $centres {
            lassign [yspan $kind [dict get $gate w]] y1 y2
            lappend shapes [list ${kind}diff [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 ""]
            if {$kind eq "n" && $y2 > $ntop} { set ntop $y2 }
            if {$kind eq "p" && $y1 < $pbottom} { set pbottom $y1 }
        }
        set index 0
        foreach region $regions {
            set before ""
            set after ""
            foreach gate $gates x $centres {
                if {[dict get $gate right] == $index} { set before $x }
                if {[dict get $gate left] == $index} { set after $x }
            }
            set length [region_length $region]
            if {$before ne "" && $after ne ""} {
                set x1 [expr {$before + $half}]
                set x2 [expr {$after - $half}]
            } elseif {$after ne ""} {
                set x2 [expr {$after - $half}]
                set x1 [expr {$x2 - $length}]
            } else {
                set x1 [expr {$before + $half}]
                set x2 [expr {$x1 + $length}]
            }
            set wl [dict get $region wl]
            set wr [dict get $region wr]
            set net [dict get $region net]
            if {$wl == 0 || $wr == 0 || $wl == $wr} {
                set h [expr {max($wl, $wr)}]
                lassign [yspan $kind $h] y1 y2
                lappend shapes [list ${kind}diff $x1 $y1 $x2 $y2 $net]
            } else {
                # unequal fingers meet in the middle of their shared region
                set h [expr {min($wl, $wr)}]
                set middle [expr {(($x1 + $x2) / 10) * 5}]
                lassign [yspan $kind $wl] y1 y2
                lappend shapes [list ${kind}diff $x1 $y1 $middle $y2 $net]
                lassign [yspan $kind $wr] y1 y2
                lappend shapes [list ${kind}diff $middle $y1 $x2 $y2 $net]
            }
            if {[dict get $region contacted]} {
                if {$before ne "" && $after ne ""} {
                    set cx [expr {($x1 + $x2) / 2}]
                } elseif {$after ne ""} {
                    set cx [expr {$x2 - [dict get $m togate] - $cuthalf}]
                } else {
                    set cx [expr {$x1 + [dict get $m togate] + $cuthalf}]
                }
                set cutrects [cuts $kind [expr {$net eq $rail}] $cx $h]
                foreach rect $cutrects {
                    lappend shapes [list ${kind}dc {*}$rect $net]
                }
                set low [expr {[lindex $cutrects 0 1] - $lienc}]
                set high [expr {[lindex $cutrects end 3] + $lienc}]
                if {$net eq $rail} {
                    if {$kind eq "n"} { set low 0 } else { set high [dict get $m height] }
                } elseif {$low < [dict get $m innerlo] || $high > [dict get $m innerhi]} {
                    error "net $net: its contacts at width [um $h] push li1 past the inner band"
                }
                lappend columns [dict create kind $kind net $net cx $cx \
                    li [list [expr {$cx - $cuthalf}] $low [expr {$cx + $cuthalf}] $high] \
                    top [lindex $cutrects end 3] bottom [lindex $cutrects 0 1]]
            }
            incr index
        }
    }

    # join each net's n and p columns through the middle band
    set liobstacles {}
    set nets {}
    foreach column $columns {
        dict lappend nets [dict get $column net] $column
    }
    set band [expr {($ntop + $pbottom) / 2}]
    set pins [dict create]
    dict for {net list} $nets {
        if {$net in {VGND VPWR}} {
            foreach column $list {
                lappend shapes [list li {*}[dict get $column li] $net]
                lappend liobstacles [list {*}[dict get $column li] $net]
            }
            continue
        }
        set kinds {}
        foreach column $list {
            lappend kinds [dict get $column kind]
        }
        if {[llength $list] > 2 || [llength [lsort -unique $kinds]] != [llength $kinds]} {
            error "net $net has more than one contacted region in a row; the drawing library joins one n and one p region"
        }
        lassign [dict get [lindex $list 0] li] x1 y1 x2 y2
        foreach column [lrange $list 1 end] {
            lassign [dict get $column li] cx1 cy1 cx2 cy2
            if {$cx1 != $x1} {
                error "net $net: its n and p contacts are not in one column"
            }
            set y1 [expr {min($y1, $cy1)}]
            set y2 [expr {max($y2, $cy2)}]
        }
        set rect [list $x1 $y1 $x2 $y2]
        if {$net in $ports} {
            # widen the column over the nearest pin track
            set cx [expr {($x1 + $x2) / 2}]
            set t [track $cx $width]
            if {abs($t - $cx) > 2 * $cuthalf} {
                error "net $net: no pin track within reach of its column at [um $cx]"
            }
            set rect [list [expr {min($x1, $t - $cuthalf)}] $y1 [expr {max($x2, $t + $cuthalf)}] $y2]
            if {[tracks_reached $rect $t] < $ibt::template::pin_least_tracks} {
                error "pin $net reaches fewer than $ibt::template::pin_least_tracks met1 tracks"
            }
            # label the pin where no cut lies under it
            if {[llength $list] == 2} {
                set ly $band
                set best ""
                foreach y [met1_tracks] {
                    if {$y > $ntop && $y < $pbottom && ($best eq "" || abs($y - $band) < abs($best - $band))} {
                        set best $y
                    }
                }
                if {$best ne ""} { set ly $best }
            } elseif {[dict get [lindex $list 0] kind] eq "n"} {
                set ly [expr {[dict get [lindex $list 0] top] + $lienc / 2}]
            } else {
                set ly [expr {[dict get [lindex $list 0] bottom] - $lienc / 2}]
            }
            dict set pins $net [list locali $t $ly]
        }
        lappend shapes [list li {*}$rect $net]
        lappend liobstacles [list {*}$rect $net]
    }

    # poly columns: one gate net from the n row through the p row
    set polys {}
    foreach ngate [dict get $rows n gates] pgate [dict get $rows p gates] x $centres {
        set net [dict get $ngate net]
        if {[dict get $pgate net] ne $net} {
            error "gate at [um $x] is $net in the n row and [dict get $pgate net] in the p row; the drawing library draws only shared gates"
        }
        set rect [list [expr {$x - $half}] [expr {[dict get $m nbottom] - [dict get $m endcap]}] \
            [expr {$x + $half}] [expr {[dict get $m ptop] + [dict get $m endcap]}]]
        lappend shapes [list poly {*}$rect $net]
        lappend polys [list {*}$rect $net]
    }

    # gate contacts, one pad for each run of gates on one net
    set groups {}
    set seen {}
    set previous ""
    foreach gate [dict get $rows n gates] x $centres {
        set net [dict get $gate net]
        if {$net eq $previous} {
            lset groups end 2 [expr {$x + $half}]
        } else {
            if {$net in $seen} {
                error "gate net $net is split by another gate; the drawing library joins neighbouring gates only"
            }
            lappend seen $net
            lappend groups [list $net [expr {$x - $half}] [expr {$x + $half}]]
        }
        set previous $net
    }
    set npcs {}
    foreach group $groups {
        lassign $group net gx1 gx2
        set pad [place_pad $m $width $net $gx1 $gx2 $ntop $pbottom $liobstacles $polys $npcs]
        dict with pad {
            lappend shapes [list poly {*}$poly $net]
            lappend shapes [list pc {*}$cut $net]
            lappend shapes [list li {*}$li $net]
            lappend liobstacles [list {*}$li $net]
            lappend polys [list {*}$poly $net]
            lappend npcs [list {*}$npc $net]
            if {$net in $ports} {
                dict set pins $net [list locali $track $labely]
            }
        }
    }

    # port labels in the order of the ports line
    foreach port $ports {
        if {$port in {VGND VPWR VNB VPB}} {
            continue
        }
        if {![dict exists $pins $port]} {
            error "port $port has no pin drawn"
        }
        set direction [expr {[dict exists $nets $port] ? "output" : "input"}]
        dict set pins $port [list {*}[dict get $pins $port] $direction signal]
    }
    return [dict create sites [dict get $placed sites] width $width shapes $shapes \
        labels [labels $ports $width $pins] hints [hints $width]]
}

# one label a port, numbered in port order; supplies go on rails and wells
proc ibt::draw::labels {ports width pins} {
    set m [metrics]
    set height [dict get $m height]
    # stand between the first two rail mcons
    set x [expr {[nm $ibt::template::rail_mcon_x0] + [dict get $m cut]}]
    dict set pins VGND [list metal1 $x 0 bidirectional ground]
    dict set pins VPWR [list metal1 $x $height bidirectional power]
    dict set pins VNB [list pwell $x [expr {[nm $ibt::template::nwell_bottom] / 2}] bidirectional ground]
    dict set pins VPB [list nwell $x [expr {($height + [nm $ibt::template::nwell_top]) / 2}] bidirectional power]
    set labels {}
    set index 1
    foreach port $ports {
        lappend labels [list $port {*}[dict get $pins $port] $index]
        incr index
    }
    return $labels
}

# place one gate pad in the middle band, on a pin track where it can
proc ibt::draw::place_pad {m width net gx1 gx2 ntop pbottom liobstacles polys npcs} {
    set cuthalf [expr {[dict get $m cut] / 2}]
    set padx [expr {$cuthalf + [dict get $m padside]}]
    set pady [expr {$cuthalf + [dict get $m padend]}]
    set npc [expr {$cuthalf + [dict get $m npc]}]
    set lowest [expr {$ntop + [dict get $m padtodiff] + $cuthalf}]
    set highest [expr {$pbottom - [dict get $m padtopdiff] - $cuthalf}]
    set band [expr {($ntop + $pbottom) / 2}]
    set centre [expr {($gx1 + $gx2) / 2}]
    set ys [met1_tracks]

    # try track pairs nearest the middle of the band first
    set pairs {}
    for {set j 0} {$j + 1 < [llength $ys]} {incr j} {
        set low [lindex $ys $j]
        set high [lindex $ys [expr {$j + 1}]]
        lappend pairs [list [expr {abs(($low + $high) / 2 - $band)}] $low $high]
    }
    set xs {}
    for {set x [expr {[dict get $m npcedge] + $npc}]} {$x <= $width - [dict get $m npcedge] - $npc} {incr x 5} {
        lappend xs [list [expr {abs($x - [track $x $width])}] [expr {abs($x - $centre)}] $x]
    }
    set xs [lsort -integer -index 1 $xs]
    set xs [lsort -integer -index 0 $xs]

    foreach pair [lsort -integer -index 0 $pairs] {
        lassign $pair -> low high
        # the cut sits inside the pin's li1 with its enclosure, and clear of diffusion
        set ymin [expr {max($low + [dict get $m lienc], $lowest)}]
        set ymax [expr {min($high - [dict get $m lienc], $highest)}]
        if {$ymin > $ymax} {
            continue
        }
        set y [expr {min(max($band, $ymin), $ymax) / 5 * 5}]
        if {$y < $ymin} { incr y 5 }
        foreach candidate $xs {
            set x [lindex $candidate 2]
            set t [track $x $width]
            if {abs($x - $t) > 2 * $cuthalf} {
                continue
            }
            set li [list [expr {min($x, $t) - $cuthalf}] [expr {$low - $cuthalf}] \
                [expr {max($x, $t) + $cuthalf}] [expr {$high + $cuthalf}]]
            set poly [list [expr {min($x - $padx, $gx1)}] [expr {$y - $pady}] \
                [expr {max($x + $padx, $gx2)}] [expr {$y + $pady}]]
            set npcrect [list [expr {$x - $npc}] [expr {$y - $npc}] [expr {$x + $npc}] [expr {$y + $npc}]]
            if {[lindex $poly 0] < [dict get $m polyedge] || [lindex $poly 2] > $width - [dict get $m polyedge]} {
                continue
            }
            set fits 1
            foreach other $liobstacles {
                if {[lindex $other 4] ne $net && ![clear $li $other [dict get $m lispace]]} { set fits 0; break }
            }
            foreach other $polys {
                if {!$fits} break
                if {[lindex $other 4] ne $net && ![clear $poly $other [dict get $m polyspace]]} { set fits 0 }
            }
            foreach other $npcs {
                if {!$fits} break
                if {![clear $npcrect $other [dict get $m npcspace]]} { set fits 0 }
            }
            if {$fits} {
                set cut [list [expr {$x - $cuthalf}] [expr {$y - $cuthalf}] [expr {$x + $cuthalf}] [expr {$y + $cuthalf}]]
                return [dict create poly $poly cut $cut li $li npc $npcrect track $t labely $high]
            }
        }
    }
    error "no room for the gate contact of net $net"
}

# a tap cell: p tap under VGND and n tap under VPWR
proc ibt::draw::plan_tap {cell} {
    set m [metrics]
    set width [expr {[dict get $cell sites] * [dict get $m site]}]
    set shapes [frame $width 1]
    set cut [dict get $m cut]
    set step [expr {$cut + [dict get $m cutspace]}]
    set end [dict get $m tapend]
    set edge [dict get $m diffedge]
    set height [dict get $m height]
    set enclosure [rule nsd.5b]
    set x [nm $ibt::template::rail_mcon_x0]
    set x1 [expr {$x - $cut / 2}]
    set x2 [expr {$x + $cut / 2}]

    # each tap takes all the room that its implant and the nwell leave it
    set implants [tap_implants $width]
    set plow [expr {[lindex [dict get $implants PSDM] 1] + $enclosure}]
    set phigh [expr {min([lindex [dict get $implants PSDM] 3] - $enclosure,
        [nm $ibt::template::nwell_bottom] - [rule difftap.11])}]
    set nlow [expr {max([lindex [dict get $implants NSDM] 1] + $enclosure,
        [nm $ibt::template::nwell_bottom] + [rule difftap.10])}]
    set nhigh [expr {[lindex [dict get $implants NSDM] 3] - $enclosure}]

    foreach {layer contact net y1 y2} [list psd psc VGND $plow $phigh nsd nsc VPWR $nlow $nhigh] {
        set count [tap_cuts [expr {$y2 - $y1}]]
        if {$count == 0} {
            error "tap cell: no room for a cut in the $layer tap"
        }
        # stack the cuts against the rail that the tap feeds
        set span [expr {2 * $end + $count * $cut + ($count - 1) * [dict get $m cutspace]}]
        if {$net eq "VGND"} {
            set y2 [expr {$y1 + $span}]
        } else {
            set y1 [expr {$y2 - $span}]
        }
        lappend shapes [list $layer $edge $y1 [expr {$width - $edge}] $y2 $net]
        set low [expr {$y1 + $end}]
        for {set i 0} {$i < $count} {incr i} {
            set y [expr {$low + $i * $step}]
            lappend shapes [list $contact $x1 $y $x2 [expr {$y + $cut}] $net]
        }
        if {$net eq "VGND"} {
            lappend shapes [list li $x1 0 $x2 [expr {$y2 - $end + [dict get $m lienc]}] $net]
        } else {
            lappend shapes [list li $x1 [expr {$low - [dict get $m lienc]}] $x2 $height $net]
        }
    }
    return [dict create sites [dict get $cell sites] width $width shapes $shapes \
        labels [labels [dict get $cell ports] $width {}] hints [hints $width 1]]
}

# cuts that a tap of this length holds, stacked along it
proc ibt::draw::tap_cuts {length} {
    set m [metrics]
    set room [expr {$length - 2 * [dict get $m tapend] + [dict get $m cutspace]}]
    set count [expr {$room / ([dict get $m cut] + [dict get $m cutspace])}]
    return [expr {min($count, 2)}]
}

# a fill cell: rails, wells and implants
proc ibt::draw::plan_fill {cell} {
    set width [expr {[dict get $cell sites] * [nm $ibt::template::site_width]}]
    return [dict create sites [dict get $cell sites] width $width shapes [frame $width] \
        labels [labels [dict get $cell ports] $width {}] hints [hints $width]]
}

proc ibt::draw::plan {cell} {
    switch -- [dict get $cell kind] {
        tap     { return [plan_tap $cell] }
        fill    { return [plan_fill $cell] }
        default { return [plan_logic $cell] }
    }
}

# ---------------------------------------------------------------------------
# Magic

# paint a plan into the current cell
proc ibt::draw::render {plan} {
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x1 y1 x2 y2
        box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
        paint $layer
    }
    foreach label [dict get $plan labels] {
        lassign $label name layer x y direction use index
        box values [um $x]um [um $y]um [um $x]um [um $y]um
        label $name FreeSans 0.1 0 0 0 c $layer
        port make $index
        port class $direction
        port use $use
    }
    set width [dict get $plan width]
    box values 0um 0um [um $width]um [um [nm $ibt::template::site_height]]um
    property FIXED_BBOX [box values]
    dict for {layer rect} [dict get $plan hints] {
        lassign $rect x1 y1 x2 y2
        box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
        property MASKHINTS_$layer [box values]
    }
}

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
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts $channel $line
    puts -nonewline $channel $text
    close $channel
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
