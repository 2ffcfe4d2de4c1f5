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

The fit of g and p for each input of each logic cell from ngspice sweeps (`effort/fit.tcl`) is not written yet; pending row `release2:effort:fit`.
