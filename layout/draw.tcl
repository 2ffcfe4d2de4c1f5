# Ibtrim drawing library

# Geometry is worked out in whole nanometres by plain Tcl, so tclsh can test it.
# Only ibt::draw::render and ibt::draw::write need Magic. Each step has its own
# file: source (read a cell source), place (gates and diffusion), frame (rails,
# wells, tap and fill), pads (gate contacts), route (li1 nets and pins), metal
# (met1 where li1 can't reach), plan (a whole cell), paint (Magic) and write
# (views).

namespace eval ibt::draw {
    variable here [file dirname [file normalize [info script]]]
}

source [file join $ibt::draw::here .. tech template.tcl]
source [file join $ibt::draw::here .. tech rules.tcl]
foreach step {source place frame pads route metal plan paint write} {
    source [file join $ibt::draw::here $step.tcl]
}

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
    # Magic bridges npc gaps under the kit's npc.2, so pads closer than this merge
    dict set m npcmerge [expr {[kitrule npc.2] - [nm $ibt::template::margin]}]
    dict set m polytodiff [rule poly.4]
    dict set m liwidth  [kitrule li.1]
    dict set m liedge   [nm [ibt::rules::edge li.3]]
    dict set m mconcut  [kitrule ct.1]
    dict set m mconstep [expr {[kitrule ct.1] + [rule ct.2]}]
    dict set m mconlienc [rule ct.4]
    dict set m met1width [kitrule met1.1]
    dict set m met1enc  [rule met1.4]
    dict set m met1end  [rule met1.5]
    dict set m met1space [rule met1.2]
    dict set m met1kitspace [kitrule met1.2]
    dict set m met1edge [nm [ibt::rules::edge met1.2]]
    dict set m polyedge [nm [ibt::rules::edge poly.2]]
    dict set m diffedge [nm [ibt::rules::edge difftap.3]]
    dict set m height   [nm $ibt::template::site_height]
    dict set m site     [nm $ibt::template::site_width]
    dict set m innerlo  [nm $ibt::template::inner_li_bottom]
    dict set m innerhi  [nm $ibt::template::inner_li_top]
    # the n row stands on its bottom edge and the p row hangs from its top edge
    dict set m nbottom  [nm [ibt::template::row_edge]]
    dict set m ptop     [expr {[dict get $m height] - [dict get $m nbottom]}]
    return $m
}
