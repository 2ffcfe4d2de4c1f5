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

The platform takes the committed `lef/` and `lib/` and the drawn `build/gds/`, so draw the cells before you write it. A constant comes from an ibt_tie_1 instance of the netlist, whose HI and LO outputs hold their levels through transistor gates.

## The platform

| Item | Value |
|---|---|
| Technology LEF | `sky130_fd_sc_hs.tlef` of `$FLOW_HOME/platforms/sky130hs` with its sites `unit` and `unitdbl` replaced by `ibtunit` from `lef/ibtrim_site.lef`, and the layers `nwell` and `pwell` added ahead of li1. Every other layer and via rule is the file's own |
| Site | `ibtunit`, 0.48 um by 3.33 um, CLASS CORE, SYMMETRY Y (`PLACE_SITE`) |
| Cells | the nine cells of `lef/`, merged into `lef/ibtrim_merged.lef`, with `lib/ibtrim__tt_025C_1v80.lib` and the GDS of `build/gds/` |
| Tracks | `make_tracks.tcl`, written from the track table of `tech/template.tcl` (li1 and met2 0.48 um, met1 0.37 um, met3 0.74 um, met4 0.96 um, met5 3.33 um) |
| Rails | met1 followpins 0.48 um wide on the cell rails, pitch 6.66 um |
| Straps | met4 and met5, 1.6 um wide, 27.14 um and 27.2 um pitch, joined to the followpins through met4 |
| Taps | `ibt_tap_1` by `tapcell -distance 14`: in each row taps 27.84 um apart, and the rows staggered by half that |
| Fill | `FILL_CELLS = ibt_fill_1` |
| Routing | met1 to met5; pins on met2 and met3 |
| Kept from sky130hs | `fastroute.tcl`, `setRC.tcl`, `rcx_patterns.rules`, `fill.json` |
| KLayout technology | `sky130hd.lyt` and `sky130hd.lyp` of `$FLOW_HOME/platforms/sky130hd` |

The sky130hs technology LEF defines no well layer, but every Ibtrim cell has its VPB pin on nwell and its VNB pin on pwell, and the tap has its VPWR pin on nwell as well as on li1 and met1. Without the wells OpenROAD warned `ODB-0176 undefined layer` for both and then `ODB-0034 Can not find physical location of iterm` for each VPB and VNB and for the tap's VPWR. `tech/platform.tcl` therefore writes both layers as the kit's hd technology LEF (`sky130_fd_sc_hd__nom.tlef`) defines them, as `TYPE MASTERSLICE` with the `LEF58_TYPE` property `TYPE NWELL` or `TYPE PWELL`. It refuses a technology LEF that defines either well already or that lacks the `LEF58_TYPE` layer property. The routed block does not change with the wells. Its DEF and the shape count on each layer of its GDS are the same as without them.

The KLayout technology is taken from sky130hd because the LEF/DEF options of `sky130hs.lyt` carry older option names that KLayout 0.30 does not read. With it, the routes of the final GDS landed on the unmapped layers 1/0 to 12/0, and `signoff`'s LVS found every signal net open.

## Flow settings that keep the netlist

The block exists to route every cell as the netlist places it, so the steps of the flow that would change the netlist are turned off in `blocks/trimline/config.mk`:

| Variable | Value | Reason |
|---|---|---|
| `REMOVE_ABC_BUFFERS` | 0 | `remove_buffers` would take out ibt_buf_2 |
| `SKIP_PIN_SWAP`, `SKIP_GATE_CLONING`, `SKIP_BUFFER_REMOVAL`, `SKIP_LAST_GASP`, `SKIP_VT_SWAP`, `SKIP_CRIT_VT_SWAP` | 1 | the floorplan's `repair_timing` may not swap, clone or remove cells |
| `GPL_TIMING_DRIVEN` | 0 | timing-driven placement calls `remove_buffers` |
| `DONT_BUFFER_PORTS` | 1 | port buffering adds buffers on every port |
| `SKIP_REPAIR_TIE_FANOUT` | 1 | `repair_tie_fanout` would give each of the six tied trim pins a tie cell of its own |
| `SKIP_CTS_REPAIR_TIMING`, `SKIP_INCREMENTAL_REPAIR` | 1 | timing repair after clock tree synthesis and after global routing sizes and adds cells |
| `SKIP_ANTENNA_REPAIR`, `SKIP_ANTENNA_REPAIR_POST_DRT` | 1 | antenna repair adds diodes, and Ibtrim has no diode cell |

