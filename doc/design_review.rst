Design review
=============

The table holds the faults that were found in the plan before any cell was
drawn (rows 1 to 14) and the faults found since (rows 15 to 41). For each fault
you will find the fix, or the reason why there is none, and the test or run
that covers it. Where that test belongs to a later part of the work, the row
names the test and the pending row that stands for it until it is built.

The simulated and measured figures in the failing cases come from the design
review's own simulations and estimates, which are not reproduced in this
repository, unless the row names another source. Rows 33 and 34 were entered
by the project itself, from the work on a cheaper characterisation step and on
the trimmed stage. Rows 35 and 36 come from measurements of the review of
commit 57bfeaa, and rows 37 to 41 from a reviewer of the plan of the grid
router.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - \#
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A 0.64 um drain holds two licon cuts at the kit rules (0.59 um needed)
       but not at the drawn rules (0.65 um needed). The contact deck would ask
       for two cuts and the margin deck would refuse them, so ibt_buf_2 and
       ibt_mux2i_1 could never pass both.
     - high
     - One threshold is written by ``tech/rules.tcl`` and read by the drawing
       library and by both decks. Device widths from 0.59 um up to 0.65 um are
       refused.
     - ``tests/rules.test`` cases rules-2.1 to rules-2.4 (two cuts at 0.645 um
       and 0.65 um on diffusion, 0.665 um and 0.67 um on a poly pad) and
       ``tests/draw.test`` cases draw-2.x, which refuse widths from 0.59 um up
       to 0.65 um. The contact and margin decks (``checks/contacts.drc``,
       ``checks/margins.drc``) read both thresholds from the rule file that
       ``tech/rules.tcl`` writes, with cases at 0.65 um and 0.645 um in
       ``tests/checks.test``.
   * - 2
     - The site counts were taken from the sky130hs cells, which are drawn
       without a margin. ibt_nand2_1 needs 1.50 um of p diffusion row in a
       1.44 um cell, ibt_inv_4 needs 2.42 um in 2.40 um, and ibt_dlyt3_1 needs
       at least 11 contacted gates in 8 sites that hold 7.
     - high
     - The drawing library derives each cell's width from its devices and the
       drawn rules. The site counts of the plan are estimates only.
     - ``tests/draw.test`` derived widths (ibt_inv_1 takes 3 sites, a
       four-finger inverter 6). ``signoff`` drc and abutment run on every drawn
       cell in CI.
   * - 3
     - Rail li1 0.17 um wide encloses each 0.17 um rail mcon by nothing, so the
       margin deck would flag every rail of every cell.
     - medium
     - Rail li1 is 0.21 um wide, and inner li1 keeps to the band that the row
       template gives.
     - ``tests/template.test`` (rail li1 encloses the rail mcon by 0.02 um).
       ``signoff`` drc in CI. The margin deck's edge rule keeps li1 and met1
       off the rails within the template's bands, and passes on every cell in
       CI.
   * - 4
     - The swap_trim faults patched the layout source and rebuilt nothing.
       ``signoff`` copies the old GDS into the fault's copy, so LVS and the
       bench pass there and the faults check fails.
     - high
     - Every fault has ``make draw CELL=NAME`` as its build, which redraws the
       patched cell alone in Magic.
     - ``make draw CELL=NAME`` exists and redraws one cell. The faults
       swap_trim_lvs and swap_trim_monotonic of ``signoff/ibtrim.toml`` build
       with ``make draw CELL=ibt_dlyt3_1``, and ``signoff run --only faults``
       on the commit that wrote them caught the first in lvs and the second in
       the row dlyt3_monotonic_rise.
   * - 5
     - The drop_contact companion test ran ``signoff run --only drawn``, which
       takes in the routed block. That block still holds the unpatched
       ibt_inv_1, so the test fails on every run or needs an 8 minute reroute
       inside a 2 minute suite.
     - medium
     - The test runs ``--only drc,lvs`` on the patched copy and reads
       ``report.json``.
     - ``tests/faults.test`` case faults-1.1, which patches a copy, redraws
       ibt_inv_1 and runs ``signoff run signoff/ibtrim.toml --only drc,lvs``
       there. It runs with the unit suites, because ``tests/all.tcl`` runs
       every ``tests/*.test``.
   * - 6
     - The sizing loop changed a width in the layout source while the CDL kept
       the old one. LVS then failed its 1% match and no netlist could be
       extracted.
     - medium
     - Re-sized cells are new cells drawn from a width table. Their CDL is
       written from the same table by ``effort/cdl.tcl``, which shares no code
       with the drawing library.
     - LVS of every re-sized cell through ``signoff extract`` in the sizing
       run, pending row ``release2:sizing:loop``.
   * - 7
     - An nfet_01v8 0.36 um wide has no model bin in the combined models, and
       Magic extracts it as special_nfet_01v8.
     - medium
     - The least width is 0.42 um for both device kinds. The 0.36 um nfet that
       the kit allows in standard cells is not used.
     - ``tests/n042.test`` draws an inverter with a 0.42 um nfet, extracts it
       with ``signoff extract`` and simulates it in ngspice at tt.
   * - 8
     - The DCO ring of an ibt_nand2_1, 8 or 16 inverting stages and an
       ibt_mux2i_1 held 10 or 18 inversions. A ring with an even count
       latches, and the DCO would never start.
     - high
     - The rings have 11 or 15 stages, which gives 13 or 17 inversions. The
       coarse select changes only while the enable is low.
     - Bench row dco_startup at tt and ss, pending row
       ``release3:dco:dco_startup``.
   * - 9
     - Rings of 8 and 16 stages cover a common range only if d(7)/d(0) is at
       least 2. The design review's own schematic simulation of the trimmed
       stage gave 1.86 at tt and 1.76 at ss, which leaves a gap between the
       coarse ranges. That simulation is not reproduced in this repository.
     - medium
     - Rings of 11 and 15 stages need only 15/11 = 1.36 plus one fine step.
     - Bench row dco_overlap, pending row ``release3:dco:dco_overlap``.
   * - 10
     - In the flash TDC the taps alternate in edge polarity, and the flop's
       setup time differs by about 50 ps between rising and falling D (57 ps
       and 107 ps for the kit's dfrtp_1 at tt). The bins then alternate between
       about -7 ps and 86 ps, a DNL of about 1.2 LSB with a negative bin.
     - high
     - The line has 32 stages with a flop on every second stage. Every flop
       sees the same edge and each bin is two stages wide. The DNL budget
       covers setup spread, clock skew and mismatch.
     - Bench rows tdc_dnl and tdc_monotonic at tt and ss, pending rows
       ``release3:tdc:tdc_dnl`` and ``release3:tdc:tdc_monotonic``.
   * - 11
     - A lone nfet switch passes the falling edge late. The step per code was
       0.73 ps falling against 8.96 ps rising at tt (0.97 ps against 12.1 ps at
       ss), which is below the 2 ps by which a Liberty delay may differ from
       ngspice. The loads were also sized as k times the unit, which gives
       weights 0, 1 and 2.
     - high
     - Each load is switched by a transmission gate, driven by an internal trim
       inverter, and has weight 2^k. The unit is sized for at least 4 ps per
       code on each edge at tt.
     - The bench dlyt3 (``benches/dlyt3.sp``) and its locked rows
       dlyt3_monotonic_rise and dlyt3_monotonic_fall in ``signoff run``: on
       the drawn cell the least falling step is 6.64 ps at tt and 10.73 ps at
       ss (``signoff sim signoff/ibtrim.toml dlyt3`` at the commit that added
       the bench), and ``tests/trim.test`` case trim-2.3 recomputes both
       least steps from the printed delays.
   * - 12
     - Six 7 by 7 constraint tables of the flop, with 12 bisection steps for
       each point, need about 3,500 transients per corner at about 0.5 s. That
       is 30 minutes or more against the 10 budgeted, and CI passes the
       specification's 60 minute limit.
     - high
     - The constraint tables are 3 by 3 as in the kit's flops. Each bisection
       starts from the neighbouring result, the driver counts and prints its
       transients, and one driver runs for each cell in parallel.
     - The ``char:`` lines of ``make lib`` give the count of transients and
       operating points of each run before it starts and its time per run
       when it ends, and ``make test`` prints each stage's time. The flop's
       driver prints its bisections before the run and the transients that
       they took after it; at tt they took 620 runs for 57 bisections
       (``char/char.tcl`` on the build of the commit that added them).
   * - 13
     - ``signoff extract`` writes no netlist for a cell that fails LVS. The
       swap_trim patch fails LVS on purpose, so its monotonic bench may have
       nothing to simulate, and a crash does not count as a catch.
     - medium
     - The entry is tried as planned. If ``signoff`` reports the row as not
       run, the entry gets a 'tool:' row and the same bench runs on a Magic
       extraction of the patched GDS in its place.
     - ``signoff`` faults check. On the commit that wrote the entry,
       ``signoff run --only faults`` simulated the bench on the patched cell
       and reported the row dlyt3_monotonic_rise failed at -11.25 ps at ss,
       so no stand-in bench is needed.
   * - 14
     - The rows of release 2 and 3 items keep the pending list from emptying
       until release 3 is done, and release 1 cannot be tagged on its own.
     - medium
     - No fix. The specification allows no release tag while the list holds a
       row, and the list must name every item that is not built yet. Releases
       1 to 3 are stages of the work. The DCO and TDC are planned to get
       their own sign-off configurations, so that the library's run judges
       the library alone. They are not built yet (pending rows
       ``release3:dco:block`` and ``release3:tdc:block``).
     - ``signoff/pending`` lists every unbuilt item.
   * - 15
     - The plan asks for two cuts on each tap of the one-site tap cell. Every
       logic cell's nsdm and psdm reach 0.19 um across its rails, so the tap's
       own implants must stay 0.19 um away from each rail line to keep the
       other row's implant off the taps. The tap's p+ must also end 0.40 um
       (nsd.2 plus margin) below y = 1.665 um to keep its corner clear of the
       neighbouring cell's p+. With the 0.145 um implant enclosure (nsd.5b
       plus margin) the p tap gets 0.785 um, and two stacked cuts with licon.7
       plus margin at each end need 0.81 um.
     - low
     - No fix, and the finding is closed. The rule is two cuts where two fit,
       and on a tap two need 0.81 um, so the 0.785 um p tap holds one and the
       1.13 um n tap two. The kit's own sky130_fd_sc_hd__tapvpwrvgnd_1 also has
       one licon on its p tap and two on its n tap.
     - The contact deck (``checks/contacts.drc``) on ibt_tap_1 in CI: two
       nodes, one that can hold two cuts and holds two, no violation. Its tap
       cases at 0.81 um and 0.805 um in ``tests/checks.test``. ``signoff``
       drc, lvs and abutment of ibt_tap_1.
   * - 16
     - The sizing loop scores a line better when a stage gives up part of its
       trim range, and no row checks the trim of the re-sized cells.
     - high
     - The loop keeps each edge step at least 4 ps at tt and above 0 at ss,
       and d(7)/d(0) no lower than the seed's. dlyt3_monotonic runs on every
       re-sized ibt_dlyt3_s cell.
     - Not built yet, pending rows ``release2:sizing:trim_kept`` and
       ``release2:sizing:resized_monotonic``.
   * - 17
     - A short low pulse on the enable restarts the DCO while three edges are
       still travelling in the ring.
     - high
     - The enable stays low for at least one loop delay of the long ring (ss,
       code 7) after it falls and after the last change of the coarse select.
       dco_startup adds a stop, a select change and a restart at that limit.
     - Not built yet, pending row ``release3:dco:restart``.
   * - 18
     - The tdc_dnl row leaves mismatch out, although the DNL budget counts it.
     - medium
     - tdc_dnl runs with the kit's mismatch models over a fixed count of fixed
       seeds at both corners and holds the worst bin to the 0.5 LSB limit.
     - Not built yet, pending row ``release3:tdc:tdc_mismatch``.
   * - 19
     - Removal of RESET_B cannot be found by a clock-to-Q push-out, because in
       that case Q must not move at all.
     - high
     - Removal is bisected on Q staying under 10% of VDD for 1 ns after the
       clock's edge, with the master's and the slave's latch nodes (m2 and
       s1 of ibt_dfrtp_1) then above 90% of VDD, their cleared values.
       Setup, hold and recovery keep the push-out. One point on each side of
       the removal limit is tested.
     - ``char/flop_constraints.tcl`` and ``tests/flop.test`` case flop-2.1,
       which runs the extracted flop 2 ps on each side of every committed
       constraint.
   * - 20
     - The CI budget leaves out releases 2 and 3. Two more blocks and the TDC
       bench take CI past 60 minutes on two cores.
     - medium
     - Releases 2 and 3 are budgeted before they are built. The ORFS blocks
       run side by side with one thread each, and the sixteen TDC thresholds
       come from one shared offset sweep instead of sixteen bisections.
     - Not built yet, pending row ``release3:budget:ci_two_cores``.
   * - 21
     - ``signoff validate`` refuses an analog configuration that names only
       the tt and ss corners: it asks for a typical corner and two different
       process extremes. ``signoff run signoff/dco.toml`` would end in
       SIGNOFF ERROR.
     - high
     - The DCO and TDC limits files hold tt, ss and ff_n40C_1v95. Each row
       that the specification gives at tt and ss names those two corners and
       says why.
     - ``signoff validate`` of both limits files once they are locked. Not
       built yet, pending row ``release3:corner:ff_n40C_1v95``.
   * - 22
     - A whole-TDC conversion sweep at a tenth of a bin needs about 540 ns of
       transient. A 1,376-transistor schematic stand-in ran at about 5 s a
       simulated nanosecond, so one corner takes 46 minutes and 16 mismatch
       seeds take 13 CPU-hours. The stand-in was the design review's own
       simulation and is not reproduced in this repository.
     - high
     - Each threshold is split into the tap's arrival, the clock's arrival and
       the flop's setup time. These come from one block transient a corner
       and one deck of seventeen flop bisections. Mismatch is taken on the
       cells. Both parts are compared once with a direct whole-block run.
     - tdc_dnl and the one-point comparisons in CI. Not built yet, pending
       row ``release3:tdc:split_thresholds``.
   * - 23
     - Sixteen flops give sixteen thresholds and so fifteen bins, and the last
       tap drives a flop only. In the stand-in the last bin came out 15% short
       (65.2 ps against 76 ps).
     - high
     - Seventeen flops sit on taps 2 to 34, and a 35th stage loads tap 34 as
       every other even tap is loaded.
     - tdc_dnl at tt and ss. Not built yet, pending row
       ``release3:tdc:seventeen_flops``.
   * - 24
     - A one-site tap drawn with two cuts on each tap was clean in Magic and in
       the kit's KLayout deck on its own, which suggested that the p tap holds
       two. Its psdm ends 0.025 um under the abutting neighbour's psdm band,
       well inside nsd.2, and a check of one cell alone does not see that.
       Two cuts on a tap need 0.81 um of tap, because licon.7 asks 0.12 um of
       tap past each cut, not the 0.65 um of diffusion.
     - medium
     - The contact deck uses 0.81 um as the two-cut length of a tap, with
       cases at 0.81 um and 0.805 um.
     - The tap cases at 0.81 um and 0.805 um of ``tests/checks.test``, and
       the contact deck on ibt_tap_1 in CI.
   * - 25
     - ``signoff`` allows a Liberty delay to differ from ngspice by 5% or
       2 ps, whichever is larger. At 100 ps a trim step of 4.8 ps lies inside
       that, so tables with two ``when`` strings exchanged pass the arcs
       check.
     - medium
     - ``char/trim_order.tcl`` requires every ibt_dlyt3_1 table to rise with
       the code by at least half the measured step at every grid point. The
       fault swap_trim_when exchanges two ``when`` strings and must fail it.
       Rows 27 and 29 change the patch and the step rule.
     - ``tests/trim.test`` cases trim-1.1 to 1.9, ``make trim-order``, and
       the fault swap_trim_when of ``signoff/ibtrim.toml``, which exchanges
       the ``when`` lines of codes 5 and 6 in the committed typical Liberty.
       Case trim-1.6 plants the same swap in a Liberty of even steps and
       sees it fail.
   * - 26
     - Single-finger inverters of random widths were drawn by
       ``layout/draw.sh`` and judged by ``signoff``'s drawn checks. Of 42
       sources 15 were refused and 27 drawn, and 5 drawn cells failed DRC.
       The probe that wrote these sources is not kept in the repository, so
       its counts can't be reproduced from it. Its nine reported cases are
       cases of the width sweep. N 0.53 um with P 1.27 um and
       N 0.77 um with P 1.23 um broke diff/tap.8 and nwell.1; N 1.24, 1.14 and
       1.25 um broke diff/tap.9. N 0.69 and 0.70 um were refused for li1 past
       the inner band, and N 1.06 with P 1.10 um and N 1.08 with P 1.21 um for
       want of room for the gate contact. The library had no stated range.
     - high
     - ``tech/template.tcl`` works out, from the rules that bound them, the
       widest n finger (1.040 um, diff/tap.9 under the nwell edge), the
       widest p finger (1.200 um, diff/tap.8 over it) and the widest pair of
       the cell's widest n and p finger (2.165 um, licon.14, the cut and
       licon.9 between the rows). The library refuses a width outside them
       with a message that names the limit. The n widths from 0.65 um to
       0.72 um are drawn: their contact columns enclose the cuts at the sides
       where the end enclosure would leave the band.
     - ``tests/template.test`` cases template-1.10 and 2.1 to 2.3 (each limit
       against the sum of its rule values written out in the case, a width
       5 nm past each limit refused). The sweep stage of ``make test``
       (``tests/sweep.sh``): one-, two- and four-finger inverters over the
       whole range, the nine reported cases and a case 5 nm past each limit,
       judged by ``signoff run signoff/sweep.toml --only
       drc,abutment,lvs,lef``.
   * - 27
     - The fault swap_trim_when exchanged the ``when`` strings of codes 5 and 6
       in ``char/arcs.tcl``. Each arc is measured in the states that its own
       ``when`` names and is written under that same string, so the swap only
       reorders two correct groups, and a check that reads the tables by
       ``when`` can't fail. Its build also characterised the cell again, for
       about 5.5 CPU-minutes inside ``signoff run``.
     - high
     - The patch exchanges the ``when`` lines of the code 5 and code 6 groups
       of ibt_dlyt3_1 in the committed typical Liberty and has no build. The
       trim order check reads the committed Liberty and maps each table to its
       code by its ``when`` alone.
     - The check reads each table's code from its ``when`` alone
       (``tests/trim.test`` cases trim-1.5 and 1.6). The fault swap_trim_when
       of ``signoff/ibtrim.toml``: ``signoff run --only faults`` on the commit
       that wrote it saw ``make trim-order`` fail with 'code 5 to 6 steps'.
   * - 28
     - The budget took 0.05 s for a short transient. The design review gives
       0.28 s to 0.46 s from the two-core CI run of commit 60ba9e3, because
       the print step is a fixed 2 ps over windows of up to 25 ns. The log of
       that run is not kept in this repository. At that cost ibt_dlyt3_1
       (about 820 transients a corner) and ibt_dfrtp_1 (about 600) take the
       characterisation stage to about 11 minutes on two cores, and each
       re-sized cell of release 2 costs as much again, which brings the total
       to about 61 minutes. The width sweep and the own checks had no line in
       the budget.
     - high
     - The budget rests on measured costs, with a 10 minute reserve and a
       ceiling for each stage (8 minutes on two cores for the
       characterisation of ten cells). A transient is made cheaper first,
       with a window sized from the expected output transition and a step
       that keeps every table within 0.5% of the 2 ps result.
     - The two-core CI time of each change that adds or grows a stage
       (``taskset -c 0,1 bash .ci/run`` on a fresh clone) and the time per
       run in the ``char:`` lines of ``make lib``. The windows follow the
       expected transition since commit d06cc20 (finding 45). Releases 2
       and 3 are not in the budget yet, pending row
       ``release3:budget:ci_two_cores``.
   * - 29
     - The trim order check asked each table step to be at least half the
       bench's least step. The bench step includes the slower input edge from
       the previous stage, and a table step at a fixed input slew does not.
       At the two fastest slews of ibt_inv_1's table the delay per fF is
       2.8 ps against about 6.2 ps along the bench's line, 0.45 of it, so a
       correct cell fails.
     - medium
     - At each grid point each step must be greater than zero and at least
       half of that table's own mean step, (d(7) - d(0)) / 14. The bench
       keeps its absolute 4 ps rows at its own operating point.
     - ``tests/trim.test`` cases trim-1.1 (a step just over and just under
       half the mean step), trim-1.2 (a step of zero or below) and trim-1.4
       (one grid point past the limit), trim-1.9 on the committed Liberty,
       and the fault swap_trim_when.
   * - 30
     - The repair asked ``char/verilog.tcl`` to fail on a Liberty cell with no
       timing group. ibt_tie_1 has constant outputs and no arc, so ``make lib``
       would fail on it, and a model written by any other means would fail
       ``rebuilt``.
     - medium
     - Only an output whose function depends on an input must have a timing
       group. A constant output gets a plain assignment and no path.
     - ``tests/char.test``, the constant-output case.
   * - 31
     - A ``[[rebuilt]]`` entry with ``doc/datasheets/*.md`` on both sides stops
       with "committed and built are one file", and a writer that writes into
       ``doc/`` overwrites the committed pages before they are compared.
     - medium
     - ``make datasheets`` writes the pages and their index into
       ``build/datasheets/``, ``make views`` copies them into
       ``doc/datasheets/``, and ``[[rebuilt]]`` compares the two folders.
     - ``signoff`` rebuilt, with the entry that compares
       ``doc/datasheets/*.md`` with ``build/datasheets/*.md``.
   * - 32
     - No hs netlist is on the machine (``signoff extract`` on an hs cell ends
       with "the schematic has no .subckt"), so the device types of the hs
       cells can't be read from their netlists.
     - low
     - The device types are read from a Magic extraction of the sky130hs
       platform's GDS, and the datasheet index says so.
     - The datasheet index ``doc/datasheets/README.md``, written from
       ``datasheet/devices.tcl``, and ``tests/bench.test`` cases bench-5.1 to
       5.6 on its parsing and the Magic extraction.
   * - 33
     - The characterisation windows were to be cut to a few expected output
       transitions. A node of ibt_mux2i_1's unselected branch floats and draws
       supply current for tens of nanoseconds after an edge, so with windows of
       five expected transitions its energies moved by 2.4% and its second
       edge's delays by 0.7% against the 2 ps tables, in the trial runs made
       for the cheaper step, which are not kept.
     - medium
     - The windows kept their lengths at first, and only the step followed
       the expected output transition. Since commit d06cc20 each window
       follows its point's expected transition, and ibt_mux2i_1 names eight
       transitions in ``char/arcs.tcl`` against the deck's six, which gives
       it the old 12.5 ns at the greatest load; its tables then lie within
       0.3% of the fixed 2 ps runs with the old windows, its energies within
       0.06% of their tables' largest value (finding 45).
     - ``tclsh char/compare.tcl`` against runs of every cell at both corners
       at the fixed 2 ps step with the old windows (not kept), and
       ``tests/deck.test`` case deck-1.9.
   * - 34
     - ibt_dlyt3_1 needs split gate columns for its transmission gates and
       n-only columns for its capacitors: 18 n gates and 11 p gates in at
       least 21 sites. At that spread the library's li1 straps and one-turn
       met1 routes find no route for net L0, and a search over other spreads
       and route orders ran past 25 minutes without an answer.
     - high
     - No fix yet. The router must plan the load nets, Y and the trim
       complements together, or route on a grid with rip-up.
     - ``tests/place.test`` case place-6.15, a listed miss; pending row
       ``release1:cell:ibt_dlyt3_1``.
   * - 35
     - The device list of ibt_dlyt3_1 places in 21 sites, but the library's
       li1 straps and one-turn met1 routes find no route for L0: a split
       column's pads stand just above and below its contact, so no li1 leg
       leaves it, and T1's met1 crosses the one track that its p contact
       reaches. Routing L0 first moves the failure to L1, and a straight
       vertical met1 moves it to T2. Kit functions drawn as device lists
       (an and-or-invert, an or-and-invert and a transmission-gate mux)
       were refused at "no room for the gate contact".
     - high
     - One grid router for every cell: resources with painted shapes, pads
       chosen by the search, negotiated congestion with its limits by
       count, and a refusal that names the nets.
     - ``tests/router.test`` and ``tests/place.test`` (every cell redrawn at
       its sites, place-5.3 on every pin), ``tests/functions.test`` (four
       functions that the old router refused, each drawn and judged by
       ``signoff``'s drawn checks on a configuration of its own). Not met:
       ibt_dlyt3_1 plans only at 29 sites (place-6.15 and 6.16, listed
       misses, pending rows ``release1:router:dlyt3_21_sites`` and
       ``release1:router:dlyt3_widths``). In trial runs that are not kept,
       the multiplicative PathFinder cost, pad sites kept apart, one-cut
       pads on shared runs and other net orders routed the list at 23 to 31
       sites at best, erratically, and each moved ibt_mux2i_1 to 9 or 10
       sites or the latch case to 22. Five nets cross the T0b column at
       7.13 um, where the band between the contact rows holds four li1
       tracks, so the 21-site placement may have no plan in this grid
       model; that is not proven.
   * - 36
     - The Liberty took the load's whole C x VDD^2 from the rising output
       edge and nothing from the falling one. The kit takes half from each
       edge, so at tt, 0.1 ns and 0.01 pF the datasheet showed ibt_inv_1
       rising at 0.35 of sky130_fd_sc_hd__inv_1 (8.07 against 22.91 fJ),
       while the rise plus fall sums were 6.81 and 5.49 fJ. OpenSTA adds half
       of C x VDD^2 to each transition, so block power came out the same
       either way, and so did ``signoff``'s rise plus fall energy check.
     - medium
     - Each output edge's internal energy is the supplies' energy less
       leakage less half of the load's C x VDD^2, and each datasheet shows a
       rise + fall row for every input.
     - ``tests/char.test`` cases char-6.1 (a second simulation of ibt_inv_1
       with half of C x VDD^2 worked out from the load index) and char-6.3 (a
       copy of the Liberty with the old split fails), and
       ``tests/datasheet.test`` case datasheet-2.4 (each edge of ibt_inv_1
       on the page lies half of C x VDD^2 from the same Liberty moved to the
       old split, and the rise + fall row is the same in both).
   * - 37
     - The drafted router case asked ibt_dlyt3_1 to plan with its main
       inverter at N 1.04 um and P 1.2 um. Together they are 2.24 um, over
       the widest pair of 2.165 um that leaves room for the gate contact in
       the band between the rows, so the source is refused before routing,
       and the sizing loop had no limit that would keep it from asking the
       same.
     - medium
     - The cases use N 1.04 um with P 1.12 um, and two fingers of N 0.74 um
       and P 1.12 um. The sizing loop keeps the widest n, p, pair and split
       pair, and widens a device by fingers.
     - ``tests/place.test`` case place-6.16 on the device lists
       ``split_dlyt3_unit055.tcl``, ``split_dlyt3_unit074.tcl``,
       ``split_dlyt3_main104.tcl`` and ``split_dlyt3_main2.tcl``, a listed
       miss while the base list is one.
   * - 38
     - A plain Tcl shortest-path search costs about 17 us an expansion. On a
       10 nm grid the ibt_dlyt3_1 placement has about 15,700 li1 nodes, and
       a refusal that runs all 50 rounds takes minutes for one placement.
       A 185 nm step alone leaves no pad pair for a four-finger split column
       at a 0.74 um trim unit.
     - high
     - Rows every 0.185 um, so that every met1 track is a row, pad sites off
       the grid computed from the rules, limits as arguments (50 rounds, a
       stop after 8 rounds without fewer shared resources, 20,000 expansions
       a search, 12 placements a cell), and each cell's counts printed.
     - ``tests/router.test`` cases router-1.1 (two rounds) and router-1.3
       (the expansion limit); the ``route:`` line of each cell in ``make
       draw``, and the draw stage's time on two cores in the closing note.
   * - 39
     - Nodes of drawn width miss the enclosures: two nets dropping mcons in
       one column on the tracks at 1.295 and 1.665 um keep 0.20 um between
       li1 nodes but 0.16 um between the 0.21 um landings and 0.10 um
       between the met1 boxes. Within one net, mcons 0.235 um apart break
       ct.2, and parallel runs 0.185 um apart leave a notch. The spacing
       check covered li1 and poly only.
     - high
     - Every node, mcon and pad site is a resource with the shapes that it
       paints, conflicts are found between those shapes at the drawn
       spacing, within one net for cuts too, notches of one net are filled
       after routing, and the spacing check covers li1, poly, mcon and met1.
     - ``tests/router.test`` cases router-2.2 to 2.4, and ``tests/place.test``
       case place-3.9.
   * - 40
     - A pin was only a li1 piece over two met1 tracks. In ibt_mux2i_1, S
       and Sb cross on the tracks at 1.665 and 1.295 um over the Y column,
       and the cheapest Y pin spans those two tracks, so both of its access
       pads lie under other nets' OBS and a block router can't reach Y.
     - medium
     - A pin bar carries its two met1 access pads as shapes that conflict
       with every other net's met1 at the kit's 0.14 um.
     - ``tests/router.test`` case router-2.5, and ``tests/place.test`` cases
       place-5.3 and 6.13 on every pin of the redrawn cells.
   * - 41
     - The drafted test "the same source planned twice gives the same
       shapes" runs twice in one deterministic Tcl process and can't fail.
     - low
     - The shapes of one cell are compared across two separate processes
       and with a stored reference of its plan.
     - ``tests/router.test`` case router-5.1 with
       ``tests/cases/plan_ibt_inv_4.txt``, written by
       ``tests/reference.tcl``.
   * - 42
     - At 29 sites the p row of ibt_dlyt3_1 has two VPWR regions between
       gates 3.4 um and 2.7 um long, 0.42 um wide. The drawing library put
       cuts in a column across a region's width only, so each held one
       cut, and the contact deck refused both.
     - medium
     - A region between two gates that holds one cut across and is at
       least 0.68 um long (two cuts, their spacing and licon.11 to each
       gate) gets two cuts side by side about its middle.
     - ``tests/place.test`` cases place-1.7 (0.67 um keeps one cut, 0.68 um
       gets two) and place-1.8 (the VPWR regions of ibt_dlyt3_1: at 27
       sites one is long and gets two cuts side by side), and
       ``make contacts`` on ibt_dlyt3_1.
   * - 43
     - The trim loads of ibt_dlyt3_1 hang on Y, so Y moves slowly with no
       load at all: 0.45 ns at code 7, the slowest input and the least load
       at tt. The windows of the deck grow with the load index from 0.5 ns
       after the ramp, which left the second edge of that point 0.16 ns
       short of the three transitions that the driver asks, and the run was
       refused.
     - medium
     - A cell names a least settling time of its own at tt in
       ``char/arcs.tcl``, which grows with the process's slowdown;
       ibt_dlyt3_1 named 0.8 ns, 1.2 ns at ss, where its slowest point
       needed 0.66 ns at tt and 0.98 ns at ss. With its loads weighted
       again (finding 44) and the windows following the expected
       transition (finding 45), that point needed about 0.89 ns at tt, and
       the cell names 0.9 ns. The driver's refusal still guards every
       point.
     - ``tests/deck.test`` case deck-1.5, and ``make lib``.
   * - 44
     - The loads of ibt_dlyt3_1 are not binary weighted as drawn. On its
       datasheet at tt (0.1 ns, 0.01 pF) switching in load 0 alone adds
       11.6 ps to the rising delay, load 1 alone 16.4 ps and load 2 alone
       30.9 ps, where 1 : 2 : 4 was meant, so the steps from an odd code
       to the next even one are the small ones: 4.0 to 4.8 ps rising and
       2.9 to 3.1 ps falling, against 10.5 to 12.2 ps and 4.5 to 5.2 ps
       for the others. Each load net carries wiring of its own that does
       not scale with 2^k: the extracted netlist puts 1.55 fF on L0, 1.69 fF
       on L1 and 2.25 fF on L2, about as much as one unit of transmission
       gate and capacitor adds (a 0.42 um by 0.15 um gate holds about
       0.5 fF).
     - medium
     - Fixed. A trial with every capacitor 0.74 um wide (drawn at 31 sites
       and characterised at tt, not kept) still failed the trim order check
       at 38 points, the least at 0.87 of its limit, because load 0 grew
       with the others. Now only the capacitor fingers of loads 1 and 2 are
       0.74 um wide, load 0's stays 0.42 um, and the device list puts the
       capacitors of loads 0 and 1 beside their own transmission gates. The
       router plans that list at 27 sites, on the fourth placement, and the
       extracted wiring is 0.68 fF on L0, 1.26 fF on L1 and 2.28 fF on L2.
       On the datasheet at tt (0.1 ns, 0.01 pF) load 0 alone now adds
       9.0 ps rising and 4.0 ps falling, load 1 16.3 and 7.8 ps, load 2
       34.9 and 17.2 ps. The least step of the bench dlyt3 went from 5.87
       to 12.6 ps rising and from 6.64 to 8.73 ps falling at tt (``signoff
       sim signoff/ibtrim.toml dlyt3`` on the redrawn cell), and the trim
       order check passes at both corners, its least step 1.41 times its
       limit at tt and 1.43 times at ss.
     - The trim code table of ``doc/datasheets/ibt_dlyt3_1.md``,
       ``tests/trim.test`` case trim-1.9 and ``make trim-order``.
   * - 45
     - With ibt_dlyt3_1 the lib stage took 449 s on two cores, over its 5
       minutes: the cell's 472 runs at tt and 432 at ss took 221 s and 225 s
       one after the other on one core, because ss takes the load index
       that the tt session's search finds, and each run is about four times
       as long as one of ibt_mux2i_1.
     - medium
     - The search of each cell runs in a session of its own and writes the
       load index, and the two corners then run side by side. The step
       follows the faster edge measured one load or one input slew lower
       where that is longer than the expected transition. The cell's least
       settling time scales with the process. The deck saves only the
       vectors that it measures. The stage took 294 s, 293 s and 306 s in
       the CI runs of commits 5dd5fc0, ccb3d4d and 7d7a3c9, so it was not
       reliably within its 5 minutes. Then each window came to follow its
       point's expected output transition (six transitions after the least
       settling time, eight for ibt_mux2i_1 with its floating node), and
       each deck came to read the kit's FET models alone, which cut every
       session by about 5 s. The stage took 206 s in the CI run of commit
       d06cc20. Every delay and transition of every cell lies within 0.3%
       of runs at the fixed 2 ps step with the old windows, every energy
       within 0.06% of its table's largest value.
     - ``tests/char.test`` case char-1.5, ``tests/deck.test`` cases deck-1.5
       to 1.9, ``tests/models.test``, ``char/compare.tcl`` against runs of
       every cell at both corners at the fixed 2 ps step (not kept), and
       the ``lib:`` line of ``make lib``.
   * - 46
     - The first drawing of ibt_dfrtp_1 broke li.3 in KLayout and Magic and
       in the margin deck: ckb had two pieces of li1 0.055 um apart. One was
       the fill of a 10 by 5 nm step between a pad's li1 and a strap, grown
       to the li1 width where neither stood, and the notch fills had been
       worked out from the net's pieces before the step fills were added.
       The router's spacing check after routing judges two nets, not the
       gaps within one.
     - high
     - The step fills come first, and the notch fills are worked out from
       the net's pieces with them. Every earlier cell drew the same shapes
       as before (Magic files compared line by line, their time stamps
       aside).
     - ``tests/router.test`` case router-6.5 (it fails without the change),
       and ``signoff``'s drc and ``make checks`` on ibt_dfrtp_1.
   * - 47
     - ibt_dfrtp_1 routes at 25 sites, the eighth placement that the router
       tries, and drawing it took 135 s, which alone passes the 2 minutes
       that drawing and the own checks may take on two cores
       (``../shared/architecture.md``, "Budgets"). ibt_dlyt3_1 took about
       27 s for its fourth placement.
     - medium
     - A source may name its least width with a line ``sites N``, and the
       router then starts at the placement of N sites. The two cells name
       the widths that they routed at, and draw the same shapes in 9 s
       together.
     - ``tests/place.test`` cases place-7.1 and 7.2, the ``draw:`` lines
       of ``make drawn``, and the ``drawn`` stage time of ``make test``.
   * - 48
     - The drawing library wrote every port that stands on diffusion as an
       output. D of ibt_dfrtp_1 enters through a transmission gate, so its
       LEF pin was an output, and ``signoff``'s liberty check found D an
       input in the Liberty and an output in the LEF.
     - medium
     - A source may name ports that are inputs although they stand on
       diffusion with a line ``inputs PORT ...``; ibt_dfrtp_1 names D.
     - ``tests/place.test`` case place-7.3 and ``signoff``'s liberty check.
   * - 49
     - The first clear arc of ibt_dfrtp_1 ran with CLK low and D high only.
       With CLK high the slave's feedback gate is off and Q falls through
       the master, so ``signoff``'s arcs check found RESET_B to Q 7.6%
       slower at tt and 11.6% slower at ss, from CLK high and D low.
     - high
     - The clear arc runs in the side states of CLK and D, and each point
       takes the slowest, as an arc of a logic cell with no ``when`` does.
       With CLK high the master is closed, so D's level is no side state
       there: in the runs of all four states at commit 75ffe14 the two with
       CLK high gave the same delays to the last digit, so the arc runs in
       three.
     - ``tests/flopchar.test`` case flopchar-1.1 and ``signoff``'s arcs
       check on ibt_dfrtp_1.
   * - 50
     - The first energy spans of the clock arc ran from each rising clock
       edge to the data's next edge, so they held the clock's fall too:
       134.5 fJ for rise plus fall at tt, the fastest slew and the least
       load, where ``signoff`` measured 82.08 fJ.
     - medium
     - A rising edge's span ends at the clock's fall, and the clock's fall
       and each data edge have spans of their own, which the CLK and D
       pins' internal power give.
     - ``signoff``'s arcs check on ibt_dfrtp_1 and ``tests/flopchar.test``
       case flopchar-3.1 (the energy of a span against its arithmetic written out in the case).
   * - 51
     - The first constraint runs of ibt_dfrtp_1 allowed the constrained edge
       0.5 ns either side of the clock's 50% point. With a data ramp of
       2.5 ns the nominal run then still moved D at the clock's edge and Q
       did not rise at ss, and with the clock's ramp of 2.5 ns the removal
       at ss lay past the limit, so the driver refused both bisections. The
       runs also put the clock's edge at a fixed time late enough for the
       farthest edge, and the flop's sessions took 346 s at tt on two cores.
     - high
     - The limit is 0.5 ns plus the constrained pin's ramp and half the
       clock's. The earlier of the two edges comes first, 0.8 ns after the
       clear's release or the data's drop, so a run is as long as its own
       distance asks; the nominal delay is run once for each clock slew, and
       the constraint runs take a largest step of 4 ps, which gave the same
       value of every kind as 2 ps at the middle slews. The tt session then
       took 188.6 s with six runs side by side. On two cores the stage
       still took 496 s to 507 s, over its 8 minutes. The constraint runs
       now take 8 ps, which moved none of the 57 values by more than the
       1 ps resolution at either corner against 4 ps, and a bisection with
       three neighbours starts from their plane with 4 ps either side; the
       stage then took 438 s in a make lib on two cores.
     - ``tests/flopchar.test`` cases flopchar-6.1 to 6.3, ``tests/flop.test``
       case flop-2.1, and the ``char:`` lines of ``make lib``.
   * - 52
     - ibt_mux2i_1's Liberty gave its S and A1 rises after a held input up
       to 13% fast, because a floating stack node loses its charge.
     - high
     - Its arcs also start from the input held high at the operating point.
     - ``tests/history.test``
