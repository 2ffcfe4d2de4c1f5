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
| ibt_tie_1 | HI = 1, LO = 0 through gates | N 0.42 (gate HI), P 0.42 (gate LO) in one split column | 3 | 1.44 | 4.7952 | sky130_fd_sc_hd__conb_1 | 3.7536 | 1.28 |

The Ibtrim areas are the figures `CELL.area_um2` of `signoff run signoff/ibtrim.toml` in the two-core CI run of commit 29e3ab8 (`taskset -c 0,1 bash .ci/run` on a fresh clone with an empty HOME). The area of ibt_tie_1 is its figure `ibt_tie_1.area_um2` in a `signoff run --only drc,abutment,lvs,pex,lef,original` on a configuration that adds ibt_tie_1 to the library's cells, made when the cell was first drawn. The hd areas are the SIZE lines of `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef` (2.30 um by 2.72 um for inv_4, 1.84 um for buf_2, 1.38 um for inv_1, nand2_1 and conb_1, 3.68 um for mux2i_1, 0.46 um for the tap and fill cells). The ratio 1.28 of ibt_inv_1 comes wholly from the taller row and the wider site, because it has the same three tracks as sky130_fd_sc_hd__inv_1. The larger ratios of the other cells come from the drawn margin: a contacted region between two gates is 0.32 um long here, a shared region between fingers of unequal width 0.365 um, and a gate pad keeps 0.23 um of poly spacing from its neighbours, so neighbouring gates on different nets need room for their pads. Where the gates placed as far left as the rules allow leave no room for a pad or a route, the drawing library first tries its routes and pins in another order (the task that failed goes first, once each), then shares the width left in the last site among the gaps between gates, and only then takes one site more. ibt_buf_2 keeps its five sites by placing the pin of A before it routes Ab.

### ibt_mux2i_1

Every poly column of ibt_mux2i_1 carries one net through the n and the p row, so the order of its gates is fixed: S, A0, Sb, A1, S, with the n device of the select inverter at the left end and its p device at the right end. S reaches the first and the last column, and Sb reaches the n diffusion at the left end, the middle column and the p diffusion at the right end, so both cross the Y column between the two branches. Both cross on met1: S on the track at 1.665 um and Sb on the track at 1.295 um. Each met1 strap is 0.14 um wide (met1.1) between the boxes around its mcons, so that the tracks next to it stay free for a block router's access to the pins (at the kit's met1.2 of 0.14 um). The layout is the one that the search finds at one site more than the gates need, shared among the four gaps, after four routing orders: the pin of Y, the route of S, the pin of A0 and the route of Sb go first. The pin of A1 grows down over the n diffusion between its gate and the last S gate.

### ibt_tie_1

ibt_tie_1 holds HI high through a pfet whose gate is LO, and LO low through an nfet whose gate is HI, so neither output is joined to a rail. Its one column is split: the poly is cut between the rows, the nfet's half carries HI and the pfet's half carries LO, and each half has its own gate contact. The cut keeps poly.2 plus the margin, and each half's pad keeps every rule of a gate contact. HI runs on li1 from its pad at the left of the column to the pfet's drain, and LO joins its pad to the nfet's drain on met1.

## Split and one-row columns

A cell source pairs its n and p devices finger by finger in the order of their lines, and a column whose n and p gates are the same net is one poly gate through both rows. Where a device's gate is a different net from its partner's, the p line names the partner with `-pair`, for example `device p MP0 -w 0.42 -gate LO -left VPWR -right HI -pair MN0`, and the column is split. Both devices of a pair have the same finger count. A device that stands in one row only, such as an nfet capacitor, takes `-pair none`, and each of its fingers gets a column of its own with nothing in the other row. A one-row finger stands where its line comes in its row, and where both rows have one at the same place, the n finger comes first.

The half of a split or one-row column ends poly.8 past its own diffusion. Its pad stands in the band on its own side, as near its own row as the rules allow, with a strap as wide as a gate from the pad over the halves of its run and a stem from each half. A cell with such halves places its pads before it joins its drain nets. An n and a p finger in one split column may be at most 1.565 um wide together (`doc/template.md`, width range), and a source that asks for more is refused with that limit.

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
| ibt_tie_1 | VGND VNB VPB VPWR HI LO |

The p tap of ibt_tap_1 holds one cut and its n tap two, because the p tap is too short for two cuts on a tap (design review, finding 15). The contact deck accepts it, and the finding is closed.
