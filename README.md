# Ibtrim

Ibtrim draws and signs off trimmable delay cells for SKY130, so that each DLL, DCO and TDC block of the clocking platform can get cells tuned to its own load. You give a cell as a list of transistors with their widths, finger counts and nets. Magic paints the layout from that list, and the library's views are written from the drawing.

## Commands

| Command | What it does |
|---|---|
| `make` | Draws every cell into `build/` (Magic, one process per cell) |
| `make test` | Redraws every cell, runs the own checks, characterises the logic cells and the flop (`make lib`), fits g and p of the logic cells' inputs (`make fit`), writes the datasheets (`make datasheets`), routes the trimline block (`make block`), runs the unit suites and the width sweep, runs `signoff run signoff/ibtrim.toml` on the fresh build and prints `signoff/pending` |
| `make draw CELL=ibt_inv_1` | Redraws one cell; each cell prints the router's rounds, expansions and placements tried |
| `make render` | Pictures every drawn cell (or `CELL=...`) with KLayout into `build/render/CELL.png` |
| `make checks` | Runs the contact and margin decks on every drawn cell (`make contacts` and `make margins` run one) |
| `make drawn` | Draws every cell and runs both decks on each cell as soon as it is drawn, the longest drawing first; `make test` uses it |
| `make lib` | Extracts the logic cells and the flop, searches each one's greatest loads at tt, characterises every cell at tt and ss side by side, and writes `build/lib/` and `build/verilog/` |
| `make fit` | Fits g and p of each logic cell's inputs to ngspice's delays against fanout at tt and ss, one session a cell and corner side by side, and writes `build/effort/fit.md` (`doc/effort.md`) |
| `make datasheets` | Simulates each logic cell beside its nearest hd cell on one bench, one deck a cell side by side, reads the kit cells' device types, and writes one page a cell, the flop's with its arcs, constraints and pulse widths and no same-bench run, with their index into `build/datasheets/` from the committed Liberty, LEF and CDL |
| `make platform` | Writes the ORFS platform `ibt130` into `build/platform/ibt130/` |
| `make block` | Writes the platform, places and routes the trimline block in `build/blocks/trimline/`, counts its cells against the netlist, checks the final block's antennas, and fails on a flow log that drops a well shape (ODB-0176 or ODB-0034) |
| `make views` | Draws and characterises every cell, copies the built LEF, Liberty and Verilog over the committed `lef/`, `lib/` and `verilog/`, and writes the datasheets into `doc/datasheets/` |

`make test` also runs the width sweep (`tests/sweep.sh`): it writes inverters over the drawing library's whole width range into `build/sweep/`, draws them, checks that each case past a limit is refused with that limit's message, and judges the drawn ones with `signoff run signoff/sweep.toml --only drc,abutment,lvs,lef`. `signoff/sweep.toml` is written by `tclsh tests/sweep.tcl config`.

The unit suites (`make unit`, `tclsh tests/all.tcl`) run side by side, one a core, and each suite's output is printed whole when it ends.

`make test` ends on the suites' line `N passed, N failed` and fails when a suite fails or when `signoff` ends in FAIL or ERROR.

## Sign-off

The project needs the `signoff` command, which judges the library and builds nothing. Only its last line `SIGNOFF PASS` means that the library is signed off. `SIGNOFF OPEN` means that every failing check is on the pending list `signoff/pending`, which also names every cell, view, check and fault of the specification that is not built yet. No release is tagged while that list holds a row.

The signoff configuration is `signoff/ibtrim.toml`. It includes the locked specification part `signoff/ibtrim.limits.toml`, which is an equal copy of the project's lock and must not be edited.

## Where the views land

| View | Built | Committed |
|---|---|---|
| Magic layout | `build/mag/CELL.mag` | never |
| GDS | `build/gds/CELL.gds` | never |
| LEF abstract | `build/lef/CELL.lef` | `lef/CELL.lef` |
| Site | `build/lef/ibtrim_site.lef` | `lef/ibtrim_site.lef` |
| Schematic | written as a source | `cdl/CELL.cdl` |
| Extracted netlist | `build/extracted/CELL.spice` (`signoff extract`) | never |
| Liberty, tt and ss | `build/lib/ibtrim__CORNER.lib` (`make lib`) | `lib/ibtrim__CORNER.lib` |
| Verilog model with specify | `build/verilog/CELL.v` (`make lib`) | `verilog/CELL.v` |
| Datasheet and its index | `build/datasheets/CELL.md`, `README.md` (`make datasheets`) | `doc/datasheets/` |

