# Cells

Each cell is drawn from its transistor list by the drawing library, which takes the least whole number of 0.48 um sites that holds the devices at the drawn rules. The table compares each drawn cell with the nearest cell of the kit's high-density library (`sky130_fd_sc_hd`), whose rows are 2.72 um high against Ibtrim's 3.33 um.

| Cell | Function | Devices (W in um, L 0.15) | Sites | Width (um) | Area (um2) | Nearest hd cell | hd area (um2) | Ratio |
|---|---|---|---|---|---|---|---|---|
| ibt_inv_1 | Y = !A | N 0.74, P 1.12 | 3 | 1.44 | 4.7952 | sky130_fd_sc_hd__inv_1 | 3.7536 | 1.28 |
| ibt_tap_1 | ties nwell to VPWR and substrate to VGND | n tap with two cuts, p tap with one | 1 | 0.48 | 1.5984 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 1.2512 | 1.28 |
| ibt_fill_1 | rails, wells and implants | none | 1 | 0.48 | 1.5984 | sky130_fd_sc_hd__fill_1 | 1.2512 | 1.28 |

The Ibtrim areas are the figures `CELL.area_um2` of `signoff run signoff/ibtrim.toml` on the build of the commit that added this table. The hd areas are the SIZE lines of `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef` (1.38 um by 2.72 um for inv_1, 0.46 um by 2.72 um for the tap and fill cells). The whole ratio comes from the taller row and the wider site, because ibt_inv_1 has the same three tracks as sky130_fd_sc_hd__inv_1.

## Ports

| Cell | Ports in order |
|---|---|
| ibt_inv_1 | A VGND VNB VPB VPWR Y |
| ibt_tap_1 | VGND VPWR |
| ibt_fill_1 | VGND VNB VPB VPWR |

The p tap of ibt_tap_1 holds one cut where the plan asks for two (design review, finding 15). The item is open in `signoff/pending`.
