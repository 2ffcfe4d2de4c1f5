<!-- Written by datasheet/datasheet.tcl from the committed Liberty, LEF and CDL; do not edit. -->

# ibt_dlyt3_1

Function Y = !A. The nearest kit cells are sky130_fd_sc_hd__inv_1 and, at the same row height of 3.33 um, sky130_fd_sc_hs__inv_1. Figures of the hs cell are given at tt only, because the sky130hs platform has no Liberty at ss.

## Size

From the LEF of each cell.

| Figure | ibt_dlyt3_1 | sky130_fd_sc_hd__inv_1 | Ratio | sky130_fd_sc_hs__inv_1 | Ratio |
|---|---|---|---|---|---|
| Width (um) | 13.920 | 1.380 | 10.09 | 1.440 | 9.67 |
| Height (um) | 3.330 | 2.720 | 1.22 | 3.330 | 1.00 |
| Sites | 29 | - | - | - | - |
| Area (um2) | 46.3536 | 3.7536 | 12.35 | 4.7952 | 9.67 |

## Pins

Capacitance in fF from each Liberty. The output rows give max_capacitance, which Ibtrim sets at tt and keeps at ss. A dash marks a pin or a figure that a cell does not have.

| Pin | Direction | Ibtrim tt | hd tt | Ratio | Ibtrim ss | hd ss | Ratio | hs tt | Ratio |
|---|---|---|---|---|---|---|---|---|---|
| A | input | 2.90 | 2.30 | 1.26 | 2.85 | 2.24 | 1.27 | 2.95 | 0.98 |
| T0 | input | 2.83 | - | - | 2.76 | - | - | - | - |
| T1 | input | 4.68 | - | - | 4.58 | - | - | - | - |
| T2 | input | 5.80 | - | - | 5.63 | - | - | - | - |
| Y | output, max_capacitance | 184.50 | 181.28 | 1.02 | 184.50 | 115.37 | 1.60 | 164.05 | 1.12 |

## Transistors

From the schematic `cdl/ibt_dlyt3_1.cdl`. m is the number of parallel devices.

| Device | Model | W (um) | L (um) | m |
|---|---|---|---|---|
| MMN0 | sky130_fd_pr__nfet_01v8 | 0.74 | 0.15 | 1 |
| MMP0 | sky130_fd_pr__pfet_01v8 | 1.12 | 0.15 | 1 |
| MMN1 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 |
| MMP1 | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | 1 |
| MMN2 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 |
| MMP2 | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | 1 |
| MMN3 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 |
| MMP3 | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | 1 |
| MMN4 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 |
| MMP4 | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | 1 |
| MMN5 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 |
| MMN6 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 2 |
| MMP6 | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | 2 |
| MMN7 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 2 |
| MMN8 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 4 |
| MMP8 | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | 4 |
| MMN9 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 4 |

## Timing at tt_025C_1v80

At an input transition of 0.1 ns, interpolated from each Liberty. Where a kit cell splits an arc by state, its slowest group is shown. Of the trim codes, the first and the last are shown here, and the table of trim codes gives every code.

