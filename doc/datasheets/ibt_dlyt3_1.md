<!-- Written by datasheet/datasheet.tcl from the committed Liberty, LEF and CDL; do not edit. -->

# ibt_dlyt3_1

Function Y = !A. The nearest kit cells are sky130_fd_sc_hd__inv_1 and, at the same row height of 3.33 um, sky130_fd_sc_hs__inv_1. Figures of the hs cell are given at tt only, because the sky130hs platform has no Liberty at ss.

## Size

From the LEF of each cell.

| Figure | ibt_dlyt3_1 | sky130_fd_sc_hd__inv_1 | Ratio | sky130_fd_sc_hs__inv_1 | Ratio |
|---|---|---|---|---|---|
| Width (um) | 12.960 | 1.380 | 9.39 | 1.440 | 9.00 |
| Height (um) | 3.330 | 2.720 | 1.22 | 3.330 | 1.00 |
| Sites | 27 | - | - | - | - |
| Area (um2) | 43.1568 | 3.7536 | 11.50 | 4.7952 | 9.00 |

## Pins

Capacitance in fF from each Liberty. The output rows give max_capacitance, which Ibtrim sets at tt and keeps at ss. A dash marks a pin or a figure that a cell does not have.

| Pin | Direction | Ibtrim tt | hd tt | Ratio | Ibtrim ss | hd ss | Ratio | hs tt | Ratio |
|---|---|---|---|---|---|---|---|---|---|
| A | input | 2.92 | 2.30 | 1.27 | 2.87 | 2.24 | 1.28 | 2.95 | 0.99 |
| T0 | input | 3.08 | - | - | 3.02 | - | - | - | - |
| T1 | input | 4.88 | - | - | 4.79 | - | - | - | - |
| T2 | input | 5.83 | - | - | 5.67 | - | - | - | - |
| Y | output, max_capacitance | 182.28 | 181.28 | 1.01 | 182.28 | 115.37 | 1.58 | 164.05 | 1.11 |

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
| MMN7 | sky130_fd_pr__nfet_01v8 | 0.74 | 0.15 | 2 |
| MMN8 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 4 |
| MMP8 | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | 4 |
| MMN9 | sky130_fd_pr__nfet_01v8 | 0.74 | 0.15 | 4 |

## Timing at tt_025C_1v80

At an input transition of 0.1 ns, interpolated from each Liberty. Where a kit cell splits an arc by state, its slowest group is shown. Of the trim codes, the first and the last are shown here, and the table of trim codes gives every code.

| Arc | Edge | Load (pF) | Delay (ps) | hd | Ratio | hs | Ratio | Transition (ps) | hd | Ratio | hs | Ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A to Y when !T2&!T1&!T0 | Y rise | 0.002 | 94.4 | 63.2 | 1.49 | 43.8 | 2.16 | 80.5 | 40.1 | 2.01 | 35.3 | 2.28 |
| A to Y when !T2&!T1&!T0 | Y rise | 0.01 | 133.8 | 113.9 | 1.17 | 90.0 | 1.49 | 133.8 | 94.2 | 1.42 | 76.4 | 1.75 |
| A to Y when !T2&!T1&!T0 | Y rise | 0.04 | 281.0 | 283.4 | 0.99 | 211.6 | 1.33 | 349.9 | 334.1 | 1.05 | 251.2 | 1.39 |
| A to Y when !T2&!T1&!T0 | Y fall | 0.002 | 67.8 | 42.7 | 1.59 | 28.2 | 2.41 | 48.2 | 29.3 | 1.64 | 24.5 | 1.97 |
| A to Y when !T2&!T1&!T0 | Y fall | 0.01 | 92.7 | 80.6 | 1.15 | 65.5 | 1.42 | 71.5 | 58.1 | 1.23 | 50.5 | 1.42 |
| A to Y when !T2&!T1&!T0 | Y fall | 0.04 | 175.9 | 181.3 | 0.97 | 144.7 | 1.22 | 175.4 | 183.4 | 0.96 | 140.6 | 1.25 |
| A to Y when T2&T1&T0 | Y rise | 0.002 | 154.0 | 63.2 | 2.44 | 43.8 | 3.52 | 188.6 | 40.1 | 4.70 | 35.3 | 5.35 |
| A to Y when T2&T1&T0 | Y rise | 0.01 | 195.3 | 113.9 | 1.72 | 90.0 | 2.17 | 247.8 | 94.2 | 2.63 | 76.4 | 3.24 |
| A to Y when T2&T1&T0 | Y rise | 0.04 | 345.6 | 283.4 | 1.22 | 211.6 | 1.63 | 467.5 | 334.1 | 1.40 | 251.2 | 1.86 |
| A to Y when T2&T1&T0 | Y fall | 0.002 | 98.7 | 42.7 | 2.31 | 28.2 | 3.50 | 108.5 | 29.3 | 3.70 | 24.5 | 4.43 |
| A to Y when T2&T1&T0 | Y fall | 0.01 | 123.7 | 80.6 | 1.54 | 65.5 | 1.89 | 134.2 | 58.1 | 2.31 | 50.5 | 2.66 |
| A to Y when T2&T1&T0 | Y fall | 0.04 | 211.8 | 181.3 | 1.17 | 144.7 | 1.46 | 239.0 | 183.4 | 1.30 | 140.6 | 1.70 |

