<!-- Written by datasheet/datasheet.tcl from the committed Liberty, LEF and CDL; do not edit. -->

# ibt_inv_1

Function Y = !A. The nearest kit cells are sky130_fd_sc_hd__inv_1 and, at the same row height of 3.33 um, sky130_fd_sc_hs__inv_1. Figures of the hs cell are given at tt only, because the sky130hs platform has no Liberty at ss.

## Size

From the LEF of each cell.

| Figure | ibt_inv_1 | sky130_fd_sc_hd__inv_1 | Ratio | sky130_fd_sc_hs__inv_1 | Ratio |
|---|---|---|---|---|---|
| Width (um) | 1.440 | 1.380 | 1.04 | 1.440 | 1.00 |
| Height (um) | 3.330 | 2.720 | 1.22 | 3.330 | 1.00 |
| Sites | 3 | - | - | - | - |
| Area (um2) | 4.7952 | 3.7536 | 1.28 | 4.7952 | 1.00 |

## Pins

Capacitance in fF from each Liberty. The output rows give max_capacitance, which Ibtrim sets at tt and keeps at ss. A dash marks a pin or a figure that a cell does not have.

| Pin | Direction | Ibtrim tt | hd tt | Ratio | Ibtrim ss | hd ss | Ratio | hs tt | Ratio |
|---|---|---|---|---|---|---|---|---|---|
| A | input | 2.83 | 2.30 | 1.23 | 2.78 | 2.24 | 1.24 | 2.95 | 0.96 |
| Y | output, max_capacitance | 205.23 | 181.28 | 1.13 | 205.23 | 115.37 | 1.78 | 164.05 | 1.25 |

## Transistors

From the schematic `cdl/ibt_inv_1.cdl`. m is the number of parallel devices.

| Device | Model | W (um) | L (um) | m |
|---|---|---|---|---|
| MMN0 | sky130_fd_pr__nfet_01v8 | 0.74 | 0.15 | 1 |
| MMP0 | sky130_fd_pr__pfet_01v8 | 1.12 | 0.15 | 1 |

## Timing at tt_025C_1v80

At an input transition of 0.1 ns, interpolated from each Liberty. Where a kit cell splits an arc by state, its slowest group is shown.

| Arc | Edge | Load (pF) | Delay (ps) | hd | Ratio | hs | Ratio | Transition (ps) | hd | Ratio | hs | Ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A to Y | Y rise | 0.002 | 55.2 | 63.2 | 0.87 | 43.8 | 1.26 | 42.3 | 40.1 | 1.05 | 35.3 | 1.20 |
| A to Y | Y rise | 0.01 | 101.5 | 113.9 | 0.89 | 90.0 | 1.13 | 89.2 | 94.2 | 0.95 | 76.4 | 1.17 |
| A to Y | Y rise | 0.04 | 248.8 | 283.4 | 0.88 | 211.6 | 1.18 | 301.7 | 334.1 | 0.90 | 251.2 | 1.20 |
| A to Y | Y fall | 0.002 | 38.5 | 42.7 | 0.90 | 28.2 | 1.37 | 28.1 | 29.3 | 0.96 | 24.5 | 1.15 |
| A to Y | Y fall | 0.01 | 72.4 | 80.6 | 0.90 | 65.5 | 1.11 | 52.2 | 58.1 | 0.90 | 50.5 | 1.03 |
| A to Y | Y fall | 0.04 | 157.4 | 181.3 | 0.87 | 144.7 | 1.09 | 152.1 | 183.4 | 0.83 | 140.6 | 1.08 |

## Timing at ss_100C_1v60

At an input transition of 0.1 ns, interpolated from each Liberty. Where a kit cell splits an arc by state, its slowest group is shown.

| Arc | Edge | Load (pF) | Delay (ps) | hd | Ratio | Transition (ps) | hd | Ratio |
|---|---|---|---|---|---|---|---|---|
| A to Y | Y rise | 0.002 | 66.7 | 82.4 | 0.81 | 48.3 | 50.1 | 0.96 |
| A to Y | Y rise | 0.01 | 121.5 | 153.2 | 0.79 | 110.6 | 140.8 | 0.79 |
| A to Y | Y rise | 0.04 | 310.0 | 407.3 | 0.76 | 385.2 | 502.7 | 0.77 |
| A to Y | Y fall | 0.002 | 57.1 | 74.2 | 0.77 | 32.8 | 36.9 | 0.89 |
| A to Y | Y fall | 0.01 | 97.8 | 127.3 | 0.77 | 68.9 | 98.8 | 0.70 |
| A to Y | Y fall | 0.04 | 224.0 | 316.0 | 0.71 | 231.5 | 349.8 | 0.66 |

## Energy

Internal energy in fJ of each output edge that an input causes, at an input transition of 0.1 ns and a load of 0.01 pF. Each edge leaves out half of the load's C x VDD^2, as the kit's own tables do, so rise and fall compare edge by edge. The rise + fall row is the energy of a whole input cycle less the load's C x VDD^2, which is the same in any split between the edges. Where an input has several internal power groups, the greatest is shown. A negative figure means that the supply takes back more charge than it gives during that edge.

| Input | Edge | Ibtrim tt | hd tt | Ratio | hs tt | Ratio | Ibtrim ss | hd ss | Ratio |
|---|---|---|---|---|---|---|---|---|---|
| A | Y rise | 24.31 | 22.91 | 1.06 | 26.16 | 0.93 | 19.44 | 18.71 | 1.04 |
| A | Y fall | -17.39 | -17.42 | - | -12.78 | - | -13.51 | -13.66 | - |
| A | Y rise + fall | 6.92 | 5.49 | 1.26 | 13.37 | 0.52 | 5.93 | 5.04 | 1.18 |

## Leakage

Leakage power in nW of every input state, from each Liberty.

| State | Ibtrim tt | hd tt | Ratio | hs tt | Ratio | Ibtrim ss | hd ss | Ratio |
|---|---|---|---|---|---|---|---|---|
| !A | 0.003498 | 0.0001958 | 17.87 | 0.00093 | 3.76 | 0.009478 | 0.4081 | 0.02 |
| A | 0.5268 | 0.01046 | 50.38 | 0.3117 | 1.69 | 2.833 | 7.645 | 0.37 |
| Mean | 0.2652 | 0.005327 | 49.78 | 0.1563 | 1.70 | 1.421 | 4.026 | 0.35 |

## Same bench

One ngspice deck at tt simulates the extracted ibt_inv_1 and the extracted sky130_fd_sc_hd__inv_1 side by side, both from `signoff extract`, with the same input ramp (0.1 ns), load (0.01 pF) and side inputs. Each row is the side state in which ibt_inv_1 is slowest. Beside each simulated delay stands its own Liberty's figure at the same point, so that the ratio shows where a Liberty and its transistors disagree.

| Arc | Edge | Side state | Ibtrim simulated (ps) | Ibtrim Liberty | Ratio | hd simulated | hd Liberty | Ratio |
|---|---|---|---|---|---|---|---|---|
| A to Y | Y rise | - | 101.4 | 101.5 | 1.00 | 137.0 | 113.9 | 1.20 |
| A to Y | Y fall | - | 73.4 | 72.4 | 1.01 | 78.7 | 80.6 | 0.98 |
