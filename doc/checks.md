# Own checks

Two checks are Ibtrim's own, because `signoff` does not make them. The contact deck `checks/contacts.drc` holds the library to two licon cuts wherever two fit, and the margin deck `checks/margins.drc` holds every spacing and enclosure that the drawing library draws to the kit rule plus the 0.02 um margin. Both are KLayout 0.30 DRC decks in the form of the kit's own deck. Both read their values from `build/checks/rules.txt`, which `tclsh tech/rules.tcl build/checks/rules.txt` writes from the same table that drawing uses, so drawing and checking can't disagree.

## Running them

`make checks` writes the rule file and runs both decks on every drawn cell side by side. `make contacts` and `make margins` run one deck, and `CELL=ibt_inv_1` narrows either to one cell. Each run writes `build/checks/CELL.DECK.lyrdb`, which KLayout's marker browser opens, and prints the deck's lines. One run on one cell is:

    tclsh checks/run.tcl contacts ibt_inv_1 build/gds/ibt_inv_1.gds build/checks/rules.txt build/checks/ibt_inv_1.contacts.lyrdb

`checks/run.tcl` exits 1 on a violation, on a missing or unreadable GDS, on a missing or unreadable rule file, on a KLayout error and on a deck that ends without its summary line. Each deck also fails, naming the reason, when the cell has no boundary (areaid.standardc, 81/4) or one that is no single rectangle, so an empty cell or an empty GDS never passes. The rule file must hold every line that the deck reads, and the deck names each one that is missing:

| Deck | Lines it reads |
|---|---|
| Contact deck | the margin, `rule` licon.1, licon.2, licon.5a and licon.8, and `two_cut` diff, tap and poly |
| Margin deck | the margin, a `rule` line for each of the 29 rules in the table below, `edge` diff, poly, li1, npc and met1, and `band` li1 and met1 |

The margin deck also refuses an `edge` line for a layer that it does not know.

## The contact deck

The deck finds every node that can hold a cut:

| Node | Found as | Two cuts need | Least width for a cut |
|---|---|---|---|
| Source or drain region | diffusion less poly, so each region between gates is a node | 0.65 um | 0.29 um |
| Tap region | each tap, with touching tap shapes merged into one | 0.81 um | 0.17 um |
| Gate contact pad | poly outside diffusion that holds a licon | 0.67 um | 0.31 um |

A node can hold two cuts where, after the enclosure at the ends of a stack and the enclosure across it are taken off, the centres of two cuts one cut and one spacing apart still fit along x or along y. The end enclosures are the ones that set the two-cut lengths above. Across a stack the deck takes licon.5a plus the margin on diffusion, licon.8 plus the margin on poly, and nothing on a tap, because licon.7 asks its 0.12 um of tap in one direction only. The least width that holds a cut is therefore the cut with that enclosure on both sides. A node exactly that wide holds the stack on a single line of centres, and the deck counts it. A node that can hold two cuts and holds one is a violation. A node with no cut (the inner node of a series stack) is counted but is not a violation.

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

An enclosure check only measures an inner shape that lies inside its outer layer. The deck therefore also marks, under the same rule, a p diffusion or an n tap that sticks out of nwell (difftap.8, difftap.10), a diffusion or a tap outside both implants (nsd.5a, nsd.5b), and an mcon outside li1 or met1 (ct.4, met1.4).

A one-direction enclosure fails, as in the kit's deck, where two adjacent edges of a cut both lack it. poly.7 is checked in x and poly.8 in y, because the drawing library draws every gate upright. The deck prints one line for each marker, with its rule and box, for example `margins: margins_under: difftap.3 at (3.5,1;3.785,2)` from the tests, before its summary line.

The edge rule keeps each layer half its spacing rule plus 0.01 um from the left and right cell edge (areaid.standardc): diffusion and tap 0.145 um, poly 0.115 um, npc 0.145 um, li1 0.095 um and met1 0.08 um. li1 is checked between y = 0.295 um and 3.035 um and met1 between 0.24 um and 3.09 um, off the rails that run across the cell.

