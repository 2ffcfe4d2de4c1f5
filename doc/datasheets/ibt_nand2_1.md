<!-- Written by datasheet/datasheet.tcl from the committed Liberty, LEF and CDL; do not edit. -->

# ibt_nand2_1

Function Y = !(A&B). The nearest kit cells are sky130_fd_sc_hd__nand2_1 and, at the same row height of 3.33 um, sky130_fd_sc_hs__nand2_1. Figures of the hs cell are given at tt only, because the sky130hs platform has no Liberty at ss.

## Size

From the LEF of each cell.

| Figure | ibt_nand2_1 | sky130_fd_sc_hd__nand2_1 | Ratio | sky130_fd_sc_hs__nand2_1 | Ratio |
|---|---|---|---|---|---|
| Width (um) | 1.920 | 1.380 | 1.39 | 1.440 | 1.33 |
| Height (um) | 3.330 | 2.720 | 1.22 | 3.330 | 1.00 |
| Sites | 4 | - | - | - | - |
| Area (um2) | 6.3936 | 3.7536 | 1.70 | 4.7952 | 1.33 |

## Pins

Capacitance in fF from each Liberty. The output rows give max_capacitance, which Ibtrim sets at tt and keeps at ss. A dash marks a pin or a figure that a cell does not have.

| Pin | Direction | Ibtrim tt | hd tt | Ratio | Ibtrim ss | hd ss | Ratio | hs tt | Ratio |
|---|---|---|---|---|---|---|---|---|---|
| A | input | 2.95 | 2.31 | 1.27 | 2.90 | 2.32 | 1.25 | 2.86 | 1.03 |
| B | input | 3.07 | 2.32 | 1.32 | 3.02 | 2.33 | 1.30 | 2.77 | 1.11 |
| Y | output, max_capacitance | 203.87 | 166.64 | 1.22 | 203.87 | 93.39 | 2.18 | 154.18 | 1.32 |

## Transistors

From the schematic `cdl/ibt_nand2_1.cdl`. m is the number of parallel devices.

| Device | Model | W (um) | L (um) | m |
|---|---|---|---|---|
| MMN0 | sky130_fd_pr__nfet_01v8 | 0.84 | 0.15 | 1 |
| MMN1 | sky130_fd_pr__nfet_01v8 | 0.84 | 0.15 | 1 |
| MMP0 | sky130_fd_pr__pfet_01v8 | 1.12 | 0.15 | 1 |
| MMP1 | sky130_fd_pr__pfet_01v8 | 1.12 | 0.15 | 1 |

## Timing at tt_025C_1v80

At an input transition of 0.1 ns, interpolated from each Liberty. Where a kit cell splits an arc by state, its slowest group is shown.

| Arc | Edge | Load (pF) | Delay (ps) | hd | Ratio | hs | Ratio | Transition (ps) | hd | Ratio | hs | Ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A to Y | Y rise | 0.002 | 69.4 | 69.9 | 0.99 | 48.4 | 1.43 | 47.1 | 42.6 | 1.11 | 38.0 | 1.24 |
| A to Y | Y rise | 0.01 | 111.9 | 123.4 | 0.91 | 95.0 | 1.18 | 96.7 | 103.0 | 0.94 | 80.0 | 1.21 |
| A to Y | Y rise | 0.04 | 259.3 | 308.4 | 0.84 | 223.9 | 1.16 | 311.1 | 364.6 | 0.85 | 266.3 | 1.17 |
| A to Y | Y fall | 0.002 | 50.7 | 52.4 | 0.97 | 37.4 | 1.35 | 29.5 | 37.2 | 0.79 | 31.9 | 0.93 |
| A to Y | Y fall | 0.01 | 87.9 | 100.5 | 0.88 | 82.5 | 1.07 | 66.4 | 83.0 | 0.80 | 70.0 | 0.95 |
| A to Y | Y fall | 0.04 | 206.9 | 251.9 | 0.82 | 200.6 | 1.03 | 219.7 | 280.9 | 0.78 | 222.8 | 0.99 |
| B to Y | Y rise | 0.002 | 58.1 | 79.6 | 0.73 | 58.5 | 0.99 | 43.6 | 45.9 | 0.95 | 42.4 | 1.03 |
| B to Y | Y rise | 0.01 | 103.9 | 130.7 | 0.79 | 100.2 | 1.04 | 90.7 | 108.2 | 0.84 | 84.6 | 1.07 |
| B to Y | Y rise | 0.04 | 251.7 | 314.4 | 0.80 | 228.5 | 1.10 | 303.7 | 368.1 | 0.83 | 271.4 | 1.12 |
| B to Y | Y fall | 0.002 | 47.3 | 56.4 | 0.84 | 40.2 | 1.18 | 34.4 | 32.5 | 1.06 | 30.0 | 1.14 |
| B to Y | Y fall | 0.01 | 87.9 | 102.3 | 0.86 | 81.6 | 1.08 | 69.1 | 81.2 | 0.85 | 67.7 | 1.02 |
| B to Y | Y fall | 0.04 | 206.5 | 254.6 | 0.81 | 200.2 | 1.03 | 219.7 | 281.2 | 0.78 | 222.9 | 0.99 |

## Timing at ss_100C_1v60

At an input transition of 0.1 ns, interpolated from each Liberty. Where a kit cell splits an arc by state, its slowest group is shown.

