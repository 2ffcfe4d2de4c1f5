# Characterisation

Each logic cell is characterised from the netlist that `signoff extract signoff/ibtrim.toml CELL` writes to `build/extracted/CELL.spice`, which is the netlist that `signoff` simulates again. `make lib` extracts the cells, runs the search of every cell's greatest loads (`char/char.tcl CELL search`), then runs `char/char.tcl` for every cell at both corners side by side, the longest runs first, merges each corner into `build/lib/ibtrim__CORNER.lib` (`char/merge.tcl`) and writes the Verilog models into `build/verilog/` (`char/verilog.tcl`). The runs of different cells go side by side, one ngspice thread each, up to the number of cores. `make views` copies the Liberty files and models over the committed `lib/` and `verilog/`, and `signoff`'s `rebuilt` check holds them equal to a fresh build.

To characterise one cell at one corner, run:

    signoff extract signoff/ibtrim.toml ibt_nand2_1
    tclsh char/char.tcl ibt_nand2_1 search
    tclsh char/char.tcl ibt_nand2_1 tt_025C_1v80
    tclsh char/char.tcl ibt_nand2_1 ss_100C_1v60

The driver writes one deck, `build/char/CELL/CORNER/CELL.sp`, whose `.control` block runs every transient of the corner in one ngspice session with `set num_threads=1`. Each measurement comes back as a line `ibt NAME = VALUE` in `ngspice.log` in the same folder. The deck keeps only the vectors that its measurements read, the pins' voltages, the supply current and the inputs' currents (`save`). In a trial run of ibt_dlyt3_1's tt deck, which is not kept, that took 148 s against 202 s with every node kept, and every result line was the same. The driver stops with a non-zero exit on an ngspice error line, on a result line that it can't read, on a measured value of nan or inf and on a measurement that never comes. It prints the count of transients and operating points before it starts and the time per run when it ends. The search of a cell runs at tt in a session of its own and writes the load index to `build/char/CELL/search/loads.txt`, which both corners read, so a corner run needs the search of its cell first and is refused without it. The two corners of a cell then run side by side.

The driver writes the cell's Liberty group under a temporary name and renames it to `CELL.lib` only when the group is complete. `char/merge.tcl` refuses a cell file that is empty or garbled.

## Corners and thresholds

| Corner | Models | VDD | Temperature | Liberty file |
|---|---|---|---|---|
| tt_025C_1v80 | `libs.tech/combined/sky130.lib.spice`, section `tt` | 1.80 V | 25 C | `lib/ibtrim__tt_025C_1v80.lib` |
| ss_100C_1v60 | the same, section `ss` | 1.60 V | 100 C | `lib/ibtrim__ss_100C_1v60.lib` |

Delay is taken between the 50% points of input and output. Slew is the time from 20% to 80% of the swing, with `slew_derate_from_library` 1.0, so the table index is the 20% to 80% time of the input. The input edge is a straight ramp from rail to rail that lasts the index value divided by 0.6. The units are ns, pF, V, mA, nW and pJ.

## Tables

Delay, output slew and internal energy are 7 by 7 tables in input slew and output load, for each output edge of each arc.

| Index | Points | Values |
|---|---|---|
| Input slew (ns) | 7, evenly spaced on a log scale | 0.01 to 1.5 |
| Output load (pF) | 7, evenly spaced on a log scale | 0.0005 up to the pin's `max_capacitance` |

`max_capacitance` is the load at which the slower output edge reaches a slew of 1.5 ns at tt, driven by the fastest input ramp (0.01 ns). The tt run searches for that load in every arc of the output and in every side state of that arc, each time by two runs at 0.05 pF and 0.3 pF and three secant steps. It refuses a search that ends more than 1% off 1.5 ns. The least load found is the output's `max_capacitance`, so the slowest state sets it. The ss Liberty uses the same load index and `max_capacitance`, which means that an ss table reaches output slews over 1.5 ns. Each drive strength therefore has its own load index.

An output that no input switches (HI and LO of ibt_tie_1) has no load search, no max_capacitance and no arc. Its Liberty pin gives its constant function, and a cell with no input gives only `cell_leakage_power`, as the kit's own tie cell does.