| Arc | Edge | Load (pF) | Delay (ps) | hd | Ratio | hs | Ratio | Transition (ps) | hd | Ratio | hs | Ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A to Y when !T2&!T1&!T0 | Y rise | 0.002 | 90.2 | 63.2 | 1.43 | 43.8 | 2.06 | 74.5 | 40.1 | 1.85 | 35.3 | 2.11 |
| A to Y when !T2&!T1&!T0 | Y rise | 0.01 | 129.7 | 113.9 | 1.14 | 90.0 | 1.44 | 127.2 | 94.2 | 1.35 | 76.4 | 1.67 |
| A to Y when !T2&!T1&!T0 | Y rise | 0.04 | 277.0 | 283.4 | 0.98 | 211.6 | 1.31 | 343.0 | 334.1 | 1.03 | 251.2 | 1.37 |
| A to Y when !T2&!T1&!T0 | Y fall | 0.002 | 64.3 | 42.7 | 1.51 | 28.2 | 2.28 | 45.7 | 29.3 | 1.56 | 24.5 | 1.87 |
| A to Y when !T2&!T1&!T0 | Y fall | 0.01 | 89.9 | 80.6 | 1.12 | 65.5 | 1.37 | 68.7 | 58.1 | 1.18 | 50.5 | 1.36 |
| A to Y when !T2&!T1&!T0 | Y fall | 0.04 | 173.2 | 181.3 | 0.96 | 144.7 | 1.20 | 172.1 | 183.4 | 0.94 | 140.6 | 1.22 |
| A to Y when T2&T1&T0 | Y rise | 0.002 | 147.2 | 63.2 | 2.33 | 43.8 | 3.36 | 172.9 | 40.1 | 4.31 | 35.3 | 4.90 |
| A to Y when T2&T1&T0 | Y rise | 0.01 | 188.6 | 113.9 | 1.66 | 90.0 | 2.10 | 232.0 | 94.2 | 2.46 | 76.4 | 3.04 |
| A to Y when T2&T1&T0 | Y rise | 0.04 | 338.7 | 283.4 | 1.20 | 211.6 | 1.60 | 451.5 | 334.1 | 1.35 | 251.2 | 1.80 |
| A to Y when T2&T1&T0 | Y fall | 0.002 | 93.7 | 42.7 | 2.20 | 28.2 | 3.32 | 99.9 | 29.3 | 3.41 | 24.5 | 4.08 |
| A to Y when T2&T1&T0 | Y fall | 0.01 | 118.4 | 80.6 | 1.47 | 65.5 | 1.81 | 125.5 | 58.1 | 2.16 | 50.5 | 2.48 |
| A to Y when T2&T1&T0 | Y fall | 0.04 | 206.1 | 181.3 | 1.14 | 144.7 | 1.42 | 230.3 | 183.4 | 1.26 | 140.6 | 1.64 |

## Timing at ss_100C_1v60

At an input transition of 0.1 ns, interpolated from each Liberty. Where a kit cell splits an arc by state, its slowest group is shown. Of the trim codes, the first and the last are shown here, and the table of trim codes gives every code.

| Arc | Edge | Load (pF) | Delay (ps) | hd | Ratio | Transition (ps) | hd | Ratio |
|---|---|---|---|---|---|---|---|---|
| A to Y when !T2&!T1&!T0 | Y rise | 0.002 | 109.7 | 82.4 | 1.33 | 93.8 | 50.1 | 1.87 |
| A to Y when !T2&!T1&!T0 | Y rise | 0.01 | 160.2 | 153.2 | 1.05 | 164.4 | 140.8 | 1.17 |
| A to Y when !T2&!T1&!T0 | Y rise | 0.04 | 348.5 | 407.3 | 0.86 | 441.1 | 502.7 | 0.88 |
| A to Y when !T2&!T1&!T0 | Y fall | 0.002 | 89.3 | 74.2 | 1.20 | 59.5 | 36.9 | 1.61 |
| A to Y when !T2&!T1&!T0 | Y fall | 0.01 | 123.4 | 127.3 | 0.97 | 99.8 | 98.8 | 1.01 |
| A to Y when !T2&!T1&!T0 | Y fall | 0.04 | 249.4 | 316.0 | 0.79 | 265.1 | 349.8 | 0.76 |
| A to Y when T2&T1&T0 | Y rise | 0.002 | 175.5 | 82.4 | 2.13 | 225.0 | 50.1 | 4.49 |
| A to Y when T2&T1&T0 | Y rise | 0.01 | 228.9 | 153.2 | 1.49 | 300.5 | 140.8 | 2.13 |
| A to Y when T2&T1&T0 | Y rise | 0.04 | 421.7 | 407.3 | 1.04 | 580.0 | 502.7 | 1.15 |
| A to Y when T2&T1&T0 | Y fall | 0.002 | 128.3 | 74.2 | 1.73 | 149.7 | 36.9 | 4.06 |
| A to Y when T2&T1&T0 | Y fall | 0.01 | 166.5 | 127.3 | 1.31 | 192.2 | 98.8 | 1.94 |
| A to Y when T2&T1&T0 | Y fall | 0.04 | 299.0 | 316.0 | 0.95 | 355.5 | 349.8 | 1.02 |

## Trim codes

The A to Y delay of each trim code T2 T1 T0 read as a binary number, at an input transition of 0.1 ns and a load of 0.01 pF, interpolated from the Liberty, with the step from the code below. d(7)/d(0) is 1.45 (rise, tt_025C_1v80), 1.32 (fall, tt_025C_1v80), 1.43 (rise, ss_100C_1v60), 1.35 (fall, ss_100C_1v60).

