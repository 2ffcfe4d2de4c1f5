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