## Timing at ss_100C_1v60

At an input transition of 0.1 ns, interpolated from each Liberty. Where a kit cell splits an arc by state, its slowest group is shown. Of the trim codes, the first and the last are shown here, and the table of trim codes gives every code.

| Arc | Edge | Load (pF) | Delay (ps) | hd | Ratio | Transition (ps) | hd | Ratio |
|---|---|---|---|---|---|---|---|---|
| A to Y when !T2&!T1&!T0 | Y rise | 0.002 | 115.0 | 82.4 | 1.40 | 102.4 | 50.1 | 2.04 |
| A to Y when !T2&!T1&!T0 | Y rise | 0.01 | 165.5 | 153.2 | 1.08 | 173.4 | 140.8 | 1.23 |
| A to Y when !T2&!T1&!T0 | Y rise | 0.04 | 353.7 | 407.3 | 0.87 | 450.2 | 502.7 | 0.90 |
| A to Y when !T2&!T1&!T0 | Y fall | 0.002 | 93.8 | 74.2 | 1.27 | 64.0 | 36.9 | 1.73 |
| A to Y when !T2&!T1&!T0 | Y fall | 0.01 | 127.7 | 127.3 | 1.00 | 105.0 | 98.8 | 1.06 |
| A to Y when !T2&!T1&!T0 | Y fall | 0.04 | 253.7 | 316.0 | 0.80 | 270.5 | 349.8 | 0.77 |
| A to Y when T2&T1&T0 | Y rise | 0.002 | 183.3 | 82.4 | 2.23 | 244.6 | 50.1 | 4.89 |
| A to Y when T2&T1&T0 | Y rise | 0.01 | 236.7 | 153.2 | 1.55 | 320.1 | 140.8 | 2.27 |
| A to Y when T2&T1&T0 | Y rise | 0.04 | 429.6 | 407.3 | 1.05 | 599.6 | 502.7 | 1.19 |
| A to Y when T2&T1&T0 | Y fall | 0.002 | 136.3 | 74.2 | 1.84 | 163.7 | 36.9 | 4.44 |
| A to Y when T2&T1&T0 | Y fall | 0.01 | 174.5 | 127.3 | 1.37 | 206.0 | 98.8 | 2.08 |
| A to Y when T2&T1&T0 | Y fall | 0.04 | 307.5 | 316.0 | 0.97 | 368.3 | 349.8 | 1.05 |

## Trim codes

The A to Y delay of each trim code T2 T1 T0 read as a binary number, at an input transition of 0.1 ns and a load of 0.01 pF, interpolated from the Liberty, with the step from the code below. d(7)/d(0) is 1.46 (rise, tt_025C_1v80), 1.33 (fall, tt_025C_1v80), 1.43 (rise, ss_100C_1v60), 1.37 (fall, ss_100C_1v60).

