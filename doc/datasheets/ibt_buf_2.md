<!-- Written by datasheet/datasheet.tcl from the committed Liberty, LEF and CDL; do not edit. -->

# ibt_buf_2

Function X = A. The nearest kit cells are sky130_fd_sc_hd__buf_2 and, at the same row height of 3.33 um, sky130_fd_sc_hs__buf_2. Figures of the hs cell are given at tt only, because the sky130hs platform has no Liberty at ss.

## Size

From the LEF of each cell.

| Figure | ibt_buf_2 | sky130_fd_sc_hd__buf_2 | Ratio | sky130_fd_sc_hs__buf_2 | Ratio |
|---|---|---|---|---|---|
| Width (um) | 2.400 | 1.840 | 1.30 | 2.400 | 1.00 |
| Height (um) | 3.330 | 2.720 | 1.22 | 3.330 | 1.00 |
| Sites | 5 | - | - | - | - |
| Area (um2) | 7.9920 | 5.0048 | 1.60 | 7.9920 | 1.00 |

## Pins

Capacitance in fF from each Liberty. The output rows give max_capacitance, which Ibtrim sets at tt and keeps at ss. A dash marks a pin or a figure that a cell does not have.

| Pin | Direction | Ibtrim tt | hd tt | Ratio | Ibtrim ss | hd ss | Ratio | hs tt | Ratio |
|---|---|---|---|---|---|---|---|---|---|
| A | input | 2.10 | 1.73 | 1.22 | 2.07 | 1.69 | 1.23 | 2.73 | 0.77 |
| X | output, max_capacitance | 410.96 | 315.87 | 1.30 | 410.96 | 198.68 | 2.07 | 235.62 | 1.74 |

## Transistors

From the schematic `cdl/ibt_buf_2.cdl`. m is the number of parallel devices.

| Device | Model | W (um) | L (um) | m |
|---|---|---|---|---|
| MMN0 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 |
| MMP0 | sky130_fd_pr__pfet_01v8 | 0.65 | 0.15 | 1 |
| MMN1 | sky130_fd_pr__nfet_01v8 | 0.74 | 0.15 | 2 |
| MMP1 | sky130_fd_pr__pfet_01v8 | 1.12 | 0.15 | 2 |

## Timing at tt_025C_1v80

At an input transition of 0.1 ns, interpolated from each Liberty. Where a kit cell splits an arc by state, its slowest group is shown.

| Arc | Edge | Load (pF) | Delay (ps) | hd | Ratio | hs | Ratio | Transition (ps) | hd | Ratio | hs | Ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A to X | X rise | 0.002 | 107.4 | 107.6 | 1.00 | 77.8 | 1.38 | 24.0 | 24.6 | 0.98 | 22.4 | 1.07 |
| A to X | X rise | 0.01 | 131.1 | 137.7 | 0.95 | 103.8 | 1.26 | 50.2 | 60.0 | 0.84 | 53.3 | 0.94 |
| A to X | X rise | 0.04 | 207.0 | 237.7 | 0.87 | 185.6 | 1.11 | 155.5 | 199.9 | 0.78 | 177.6 | 0.88 |
| A to X | X fall | 0.002 | 130.6 | 135.4 | 0.96 | 99.2 | 1.32 | 22.6 | 22.1 | 1.02 | 16.6 | 1.36 |
| A to X | X fall | 0.01 | 152.0 | 158.3 | 0.96 | 119.4 | 1.27 | 38.8 | 40.2 | 0.97 | 32.3 | 1.20 |
| A to X | X fall | 0.04 | 205.1 | 215.4 | 0.95 | 164.6 | 1.25 | 90.1 | 100.5 | 0.90 | 79.3 | 1.14 |

## Timing at ss_100C_1v60

At an input transition of 0.1 ns, interpolated from each Liberty. Where a kit cell splits an arc by state, its slowest group is shown.

| Arc | Edge | Load (pF) | Delay (ps) | hd | Ratio | Transition (ps) | hd | Ratio |
|---|---|---|---|---|---|---|---|---|
| A to X | X rise | 0.002 | 154.5 | 176.5 | 0.88 | 35.1 | 41.7 | 0.84 |
| A to X | X rise | 0.01 | 187.5 | 226.3 | 0.83 | 68.7 | 98.6 | 0.70 |
| A to X | X rise | 0.04 | 286.5 | 388.4 | 0.74 | 200.9 | 318.7 | 0.63 |
| A to X | X fall | 0.002 | 174.1 | 232.6 | 0.75 | 32.2 | 41.0 | 0.79 |
| A to X | X fall | 0.01 | 204.7 | 273.4 | 0.75 | 56.2 | 74.6 | 0.75 |
| A to X | X fall | 0.04 | 282.4 | 377.6 | 0.75 | 134.6 | 190.5 | 0.71 |

## Energy

Internal energy in fJ of each output edge that an input causes, at an input transition of 0.1 ns and a load of 0.01 pF. Each edge leaves out half of the load's C x VDD^2, as the kit's own tables do, so rise and fall compare edge by edge. The rise + fall row is the energy of a whole input cycle less the load's C x VDD^2, which is the same in any split between the edges. Where an input has several internal power groups, the greatest is shown. A negative figure means that the supply takes back more charge than it gives during that edge.

| Input | Edge | Ibtrim tt | hd tt | Ratio | hs tt | Ratio | Ibtrim ss | hd ss | Ratio |
|---|---|---|---|---|---|---|---|---|---|
| A | X rise | 30.08 | 27.00 | 1.11 | 28.49 | 1.06 | 24.21 | 22.29 | 1.09 |
| A | X fall | 4.07 | -0.16 | - | 5.18 | 0.79 | 3.42 | 0.32 | 10.83 |
| A | X rise + fall | 34.15 | 26.84 | 1.27 | 33.67 | 1.01 | 27.63 | 22.60 | 1.22 |

## Leakage

Leakage power in nW of every input state, from each Liberty.

| State | Ibtrim tt | hd tt | Ratio | hs tt | Ratio | Ibtrim ss | hd ss | Ratio |
|---|---|---|---|---|---|---|---|---|
| !A | 1.057 | 0.005602 | 188.67 | 0.07342 | 14.40 | 5.665 | 6.601 | 0.86 |
| A | 0.2147 | 0.002266 | 94.74 | 0.07647 | 2.81 | 1.48 | 4.644 | 0.32 |
| Mean | 0.6358 | 0.003934 | 161.62 | 0.07494 | 8.48 | 3.572 | 5.622 | 0.64 |

## Same bench

One ngspice deck at tt simulates the extracted ibt_buf_2 and the extracted sky130_fd_sc_hd__buf_2 side by side, both from `signoff extract`, with the same input ramp (0.1 ns), load (0.01 pF) and side inputs. Each row is the side state in which ibt_buf_2 is slowest. Beside each simulated delay stands its own Liberty's figure at the same point, so that the ratio shows where a Liberty and its transistors disagree.

| Arc | Edge | Side state | Ibtrim simulated (ps) | Ibtrim Liberty | Ratio | hd simulated | hd Liberty | Ratio |
|---|---|---|---|---|---|---|---|---|
| A to X | X rise | - | 131.8 | 131.1 | 1.01 | 140.2 | 137.7 | 1.02 |
| A to X | X fall | - | 152.9 | 152.0 | 1.01 | 173.1 | 158.3 | 1.09 |