## The trim order check

`signoff` allows a Liberty delay to differ from ngspice by 5% or 2 ps, which is more than one trim step of ibt_dlyt3_1 at 100 ps, so its arcs check can't tell two neighbouring codes' tables apart. `make trim-order` runs `char/trim_order.tcl` on the committed Liberty of both corners instead. It finds each ibt_dlyt3_1 timing group's code from its `when` alone, never from its place in the file, and at every point of the cell_rise and cell_fall tables it requires the step from each code to the next to be above zero and at least half of the mean step at that point, (d(7) - d(0)) / 14. A limit taken from the bench's least step would fail a correct cell at the fastest input slews, where a table's step is about 0.45 of the bench's (design review, finding 29).

The check refuses a file without the cell, a `when` that holds in no code or in several, a code or a table that is missing or given twice, and a value that is not a decimal number. It prints each failing step and, for each file, the count of failing steps and the least step as a share of its limit.

On the committed Liberty it passes at both corners, and `tests/trim.test` case trim-1.9 runs it there: the least step is 1.41 times its limit at tt and 1.43 times at ss (`make trim-order` at the commit that weighted the loads of ibt_dlyt3_1 again). Before that commit it failed at 46 points at tt and 34 at ss, all but two from code 3 to code 4 (design review, finding 44). The fault swap_trim_when of `signoff/ibtrim.toml` exchanges the `when` lines of the code 5 and code 6 groups in the committed typical Liberty, and the check must then fail on the step from code 5 to code 6.

## Tests

`tests/checks.test` writes its cases with `tests/cases/checks_cases.py`, which reads the rule file and takes every value from it. The script writes `cases.gds`, `empty.gds` and the case list `cases.txt` into `build/tests/checks/`. Each line of the list gives a case's cell, name, rule, whether it must fail and its box. The cases of each deck share one cell, because every KLayout run takes about 2 s to start, and each case is told apart by its box. A case that must fail has to give a marker of its own rule inside its box, and a case that must pass has to give no marker there. A marker outside every box, a printed line that is neither a marker nor the summary, and a marker count that differs from the summary all fail the test.

| Cell | Cases | What they hold |
|---|---|---|
| `contacts` | 28 | a drain, a poly pad and a tap at their two-cut length with two cuts and with one, and 5 nm under it with one, each node kind with one cut at its least width, 5 nm under it and 0.01 um over it, upright and turned, and a tap of the two-cut length drawn as two boxes that meet, with one cut. The tap 5 nm under its least width (0.165 um) is widened to 0.17 um where its cut stands, so that the cut lies inside it |
| `margins_at` | 46 | each of the 29 rules at its drawn value, nsd.2, nsd.5a and nsd.5b once more on psdm, each edge layer at its clearance from the left and from the right edge (tap on the right, diffusion on the left), and li1 and met1 ending at each end of their bands |
| `margins_under` | 52 | the same cases 5 nm under the value, or 5 nm into the band, and six shapes with no enclosing layer at all (a p diffusion and an n tap with no nwell, a diffusion and a tap with no implant, an mcon with no li1 and one with no met1) |

Further runs give the deck a missing, a garbled and an empty GDS, a cell without a boundary and one with two boundary boxes, a missing rule file, an unreadable rule line, rule files without some of the lines that the decks read, and an `edge` line for met2. Each must fail with its reason.

In one run of `tclsh tests/all.tcl checks.test`, the contact deck found 30 nodes in the `contacts` cell, 20 of which can hold two cuts, and gave 15 violations, one in each of the 15 cases that ask for one. The margin deck gave 0 violations in `margins_at` and 80 markers in `margins_under`, with a marker of its own rule in each of the 52 cases. The suite makes 18 KLayout runs, three at a time. They took 14 s in the last run made for this change.

## The fault drop_contact

