# Cells

Each cell is drawn from its transistor list by the drawing library, which takes the least whole number of 0.48 um sites that holds the devices at the drawn rules. The table compares each drawn cell with the nearest cell of the kit's high-density library (`sky130_fd_sc_hd`), whose rows are 2.72 um high against Ibtrim's 3.33 um.

| Cell | Function | Devices (W in um, L 0.15) | Sites | Width (um) | Area (um2) | Nearest hd cell | hd area (um2) | Ratio |
|---|---|---|---|---|---|---|---|---|
| ibt_inv_1 | Y = !A | N 0.74, P 1.12 | 3 | 1.44 | 4.7952 | sky130_fd_sc_hd__inv_1 | 3.7536 | 1.28 |
| ibt_inv_4 | Y = !A | N 4 x 0.74, P 4 x 1.12 | 6 | 2.88 | 9.5904 | sky130_fd_sc_hd__inv_4 | 6.2560 | 1.53 |
| ibt_buf_2 | X = A | input N 0.42 P 0.65, output N 2 x 0.74 P 2 x 1.12 | 5 | 2.40 | 7.9920 | sky130_fd_sc_hd__buf_2 | 5.0048 | 1.60 |
| ibt_nand2_1 | Y = !(A & B) | N 2 x 0.84 in series, P 2 x 1.12 in parallel | 4 | 1.92 | 6.3936 | sky130_fd_sc_hd__nand2_1 | 3.7536 | 1.70 |
| ibt_mux2i_1 | Y = !(S ? A1 : A0) | two clocked-inverter branches N 0.74 P 1.12, select inverter N 0.42 P 0.65 | 8 | 3.84 | 12.7872 | sky130_fd_sc_hd__mux2i_1 | 10.0096 | 1.28 |
| ibt_tap_1 | ties nwell to VPWR and substrate to VGND | n tap with two cuts, p tap with one | 1 | 0.48 | 1.5984 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 1.2512 | 1.28 |
| ibt_fill_1 | rails, wells and implants | none | 1 | 0.48 | 1.5984 | sky130_fd_sc_hd__fill_1 | 1.2512 | 1.28 |
| ibt_dlyt3_1 | Y = !A, delay set by T2 T1 T0 | inverter N 0.74 P 1.12, three trim inverters N 0.42 P 0.42, loads of 1, 2 and 4 units (transmission gate N 0.42 P 0.42 a unit; nfet capacitor fingers N 0.42 for load 0, N 0.74 for loads 1 and 2) | 27 | 12.96 | 43.1568 | sky130_fd_sc_hd__inv_1 | 3.7536 | 11.50 |
| ibt_dfrtp_1 | Q takes D at the rising edge of CLK, Q = 0 while RESET_B = 0 | clock inverters N 0.42 P 0.42, transmission gates N 0.42 P 0.42, two NAND2 and a feedback inverter N 0.42 P 0.42, output inverter N 0.74 P 1.12 (24 devices) | 25 | 12.00 | 39.9600 | sky130_fd_sc_hd__dfrtp_1 | 25.0240 | 1.60 |
| ibt_tie_1 | HI = 1, LO = 0 through gates | N 0.42 (gate HI), P 0.42 (gate LO) in one split column | 3 | 1.44 | 4.7952 | sky130_fd_sc_hd__conb_1 | 3.7536 | 1.28 |

The Ibtrim areas are the figures `CELL.area_um2` of `signoff run signoff/ibtrim.toml` in the two-core CI run of commit 8ca8031 (`taskset -c 0,1 bash .ci/run` on a fresh clone with an empty HOME), the first with the grid router, and for ibt_dlyt3_1 the figure of `signoff run signoff/ibtrim.toml --only drawn` on the build of the commit that weighted its loads again. The hd areas are the SIZE lines of `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef` (2.30 um by 2.72 um for inv_4, 1.84 um for buf_2, 1.38 um for inv_1, nand2_1 and conb_1, 3.68 um for mux2i_1, 0.46 um for the tap and fill cells). The ratio 1.28 of ibt_inv_1 comes wholly from the taller row and the wider site, because it has the same three tracks as sky130_fd_sc_hd__inv_1. The larger ratios of the other cells come from the drawn margin: a contacted region between two gates is 0.32 um long here, a shared region between fingers of unequal width 0.365 um, and a gate pad keeps 0.23 um of poly spacing from its neighbours, so neighbouring gates on different nets need room for their pads. Every cell keeps the sites that it took before the grid router.

### ibt_mux2i_1

