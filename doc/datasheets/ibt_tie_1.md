<!-- Written by datasheet/datasheet.tcl from the committed Liberty, LEF and CDL; do not edit. -->

# ibt_tie_1

Function HI = 1, LO = 0. The nearest kit cells are sky130_fd_sc_hd__conb_1 and, at the same row height of 3.33 um, sky130_fd_sc_hs__conb_1. Figures of the hs cell are given at tt only, because the sky130hs platform has no Liberty at ss.

## Size

From the LEF of each cell.

| Figure | ibt_tie_1 | sky130_fd_sc_hd__conb_1 | Ratio | sky130_fd_sc_hs__conb_1 | Ratio |
|---|---|---|---|---|---|
| Width (um) | 1.440 | 1.380 | 1.04 | 1.440 | 1.00 |
| Height (um) | 3.330 | 2.720 | 1.22 | 3.330 | 1.00 |
| Sites | 3 | - | - | - | - |
| Area (um2) | 4.7952 | 3.7536 | 1.28 | 4.7952 | 1.00 |

## Pins

Capacitance in fF from each Liberty. The output rows give max_capacitance, which Ibtrim sets at tt and keeps at ss. A dash marks a pin or a figure that a cell does not have.

| Pin | Direction | Ibtrim tt | hd tt | Ratio | Ibtrim ss | hd ss | Ratio | hs tt | Ratio |
|---|---|---|---|---|---|---|---|---|---|
| HI | output, max_capacitance | - | 1903.80 | - | - | 1789.90 | - | - | - |
| LO | output, max_capacitance | - | 2046.80 | - | - | 1921.00 | - | - | - |

## Transistors

From the schematic `cdl/ibt_tie_1.cdl`. m is the number of parallel devices.

| Device | Model | W (um) | L (um) | m |
|---|---|---|---|---|
| MMN0 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 |
| MMP0 | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | 1 |

## Timing at tt_025C_1v80

ibt_tie_1 has no timing arc, because no output depends on an input.

## Timing at ss_100C_1v60

ibt_tie_1 has no timing arc, because no output depends on an input.

## Energy

ibt_tie_1 has no input, so no input transition spends energy.

## Leakage

Leakage power in nW of every input state, from each Liberty.

| State | Ibtrim tt | hd tt | Ratio | hs tt | Ratio | Ibtrim ss | hd ss | Ratio |
|---|---|---|---|---|---|---|---|---|
| - | -2.498e-08 | 0.00324 | - | 3e-05 | - | 1.11e-08 | 0.003033 | 0.00 |
| Mean | -2.498e-08 | 0.00324 | - | 3e-05 | - | 1.11e-08 | 0.003033 | 0.00 |

## Same bench

ibt_tie_1 has no timing arc, so it has no same-bench row.
