# Logical effort

`effort/effort.tcl` is the method of logical effort as "Logic effort and gate sizing" states it (page 22), for the sizing loop of release 2. `effort/fraction.tcl` keeps its figures as exact fractions of whole numbers where the inputs are whole numbers, fractions a/b or decimals, so that results print as the reference prints them.

## The engine

`ibt::effort::path GATES INPUT LOAD BRANCHES` takes a path as its gates from the input, the input capacitance, the load, and the branching effort b = (on path + off path) / on path at each stage's output, the last stage's for the load itself. Each gate's logical effort g and parasitic delay p come from the catalogue of page 7: an inverter has g = 1 and p = 1, an n-input NAND g = (n+2)/3 and p = n, an n-input NOR g = (2n+1)/3 and p = n, for n from 2 to 9. It returns:

| Figure | Meaning |
|---|---|
| G, B, H | the products of the stages' g and b, and the load over the input capacitance |
| F | the path effort G B H |
| N | the path's stages |
| best, best_without_g | the whole number nearest log4 F, and log4 BH, the estimate that the reference makes before it knows G (page 20) |
| f | the best stage effort F^(1/N), an exact fraction where F is an N-th power of one, else a double |
| P, D | the sum of the stages' p, and the path delay N f + P |
| sizes | each stage's input capacitance, working back from the load: g times the stage's output load over f, where a stage's output load is the next stage's input times its branching effort |

A path with no stages, a count of branching efforts other than the stages', an input or load that is not above zero, a branching effort under 1, an unknown gate name and a figure that is not a number are refused with a message.

## The worked examples

`tests/effort.test` recomputes both worked examples of the reference from their inputs alone and compares every figure at the precision that the reference prints:

| Example | Inputs | Figures |
|---|---|---|
| 3-stage path, pages 14 to 16 | NAND2, NAND3, NOR2; input 8, load 45; branching 3, 2, 1 | G = 100/27, B = 6, H = 45/8, F = 125, f = 5, P = 7, D = 22, sizes 8, 10 (x) and 15 (y) |
| 16-word register-file decoder, pages 19 to 21 | inverter, NAND4, inverter; input 10, load 32 x 3 = 96; branching 8, 1, 1 | G = 2, B = 8, H = 48/5 = 9.6, F = 768/5 = 153.6 (printed 154), N = 3 (log4 76.8), f = 5.36, P = 6, D = 22.1, sizes 10, 6.7 (y) and 18 (z) |

Each example also runs on a copy of its inputs with one load or branch changed (a load of 46, a NAND3 branching three ways, a decoder input driving 4 gates, a bit loading 2 units), and the figures that then differ from the reference's are named in the test.

## The g and p fit

`effort/fit.tcl` (`make fit`, a stage of `make test` after `make lib`) fits g and p for each input of each logic cell to ngspice's delays against fanout, on the extracted netlists of `make lib`, in one ngspice session a cell and corner with one thread. For each input and each fanout h from 1 to 8 a chain of its own is loaded, run and removed in turn: a copy of the cell takes a 0.1 ns ramp on the input and drives the measured copy, so that its edge is realistic, and the measured copy drives h copies on the same input. The side inputs hold the input sensitive: B = 1 for NAND2's A and A = 1 for its B; S = 0 with A1 = 0 for the mux's A0, S = 1 with A0 = 0 for A1, A0 = 1 with A1 = 0 for S; ibt_dlyt3_1's A at code 0 and at code 7. The delay runs from the measured copy's input crossing half the swing to its output's, at both output edges.

d = tau (g h + p) is fitted by least squares to the mean of the two edges, and to each edge alone: the slope over ibt_inv_1's slope at the same corner is g, and the intercept over tau is p, given here in multiples of ibt_inv_1's own p_inv. The residual is the root mean square of the fit's misses over the input's mean delay; an input whose residual passes 5% would be listed in `signoff/pending`, and none does. ibt_buf_2 and ibt_dlyt3_1 are not single gates of the catalogue, and the catalogue of page 7 gives no figure for a mux's select input, so those rows show a dash there. The figures are shown beside the catalogue and not judged against it.

`tests/effort.test` case effort-4.4 compares the fitted g of NAND2's A at tt with a hand calculation from two simulated delays of each cell, the slope from fanout 1 to fanout 8, within 2%; in the run made for this page they were 1.1822 and 1.1819. Cases effort-4.1 to 4.3 test the line fit, a residual either side of 5%, and a missing fit.