`repair_design` and clock tree synthesis have no such variable. The SDC gives them nothing to do: the block's one clock has a single sink (below), the inputs are driven by an ibt_buf_2 and the outputs carry 5 fF, which every cell's Liberty limits allow.

The global routing step finds the access points of every pin (`pin_access`) and keeps them in its database, and `DETAILED_ROUTE_ARGS` adds `-no_pin_access` to the arguments that the flow gives `detailed_route` when the variable is unset (`-or_seed`, `-droute_end_iter 64`, `-verbose 1`, `-drc_report_iter_step 5`), so detailed routing reads them there instead of finding them again. In `taskset -c 2,3 make block` the detailed routing step then took 1.4 s where it took 14 s, the stage 60 s where it took 66 s, and the `block:` line and the wire length on each layer stayed the same.

## Checks of the routed block

After the flow, `make block` runs these checks on the final block in this order and stops at the first that fails:

| Check | Script | Fails on |
|---|---|---|
| Cell count | `blocks/count.tcl` (OpenROAD) with `blocks/tally.tcl` | a master of the netlist that the final odb holds more or fewer times, another logic cell in the odb, a missing odb, a netlist statement that it can't read |
| Antennas | `blocks/antennas.tcl` (OpenROAD) with `blocks/antenna_report.tcl` | any violation in `check_antennas` on the final odb, a missing odb, a report line that it can't read, a report without its two counts |
| Well shapes | `blocks/warnings.tcl` | any line with `ODB-0176` or `ODB-0034` in a log under `logs/`, a missing log folder, a folder that holds no log |
| Summary | `blocks/summary.tcl` | a missing metrics file or figure, a die, core or cell area or a wire length that is not above zero |

The count compares the instances of the final odb, by master, with the netlist. Every cell of the netlist must be there as often as the netlist names it, and no other logic cell may be there. Taps and fills are counted apart. A netlist statement may name several instances of one master (`ibt_inv_1 u1 (...), u2 (...);`), and each is counted. An instance array (`ibt_inv_1 u[1:0] (...)`) is refused.

The summary prints the die and core area from the floorplan's metrics, the area of the cells with taps after detailed placement and the routed wire length. The fills are placed after the cell area is taken, so they are not in it.

### Antennas

Antenna repair is off, because Ibtrim has no diode cell, and `signoff` does not judge antennas of the routed block. `blocks/antennas.tcl` therefore runs OpenROAD's `check_antennas` on `6_final.odb` and writes `antennas.rpt` into the block's folder. The report holds the violating nets and then OpenROAD's two counts of violating nets and pins. `make block` fails when either count is above zero, when a listed ratio is above its required ratio, or when the counts disagree with the nets and pins that it lists.

`check_antennas` takes its rules from the technology LEF, so it judges what the sky130hs file gives:

| Layers | Ratio judged | Limit without diffusion on the net |
|---|---|---|
| mcon | partial cut area over gate area (`ANTENNADIFFAREARATIO`) | 3 |
| via, via2, via3, via4 | partial cut area over gate area (`ANTENNADIFFAREARATIO`) | 6 |
| met1 to met5 | partial side area over gate area (`ANTENNADIFFSIDEAREARATIO`) | 400 |