| Code | T2 T1 T0 | Rise tt_025C_1v80 (ps) | Step | Fall tt_025C_1v80 (ps) | Step | Rise ss_100C_1v60 (ps) | Step | Fall ss_100C_1v60 (ps) | Step |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 0 0 0 | 129.7 | - | 89.9 | - | 160.2 | - | 123.4 | - |
| 1 | 0 0 1 | 141.4 | 11.6 | 94.6 | 4.6 | 173.6 | 13.4 | 130.1 | 6.7 |
| 2 | 0 1 0 | 146.1 | 4.8 | 97.4 | 2.9 | 179.3 | 5.7 | 134.4 | 4.4 |
| 3 | 0 1 1 | 156.6 | 10.5 | 101.9 | 4.5 | 191.5 | 12.2 | 141.3 | 6.8 |
| 4 | 1 0 0 | 160.6 | 4.0 | 105.0 | 3.1 | 196.4 | 4.9 | 146.1 | 4.8 |
| 5 | 1 0 1 | 172.8 | 12.2 | 110.2 | 5.2 | 210.5 | 14.1 | 154.0 | 7.9 |
| 6 | 1 1 0 | 177.7 | 4.8 | 113.3 | 3.1 | 216.3 | 5.8 | 158.7 | 4.7 |
| 7 | 1 1 1 | 188.6 | 10.9 | 118.4 | 5.1 | 228.9 | 12.6 | 166.5 | 7.7 |

## Energy

Internal energy in fJ of each output edge that an input causes, at an input transition of 0.1 ns and a load of 0.01 pF. Each edge leaves out half of the load's C x VDD^2, as the kit's own tables do, so rise and fall compare edge by edge. The rise + fall row is the energy of a whole input cycle less the load's C x VDD^2, which is the same in any split between the edges. Where an input has several internal power groups, the greatest is shown. A negative figure means that the supply takes back more charge than it gives during that edge.

| Input | Edge | Ibtrim tt | hd tt | Ratio | hs tt | Ratio | Ibtrim ss | hd ss | Ratio |
|---|---|---|---|---|---|---|---|---|---|
| A | Y rise | 76.71 | 22.91 | 3.35 | 26.16 | 2.93 | 61.40 | 18.71 | 3.28 |
| A | Y fall | -3.10 | -17.42 | - | -12.78 | - | -1.64 | -13.66 | - |
| A | Y rise + fall | 73.61 | 5.49 | 13.40 | 13.37 | 5.50 | 59.76 | 5.04 | 11.85 |

## Leakage

Leakage power in nW of every input state, from each Liberty.

| State | Ibtrim tt | hd tt | Ratio | hs tt | Ratio | Ibtrim ss | hd ss | Ratio |
|---|---|---|---|---|---|---|---|---|
| !A&!T0&!T1&!T2 | 0.05765 | 0.0001958 | 294.43 | 0.00093 | 61.99 | 0.07506 | 0.4081 | 0.18 |
| !A&!T0&!T1&T2 | 0.08095 | 0.0001958 | 413.41 | 0.00093 | 87.04 | 0.2666 | 0.4081 | 0.65 |
| !A&!T0&T1&!T2 | 0.08063 | 0.0001958 | 411.80 | 0.00093 | 86.70 | 0.2666 | 0.4081 | 0.65 |
| !A&!T0&T1&T2 | 0.1039 | 0.0001958 | 530.79 | 0.00093 | 111.75 | 0.4582 | 0.4081 | 1.12 |
| !A&T0&!T1&!T2 | 0.08047 | 0.0001958 | 411.00 | 0.00093 | 86.53 | 0.2666 | 0.4081 | 0.65 |
| !A&T0&!T1&T2 | 0.1038 | 0.0001958 | 529.98 | 0.00093 | 111.58 | 0.4582 | 0.4081 | 1.12 |
| !A&T0&T1&!T2 | 0.1035 | 0.0001958 | 528.38 | 0.00093 | 111.24 | 0.4581 | 0.4081 | 1.12 |
| !A&T0&T1&T2 | 0.1268 | 0.0001958 | 647.36 | 0.00093 | 136.29 | 0.6497 | 0.4081 | 1.59 |
| A&!T0&!T1&!T2 | 0.5853 | 0.01046 | 55.97 | 0.3117 | 1.88 | 2.893 | 7.645 | 0.38 |
| A&!T0&!T1&T2 | 0.6061 | 0.01046 | 57.96 | 0.3117 | 1.94 | 3.085 | 7.645 | 0.40 |
| A&!T0&T1&!T2 | 0.607 | 0.01046 | 58.05 | 0.3117 | 1.95 | 3.085 | 7.645 | 0.40 |
| A&!T0&T1&T2 | 0.6279 | 0.01046 | 60.04 | 0.3117 | 2.01 | 3.277 | 7.645 | 0.43 |
| A&T0&!T1&!T2 | 0.6075 | 0.01046 | 58.09 | 0.3117 | 1.95 | 3.085 | 7.645 | 0.40 |
| A&T0&!T1&T2 | 0.6283 | 0.01046 | 60.08 | 0.3117 | 2.02 | 3.277 | 7.645 | 0.43 |
| A&T0&T1&!T2 | 0.6293 | 0.01046 | 60.17 | 0.3117 | 2.02 | 3.277 | 7.645 | 0.43 |
| A&T0&T1&T2 | 0.6501 | 0.01046 | 62.16 | 0.3117 | 2.09 | 3.469 | 7.645 | 0.45 |
| Mean | 0.3549 | 0.005327 | 66.64 | 0.1563 | 2.27 | 1.772 | 4.026 | 0.44 |