The figures below come from `make fit` at the commit that added the fit (six cores of this machine, 73 s; `build/effort/fit.md`). At tt, ibt_inv_1's tau is 10.5 ps and p_inv 2.0 tau.

| Cell | Input | Catalogue g | Catalogue p | g tt_025C_1v80 | p tt_025C_1v80 | Residual tt_025C_1v80 (%) | g ss_100C_1v60 | p ss_100C_1v60 | Residual ss_100C_1v60 (%) |
|---|---|---|---|---|---|---|---|---|---|
| ibt_dlyt3_1 | A_code0 | - | - | 1.00 | 3.00 | 0.2 | 1.02 | 3.05 | 0.2 |
| ibt_dlyt3_1 | A_code7 | - | - | 1.12 | 7.20 | 0.2 | 1.16 | 7.01 | 0.3 |
| ibt_mux2i_1 | A0 | 2 | 4 | 1.98 | 2.81 | 0.1 | 2.04 | 2.92 | 0.2 |
| ibt_mux2i_1 | A1 | 2 | 4 | 1.93 | 3.66 | 0.3 | 2.03 | 3.88 | 0.4 |
| ibt_mux2i_1 | S | - | - | 3.48 | 5.59 | 0.1 | 3.61 | 5.95 | 0.5 |
| ibt_nand2_1 | A | 4/3 | 2 | 1.18 | 1.61 | 0.1 | 1.26 | 1.65 | 0.2 |
| ibt_nand2_1 | B | 4/3 | 2 | 1.22 | 1.33 | 0.2 | 1.30 | 1.40 | 0.2 |
| ibt_inv_4 | A | 1 | 1 | 0.96 | 0.84 | 0.1 | 0.96 | 0.82 | 0.2 |
| ibt_buf_2 | A | - | - | 0.46 | 4.17 | 0.7 | 0.49 | 4.22 | 0.7 |
| ibt_inv_1 | A | 1 | 1 | 1.00 | 1.00 | 0.2 | 1.00 | 1.00 | 0.3 |

Each edge alone:

| Cell | Input | g rise tt_025C_1v80 | p rise tt_025C_1v80 | Residual (%) | g fall tt_025C_1v80 | p fall tt_025C_1v80 | Residual (%) | g rise ss_100C_1v60 | p rise ss_100C_1v60 | Residual (%) | g fall ss_100C_1v60 | p fall ss_100C_1v60 | Residual (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ibt_dlyt3_1 | A_code0 | 0.96 | 3.28 | 0.1 | 1.08 | 2.76 | 0.5 | 1.00 | 3.33 | 0.0 | 1.06 | 2.83 | 0.4 |
| ibt_dlyt3_1 | A_code7 | 1.00 | 8.44 | 0.1 | 1.35 | 6.12 | 0.4 | 1.05 | 7.91 | 0.1 | 1.33 | 6.27 | 0.4 |
| ibt_mux2i_1 | A0 | 2.14 | 3.26 | 0.4 | 1.69 | 2.41 | 0.8 | 2.19 | 3.37 | 0.1 | 1.83 | 2.55 | 0.6 |
| ibt_mux2i_1 | A1 | 2.01 | 3.53 | 0.1 | 1.76 | 3.78 | 0.8 | 2.14 | 3.63 | 0.1 | 1.87 | 4.09 | 0.6 |
| ibt_mux2i_1 | S | 3.82 | 6.11 | 0.0 | 2.86 | 5.13 | 0.4 | 4.00 | 6.91 | 0.0 | 3.03 | 5.16 | 1.2 |
| ibt_nand2_1 | A | 1.03 | 1.83 | 0.3 | 1.46 | 1.42 | 0.3 | 1.04 | 1.90 | 0.1 | 1.60 | 1.45 | 0.2 |
| ibt_nand2_1 | B | 1.06 | 1.40 | 0.2 | 1.51 | 1.26 | 0.4 | 1.08 | 1.53 | 0.2 | 1.65 | 1.29 | 0.2 |
| ibt_inv_4 | A | 0.97 | 0.81 | 0.4 | 0.95 | 0.86 | 0.9 | 0.96 | 0.80 | 0.1 | 0.95 | 0.83 | 0.7 |
| ibt_buf_2 | A | 0.38 | 3.96 | 0.5 | 0.60 | 4.35 | 0.8 | 0.43 | 4.41 | 0.6 | 0.58 | 4.07 | 0.7 |
| ibt_inv_1 | A | 1.00 | 1.00 | 0.4 | 1.00 | 1.00 | 0.9 | 1.00 | 1.00 | 0.1 | 1.00 | 1.00 | 0.7 |
