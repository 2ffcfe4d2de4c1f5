# Blocks on ibt130

Ibtrim's cells are placed and routed by OpenROAD-flow-scripts (ORFS) on the platform `ibt130`. The platform is the sky130hs technology LEF with Ibtrim's own site, tracks, cells, Liberty and GDS. `make platform` writes it into `build/platform/ibt130/` with `tech/platform.tcl`, and `make block` runs the flow on the trimline block in `build/blocks/trimline/`. `$FLOW_HOME` is only read.

## Building a block

A block is a folder under `blocks/` with its netlist, its SDC and its `config.mk`. The config names the platform and the folder that `tech/platform.tcl` writes:

    export PLATFORM = ibt130
    export PLATFORM_DIR = $(IBT_ROOT)/build/platform/ibt130
    export SYNTH_NETLIST_FILES = $(IBT_ROOT)/blocks/NAME/NAME.v
    export SDC_FILE = $(IBT_ROOT)/blocks/NAME/NAME.sdc

Run the flow with the project's root as `IBT_ROOT` and a `WORK_HOME` of the block's own under `build/`:

    make draw lib platform
    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/blocks/NAME/config.mk \
        IBT_ROOT=$PWD WORK_HOME=$PWD/build/blocks/NAME NUM_CORES=$(nproc) OR_SEED=1

The platform takes the committed `lef/` and `lib/` and the drawn `build/gds/`, so draw the cells before you write it. Ibtrim has no tie cell yet, so a block must not hold a constant.

## The platform

| Item | Value |
|---|---|
| Technology LEF | `sky130_fd_sc_hs.tlef` of `$FLOW_HOME/platforms/sky130hs` with its sites `unit` and `unitdbl` replaced by `ibtunit` from `lef/ibtrim_site.lef`. Every layer and via rule is the file's own |
| Site | `ibtunit`, 0.48 um by 3.33 um, CLASS CORE, SYMMETRY Y (`PLACE_SITE`) |
| Cells | the seven cells of `lef/`, merged into `lef/ibtrim_merged.lef`, with `lib/ibtrim__tt_025C_1v80.lib` and the GDS of `build/gds/` |
| Tracks | `make_tracks.tcl`, written from the track table of `tech/template.tcl` (li1 and met2 0.48 um, met1 0.37 um, met3 0.74 um, met4 0.96 um, met5 3.33 um) |
| Rails | met1 followpins 0.48 um wide on the cell rails, pitch 6.66 um |
| Straps | met4 and met5, 1.6 um wide, 27.14 um and 27.2 um pitch, joined to the followpins through met4 |
| Taps | `ibt_tap_1` by `tapcell -distance 14`: in each row taps 27.84 um apart, and the rows staggered by half that |
| Fill | `FILL_CELLS = ibt_fill_1` |
| Routing | met1 to met5; pins on met2 and met3 |
| Kept from sky130hs | `fastroute.tcl`, `setRC.tcl`, `rcx_patterns.rules`, `fill.json` |
| KLayout technology | `sky130hd.lyt` and `sky130hd.lyp` of `$FLOW_HOME/platforms/sky130hd` |

The KLayout technology is taken from sky130hd because the LEF/DEF options of `sky130hs.lyt` carry older option names that KLayout 0.30 does not read. With it, the routes of the final GDS landed on the unmapped layers 1/0 to 12/0, and `signoff`'s LVS found every signal net open.

## Flow settings that keep the netlist

The block exists to route every cell as the netlist places it, so the steps of the flow that would change the netlist are turned off in `blocks/trimline/config.mk`:

| Variable | Value | Reason |
|---|---|---|
| `REMOVE_ABC_BUFFERS` | 0 | `remove_buffers` would take out ibt_buf_2 |
| `SKIP_PIN_SWAP`, `SKIP_GATE_CLONING`, `SKIP_BUFFER_REMOVAL`, `SKIP_LAST_GASP`, `SKIP_VT_SWAP`, `SKIP_CRIT_VT_SWAP` | 1 | the floorplan's `repair_timing` may not swap, clone or remove cells |
| `GPL_TIMING_DRIVEN` | 0 | timing-driven placement calls `remove_buffers` |
| `DONT_BUFFER_PORTS` | 1 | port buffering adds buffers on every port |
| `SKIP_REPAIR_TIE_FANOUT` | 1 | there is no tie cell and no constant |
| `SKIP_CTS_REPAIR_TIMING`, `SKIP_INCREMENTAL_REPAIR` | 1 | timing repair after clock tree synthesis and after global routing sizes and adds cells |
| `SKIP_ANTENNA_REPAIR`, `SKIP_ANTENNA_REPAIR_POST_DRT` | 1 | antenna repair adds diodes, and Ibtrim has no diode cell |

`repair_design` and clock tree synthesis have no such variable. The SDC gives them nothing to do: the block has no clock, the inputs are driven by an ibt_buf_2 and the output carries 5 fF, which every cell's Liberty limits allow.

After the flow, `blocks/count.tcl` (OpenROAD) counts the instances of the final odb by master and compares them with the netlist. Every cell of the netlist must be there as often as the netlist names it, and no other logic cell may be there. Taps and fills are counted apart. `make block` fails on any difference, on a missing odb and on a line it can't read, and `blocks/summary.tcl` then prints the block's figures from the flow's metrics.

## The trimline block

trimline is a small coarse-and-fine delay line. An ibt_nand2_1 gates IN with EN, eight ibt_inv_1 stages follow, an ibt_mux2i_1 picks the tap after four or after eight stages by SEL, and an ibt_inv_4 and an ibt_buf_2 drive OUT. The core is set by `CORE_UTILIZATION = 5`, which makes it about 40 um square so that it holds one met4 and one met5 strap of each supply.

| Figure | Value |
|---|---|
| Die area | 1828.42 um2 |
| Core area | 1389.01 um2 (37.92 um by 36.63 um, 11 rows of 79 sites) |
| Cells with taps | 95.90 um2, 6.9% of the core |
| Routed wire length | 69 um (met1 38 um, met2 19 um, met3 11 um) |

| Cell | Instances |
|---|---|
| ibt_nand2_1 | 1 |
| ibt_inv_1 | 8 |
| ibt_mux2i_1 | 1 |
| ibt_inv_4 | 1 |
| ibt_buf_2 | 1 |
| ibt_tap_1 | 13 |
| ibt_fill_1 | 809 |

The figures are the `count:` and `block:` lines of `make block` in the two-core CI run of commit 29e3ab8 (`taskset -c 0,1 bash .ci/run` on a fresh clone with an empty HOME), and the wire length on each layer comes from that run's `5_2_route` log. `signoff run signoff/ibtrim.toml` judges the routed odb and GDS under `[routed]`: the block's DRC in Magic and in the kit's KLayout deck, its LVS in Netgen, and that it uses every row cell as now drawn.