## Same bench

One ngspice deck at tt simulates the extracted ibt_dlyt3_1 and the extracted sky130_fd_sc_hd__inv_1 side by side, both from `signoff extract`, with the same input ramp (0.1 ns), load (0.01 pF) and side inputs. Each row is the side state in which ibt_dlyt3_1 is slowest. Beside each simulated delay stands its own Liberty's figure at the same point, so that the ratio shows where a Liberty and its transistors disagree.

| Arc | Edge | Side state | Ibtrim simulated (ps) | Ibtrim Liberty | Ratio | hd simulated | hd Liberty | Ratio |
|---|---|---|---|---|---|---|---|---|
| A to Y | Y rise | !T0&!T1&!T2 | 129.6 | 129.7 | 1.00 | 137.0 | 113.9 | 1.20 |
| A to Y | Y fall | !T0&!T1&!T2 | 90.0 | 89.9 | 1.00 | 78.7 | 80.6 | 0.98 |
| A to Y | Y rise | T0&!T1&!T2 | 141.3 | 141.4 | 1.00 | 137.0 | 113.9 | 1.20 |
| A to Y | Y fall | T0&!T1&!T2 | 94.5 | 94.6 | 1.00 | 78.7 | 80.6 | 0.98 |
| A to Y | Y rise | !T0&T1&!T2 | 146.1 | 146.1 | 1.00 | 137.0 | 113.9 | 1.20 |
| A to Y | Y fall | !T0&T1&!T2 | 97.3 | 97.4 | 1.00 | 78.7 | 80.6 | 0.98 |
| A to Y | Y rise | T0&T1&!T2 | 156.6 | 156.6 | 1.00 | 137.0 | 113.9 | 1.20 |
| A to Y | Y fall | T0&T1&!T2 | 101.8 | 101.9 | 1.00 | 78.7 | 80.6 | 0.98 |
| A to Y | Y rise | !T0&!T1&T2 | 160.5 | 160.6 | 1.00 | 137.0 | 113.9 | 1.20 |
| A to Y | Y fall | !T0&!T1&T2 | 104.9 | 105.0 | 1.00 | 78.7 | 80.6 | 0.98 |
| A to Y | Y rise | T0&!T1&T2 | 172.8 | 172.8 | 1.00 | 137.0 | 113.9 | 1.20 |
| A to Y | Y fall | T0&!T1&T2 | 110.1 | 110.2 | 1.00 | 78.7 | 80.6 | 0.98 |
| A to Y | Y rise | !T0&T1&T2 | 177.6 | 177.7 | 1.00 | 137.0 | 113.9 | 1.20 |
| A to Y | Y fall | !T0&T1&T2 | 113.2 | 113.3 | 1.00 | 78.7 | 80.6 | 0.98 |
| A to Y | Y rise | T0&T1&T2 | 188.5 | 188.6 | 1.00 | 137.0 | 113.9 | 1.20 |
| A to Y | Y fall | T0&T1&T2 | 118.3 | 118.4 | 1.00 | 78.7 | 80.6 | 0.98 |