Each transient drives the related pin up and then down, and both output edges are measured. The pin stands low from the operating point, so the rising edge follows an input held low for as long as it can be, and the falling edge one held high for a window. A node of ibt_mux2i_1's stacks floats while its input is high and loses its charge over microseconds, so its S (`!A0&A1`) and A1 rises after a settled input are slower than after one window, by up to 13.2% in delay and 14.1% in slew (`char/compare.tcl` on the tables of both kinds of run, `make lib` on two cores). That cell therefore names both start levels in `char/arcs.tcl` (`starts {0 1}`), and each of its points also runs from the pin high at the operating point, falling and then rising. The other logic cells, run from both starts at both corners, moved no delay or slew by more than 0.1% (trial runs, not kept), so they run from the low start alone. An arc with no `when` is run in every side-input state that lets its pin switch the output, and at every grid point the slowest run over the states and starts gives the delay, with the slew and energy of that run. ibt_mux2i_1's A0 and A1 arcs are run with the other data input at 0 and at 1. Its S arc is split by `when` into `A0&!A1` (positive unate) and `!A0&A1` (negative unate), so S is always measured while A0 and A1 differ.

| Figure | How it is taken |
|---|---|
| internal_power | Charge from VPWR over the edge's window times VDD, less the leakage power of the state after the edge times the window, less half of the load's C x VDD^2 on every output edge. This is the split of the kit's own tables, and the one that OpenSTA assumes when it adds half of C x VDD^2 to each transition. The rise and fall figures then compare edge by edge with a kit cell, and their sum is the same as in any other split |
| rise_capacitance, fall_capacitance | Charge from the input source over the input edge's window, divided by VDD, at the middle grid point, the largest of the pin's arcs. An input that starts no arc (a trim input of ibt_dlyt3_1) gets its own runs instead: it rises and falls at the middle input slew in every state of the other inputs, and the largest charge is taken |
| capacitance | The mean of the two |
| leakage_power | Supply current times VDD at an operating point, for every input state, with its `when` |
| cell_leakage_power | The mean over all input states |
| area | The SIZE of the cell's committed LEF |

The window of an edge lasts the input ramp, plus the cell's least settling time, plus six expected output transitions of the point. The expected transition is the slew limit times the point's share of the greatest load, so the windows at the greatest load settle 9.5 ns after their ramp, and those at the least load about 0.5 ns. The least settling time is 0.5 ns, or a longer one that a cell names at tt in `char/arcs.tcl` (`settle`), which grows with the process's slowdown (1.5 at ss). ibt_dlyt3_1 names 0.9 ns, so 1.35 ns at ss, because its trim loads hang on Y: at code 7, the slowest input and the least load, Y took 0.47 ns to move at tt, and its second edge needed about 0.89 ns of settling at tt to end three transitions before its window did. Six transitions are the fewest that leave three of an output's own transitions after its edge at ss: with five, ibt_inv_1's second edge at ss after the fastest ramp at the greatest load ended 5.6 ns before its window, under three of its 1.91 ns transitions. ibt_mux2i_1 names eight transitions (`transitions`), because a node of its unselected branch floats and draws supply current for tens of nanoseconds after an edge, so its energies move with the length of the window: eight give it 12.5 ns at the greatest load, as every cell had before the windows followed the expected transition. Those trial runs are not kept. ngspice's largest time step is 2 ps wherever the expected output transition is under 150 ps. That transition is the slew limit times the point's share of the greatest load, or the faster output edge measured at the same point one load index or one input slew lower, where that is longer, since an edge gets no faster as the load or the input slew grows. The measured bound matters for a cell that loads its own output, such as ibt_dlyt3_1. Above that, the largest step is a fiftieth of the expected transition, and two unconnected sources put time points along the input ramp and for 0.2 ns after it, because in trial runs of this change, which are not kept, coarse steps over the ramp put ibt_inv_1's fall energy 50% off. A step that grew with the input ramp instead moved ibt_buf_2's fast output edges after slow inputs by up to 7% in earlier trial runs, which are not kept either. The driver refuses a run whose window leaves fewer than three expected transitions after its ramp, whose output edge reaches 80% less than three of its own transitions before its window ends, or whose coarse step fits fewer than ten times into a measured transition.

`tclsh char/compare.tcl OLD NEW` compares two Liberty files table by table. Between the committed Liberty of commit ae70693 (2 ps everywhere) and `make lib` with the coarser steps, every delay and transition of the five cells moved by at most 0.06% and every energy by at most 0.32% of its table's largest value, at both corners. In that run `make lib` took 81 s on eight cores, against 166 s to 200 s before.

