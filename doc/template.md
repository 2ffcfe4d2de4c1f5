# Row template

Every Ibtrim cell is drawn on one row template in the style of the kit's high-speed library. Ibtrim cells never abut kit cells, so the library declares its own site (`ibtunit`) and its own tracks. Rows are flipped every other row, and neighbouring rows share a rail. VGND runs along the bottom edge of a cell and VPWR along its top edge.

The values below are held in `tech/template.tcl` (the template) and `tech/rules.tcl` (the kit rules that drawing uses, with their rule names). Drawing reads every number from these two files.

## Template items

| Item | Value |
|---|---|
| Site | `ibtunit`, 0.48 um by 3.33 um, CLASS CORE, SYMMETRY Y |
| Cell width | The drawing library places the devices at the drawn rules and takes the least whole number of sites that holds them and keeps the edge rule (ibt_inv_1 takes 3 sites). A source may name a least width with a `sites N` line, where the router needs room to spare (ibt_dlyt3_1 27 sites, ibt_dfrtp_1 25) |
| Rows | flipped every other row (MX), sharing rails |
| met1 rails | 0.48 um wide over the full cell width, centred on y = 0 (VGND) and y = 3.33 um (VPWR) |
| Rail li1 | 0.21 um wide under each rail, which encloses each rail mcon by 0.02 um |
| Rail mcons | one per site at x = 0.24 + 0.48k um |
| Inner li1 | li1 that is not on a rail stays between y = 0.295 um and y = 3.035 um |
| Pin layer | li1 |
| Pin tracks | li1 verticals at x = 0.24 + 0.48k um. Each pin spans at least two of the met1 tracks at y = 0.555 + 0.37j um (j = 0 to 6) |
| nwell | y from 1.665 um to 3.52 um, x from -0.19 um to the cell width plus 0.19 um |
| nsdm and psdm | nsdm from y = -0.19 um to 1.665 um and psdm from 1.665 um to 3.52 um, both over the full cell width |
| Tap cell implants | ibt_tap_1 turns them round, with p+ from y = 0.19 um to 1.265 um and n+ from 1.265 um to 3.14 um. They stay 0.19 um inside each rail line to keep the other row's implants, which reach across the rail, off the taps, and the p+ ends nsd.2 plus the margin below y = 1.665 um to keep clear of the neighbouring cell's p+ |
| areaid.standardc (81/4) | the cell boundary |
| Devices | `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`, L = 0.15 um |
| Least width | 0.42 um for both device kinds. The 0.36 um nfet that the kit allows inside areaid.standardc is not used, because `nfet_01v8` has no model bin under 0.42 um and Magic extracts such a device as `special_nfet_01v8` |
| Avoided widths | from 0.59 um up to 0.65 um (0.65 um is allowed). A region of such a width holds two cuts at the kit rules but not at the drawn rules, and the drawing library refuses these widths |
| Drawn margin | every spacing and enclosure is drawn 0.02 um over the kit rule. Widths may sit at the kit value |
| Cell edges | each layer keeps half its spacing rule plus 0.01 um from the left and right boundary, which keeps the full margin where cells abut in any flip |
| Contacts | two separate cuts 0.19 um apart where the region holds two at the drawn rules (0.65 um long on diffusion, 0.67 um on a poly pad), and one cut otherwise |
| Tap spacing | taps at most 28 um apart in each row and staggered between rows, so that no device is more than 14 um from a tap of its well. This stays inside the kit's 15 um latch-up rule |

Each cut is drawn as its own 0.17 um square, because Magic's contact arrays space cuts at the bare 0.17 um rule and would break the margin. With the tap cell's implants the n tap holds two cuts and the p tap one, as the contact rule allows.

## Width range

The drawing library draws every finger width from the least width up to the limits below, less the avoided band, and refuses any other width with a message that names the limit it breaks. `tech/template.tcl` works each limit out from the rules in `tech/rules.tcl` (`ibt::template::widest_n`, `widest_p` and `widest_pair`); the numbers here are what those give.

| Limit | Value | Bound by |
|---|---|---|
| Row edge | 0.265 um | The n diffusion starts this high and the p diffusion ends this far under the top: half of poly.2 plus 0.01 um (0.115 um), which keeps the poly end off the cell edge, plus poly.8 with the margin (0.15 um) |
| Widest n finger | 1.040 um | diff/tap.9 with the margin (0.36 um) between the n diffusion and the nwell edge at y = 1.665 um: 1.665 - 0.36 - 0.265 |
| Widest p finger | 1.200 um | diff/tap.8 with the margin (0.20 um) of nwell past the p diffusion: 3.065 - 1.665 - 0.20 |
| Widest pair | 2.165 um | The cell's widest n finger and widest p finger together. Gate contacts stand in the one band between the n and the p diffusion, and the band must hold licon.14 with the margin (0.21 um) from the n diffusion, the 0.17 um cut, and licon.9 with the margin (0.255 um) from the p diffusion: 3.065 - 0.265 - 0.635 |
| Widest split pair | 1.565 um | The n and the p finger of one split column together. Its two gate contacts stand one over the other, so the band holds licon.14 (0.21 um), a cut, licon.8a with the margin (0.10 um) twice, poly.2 with the margin (0.23 um) between the halves, a second cut and licon.9 (0.255 um): 3.065 - 0.265 - 1.235 |

The rail li1 band bounds no width. A contact column whose li1, enclosed at its ends, would leave the inner li1 band is enclosed at its sides instead (li.5 allows either direction), and its cuts move up from the diffusion's edge where that keeps the column in the band; an n finger of 0.69 um is drawn that way.

A split column at the split limit draws with either finger the wider (N 0.78 um with P 0.785 um, N 1.04 um with P 0.525 um and N 0.42 um with P 1.145 um), and 5 nm more is refused with the split limit's message. An inverter at both limits, N 1.04 um with P 1.20 um, is refused by the pair limit: the widest p that goes with N 1.04 um is 1.125 um, and the widest n that goes with P 1.20 um is 0.965 um. The sweep stage of `make test` (`tests/sweep.sh`) draws inverters of one, two and four fingers at every 0.1 um from 0.42 um up to each limit, at 0.65 um, and at the limit, each with the other width at 0.42 um and at the widest that the pair limit allows, together with the nine cases of design review, finding 26, and a case 5 nm past each limit. It judges the 95 drawn inverters and ibt_tap_1 with `signoff run signoff/sweep.toml --only drc,abutment,lvs,lef`.

The sweep's abutment check lays a sample of 500 of the 18,528 side-by-side junctions between these 96 cells, not every junction. That is the most that `signoff` lays outside a release (a release lays up to 5,000), and `signoff` prints both counts in a note under its abutment line.

## Routing tracks

Routing tracks are laid out at these pitches and offsets (um).

| Layer | x pitch | x offset | y pitch | y offset |
|---|---|---|---|---|
| li1 | 0.48 | 0.24 | 0.48 | 0.24 |
| met1 | 0.37 | 0.185 | 0.37 | 0.185 |
| met2 | 0.48 | 0.24 | 0.48 | 0.24 |
| met3 | 0.74 | 0.37 | 0.74 | 0.37 |
| met4 | 0.96 | 0.48 | 0.96 | 0.48 |
| met5 | 3.33 | 1.665 | 3.33 | 1.665 |