Every poly column of ibt_mux2i_1 carries one net through the n and the p row, so the order of its gates is fixed: S, A0, Sb, A1, S, with the n device of the select inverter at the left end and its p device at the right end. S reaches the first and the last column, and Sb reaches the n diffusion at the left end, the middle column and the p diffusion at the right end, so both cross the Y column between the two branches, and the router takes both over it on met1. The cell routes at one site more than its gates need, shared among the four gaps, which is the third placement that the router tries.

### ibt_dlyt3_1

ibt_dlyt3_1 is an inverter whose output Y carries three switched loads. Load k (k = 0, 1, 2) is a transmission gate of 2^k fingers from Y to its node Lk, whose n gate is Tk and whose p gate is Tkb from the cell's own trim inverter, in series with an nfet capacitor of 2^k fingers from Lk to VGND. A 1 on Tk switches its load onto Y, so the delay rises with the code T2 T1 T0 read as a binary number. The transmission gates and trim inverters are 0.42 um wide. Load 0's capacitor finger is 0.42 um wide, and those of loads 1 and 2 are 0.74 um wide, because load 0's node and wiring weigh about as much as its capacitor: with every capacitor at 0.42 um, the step from code 3 to code 4 was half the others (design review, finding 44).

The n row holds, from the left, the trim inverter of T2, the capacitor of L2, the main inverter, the transmission gates of loads 2 and 1 on shared diffusion (Y, L2, Y, L2, Y, L1, Y), the capacitor of L1, the transmission gate of load 0, the capacitor of L0, and the trim inverters of T0 and T1. Each transmission gate stands in split columns, its nfet half on Tk and its pfet half on Tkb, so the Y and Lk contacts of both rows line up. The capacitors stand in the n row alone, those of loads 0 and 1 beside their own gates, which keeps L0 to 0.68 fF of extracted wiring against 1.55 fF when its capacitor stood at the far end. The p row has the main inverter's pfet, the pfets of the three trim inverters and the pfet halves of the transmission gates, and of its two VPWR regions the long one holds two cuts side by side.

The gates fit in fewer sites, but the router finds no plan there yet. It plans the cell at 27 sites, the fourth placement that it tries, in 7 rounds and 33,323 expansions (`make views` at the commit that weighted the loads again). The device list of issue 24's case (`tests/cases/split_dlyt3.tcl`, every trim device 0.42 um and the capacitors at the far end) is the router's test of 21 sites and stays apart from the cell's source. The layout is rendered by `make render CELL=ibt_dlyt3_1` into `build/render/`.

### ibt_dfrtp_1

ibt_dfrtp_1 is the TDC's sampling flop. It does in function what sky130_fd_sc_hd__dfrtp_1 does, and was drawn from its own list. Two inverters make ckb = !CLK and ck = !ckb. The master passes D to m1 through a transmission gate while CLK is low, and m2 = !(m1 & RESET_B) from a NAND2; while CLK is high a small inverter and a transmission gate feed m2 back to m1. The slave passes m2 to s1 while CLK is high, Q = !s1 comes from the output inverter (N 0.74 um, P 1.12 um), and while CLK is low f2 = !(Q & RESET_B) from a second NAND2 feeds back to s1 through a transmission gate. A low RESET_B sets m2 and f2 high, so s1 is high and Q is low in either clock phase, and a rising edge while RESET_B is low changes nothing. Every other device is 0.42 um wide, 24 devices in all.

The gates stand in twelve columns, from the left: the output inverter (s1, at 0.545 um), the slave's NAND2 (RESET_B and Q), the slave's feedback gate (ckb over ck), the slave's input gate (ck over ckb), the master's NAND2 (m1 and RESET_B), the master's feedback inverter (m2), its feedback gate (ck over ckb), the input gate (ckb over ck), and the clock inverters (CLK, then ckb at 11.44 um). The four transmission gates stand in split columns, whose n and p halves take the two clock phases. The n row runs as one shared diffusion from the output inverter to the input gate, with VGND regions between the stages, and the two clock inverters stand apart. The p row breaks four times, where the parallel pfets of a NAND2 need VPWR on both sides and at the clock inverters.

The rules fit the columns in 19 sites. The router finds no plan at 19 to 24 sites, and plans the cell at 25, with the 6 sites to spare shared among the eleven gaps. The source names `sites 25`, so the router starts there (see Refusals). The sky130hs platform's dfrtp_1 takes 23 sites of 0.48 um at the same height, without the drawn margin of a contacted region (0.32 um) and of the gate pads. On met1 run ckb (3.4 um to 11.0 um) and ck (4.1 um to 9.0 um) to the four transmission gates, RESET_B (1.1 um to 6.5 um) between the two NAND2, m1 (5.4 um to 8.6 um) from the input gate to the master's NAND2 and feedback gate, s1 (0.6 um to 3.6 um) from the slave's gates to the output inverter, Q (0.1 um to 2.3 um) to the slave's NAND2, and m2 from the master's NAND2 to its feedback inverter. The figures come from the plan of `make draw CELL=ibt_dfrtp_1` at the commit that added the cell, and `make render CELL=ibt_dfrtp_1` renders it into `build/render/`.