`tests/faults/drop_contact.patch` leaves one licon cut on every n drain where two fit, so the redrawn ibt_inv_1 has one cut on its 0.74 um drain. `signoff`'s faults check plants it in a copy, runs `make draw CELL=ibt_inv_1` and then `make contacts`, which must fail and print "holds one cut where two fit". `tests/faults.test` plants the same patch in a copy and runs `signoff run signoff/ibtrim.toml --only drc,lvs` there. `signoff`'s drc and lvs checks pass the patched ibt_inv_1 and the contact deck fails it. No other check was tried on the patched cell.

## The fault margins_wrong_layers

`tests/faults/margins_wrong_layers.patch` makes the margin deck read nwell from 64/5, which holds no shape but the VPB label, and nsdm from 93/20, which holds nothing. Every rule on those layers then finds nothing. Cases checks-5.1 and 5.2 in `tests/checks.test` plant it in a copy of `checks/` and run both margin cells with the copy. In `margins_under` the cases of difftap.9, difftap.10, difftap.11 and nsd.2 on nsdm then pass, and in `margins_at` every case with a p diffusion, an n tap or an n diffusion fails, because those shapes now lie outside their nwell or implant. In a copy of the project with the patch planted, `tclsh tests/all.tcl checks.test` fails and prints, for example, "case difftap.9 of margins_under does not fail for difftap.9". `signoff`'s faults check runs that command as the fault margins_wrong_layers.

## The swap_trim faults

`tests/faults/swap_trim.patch` exchanges the finger counts of loads 0 and 1 in `layout/cells/ibt_dlyt3_1.tcl`: load 0 gets two fingers of transmission gate and capacitor, load 1 one. Two entries of `signoff/ibtrim.toml` plant it and build with `make draw CELL=ibt_dlyt3_1`. swap_trim_lvs must fail `signoff`'s lvs, and swap_trim_monotonic its row dlyt3_monotonic_rise. The patched list plans at 32 sites and nowhere from 27 to 31, so the patch also changes the source's `sites` line to 32: the router then tries one placement, and drew the patched cell in 15 s on one core where its search from 27 sites took 62 s, with the same GDS but for the date in its header. In `signoff run signoff/ibtrim.toml --only faults` on the commit that wrote them, lvs named the six devices whose widths differ, and the bench found the step from code 1 to code 2 at -11.25 ps at ss, where the row asks at least 4 ps. `signoff` extracted and simulated the patched cell although it fails LVS, so no stand-in bench was needed (design review, finding 13).

`tests/faults/swap_trim_when.patch` exchanges the `when` lines of the code 5 and code 6 groups of ibt_dlyt3_1 in the committed typical Liberty, with no build. `make trim-order` must then fail. In the same `signoff` run it failed and printed 'code 5 to 6 steps', and on a copy of the committed Liberty with that patch applied (by `patch -p1`, run again on the Liberty of commit 42d7386) `char/trim_order.tcl` gave 98 failing steps at tt, the least -2.10 times its limit, and none at ss. The patch keeps one line of context on each side, the `related_pin` and `sdf_cond` lines, so a Liberty rebuilt with other figures still takes it.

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
| ibt_tie_1 | 6 | 0 | 0 | 0 | 0 |

The counts are the lines of `make checks` in the two-core CI run of commit 29e3ab8 (`taskset -c 0,1 bash .ci/run` on a fresh clone with an empty HOME). ibt_nand2_1's sixth node and four of ibt_mux2i_1's are the inner nodes of series stacks, which hold no cut. The p tap of ibt_tap_1 is 0.785 um long and holds one cut, which the 0.81 um rule allows. `make checks` on the cells in `build/gds`, with the decks after the width fix, printed the same counts, and so did `make contacts` after the deck began to merge touching tap shapes into one node, and on the cells redrawn by the grid router. The row of ibt_tie_1 is from `make checks CELL=ibt_tie_1` on its first drawing, at commit a858014.
