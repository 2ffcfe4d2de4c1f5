# Own checks

Two checks are Ibtrim's own, because `signoff` does not make them. The contact deck `checks/contacts.drc` holds the library to two licon cuts wherever two fit, and the margin deck `checks/margins.drc` holds every spacing and enclosure that the drawing library draws to the kit rule plus the 0.02 um margin. Both are KLayout 0.30 DRC decks in the form of the kit's own deck. Both read their values from `build/checks/rules.txt`, which `tclsh tech/rules.tcl build/checks/rules.txt` writes from the same table that drawing uses, so drawing and checking can't disagree.

## Running them

`make checks` writes the rule file and runs both decks on every drawn cell side by side. `make contacts` and `make margins` run one deck, and `CELL=ibt_inv_1` narrows either to one cell. Each run writes `build/checks/CELL.DECK.lyrdb`, which KLayout's marker browser opens, and prints the deck's lines. One run on one cell is:

    tclsh checks/run.tcl contacts ibt_inv_1 build/gds/ibt_inv_1.gds build/checks/rules.txt build/checks/ibt_inv_1.contacts.lyrdb

`checks/run.tcl` exits 1 on a violation, on a missing or unreadable GDS, on a missing or unreadable rule file, on a KLayout error and on a deck that ends without its summary line.

## The contact deck

The deck finds every node that can hold a cut:

| Node | Found as | Two cuts need |
|---|---|---|
| Source or drain region | diffusion less poly, so each region between gates is a node | 0.65 um |
| Tap region | each tap shape | 0.81 um |
| Gate contact pad | poly outside diffusion that holds a licon | 0.67 um |

A node can hold two cuts where, after the enclosure at the ends of a stack and the enclosure across it are taken off, the centres of two cuts one cut and one spacing apart still fit along x or along y. The end enclosures are the ones that set the two-cut lengths above. Across a stack the deck takes licon.5a plus the margin on diffusion, licon.8 plus the margin on poly, and nothing on a tap, because licon.7 asks its 0.12 um of tap in one direction only. A node that can hold two cuts and holds one is a violation. A node with no cut (the inner node of a series stack) is counted but is not a violation.

Each cell's line gives the nodes found, how many can hold two cuts, how many hold two and the violations. The drawing library gives a gate pad two cuts side by side where its poly bar joins several fingers and is long enough for two.

## The margin deck

Every rule is checked at its drawn value, which is the kit value plus 0.02 um.

| Rule | Checked on | Kit (um) | Drawn (um) |
|---|---|---|---|
| difftap.3 | diffusion and tap spacing | 0.27 | 0.29 |
| poly.2 | poly spacing | 0.21 | 0.23 |
| poly.4 | poly off the gates to diffusion | 0.075 | 0.095 |
| poly.7 | diffusion past a gate, in x | 0.25 | 0.27 |
| poly.8 | poly past diffusion, in y | 0.13 | 0.15 |
| difftap.8 | nwell enclosure of p diffusion | 0.18 | 0.20 |
| difftap.9 | n diffusion to nwell | 0.34 | 0.36 |
| difftap.10 | nwell enclosure of n tap | 0.18 | 0.20 |
| difftap.11 | p tap to nwell | 0.13 | 0.15 |
| licon.2 | licon spacing | 0.17 | 0.19 |
| licon.5a | diffusion enclosure of licon | 0.04 | 0.06 |
| licon.5c | diffusion enclosure of licon in one direction | 0.06 | 0.08 |
| licon.7 | tap enclosure of licon in one direction | 0.12 | 0.14 |
| licon.8 | poly enclosure of licon | 0.05 | 0.07 |
| licon.8a | poly enclosure of licon in one direction | 0.08 | 0.10 |
| licon.9 | poly licon to p diffusion | 0.235 | 0.255 |
| licon.11 | diffusion licon to gate | 0.055 | 0.075 |
| licon.14 | poly licon to diffusion | 0.19 | 0.21 |
| npc.2 | npc spacing | 0.27 | 0.29 |
| nsd.2 | nsdm and psdm spacing | 0.38 | 0.40 |
| nsd.5a | implant enclosure of diffusion | 0.125 | 0.145 |
| nsd.5b | implant enclosure of tap | 0.125 | 0.145 |
| li.3 | li1 spacing | 0.17 | 0.19 |
| li.5 | li1 enclosure of licon in one direction | 0.08 | 0.10 |
| ct.2 | mcon spacing | 0.19 | 0.21 |
| ct.4 | li1 enclosure of mcon | 0.0 | 0.02 |
| met1.2 | met1 spacing | 0.14 | 0.16 |
| met1.4 | met1 enclosure of mcon | 0.03 | 0.05 |
| met1.5 | met1 enclosure of mcon in one direction | 0.06 | 0.08 |

A one-direction enclosure fails, as in the kit's deck, where two adjacent edges of a cut both lack it. poly.7 and poly.8 are checked in x and in y, because the drawing library draws every gate upright.

The edge rule keeps each layer half its spacing rule plus 0.01 um from the left and right cell edge (areaid.standardc): diffusion and tap 0.145 um, poly 0.115 um, npc 0.145 um, li1 0.095 um and met1 0.08 um. li1 is checked between y = 0.295 um and 3.035 um and met1 between 0.24 um and 3.09 um, off the rails that run across the cell.

The tests in `tests/checks.test` draw their cases with `tests/cases/checks_cases.py` at test time. The contact cases are a drain of 0.65 um with two cuts and with one, a drain of 0.645 um with one, a poly pad of 0.67 um and 0.665 um and a tap of 0.81 um and 0.805 um likewise. The margin cases hold one rule of each kind (spacing, spacing between layers, enclosure, one-direction enclosure, extension and edge) at its drawn value and 5 nm under it.

## The fault drop_contact

`tests/faults/drop_contact.patch` leaves one licon cut on every n drain where two fit, so the redrawn ibt_inv_1 has one cut on its 0.74 um drain. `signoff`'s faults check plants it in a copy, runs `make draw CELL=ibt_inv_1` and then `make contacts`, which must fail and print "holds one cut where two fit". `tests/faults.test` plants the same patch and checks that `signoff run signoff/ibtrim.toml --only drc,lvs` still passes ibt_inv_1, so the deck is the only check that catches it.

## Counts

| Cell | Nodes | Can hold two | Hold two | Contact violations | Margin violations |
|---|---|---|---|---|---|
| ibt_inv_1 | 5 | 4 | 4 | 0 | 0 |
| ibt_inv_4 | 11 | 11 | 11 | 0 | 0 |
| ibt_buf_2 | 10 | 7 | 7 | 0 | 0 |
| ibt_nand2_1 | 8 | 6 | 5 | 0 | 0 |
| ibt_mux2i_1 | 17 | 10 | 6 | 0 | 0 |
| ibt_tap_1 | 2 | 1 | 1 | 0 | 0 |
| ibt_fill_1 | 0 | 0 | 0 | 0 | 0 |

The counts are the lines of `make checks` in the two-core CI run of commit 29e3ab8 (`taskset -c 0,1 bash .ci/run` on a fresh clone with an empty HOME). ibt_nand2_1's sixth node and four of ibt_mux2i_1's are the inner nodes of series stacks, which hold no cut. The p tap of ibt_tap_1 is 0.785 um long and holds one cut, which the 0.81 um rule allows.