| Arc | Edge | Load (pF) | Delay (ps) | hd | Ratio | Transition (ps) | hd | Ratio |
|---|---|---|---|---|---|---|---|---|
| A to Y | Y rise | 0.002 | 82.6 | 93.2 | 0.89 | 53.9 | 55.9 | 0.96 |
| A to Y | Y rise | 0.01 | 134.9 | 175.8 | 0.77 | 120.8 | 163.8 | 0.74 |
| A to Y | Y rise | 0.04 | 323.5 | 473.6 | 0.68 | 396.9 | 583.0 | 0.68 |
| A to Y | Y fall | 0.002 | 76.1 | 97.1 | 0.78 | 40.3 | 61.3 | 0.66 |
| A to Y | Y fall | 0.01 | 130.7 | 194.3 | 0.67 | 105.3 | 182.8 | 0.58 |
| A to Y | Y fall | 0.04 | 325.3 | 543.6 | 0.60 | 362.4 | 643.3 | 0.56 |
| B to Y | Y rise | 0.002 | 70.3 | 105.1 | 0.67 | 49.8 | 62.8 | 0.79 |
| B to Y | Y rise | 0.01 | 124.9 | 186.2 | 0.67 | 112.8 | 171.1 | 0.66 |
| B to Y | Y rise | 0.04 | 313.8 | 483.1 | 0.65 | 387.9 | 585.5 | 0.66 |
| B to Y | Y fall | 0.002 | 70.6 | 106.3 | 0.66 | 44.7 | 59.5 | 0.75 |
| B to Y | Y fall | 0.01 | 126.4 | 202.2 | 0.63 | 105.8 | 182.5 | 0.58 |
| B to Y | Y fall | 0.04 | 321.2 | 551.2 | 0.58 | 362.4 | 643.2 | 0.56 |

## Energy

Internal energy in fJ of each output edge that an input causes, at an input transition of 0.1 ns and a load of 0.01 pF. Each edge leaves out half of the load's C x VDD^2, as the kit's own tables do, so rise and fall compare edge by edge. The rise + fall row is the energy of a whole input cycle less the load's C x VDD^2, which is the same in any split between the edges. Where an input has several internal power groups, the greatest is shown. A negative figure means that the supply takes back more charge than it gives during that edge.

| Input | Edge | Ibtrim tt | hd tt | Ratio | hs tt | Ratio | Ibtrim ss | hd ss | Ratio |
|---|---|---|---|---|---|---|---|---|---|
| A | Y rise | 28.81 | 18.93 | 1.52 | 26.90 | 1.07 | 23.03 | 15.34 | 1.50 |
| A | Y fall | -17.04 | -13.24 | - | -12.83 | - | -13.19 | -10.18 | - |
| A | Y rise + fall | 11.78 | 5.69 | 2.07 | 14.07 | 0.84 | 9.84 | 5.15 | 1.91 |
| B | Y rise | 25.37 | 21.94 | 1.16 | 29.71 | 0.85 | 20.35 | 17.51 | 1.16 |
| B | Y fall | -17.17 | -12.97 | - | -12.87 | - | -13.30 | -9.97 | - |
| B | Y rise + fall | 8.20 | 8.97 | 0.91 | 16.84 | 0.49 | 7.05 | 7.54 | 0.93 |

## Leakage

Leakage power in nW of every input state, from each Liberty.

| State | Ibtrim tt | hd tt | Ratio | hs tt | Ratio | Ibtrim ss | hd ss | Ratio |
|---|---|---|---|---|---|---|---|---|
| !A&!B | 0.00336 | 3.006e-05 | 111.78 | 0.00018 | 18.67 | 0.007024 | 0.04143 | 0.17 |
| !A&B | 0.008569 | 0.0002796 | 30.65 | 0.00108 | 7.93 | 0.0146 | 0.5529 | 0.03 |
| A&!B | 0.003547 | 0.0002199 | 16.13 | 0.00096 | 3.70 | 0.009503 | 0.432 | 0.02 |
| A&B | 1.054 | 0.007942 | 132.66 | 0.2936 | 3.59 | 5.66 | 8.046 | 0.70 |
| Mean | 0.2673 | 0.002118 | 126.20 | 0.07395 | 3.61 | 1.423 | 2.268 | 0.63 |

## Same bench

One ngspice deck at tt simulates the extracted ibt_nand2_1 and the extracted sky130_fd_sc_hd__nand2_1 side by side, both from `signoff extract`, with the same input ramp (0.1 ns), load (0.01 pF) and side inputs. Each row is the side state in which ibt_nand2_1 is slowest. Beside each simulated delay stands its own Liberty's figure at the same point, so that the ratio shows where a Liberty and its transistors disagree.

| Arc | Edge | Side state | Ibtrim simulated (ps) | Ibtrim Liberty | Ratio | hd simulated | hd Liberty | Ratio |
|---|---|---|---|---|---|---|---|---|
| A to Y | Y rise | B | 111.8 | 111.9 | 1.00 | 140.7 | 123.4 | 1.14 |
| A to Y | Y fall | B | 88.2 | 87.9 | 1.00 | 105.1 | 100.5 | 1.05 |
| B to Y | Y rise | A | 103.7 | 103.9 | 1.00 | 149.8 | 130.7 | 1.15 |
| B to Y | Y fall | A | 88.0 | 87.9 | 1.00 | 105.1 | 102.3 | 1.03 |