Each limit is a piecewise-linear function of the diffusion area on the net (the driver's `ANTENNADIFFAREA`). The metal limit rises to 2609 at 0.0225 um2 of diffusion and to 11600 at 22.5 um2. The input ports IN, EN and SEL have no driver inside the block, so their nets are held to the limits without diffusion.

These are left out:

* cumulative ratios and the ratio of metal top area, because the technology LEF gives no such rule (`check_antennas` prints them with a required ratio of 0)
* li1, which the report of the trimline block never lists, because the block routes from met1 upwards
* poly, because the technology LEF has no poly layer
* the power nets, which `check_antennas` does not judge
* any rule of the kit that is not in the technology LEF

On the trimline block `check_antennas -verbose` on the `6_final.odb` of `make block` at this tree (two cores, `taskset -c 0,1 make block`) lists 15 input pins. The highest share of a limit is SEL at u_pick/S on met2, a side area ratio of 24.71 against 400, which is 6.2% of it.

## The trimline block

trimline is a small coarse-and-fine delay line. An ibt_nand2_1 gates IN with EN, and eight ibt_inv_1 stages and four ibt_dlyt3_1 stages follow. The first two trimmed stages take their code from the input ports TRIM2, TRIM1 and TRIM0. The third runs at code 5 and the fourth at code 2, each from an ibt_tie_1 of its own, so that the routed block uses every row cell. An ibt_mux2i_1 picks the tap after four inverter stages or the one after the trimmed stages by SEL, and an ibt_inv_4 and an ibt_buf_2 drive OUT. An ibt_dfrtp_1 samples OUT on the rising edge of the new port CLK into the output SAMPLE, and the new port RESET_B clears it; with it the routed block uses every row cell. The SDC puts a 10 ns clock on CLK. The core is set by `CORE_UTILIZATION = 15`, which makes it about 42 um square so that it holds one met4 and one met5 strap of each supply.

| Figure | Value |
|---|---|
| Die area | 2354.19 um2 |
| Core area | 1745.45 um2 (43.68 um by 39.96 um, 12 rows of 91 sites) |
| Cells with taps | 330.87 um2, 19.0% of the core |
| Routed wire length | 226 um (met1 78 um, met2 82 um, met3 65 um) |

| Cell | Instances |
|---|---|
| ibt_nand2_1 | 1 |
| ibt_inv_1 | 8 |
| ibt_dlyt3_1 | 4 |
| ibt_tie_1 | 2 |
| ibt_mux2i_1 | 1 |
| ibt_inv_4 | 1 |
| ibt_buf_2 | 1 |
| ibt_dfrtp_1 | 1 |
| ibt_tap_1 | 21 |
| ibt_fill_1 | 885 |

Clock tree synthesis adds nothing: with one sink on CLK, its log says `Net "CLK" has 1 sinks. Skipping...` and `TritonCTS found 0 clock nets`, so the instance count stays that of the netlist.

The flow is told that ibt_tie_1 is the tie cell (`TIEHI_CELL_AND_PORT` and `TIELO_CELL_AND_PORT` in the platform's `config.mk`), but tie repair stays off (`SKIP_REPAIR_TIE_FANOUT = 1`). `repair_tie_fanout` gives every tied pin a tie cell of its own, and the netlist's two tie cells feed six trim pins. A floorplan run of this tree with `SKIP_REPAIR_TIE_FANOUT=0` (not kept) logged `Inserted 3 tie ibt_tie_1 instances` once for LO and once for HI, which would change the instance count that the block is held to.

`make block` at the commit that added the sampling ibt_dfrtp_1 (on four cores of this machine, `taskset -c 4-7 make block`) gave these `count:` and `block:` lines, and the flow took 68 s. Its 19 logs hold no `ODB-0176` or `ODB-0034` line. The two-core CI runs of the closing note give the stage's time on two cores. The `make block` run at 60ba9e3 (8 threads), before the wells were defined, left 1051 such lines in its logs, 13 of `ODB-0176` and 1038 of `ODB-0034`.

The cell area is the sum over the masters other than ibt_fill_1 of the instance count times the LEF width times 3.33 um, which is 99.36 um times 3.33 um, or 330.8688 um2. The core area is 12 rows of 91 sites of 0.48 um times 3.33 um, or 1745.4528 um2. `tests/block.test` computes both from the final DEF and the committed LEF and compares them with the summary within 0.01 um2.

The figures are the `count:` and `block:` lines of that `make block` run, and the wire length on each layer comes from its `5_2_route` log. `signoff run signoff/ibtrim.toml` judges the routed odb and GDS under `[routed]`: the block's DRC in Magic and in the kit's KLayout deck, its LVS in Netgen, and that it uses every row cell as now drawn.
