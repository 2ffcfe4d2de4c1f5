# Ibtrim row template

namespace eval ibt::template {
    # site and rows
    variable site_name    ibtunit
    variable site_width   0.48
    variable site_height  3.33

    # met1 rails, centred on the cell's bottom and top edges
    variable rail_width   0.48
    variable vgnd_y       0.0
    variable vpwr_y       3.33

    # li1 under each rail, one mcon a site
    variable rail_li_width 0.21
    variable rail_mcon_x0  0.24
    variable rail_mcon_pitch 0.48

    # li1 that is not on a rail stays inside this band
    variable inner_li_bottom 0.295
    variable inner_li_top    3.035

    # pin tracks: li1 verticals at x0 + k*pitch, met1 tracks at y0 + j*pitch
    variable pin_x0       0.24
    variable pin_x_pitch  0.48
    variable pin_y0       0.555
    variable pin_y_pitch  0.37
    variable pin_y_count  7
    variable pin_least_tracks 2

    # routing tracks as {layer x-pitch x-offset y-pitch y-offset}
    variable tracks {
        {li1  0.48 0.24  0.48 0.24}
        {met1 0.37 0.185 0.37 0.185}
        {met2 0.48 0.24  0.48 0.24}
        {met3 0.74 0.37  0.74 0.37}
        {met4 0.96 0.48  0.96 0.48}
        {met5 3.33 1.665 3.33 1.665}
    }

    # wells and implants: y span, and how far past the left and right edge
    variable nwell_bottom 1.665
    variable nwell_top    3.52
    variable nwell_side   0.19
    variable nsdm_bottom  -0.19
    variable nsdm_top     1.665
    variable psdm_bottom  1.665
    variable psdm_top     3.52

    # devices
    variable nfet_model   sky130_fd_pr__nfet_01v8
    variable pfet_model   sky130_fd_pr__pfet_01v8
    variable gate_length  0.15
    variable least_width  0.42
    # widths that hold two cuts at the kit rules but not at the drawn rules
    variable avoided_widths {0.59 0.65}

    # every drawn spacing and enclosure sits this far over the kit rule
    variable margin       0.02
    # each layer keeps half its spacing rule plus this from the left and right edge
    variable edge_extra   0.01

    # taps: the kit's latch-up rule and the spacing that keeps every device inside it
    variable latchup_um   15.0
    variable tap_pitch_um 28.0
    variable tap_reach_um 14.0
}

# The widest fingers that a row holds at the drawn rules, in um. They follow
# from the kit rules in tech/rules.tcl, which must be loaded before they are
# asked for. Every width from the least width up to these, less the avoided
# band, is drawn; a wider one is refused with the limit's name.

# a value in um on the nanometre grid
proc ibt::template::grid {value} {
    return [format %.3f [expr {round($value * 1000) / 1000.0}]]
}

# the n row's diffusion starts this high, where its poly end keeps poly.8 past
# it and the edge rule of poly.2 across the rail; the p row ends as far from the top
proc ibt::template::row_edge {} {
    return [grid [expr {[ibt::rules::edge poly.2] + [ibt::rules::drawn poly.8]}]]
}

# an n finger reaches up to diff/tap.9 (n diffusion to nwell) under the nwell edge
proc ibt::template::widest_n {} {
    variable nwell_bottom
    return [grid [expr {$nwell_bottom - [ibt::rules::drawn difftap.9] - [row_edge]}]]
}

# a p finger reaches down to diff/tap.8 (nwell enclosure of p diffusion) over the nwell edge
proc ibt::template::widest_p {} {
    variable nwell_bottom
    variable site_height
    return [grid [expr {$site_height - [row_edge] - $nwell_bottom - [ibt::rules::drawn difftap.8]}]]
}

# The widest n and the widest p finger of a cell leave room between them for a
# gate contact: licon.14 from the n diffusion, the cut, and licon.9 from the p
# diffusion. Gate contacts stand in the one band between the rows, so this holds
# for the cell's widest fingers wherever they stand.
proc ibt::template::widest_pair {} {
    variable site_height
    return [grid [expr {$site_height - 2 * [row_edge] - [ibt::rules::drawn licon.14]
        - [ibt::rules::kit licon.1] - [ibt::rules::drawn licon.9]}]]
}