`tests/flop.test` runs the flop as `signoff extract` gives it, at tt (1.8 V, 25 C) and ss (1.6 V, 100 C): Q takes D at each rising edge, stays low while RESET_B is low across a rising edge in either clock phase, and keeps its value while D moves between edges. `signoff`'s logic check compares it with its Verilog model at both corners, and its arcs check its clock and clear arcs, capacitances, energies, leakage and constraints (`doc/characterisation.md`, the flop). The trimline block samples its output with it (`doc/block.md`), and its datasheet page, `doc/datasheets/ibt_dfrtp_1.md`, sets its arcs, constraints and pulse widths beside sky130_fd_sc_hd__dfrtp_1 and the sky130hs dfrtp_1.

### ibt_tie_1

ibt_tie_1 holds HI high through a pfet whose gate is LO, and LO low through an nfet whose gate is HI, so neither output is joined to a rail. Its one column is split: the poly is cut between the rows, the nfet's half carries HI and the pfet's half carries LO, and each half has its own gate contact. The cut keeps poly.2 plus the margin, and each half's pad keeps every rule of a gate contact.

## Routing

The drawing library places the gates and diffusion first, and then one router joins the nets of every cell on a grid that it builds for that placement. You give it nothing but the nets of the cell source. This section tells you what it does, so that you can read a refusal and change a source when one comes.

### The grid

The grid has a column at every diffusion contact column, the middle of every run of gates on one net, every pin track (x = 0.24 + 0.48k um) and every place where a gate pad may stand, and a row every 0.185 um from 0.555 um up to 2.775 um, so that every second row is a met1 track. A li1 node stands on every column and row that keeps the cell-edge rule, a met1 node on every column and met1 track, and an mcon joins the two wherever its 0.21 um li1 landing and its met1 box fit. Neighbouring nodes are joined by li1 or met1 edges of the layer's least width (0.17 um li1, 0.14 um met1). met2 is never used.

Every node, edge, mcon, pad site and pin bar is a resource with the shapes that it paints. Two resources conflict where their shapes come closer than the drawn spacing of a layer (the kit's rule plus 0.02 um). Resources of different nets that conflict count as shared. Within one net, two mcon or licon cuts closer than their spacing, a notch in poly, and two pads whose npc gaps lie between Magic's merge distance and npc.2 conflict too. A resource that comes too near the fixed shapes of another net (its contact li1, the rails, the rail mcons) is that net's alone, or nobody's.

### Terminals

| Terminal | Where the router may join it |
|---|---|
| Diffusion contact stack | any li1 node of its own column that its li1 covers |
| Gate run (neighbouring gates of one net and one part of a column) | one of its pad sites: a licon cut with its poly, li1 and npc at a position computed from the rules, on a column inside the run's window and at every grid row or at exactly the spacing from a diffusion edge, with its li1 along y or along x. The sixteen cheapest sites are offered, and the search picks one |
| Port | a pin bar: li1 on a pin track over two neighbouring met1 tracks. The two met1 pads by which a block router reaches the pin are kept free of every other net's met1 at the kit's 0.14 um |

A half of a split or one-row column prefers the pad site nearest its own row and its own gate, because its poly strap and stem grow with that distance and cross its partner's. A shared run prefers the middle of the band.

### Negotiation

Every net is routed by a shortest-path search that grows a tree from its first terminal to the nearest of the others, until all are reached. Each resource costs its length (li1 one unit each 10 nm, met1 three), an mcon 60 and a pad site or pin bar 20, plus its history cost and a sharing cost for each other net that uses it or one in conflict with it. All nets are ripped up and routed again in rounds, in a fixed order and with fixed tie-breaks, so a source always gives the same layout. Each round that a resource is still shared adds 100 to its history cost. The limits are counts:

| Limit | Default |
|---|---|
| rounds | 50 |
| rounds without fewer shared resources before the router stops | 8 |
| node expansions of one search | 20,000 |
| placements a cell | 12 |

The first placement has every gate as far left as the rules allow. The next ones share the width left over in the last site, and then one, two and more sites, among the gaps between the gates. After routing, gaps under the spacing between two shapes of one net are filled, steps where two of its shapes overlap are grown to the layer's width, two corners of one net that stand nearer than the spacing across a diagonal are joined by a bar of the layer's width, and the spacing check covers li1, poly, mcon and met1 of different nets and the cuts of one net. Each cell prints a line such as `route: 5 rounds, 4248 expansions, 3 placements tried, 8 sites` as it draws.

### Functions that the router draws

The router draws common static functions that need routes on both rows and in split columns. Their device lists stand in `tests/cases/`, and `tests/functions.test` draws them and judges them with `signoff`'s drawn checks (drc, abutment, lvs, pex, lef, original) on `tests/cases/functions.toml`. Every one passes. The sites are from the two-core CI run of commit 8ca8031.

| Case | Function | Devices | Sites |
|---|---|---|---|
| ibt_case_aoi21 | Y = !((A1 & A2) \| B1), an inner node routed on each row | 6 | 6 |
| ibt_case_oai21 | Y = !((A1 \| A2) & B1), series stacks in both rows | 6 | 6 |
| ibt_case_tgmux | Y = S ? A1 : A0 through two transmission gates in split columns | 6 | 9 |
| ibt_case_latch2 | Q takes D on the rising edge of CLK, a master-slave pair with feedback transmission gates | 20 | 21 |

The device list of issue 24's case (`tests/cases/split_dlyt3.tcl`, which the cell's source followed until its loads were weighted again) does not route at its 21 sites. The router plans it at 29 sites, the tenth placement, and at 21 to 28, 30 and 31 sites the nets of its trim loads and their complements still share resources when the rounds stop. In trial runs that are not kept, 48 pad sites a run, 50 rounds, other cost schedules, net orders and pad offers did not route it at 21 sites either.