Runs of every cell at both corners at the fixed 2 ps step and with the windows that every cell had before (12 ns of settling at the greatest load), against runs with the windows above, the coarse steps and the kit's FET models alone (below), on the extracted netlists and load indexes of the build of the commit that weighted the loads of ibt_dlyt3_1 again, gave these worst differences (`char/compare.tcl` on each cell's merged Liberty; the runs are not kept): delays 0.27% and transitions 0.29%, both in ibt_mux2i_1's A1 arc at ss, capacitances 0.12% (ibt_nand2_1's A at ss), energies 0.053% of their table's largest value (ibt_mux2i_1 at ss) and leakage 0%. ibt_dlyt3_1's worst was 0.078%, a capacitance at ss.

Each deck reads of the kit's models only what the cells use. `tech/models.tcl` takes the `.param` lines of the process's section of the kit's `sky130.lib.spice` and, of the files that the section includes, the parameter files and the global and FET model files, by the section's own names. Reading the whole section, with the kit's other devices and its legacy discrete models, took about 5 s of every ngspice session: ibt_tie_1's session, one operating point, took 5.4 s with it and 0.1 s without. The decks of the datasheets' same-bench runs take the same lines. `tests/models.test` runs an inverter of the kit's FETs (nfet_01v8, pfet_01v8 and pfet_01v8_hvt) with the whole section and with these lines at both corners and requires the same printed figures, and the reader refuses a missing library or section, a line it can't read, a missing model file and a section without the FET models.

## Cells

| Cell | Function | Arcs | Search runs | Runs at each corner |
|---|---|---|---|---|
| ibt_inv_1 | Y = !A | A to Y | 5 | 51 |
| ibt_inv_4 | Y = !A | A to Y | 5 | 51 |
| ibt_buf_2 | X = A | A to X | 5 | 51 |
| ibt_nand2_1 | Y = !(A & B) | A to Y, B to Y | 10 | 102 |
| ibt_mux2i_1 | Y = !(S ? A1 : A0) | A0 to Y and A1 to Y in two side states each, S to Y under two `when`, each from both starts | 30 | 596 |
| ibt_dlyt3_1 | Y = !A, delay set by T2 T1 T0 | A to Y under eight `when`, one for each trim code | 40 | 432 |
| ibt_tie_1 | HI = 1, LO = 0 | none | 0 | 1 |
| ibt_dfrtp_1 | Q takes D at CLK's rising edge, cleared while RESET_B is low | CLK to Q, RESET_B to Q in three side states, 57 constraint bisections | 5 | 208, and the bisections' runs |

The search runs five transients for each arc and side state at tt. A corner's run count holds 49 transients for each arc, side state and start, one leakage operating point for each input state, and one capacitance transient for each input that starts no arc (T0, T1 and T2 of ibt_dlyt3_1) in each state of the other inputs. ibt_tap_1 and ibt_fill_1 have no signal pin and are not in the Liberty files, as the kit's own Liberty carries no tap or fill cell.

## The trimmed stage

ibt_dlyt3_1 carries one A to Y timing group for each trim code, each with its `when` (such as `T2&!T1&T0`) and each measured with the trim pins held in that state. T0, T1 and T2 have their capacitance and no arc.

The bench `benches/dlyt3.sp` (`[[bench]]` dlyt3 of `signoff/ibtrim.toml`) drives a line of three ibt_dlyt3_1 stages with a 0.1 ns ramp and measures the middle stage's A to Y delay, for both output edges, at each of the eight codes. The code is a parameter that the deck steps with `alterparam` and `reset` in one ngspice session. It prints each delay, the least step from one code to the next (`least_step_rise_ps`, `least_step_fall_ps`) and d(7)/d(0) of each edge, and `signoff` runs it at both corners on the extracted netlist for the locked rows dlyt3_monotonic_rise and dlyt3_monotonic_fall (at least 4 ps). `signoff sim signoff/ibtrim.toml dlyt3` on the build of the commit that weighted the loads again gave:

| Corner | Rise d(0) to d(7) (ps) | Least rise step | Fall d(0) to d(7) (ps) | Least fall step |
|---|---|---|---|---|
| tt_025C_1v80 | 77.4 to 178.4 | 12.60 ps | 68.7 to 145.4 | 8.73 ps |
| ss_100C_1v60 | 111.0 to 242.2 | 15.88 ps | 109.6 to 232.4 | 13.81 ps |