The committed LEF must equal a fresh build, and `signoff`'s `rebuilt` check fails on a stale one. The same holds for `lib/`, `verilog/` and `doc/datasheets/`. After a change to the drawing or the characterisation, run `make views` and commit `lef/`, `lib/`, `verilog/` and `doc/datasheets/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `tech/` | The row template (`template.tcl`), the kit rules that drawing uses (`rules.tcl`), the file reader and writer that every step uses (`files.tcl`), the LEF size reader of the characterisation and the datasheets (`lef.tcl`), the kit's FET model lines of a process for every deck (`models.tcl`) and the platform writer (`platform.tcl`) |
| `layout/` | The drawing library `draw.tcl` with one file for each step (`source.tcl` reads a cell source, `columns.tcl` pairs the n and p rows into columns, with split and one-row columns, `place.tcl` places gates and diffusion, `frame.tcl` draws rails, wells, tap and fill, `pads.tcl` and `halves.tcl` make the gate poly and the pads of shared, split and one-row columns, `grid.tcl` builds the routing grid of a placement, `sites.tcl` makes the pad sites, pin bars and terminals, `conflicts.tcl` finds which resources conflict, `search.tcl` finds a net's routes, `negotiate.tcl` routes every net again in rounds with negotiated congestion, `wires.tcl` turns the routes into shapes, fills a net's notches and checks the spacing, `route.tcl` runs those steps on one placement, `plan.tcl` plans a whole cell, trying other spreads of its gates where one fails, from the least width in sites that the source may name, `paint.tcl` paints in Magic, `write.tcl` writes the views), the Magic driver `drawcell.tcl`, the KLayout picture `render.py`, and one source `cells/CELL.tcl` a cell |
| `checks/` | The own checks: the contact deck `contacts.drc`, the margin deck `margins.drc`, their rule-file reader `rules.rb` and the runner `run.tcl` |
| `char/` | Characterisation: the cells' functions and arcs (`arcs.tcl`), the driver `char.tcl` with one file for each step (`plan.tcl` lists the transients, `flop_plan.tcl`, `flop.tcl` with `flop_deck.tcl`, `flop_tables.tcl` and `flop_liberty.tcl` do the same steps for a flop, and `flop_constraints.tcl` with `flop_bisect.tcl` bisect its setup, hold, recovery, removal and pulse widths, `deck.tcl` writes the ngspice deck, `search.tcl` its search for each output's greatest load, `run.tcl` runs it and reads the results, `tables.tcl` makes the tables, `liberty.tcl` writes a cell's Liberty group), `merge.tcl` for a corner's Liberty file, `verilog.tcl` for the models and `compare.tcl`, which compares two Liberty files table by table |
| `effort/` | The method of logical effort (`effort.tcl`) on exact fractions (`fraction.tcl`) and the fit of g and p (`fit.tcl`, its report in `fit_report.tcl`), described in `doc/effort.md` |
| `datasheet/` | The datasheets: the kit cell map `kit.tcl`, the same-bench run `bench.tcl` with its deck `bench_deck.tcl`, the kit cells' device types `devices.tcl`, and the page writer `datasheet.tcl` with one file for each step (`read.tcl` reads Liberty cells, LEF sizes and CDL transistors, `interpolate.tcl` looks tables up between grid points, `figures.tcl` and `views.tcl` gather a cell's figures, `page.tcl`, `timing.tcl` and `summary.tcl` write the sections and the index, `flop.tcl` a flop's page) |
| `cdl/`, `verilog/`, `lef/`, `lib/` | Schematics, Verilog models, LEF abstracts and Liberty files |
| `blocks/` | The platform's own files (`platform/config.mk`, `pdn.tcl`, `tapcell.tcl`), the trimline block (`trimline/`), the cell count `count.tcl` (OpenROAD) with `tally.tcl`, the antenna check `antennas.tcl` (OpenROAD) with `antenna_report.tcl`, the log check `warnings.tcl`, and `summary.tcl` |
| `signoff/` | The signoff configuration, the locked limits and the pending list |
| `tests/` | tcltest suites with their runners, `cases/` (inputs the project writes) and `faults/` (planted faults) |
| `doc/` | The row template, the cells, the own checks, characterisation, blocks, logical effort and the design review |

## Machine

The build needs Magic 8.3, ngspice 45, Netgen, KLayout 0.30, OpenROAD and `signoff` on the path, `PDK_ROOT` set to a folder that holds `sky130A`, `FLOW_HOME` set to the `flow` folder of OpenROAD-flow-scripts, and `PYTHON_EXE` set to a Python that can import the KLayout module (`klayout.db`). Two unit suites call that Python: `tests/checks.test` writes its deck cases with it, and `tests/faults.test` reads `signoff`'s `report.json` with it. `.ci/run` installs the Debian packages that the scripts call (Tcl 8.6 and make), stops at once when a tool, a folder or that Python is missing, and then runs `make test`.