| Code | T2 T1 T0 | Rise tt_025C_1v80 (ps) | Step | Fall tt_025C_1v80 (ps) | Step | Rise ss_100C_1v60 (ps) | Step | Fall ss_100C_1v60 (ps) | Step |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 0 0 0 | 133.8 | - | 92.7 | - | 165.5 | - | 127.7 | - |
| 1 | 0 0 1 | 142.8 | 9.0 | 96.7 | 4.0 | 176.1 | 10.6 | 133.7 | 6.0 |
| 2 | 0 1 0 | 150.1 | 7.3 | 100.5 | 3.7 | 184.4 | 8.3 | 139.3 | 5.6 |
| 3 | 0 1 1 | 159.5 | 9.3 | 104.8 | 4.3 | 195.3 | 10.9 | 145.8 | 6.6 |
| 4 | 1 0 0 | 168.7 | 9.2 | 109.9 | 5.1 | 205.9 | 10.6 | 153.7 | 7.9 |
| 5 | 1 0 1 | 178.2 | 9.5 | 114.5 | 4.6 | 217.0 | 11.1 | 160.8 | 7.0 |
| 6 | 1 1 0 | 185.7 | 7.5 | 118.8 | 4.3 | 225.4 | 8.4 | 167.1 | 6.4 |
| 7 | 1 1 1 | 195.3 | 9.7 | 123.7 | 4.9 | 236.7 | 11.3 | 174.5 | 7.4 |

## Energy

Internal energy in fJ of each output edge that an input causes, at an input transition of 0.1 ns and a load of 0.01 pF. Each edge leaves out half of the load's C x VDD^2, as the kit's own tables do, so rise and fall compare edge by edge. The rise + fall row is the energy of a whole input cycle less the load's C x VDD^2, which is the same in any split between the edges. Where an input has several internal power groups, the greatest is shown. A negative figure means that the supply takes back more charge than it gives during that edge.

| Input | Edge | Ibtrim tt | hd tt | Ratio | hs tt | Ratio | Ibtrim ss | hd ss | Ratio |
|---|---|---|---|---|---|---|---|---|---|
| A | Y rise | 82.69 | 22.91 | 3.61 | 26.16 | 3.16 | 65.74 | 18.71 | 3.51 |
| A | Y fall | -2.35 | -17.42 | - | -12.78 | - | -0.91 | -13.66 | - |
| A | Y rise + fall | 80.34 | 5.49 | 14.62 | 13.37 | 6.01 | 64.83 | 5.04 | 12.85 |

## Leakage

Leakage power in nW of every input state, from each Liberty.

| State | Ibtrim tt | hd tt | Ratio | hs tt | Ratio | Ibtrim ss | hd ss | Ratio |
|---|---|---|---|---|---|---|---|---|
| !A&!T0&!T1&!T2 | 0.05765 | 0.0001958 | 294.42 | 0.00093 | 61.99 | 0.07223 | 0.4081 | 0.18 |
| !A&!T0&!T1&T2 | 0.08094 | 0.0001958 | 413.41 | 0.00093 | 87.04 | 0.2638 | 0.4081 | 0.65 |
| !A&!T0&T1&!T2 | 0.08063 | 0.0001958 | 411.80 | 0.00093 | 86.70 | 0.2638 | 0.4081 | 0.65 |
| !A&!T0&T1&T2 | 0.1039 | 0.0001958 | 530.78 | 0.00093 | 111.75 | 0.4553 | 0.4081 | 1.12 |
| !A&T0&!T1&!T2 | 0.08047 | 0.0001958 | 410.99 | 0.00093 | 86.53 | 0.2638 | 0.4081 | 0.65 |
| !A&T0&!T1&T2 | 0.1038 | 0.0001958 | 529.97 | 0.00093 | 111.58 | 0.4553 | 0.4081 | 1.12 |
| !A&T0&T1&!T2 | 0.1035 | 0.0001958 | 528.37 | 0.00093 | 111.24 | 0.4553 | 0.4081 | 1.12 |
| !A&T0&T1&T2 | 0.1268 | 0.0001958 | 647.35 | 0.00093 | 136.29 | 0.6469 | 0.4081 | 1.59 |
| A&!T0&!T1&!T2 | 0.5853 | 0.01046 | 55.97 | 0.3117 | 1.88 | 2.896 | 7.645 | 0.38 |
| A&!T0&!T1&T2 | 0.6061 | 0.01046 | 57.96 | 0.3117 | 1.94 | 3.089 | 7.645 | 0.40 |
| A&!T0&T1&!T2 | 0.6071 | 0.01046 | 58.05 | 0.3117 | 1.95 | 3.088 | 7.645 | 0.40 |
| A&!T0&T1&T2 | 0.6279 | 0.01046 | 60.04 | 0.3117 | 2.01 | 3.281 | 7.645 | 0.43 |
| A&T0&!T1&!T2 | 0.6075 | 0.01046 | 58.09 | 0.3117 | 1.95 | 3.088 | 7.645 | 0.40 |
| A&T0&!T1&T2 | 0.6283 | 0.01046 | 60.08 | 0.3117 | 2.02 | 3.281 | 7.645 | 0.43 |
| A&T0&T1&!T2 | 0.6293 | 0.01046 | 60.17 | 0.3117 | 2.02 | 3.28 | 7.645 | 0.43 |
| A&T0&T1&T2 | 0.6501 | 0.01046 | 62.16 | 0.3117 | 2.09 | 3.473 | 7.645 | 0.45 |
| Mean | 0.3549 | 0.005327 | 66.64 | 0.1563 | 2.27 | 1.772 | 4.026 | 0.44 |

