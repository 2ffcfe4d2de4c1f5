<!-- Written by datasheet/datasheet.tcl from the committed Liberty, LEF and CDL; do not edit. -->

# ibt_dfrtp_1

Q takes D at the rising edge of CLK, and is low while RESET_B is low. The nearest kit cells are sky130_fd_sc_hd__dfrtp_1 and, at the same row height of 3.33 um, sky130_fd_sc_hs__dfrtp_1. Figures of the hs cell are given at tt only, because the sky130hs platform has no Liberty at ss. A flop has no same-bench row.

## Size

From the LEF of each cell.

| Figure | ibt_dfrtp_1 | sky130_fd_sc_hd__dfrtp_1 | Ratio | sky130_fd_sc_hs__dfrtp_1 | Ratio |
|---|---|---|---|---|---|
| Width (um) | 12.000 | 9.200 | 1.30 | 11.040 | 1.09 |
| Height (um) | 3.330 | 2.720 | 1.22 | 3.330 | 1.00 |
| Sites | 25 | - | - | - | - |
| Area (um2) | 39.9600 | 25.0240 | 1.60 | 36.7632 | 1.09 |

## Pins

Capacitance in fF from each Liberty. The output rows give max_capacitance, which Ibtrim sets at tt and keeps at ss. A dash marks a pin or a figure that a cell does not have.

| Pin | Direction | Ibtrim tt | hd tt | Ratio | Ibtrim ss | hd ss | Ratio | hs tt | Ratio |
|---|---|---|---|---|---|---|---|---|---|
| CLK | input | 1.83 | 1.79 | 1.02 | 1.79 | 1.69 | 1.06 | 3.06 | 0.60 |
| D | input | 5.69 | 1.98 | 2.88 | 5.82 | 1.85 | 3.15 | 1.86 | 3.06 |
| RESET_B | input | 4.52 | 3.60 | 1.26 | 4.44 | 3.25 | 1.37 | 5.69 | 0.79 |
| Q | output, max_capacitance | 202.75 | 174.88 | 1.16 | 202.75 | 111.70 | 1.82 | 163.37 | 1.24 |

## Transistors

From the schematic `cdl/ibt_dfrtp_1.cdl`. m is the number of parallel devices.

| Device | Model | W (um) | L (um) | m |
|---|---|---|---|---|
| MMN0 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 |
| MMP0 | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | 1 |
| MMN1 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 |
| MMP1 | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | 1 |
| MMN2 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 |
| MMP2 | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | 1 |
| MMN3 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 |
| MMN10 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 |
| MMP3 | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | 1 |
| MMP10 | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | 1 |
| MMN4 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 |
| MMP4 | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | 1 |
| MMN5 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 |
| MMP5 | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | 1 |
| MMN6 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 |
| MMP6 | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | 1 |
| MMN7 | sky130_fd_pr__nfet_01v8 | 0.74 | 0.15 | 1 |
| MMP7 | sky130_fd_pr__pfet_01v8 | 1.12 | 0.15 | 1 |
| MMN8 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 |
| MMN11 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 |
| MMP8 | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | 1 |
| MMP11 | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | 1 |
| MMN9 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 |
| MMP9 | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | 1 |

## Clock and clear arcs

Delay and transition in ps at an input transition of 0.1 ns, interpolated from each Liberty.

