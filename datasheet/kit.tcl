# Nearest kit cells

namespace eval ibt::kit {
    # each Ibtrim cell and its nearest cells of the hd kit and the hs platform
    variable cells {
        ibt_inv_1   {hd sky130_fd_sc_hd__inv_1   hs sky130_fd_sc_hs__inv_1}
        ibt_inv_4   {hd sky130_fd_sc_hd__inv_4   hs sky130_fd_sc_hs__inv_4}
        ibt_buf_2   {hd sky130_fd_sc_hd__buf_2   hs sky130_fd_sc_hs__buf_2}
        ibt_nand2_1 {hd sky130_fd_sc_hd__nand2_1 hs sky130_fd_sc_hs__nand2_1}
        ibt_mux2i_1 {hd sky130_fd_sc_hd__mux2i_1 hs sky130_fd_sc_hs__mux2i_1}
        ibt_dlyt3_1 {hd sky130_fd_sc_hd__inv_1   hs sky130_fd_sc_hs__inv_1}
        ibt_tie_1   {hd sky130_fd_sc_hd__conb_1  hs sky130_fd_sc_hs__conb_1}
        ibt_dfrtp_1 {hd sky130_fd_sc_hd__dfrtp_1 hs sky130_fd_sc_hs__dfrtp_1}
    }
}

# the nearest cell of library hd or hs
proc ibt::kit::nearest {cell library} {
    variable cells
    if {![dict exists $cells $cell $library]} {
        error "no $library cell is named for $cell"
    }
    return [dict get $cells $cell $library]
}

# the kit's hd folder
proc ibt::kit::hd_folder {} {
    file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd
}

# the sky130hs platform's folder
proc ibt::kit::hs_folder {} {
    file join $::env(FLOW_HOME) platforms sky130hs
}

proc ibt::kit::hd_liberty {corner} {
    file join [hd_folder] lib sky130_fd_sc_hd__$corner.lib
}

proc ibt::kit::hd_cdl {} {
    file join [hd_folder] cdl sky130_fd_sc_hd.cdl
}

proc ibt::kit::hd_gds {} {
    file join [hd_folder] gds sky130_fd_sc_hd.gds
}

proc ibt::kit::hs_liberty {} {
    file join [hs_folder] lib sky130_fd_sc_hs__tt_025C_1v80.lib
}

proc ibt::kit::hs_lef {} {
    file join [hs_folder] lef sky130_fd_sc_hs_merged.lef
}

proc ibt::kit::hs_gds {} {
    file join [hs_folder] gds sky130_fd_sc_hs.gds
}