### Refusals

| Message | Meaning | What to change in the source |
|---|---|---|
| `nets A, B still share a resource after N rounds` | the nets named could not be routed apart at any placement tried | reorder the devices so that the nets named cross fewer columns, or split a long run of gates |
| `net A: no path reaches its pad terminal` (or contact, pin) | every way to that terminal is taken by fixed shapes of other nets | move the device so that its gate or contact has a free neighbour column |
| `no room for the gate contact of net A` | no pad site of the run clears the fixed shapes | widen the gap round the gate, or give the run more fingers on its net |
| `the contact of net A at X um stands off the grid` | a contact column has no li1 node of its own | a fault of the drawing library: report it |
| `net A: the search passed 20000 expansions` | one search ran out of its count | a fault of the drawing library on a cell this large: report it |

Where the error names several placements (`(12 placements tried)`), it is the refusal of the first one.

A source may name its least width with a line `sites N`. The router then tries no placement narrower than N sites: its first placement is the one of N sites, and it goes on from there one site at a time. A cell that routes only with room to spare, such as ibt_dfrtp_1 (25 sites, where its gates fit in 19) or ibt_dlyt3_1 (27, where they fit in 25), names the width it routes at, so that drawing it does not first route and refuse every tighter placement: ibt_dfrtp_1 took 135 s to draw without the line and ibt_dlyt3_1 about 27 s, and the two take 9 s together with it (`make draw` at the commit that added the line), with the same shapes. A line that is not one whole number from 1, or a second `sites` line, is refused.

## Split and one-row columns

A cell source pairs its n and p devices finger by finger in the order of their lines, and a column whose n and p gates are the same net is one poly gate through both rows. Where a device's gate is a different net from its partner's, the p line names the partner with `-pair`, for example `device p MP0 -w 0.42 -gate LO -left VPWR -right HI -pair MN0`, and the column is split. Both devices of a pair have the same finger count. A device that stands in one row only, such as an nfet capacitor, takes `-pair none`, and each of its fingers gets a column of its own with nothing in the other row. A one-row finger stands where its line comes in its row, and where both rows have one at the same place, the n finger comes first.

The half of a split or one-row column ends poly.8 past its own diffusion. Its pad stands in the band on its own side, with a strap as wide as a gate from the pad over the halves of its run and a stem from each half, and the router chooses it as it chooses every other pad. An n and a p finger in one split column may be at most 1.565 um wide together (`doc/template.md`, width range), and a source that asks for more is refused with that limit.

## Ports

| Cell | Ports in order |
|---|---|
| ibt_inv_1 | A VGND VNB VPB VPWR Y |
| ibt_inv_4 | A VGND VNB VPB VPWR Y |
| ibt_buf_2 | A VGND VNB VPB VPWR X |
| ibt_nand2_1 | A B VGND VNB VPB VPWR Y |
| ibt_mux2i_1 | A0 A1 S VGND VNB VPB VPWR Y |
| ibt_tap_1 | VGND VPWR |
| ibt_fill_1 | VGND VNB VPB VPWR |
| ibt_dlyt3_1 | A T0 T1 T2 VGND VNB VPB VPWR Y |
| ibt_tie_1 | VGND VNB VPB VPWR HI LO |

The p tap of ibt_tap_1 holds one cut and its n tap two, because the p tap is too short for two cuts on a tap (design review, finding 15). The contact deck accepts it, and the finding is closed.