The steps are close to even: at tt they run from 12.6 to 15.4 ps rising and from 8.7 to 12.8 ps falling. Before the capacitors of loads 1 and 2 were widened, load 0 added more delay than the one unit it stands for, the least steps were 5.87 ps rising and 6.64 ps falling at tt, and the trim order check failed (design review, finding 44).

The project's trim order check on these tables is described in `doc/checks.md`.

## The flop

ibt_dfrtp_1 names its clock, data, clear and output pins in `char/arcs.tcl` (`flop`), and `char/flop_plan.tcl`, `char/flop.tcl`, `char/flop_tables.tcl` and `char/flop_liberty.tcl` plan, run, tabulate and write it in the driver's one ngspice session a corner. Every run starts with RESET_B low, which clears Q, and releases it at 0.05 ns.

- Search: the CLK to Q run at the fastest clock slew, at 0.05 pF and 0.3 pF and three secant steps, as for a logic cell's arcs.
- Clock arc, at each clock slew and load: D is high, CLK rises (Q rises), falls, D falls halfway through the clock's low level, CLK rises again (Q falls), falls, and D rises. CLK stays high for its ramp, the least settling time (1.0 ns at tt, 1.5 ns at ss) and six expected output transitions, and low for its ramp and the least settling time.
- Clear arc, at each clear slew and load, in the side states of CLK and D: a clock edge with D high sets Q, CLK and D take the side state, RESET_B falls (Q falls) and rises again, and Q must stay low to the end. Each point takes the slowest side state, as an arc of a logic cell with no `when` does; `signoff`'s arcs check named CLK high with D low as the slowest, 7.6% slower at tt than the one state that a first trial ran. With CLK high the master is closed, so D's level is no side state there, and the arc runs in three states: CLK low with D low and with D high, and CLK high with D low. In the runs of all four states at commit 75ffe14, CLK high with D high gave every delay the same as CLK high with D low to the last digit at both corners, and CLK high was the slowest at all 49 points, at least 3.9% slower than either state with CLK low.
- Leakage: one run for each of the twelve states of CLK, D, RESET_B and Q that the flop can hold, which sets the state and reads the supply current 2 ns after the last input moved. Each run must end with Q at its state's level.

