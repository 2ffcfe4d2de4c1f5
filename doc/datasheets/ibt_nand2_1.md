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
| A | input | 2.95 | 2.31 | 1.28 | 2.90 | 2.32 | 1.25 | 2.86 | 1.03 |
| B | input | 3.09 | 2.32 | 1.33 | 3.04 | 2.33 | 1.30 | 2.77 | 1.11 |
| Y | output, max_capacitance | 203.79 | 166.64 | 1.22 | 203.79 | 93.39 | 2.18 | 154.18 | 1.32 |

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
| A to Y | Y rise | 0.002 | 69.9 | 69.9 | 1.00 | 48.4 | 1.44 | 47.6 | 42.6 | 1.12 | 38.0 | 1.25 |
| A to Y | Y rise | 0.01 | 112.3 | 123.4 | 0.91 | 95.0 | 1.18 | 97.2 | 103.0 | 0.94 | 80.0 | 1.21 |
| A to Y | Y rise | 0.04 | 259.7 | 308.4 | 0.84 | 223.9 | 1.16 | 311.7 | 364.6 | 0.85 | 266.3 | 1.17 |
| A to Y | Y fall | 0.002 | 51.1 | 52.4 | 0.98 | 37.4 | 1.37 | 29.8 | 37.2 | 0.80 | 31.9 | 0.94 |
| A to Y | Y fall | 0.01 | 88.3 | 100.5 | 0.88 | 82.5 | 1.07 | 66.7 | 83.0 | 0.80 | 70.0 | 0.95 |
| A to Y | Y fall | 0.04 | 207.2 | 251.9 | 0.82 | 200.6 | 1.03 | 220.1 | 280.9 | 0.78 | 222.8 | 0.99 |
| B to Y | Y rise | 0.002 | 58.5 | 79.6 | 0.73 | 58.5 | 1.00 | 44.0 | 45.9 | 0.96 | 42.4 | 1.04 |
| B to Y | Y rise | 0.01 | 104.0 | 130.7 | 0.80 | 100.2 | 1.04 | 91.2 | 108.2 | 0.84 | 84.6 | 1.08 |
| B to Y | Y rise | 0.04 | 251.8 | 314.4 | 0.80 | 228.5 | 1.10 | 304.3 | 368.1 | 0.83 | 271.4 | 1.12 |
| B to Y | Y fall | 0.002 | 47.7 | 56.4 | 0.85 | 40.2 | 1.19 | 34.8 | 32.5 | 1.07 | 30.0 | 1.16 |
| B to Y | Y fall | 0.01 | 88.0 | 102.3 | 0.86 | 81.6 | 1.08 | 69.5 | 81.2 | 0.86 | 67.7 | 1.03 |
| B to Y | Y fall | 0.04 | 206.6 | 254.6 | 0.81 | 200.2 | 1.03 | 220.1 | 281.2 | 0.78 | 222.9 | 0.99 |

## Timing at ss_100C_1v60

At an input transition of 0.1 ns, interpolated from each Liberty. Where a kit cell splits an arc by state, its slowest group is shown.

| Arc | Edge | Load (pF) | Delay (ps) | hd | Ratio | Transition (ps) | hd | Ratio |
|---|---|---|---|---|---|---|---|---|
| A to Y | Y rise | 0.002 | 83.2 | 93.2 | 0.89 | 54.5 | 55.9 | 0.97 |
| A to Y | Y rise | 0.01 | 135.4 | 175.8 | 0.77 | 121.4 | 163.8 | 0.74 |
| A to Y | Y rise | 0.04 | 324.1 | 473.6 | 0.68 | 397.6 | 583.0 | 0.68 |
| A to Y | Y fall | 0.002 | 76.8 | 97.1 | 0.79 | 40.9 | 61.3 | 0.67 |
| A to Y | Y fall | 0.01 | 131.3 | 194.3 | 0.68 | 105.9 | 182.8 | 0.58 |
| A to Y | Y fall | 0.04 | 325.9 | 543.6 | 0.60 | 363.1 | 643.3 | 0.56 |
| B to Y | Y rise | 0.002 | 70.7 | 105.1 | 0.67 | 50.4 | 62.8 | 0.80 |
| B to Y | Y rise | 0.01 | 125.1 | 186.2 | 0.67 | 113.5 | 171.1 | 0.66 |
| B to Y | Y rise | 0.04 | 314.0 | 483.1 | 0.65 | 388.6 | 585.5 | 0.66 |
| B to Y | Y fall | 0.002 | 71.0 | 106.3 | 0.67 | 45.3 | 59.5 | 0.76 |
| B to Y | Y fall | 0.01 | 126.6 | 202.2 | 0.63 | 106.4 | 182.5 | 0.58 |
| B to Y | Y fall | 0.04 | 321.3 | 551.2 | 0.58 | 363.1 | 643.2 | 0.56 |

## Energy

Internal energy in fJ of each output edge that an input causes, at an input transition of 0.1 ns and a load of 0.01 pF. Each edge leaves out half of the load's C x VDD^2, as the kit's own tables do, so rise and fall compare edge by edge. The rise + fall row is the energy of a whole input cycle less the load's C x VDD^2, which is the same in any split between the edges. Where an input has several internal power groups, the greatest is shown. A negative figure means that the supply takes back more charge than it gives during that edge.

| Input | Edge | Ibtrim tt | hd tt | Ratio | hs tt | Ratio | Ibtrim ss | hd ss | Ratio |
|---|---|---|---|---|---|---|---|---|---|
| A | Y rise | 28.88 | 18.93 | 1.53 | 26.90 | 1.07 | 23.06 | 15.34 | 1.50 |
| A | Y fall | -16.88 | -13.24 | - | -12.83 | - | -13.06 | -10.18 | - |
| A | Y rise + fall | 12.00 | 5.69 | 2.11 | 14.07 | 0.85 | 10.00 | 5.15 | 1.94 |
| B | Y rise | 25.48 | 21.94 | 1.16 | 29.71 | 0.86 | 20.43 | 17.51 | 1.17 |
| B | Y fall | -17.08 | -12.97 | - | -12.87 | - | -13.24 | -9.97 | - |
| B | Y rise + fall | 8.40 | 8.97 | 0.94 | 16.84 | 0.50 | 7.19 | 7.54 | 0.95 |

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
| A to Y | Y rise | B | 112.2 | 112.3 | 1.00 | 140.7 | 123.4 | 1.14 |
| A to Y | Y fall | B | 88.5 | 88.3 | 1.00 | 105.1 | 100.5 | 1.05 |
| B to Y | Y rise | A | 103.9 | 104.0 | 1.00 | 149.8 | 130.7 | 1.15 |
| B to Y | Y fall | A | 88.1 | 88.0 | 1.00 | 105.1 | 102.3 | 1.03 |