## Same bench

One ngspice deck at tt simulates the extracted ibt_dlyt3_1 and the extracted sky130_fd_sc_hd__inv_1 side by side, both from `signoff extract`, with the same input ramp (0.1 ns), load (0.01 pF) and side inputs. Each row is the side state in which ibt_dlyt3_1 is slowest. Beside each simulated delay stands its own Liberty's figure at the same point, so that the ratio shows where a Liberty and its transistors disagree.

| Arc | Edge | Side state | Ibtrim simulated (ps) | Ibtrim Liberty | Ratio | hd simulated | hd Liberty | Ratio |
|---|---|---|---|---|---|---|---|---|
| A to Y | Y rise | !T0&!T1&!T2 | 133.6 | 133.8 | 1.00 | 137.0 | 113.9 | 1.20 |
| A to Y | Y fall | !T0&!T1&!T2 | 92.7 | 92.7 | 1.00 | 78.7 | 80.6 | 0.98 |
| A to Y | Y rise | T0&!T1&!T2 | 142.7 | 142.8 | 1.00 | 137.0 | 113.9 | 1.20 |
| A to Y | Y fall | T0&!T1&!T2 | 96.7 | 96.7 | 1.00 | 78.7 | 80.6 | 0.98 |
| A to Y | Y rise | !T0&T1&!T2 | 150.1 | 150.1 | 1.00 | 137.0 | 113.9 | 1.20 |
| A to Y | Y fall | !T0&T1&!T2 | 100.4 | 100.5 | 1.00 | 78.7 | 80.6 | 0.98 |
| A to Y | Y rise | T0&T1&!T2 | 159.4 | 159.5 | 1.00 | 137.0 | 113.9 | 1.20 |
| A to Y | Y fall | T0&T1&!T2 | 104.7 | 104.8 | 1.00 | 78.7 | 80.6 | 0.98 |
| A to Y | Y rise | !T0&!T1&T2 | 168.6 | 168.7 | 1.00 | 137.0 | 113.9 | 1.20 |
| A to Y | Y fall | !T0&!T1&T2 | 109.8 | 109.9 | 1.00 | 78.7 | 80.6 | 0.98 |
| A to Y | Y rise | T0&!T1&T2 | 178.1 | 178.2 | 1.00 | 137.0 | 113.9 | 1.20 |
| A to Y | Y fall | T0&!T1&T2 | 114.5 | 114.5 | 1.00 | 78.7 | 80.6 | 0.98 |
| A to Y | Y rise | !T0&T1&T2 | 185.6 | 185.7 | 1.00 | 137.0 | 113.9 | 1.20 |
| A to Y | Y fall | !T0&T1&T2 | 118.7 | 118.8 | 1.00 | 78.7 | 80.6 | 0.98 |
| A to Y | Y rise | T0&T1&T2 | 195.3 | 195.3 | 1.00 | 137.0 | 113.9 | 1.20 |
| A to Y | Y fall | T0&T1&T2 | 123.6 | 123.7 | 1.00 | 78.7 | 80.6 | 0.98 |
