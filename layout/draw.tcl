# Ibtrim drawing library

namespace eval ibt::draw {
    variable here [file dirname [file normalize [info script]]]
}

# load the template, the kit rules and the file helpers
source [file join $ibt::draw::here .. tech template.tcl]
source [file join $ibt::draw::here .. tech rules.tcl]
source [file join $ibt::draw::here .. tech files.tcl]

# Load one file for each step. The steps work in whole nanometres in plain Tcl,
# so that tclsh can test them, and only render and write need Magic.
foreach step {source columns place frame pads halves grid sites conflicts search negotiate wires route plan paint write} {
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

proc ibt::draw::kit_rule {name} {
    return [nm [ibt::rules::kit $name]]
}

# the numbers that drawing uses, in nm
proc ibt::draw::metrics {} {
    set m [dict create]
    dict set m gate_length         [nm $ibt::template::gate_length]
    dict set m cut_width           [kit_rule licon.1]
    dict set m cut_space           [rule licon.2]
    dict set m cut_to_gate         [rule licon.11]
    dict set m diffusion_enclosure [rule licon.5a]
    dict set m tap_enclosure       [rule licon.7]
    dict set m li_enclosure        [rule li.5]
    dict set m li_space            [rule li.3]
    dict set m poly_space          [rule poly.2]
    dict set m poly_extension      [rule poly.8]
    dict set m pad_side            [rule licon.8]
    dict set m pad_end             [rule licon.8a]
    dict set m pad_to_ndiff        [rule licon.14]
    dict set m pad_to_pdiff        [rule licon.9]
    dict set m npc_grow            [nm $ibt::rules::npc_grow]
    dict set m npc_space           [rule npc.2]
    dict set m npc_edge            [nm [ibt::rules::edge npc.2]]
    # Magic bridges npc gaps under the kit's npc.2, so pads closer than this merge
    dict set m npc_merge           [expr {[kit_rule npc.2] - [nm $ibt::template::margin]}]
    dict set m poly_to_diff        [rule poly.4]
    dict set m li_width            [kit_rule li.1]
    dict set m li_edge             [nm [ibt::rules::edge li.3]]
    dict set m mcon_width          [kit_rule ct.1]
    dict set m mcon_step           [expr {[kit_rule ct.1] + [rule ct.2]}]
    dict set m mcon_space          [rule ct.2]
    dict set m mcon_li_enclosure   [rule ct.4]
    dict set m met1_width          [kit_rule met1.1]
    dict set m met1_enclosure      [rule met1.4]
    dict set m met1_end            [rule met1.5]
    dict set m met1_space          [rule met1.2]
    dict set m met1_kit_space      [kit_rule met1.2]
    dict set m met1_edge           [nm [ibt::rules::edge met1.2]]
    dict set m poly_edge           [nm [ibt::rules::edge poly.2]]
    dict set m diff_edge           [nm [ibt::rules::edge difftap.3]]
    dict set m height              [nm $ibt::template::site_height]
    dict set m site_width          [nm $ibt::template::site_width]
    dict set m inner_low           [nm $ibt::template::inner_li_bottom]
    dict set m inner_high          [nm $ibt::template::inner_li_top]
    # the n row stands on its bottom edge and the p row hangs from its top edge
    dict set m n_bottom            [nm [ibt::template::row_edge]]
    dict set m p_top               [expr {[dict get $m height] - [dict get $m n_bottom]}]
    return $m
}