The energies follow the spans of the runs. A rising clock edge's energy, which the Q pin's internal power from CLK gives, runs from the edge to the clock's fall; `signoff` takes it so, and a first trial that ran on to the data's edge gave 134.5 fJ for rise plus fall at tt, the fastest slew and the least load, where `signoff` measured 82.08 fJ. The clock's fall (the CLK pin's fall_power, the mean of its two falls) and each data edge (the D pin's internal power) have spans of their own, taken at the middle point, and so does the clear's release (the RESET_B pin's rise_power). The clear's fall, with Q's, is the Q pin's fall_power from RESET_B. Pin capacitances are the charge over swing of each pin's edges at the middle point.

The step and the breakpoints follow the logic cells': the largest step is a fiftieth of the expected output transition, or 2 ps under 150 ps, and breakpoints cut the ramps of the measured edge's pin. The driver refuses a run whose output edge ends less than three of its own transitions before its span, whose coarse step fits fewer than ten times into that edge, and a clear run whose Q is not low at its end.

The Liberty group holds the `ff` state (next_state D, clocked_on CLK, clear !RESET_B), CLK as the clock, a `rising_edge` arc (non_unate) and a `clear` arc (positive_unate, cell_fall only) on Q, and the leakage of the twelve states. `char/verilog.tcl` writes the model with the clocked assignment and the clear, and the paths `(posedge CLK => (Q +: D))` and `(negedge RESET_B => (Q +: 1'b0))` at the middle point. 
The constraints are bisections inside the same session (`char/flop_constraints.tcl`), at the least load:

| Kind | Constrained edge | The run | Passes where |
|---|---|---|---|
| setup, D rising | D rises x before CLK | Q starts low | Q has crossed half its swing 1.1 times the nominal clock-to-Q delay after CLK's 50% and ends above 90% of VDD |
| setup, D falling | D falls x before CLK | a clock pulse first sets Q | Q has crossed half 1.1 times the nominal delay after CLK and ends under 10% |
| hold, D rising | D rises x after CLK | Q set, then D low, so CLK takes 0 | as the setup of D falling |
| hold, D falling | D falls x after CLK | Q low, D high, so CLK takes 1 | as the setup of D rising |
| recovery | RESET_B rises x before CLK | D high, Q cleared | as the setup of D rising |
| removal | RESET_B rises x after CLK | D high, Q cleared | Q stays under 10% of VDD for 1 ns after CLK's 50%, and the master's and the slave's latch nodes (m2 and s1) are then above 90%, their cleared values |
| CLK high | CLK high x wide | D high, Q cleared | Q rises as for the setup |
| CLK low | CLK low x wide, then up | a clock edge sets Q, D drops while CLK is high | Q falls as for the setup of D falling |
| RESET_B low | RESET_B low x wide | a clock edge sets Q | Q falls 1.1 times the nominal RESET_B to Q delay after the clear's 50% and ends low |

x runs from 50% to 50% of the two edges. The earlier of the two edges comes first, 0.8 ns after the clear's release or the data's drop and half its ramp, so that a run is as long as its own x asks; at ss the hold of D rising moved by up to 90 ps with 0.3 ns there and by up to 3 ps with 0.5 ns, against 0.8 ns and 1.2 ns, which agree. A push-out kind first runs once with x at its far limit, 0.5 ns plus the constrained pin's ramp and half the clock's, to take the nominal delay, at the lowest slew of the constrained pin for each clock slew. Each bisection starts from the plane through three neighbouring points' results where a point has them (one pin slew lower, one clock slew lower, and one lower in both) with a bracket of 4 ps either side, from the neighbouring point's result (one pin slew lower, or at the lowest pin slew one clock slew lower) with 32 ps, or from zero with 32 ps at a kind's first point; the bracket grows inside the far limits until its high end passes and its low end fails (a low end at which the growth already failed needs no run), and then halves to 1 ps. The result is the least passing x. A bisection that takes more than 30 runs, or finds no passing or no failing x inside the limits, is refused by the driver. Constraint runs take a largest step of 8 ps. At the middle slews at tt every kind took the same value with 2 ps and 4 ps, in half the time (trial runs, not kept). The constraint lines of commit 833e181's two flop decks, run alone with 4, 8, 10, 12 and 20 ps, moved none of the 57 values at either corner by more than 1 ps, the resolution, with 8 ps, in 66 s at tt and 76 s at ss where 4 ps took 101 s and 128 s; with 10 and 12 ps one value moved by 2 ps at tt, and with 20 ps four moved by 2 to 3 ps (trial runs, not kept). On the values of those runs, a script that repeats the bisection's steps counts 919 runs for the twelve tables with the brackets above, where the brackets of 32 ps from one neighbour and 0.5 ns at the first point took 1,117. Setup, hold, recovery and removal are 3 by 3 tables in the clock's slew (rows) and the constrained pin's slew (columns), at the slews 0.01, 0.122 and 1.5 ns; the pulse widths are one value each, at the fastest slew, whose ramps fit inside the narrowest pulse, and go into the Liberty as `min_pulse_width_high` and `min_pulse_width_low`. The Verilog model carries `$setuphold`, `$recrem` and `$width` with the middle entries of the typical Liberty. `tests/flop.test` case flop-2.1 runs the extracted flop at each committed constraint of the typical Liberty plus and minus 2 ps: it must work above and fail below. `signoff`'s arcs check runs the cell at each setup, hold, recovery, removal and pulse width at one grid point and 30% short of it, and its liberty check finds each `specify` check within its table's range.

`make views` at the commit that added the constraints, with six cores, gave for ibt_dfrtp_1 257 runs and 57 bisections a corner; the bisections took 619 runs at tt and 662 at ss, and the sessions took 188.6 s and 220.8 s. With the clear arc in three side states and no run for a low end that the growth already failed at, `make lib` on cores 0 and 1 of the otherwise idle machine (with a lead-in of 0.3 ns, since found too short) gave 208 runs and 57 bisections a corner, which took 597 runs at tt and 635 at ss; the sessions took 234.0 s and 280.4 s, ibt_dlyt3_1's 156.3 s and 185.5 s, and the stage 507 s, over its 8 minutes; the CI run of commit 833e181 (lead-in 0.8 ns) took 507 s too. With the step of 8 ps and the plane's brackets, `make lib` on cores 2 and 3 (while a CI run used cores 0 and 1) gave 518 bisection runs at tt and 527 at ss, flop sessions of 171.7 s and 209.3 s, ibt_dlyt3_1's of 156.1 s and 185.0 s, and the stage 438 s. Against the tables of 833e181 the 57 constraints and widths moved by at most 1.64 ps at tt and 0.96 ps at ss, and every other table of the library is unchanged (char/compare.tcl). At tt and the middle slews the flop's setup is 7.5 ps with D rising and 86.5 ps with D falling, its hold 91.5 ps and -21.5 ps, its recovery -46.5 ps and its removal 83.0 ps, and the least pulse widths are 150.0 ps for CLK high, 255.7 ps for CLK low and 172.8 ps for RESET_B low.

## Checks against a second simulation

`tests/char.test` simulates the extracted ibt_inv_1 a second time at tt, on a deck of its own, at slew index 3 and load index 3 (counted from 0, so the middle of the grid). It compares the rise energy, the fall energy and the leakage of each input state with the committed Liberty, and each must agree within 3%. The comparison fails on a copy of the Liberty in which the two energies are exchanged.

`tests/history.test` simulates the extracted ibt_mux2i_1 with its input high at the operating point, falling once at 0.3 ns, for the S arc under `!A0&A1` and the A1 arc in both side states (the slower is taken). At the middle point and at the least slew and load, at both corners, the delay and slew of Y's rise must agree with the committed Liberty within 5% or 2 ps, whichever is larger.

## Verilog models

`char/verilog.tcl` writes each `verilog/CELL.v` from the tt Liberty. The model holds the function as a continuous assignment and a `specify` block with one path for each timing group, `(A => Y) = (rise, fall);`, whose delays are the `cell_rise` and `cell_fall` entries at the middle index of input slew and load. An arc with a `when` becomes a conditional path. An output whose function is a constant gets a plain assignment and no path. Delays are in ns (`` `timescale 1ns / 1ps ``).

The writer refuses a Liberty cell whose output has no timing group, unless the output's function is a constant. It also refuses a renamed output pin and a table value that can't be read.

## Run times

The figures below are the `char:` lines of `make lib` in the two-core CI run of commit d06cc20 (`taskset -c 0,1 bash .ci/run` on a fresh clone with an empty HOME), the first with the windows that follow the expected transition and the kit's FET models alone. The cells run side by side with the longest first, after the searches, and the stage took 206 s in that run, against its 5 minutes.

| Cell | Search runs | Search | Runs at tt | Session at tt | Runs at ss | Session at ss |
|---|---|---|---|---|---|---|
| ibt_inv_1 | 5 | 0.3 s | 51 | 1.7 s | 51 | 1.8 s |
| ibt_inv_4 | 5 | 0.5 s | 51 | 3.3 s | 51 | 3.4 s |
| ibt_buf_2 | 5 | 0.3 s | 51 | 2.8 s | 51 | 3.7 s |
| ibt_nand2_1 | 10 | 0.6 s | 102 | 5.4 s | 102 | 5.0 s |
| ibt_mux2i_1 | 30 | 2.4 s | 302 | 37.4 s | 302 | 40.2 s |
| ibt_dlyt3_1 | 40 | 6.8 s | 432 | 127.2 s | 432 | 155.6 s |
| ibt_tie_1 | 0 | - | 1 | 0.1 s | 1 | 0.1 s |
| All seven | 95 | 11.2 s | 990 | 177.9 s | 990 | 209.8 s |

That is 2,075 runs in 398.9 s of sessions, 0.192 s a run. In the two-core CI run of commit e3893ac, the first with ibt_mux2i_1 run from both starts, its sessions took 109.8 s at tt and 119.0 s at ss for 596 runs each, and the stage took 605 s, over its 8 minutes (a row of `signoff/pending`). A `make lib` of the commit before, on two other cores of the same machine at the same time, took 536 s, with 46.0 s and 48.9 s for the mux's 302 runs a corner. In the run of commit e33e4b5, before these two changes, the same cells took 271 s, with 5 to 8 s for each session of a small cell, most of it spent reading the kit's whole model section, and 148.1 s and 161.0 s for ibt_dlyt3_1 as it was drawn then. In the run of commit b2879e5, with ibt_dlyt3_1 redrawn but the windows and models as before, the stage took 248 s and ibt_dlyt3_1 127.9 s at tt and 137.2 s at ss. In the run of d06cc20 its least settling time was 0.9 ns at tt and 1.35 ns at ss, against 0.8 ns and 1.2 ns in b2879e5, and trial runs shared the machine's other cores during it, so the two runs do not tell how much the windows alone saved on that cell.