| Arc | Edge, figure | Load (pF) | Ibtrim tt | hd tt | Ratio | hs tt | Ratio | Ibtrim ss | hd ss | Ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| CLK to Q | rise, Delay | 0.002 | 338.6 | 327.8 | 1.03 | 197.5 | 1.71 | 525.7 | 637.9 | 0.82 |
| CLK to Q | rise, Transition | 0.002 | 65.2 | 40.5 | 1.61 | 27.7 | 2.35 | 96.7 | 71.3 | 1.36 |
| CLK to Q | rise, Delay | 0.01 | 389.9 | 383.7 | 1.02 | 233.9 | 1.67 | 599.0 | 730.4 | 0.82 |
| CLK to Q | rise, Transition | 0.01 | 121.0 | 103.3 | 1.17 | 72.9 | 1.66 | 169.1 | 169.3 | 1.00 |
| CLK to Q | rise, Delay | 0.04 | 544.7 | 563.8 | 0.97 | 356.2 | 1.53 | 805.2 | 1018.4 | 0.79 |
| CLK to Q | rise, Transition | 0.04 | 328.9 | 353.2 | 0.93 | 252.9 | 1.30 | 430.5 | 553.7 | 0.78 |
| CLK to Q | fall, Delay | 0.002 | 307.8 | 366.7 | 0.84 | 202.4 | 1.52 | 472.8 | 733.0 | 0.64 |
| CLK to Q | fall, Transition | 0.002 | 62.8 | 36.4 | 1.72 | 19.6 | 3.20 | 94.1 | 70.5 | 1.33 |
| CLK to Q | fall, Delay | 0.01 | 355.3 | 412.2 | 0.86 | 231.0 | 1.54 | 543.6 | 817.1 | 0.67 |
| CLK to Q | fall, Transition | 0.01 | 98.7 | 73.1 | 1.35 | 46.4 | 2.13 | 147.5 | 140.2 | 1.05 |
| CLK to Q | fall, Delay | 0.04 | 469.3 | 525.4 | 0.89 | 310.6 | 1.51 | 713.6 | 1036.7 | 0.69 |
| CLK to Q | fall, Transition | 0.04 | 205.1 | 201.1 | 1.02 | 145.5 | 1.41 | 308.6 | 387.9 | 0.80 |
| RESET_B to Q | fall, Delay | 0.002 | 331.6 | 211.3 | 1.57 | 247.3 | 1.34 | 506.4 | 407.9 | 1.24 |
| RESET_B to Q | fall, Transition | 0.002 | 72.9 | 40.3 | 1.81 | 19.9 | 3.67 | 99.3 | 78.4 | 1.27 |
| RESET_B to Q | fall, Delay | 0.01 | 381.0 | 261.4 | 1.46 | 275.9 | 1.38 | 576.9 | 502.1 | 1.15 |
| RESET_B to Q | fall, Transition | 0.01 | 99.1 | 79.3 | 1.25 | 46.3 | 2.14 | 142.5 | 152.8 | 0.93 |
| RESET_B to Q | fall, Delay | 0.04 | 489.1 | 376.2 | 1.30 | 355.3 | 1.38 | 736.9 | 726.1 | 1.01 |
| RESET_B to Q | fall, Transition | 0.04 | 193.8 | 200.7 | 0.97 | 145.4 | 1.33 | 290.7 | 384.6 | 0.76 |

## Constraints

Setup, hold, recovery and removal in ps against the rising edge of CLK, at a transition of 0.122474 ns of CLK and of the constrained pin, the middle of Ibtrim's 3 by 3 tables, interpolated in the kits' tables. A negative figure lets the pin move after the clock's edge (setup, recovery) or before it (hold, removal). The kits' figures are not ratios to Ibtrim's, as a constraint near zero makes a ratio meaningless.

| Constraint | Ibtrim tt | hd tt | hs tt | Ibtrim ss | hd ss |
|---|---|---|---|---|---|
| setup, D rising | 7.5 | 65.8 | 140.5 | 35.0 | 137.1 |
| setup, D falling | 86.5 | 130.2 | 154.7 | 117.0 | 284.4 |
| hold, D rising | 91.5 | -40.3 | -51.5 | 138.5 | -80.3 |
| hold, D falling | -21.5 | -59.6 | -95.9 | -15.0 | -104.0 |
| recovery of RESET_B | -46.5 | -234.3 | 143.4 | -33.5 | -460.7 |
| removal of RESET_B | 83.0 | 362.7 | -49.2 | 97.0 | 689.4 |

## Pulse widths

The least pulse widths in ps at a transition of 0.01 ns: Ibtrim's `min_pulse_width_high` and `min_pulse_width_low`, and the first entry of each kit's `min_pulse_width` table.

| Pulse | Ibtrim tt | hd tt | Ratio | hs tt | Ratio | Ibtrim ss | hd ss | Ratio |
|---|---|---|---|---|---|---|---|---|
| CLK high | 150.0 | 154.4 | 0.97 | - | - | 247.5 | 325.8 | 0.76 |
| CLK low | 255.7 | 210.4 | 1.22 | - | - | 376.0 | 464.2 | 0.81 |
| RESET_B low | 172.8 | 180.8 | 0.96 | 1016.7 | 0.17 | 268.5 | 371.9 | 0.72 |

## Leakage

The mean leakage power in nW of each Liberty's states, its cell_leakage_power.

| Figure | Ibtrim tt | hd tt | Ratio | hs tt | Ratio | Ibtrim ss | hd ss | Ratio |
|---|---|---|---|---|---|---|---|---|
| Mean | 0.4626 | 0.01165 | 39.70 | 0.6142 | 0.75 | 2.549 | 18.85 | 0.14 |
