<!-- Written by datasheet/datasheet.tcl from the committed Liberty, LEF and CDL; do not edit. -->

# ibt_inv_4

Function Y = !A. The nearest kit cells are sky130_fd_sc_hd__inv_4 and, at the same row height of 3.33 um, sky130_fd_sc_hs__inv_4. Figures of the hs cell are given at tt only, because the sky130hs platform has no Liberty at ss.

## Size

From the LEF of each cell.

| Figure | ibt_inv_4 | sky130_fd_sc_hd__inv_4 | Ratio | sky130_fd_sc_hs__inv_4 | Ratio |
|---|---|---|---|---|---|
| Width (um) | 2.880 | 2.300 | 1.25 | 2.400 | 1.20 |
| Height (um) | 3.330 | 2.720 | 1.22 | 3.330 | 1.00 |
| Sites | 6 | - | - | - | - |
| Area (um2) | 9.5904 | 6.2560 | 1.53 | 7.9920 | 1.20 |

## Pins

Capacitance in fF from each Liberty. The output rows give max_capacitance, which Ibtrim sets at tt and keeps at ss. A dash marks a pin or a figure that a cell does not have.

| Pin | Direction | Ibtrim tt | hd tt | Ratio | Ibtrim ss | hd ss | Ratio | hs tt | Ratio |
|---|---|---|---|---|---|---|---|---|---|
| A | input | 10.86 | 9.00 | 1.21 | 10.67 | 8.97 | 1.19 | 10.82 | 1.00 |
| Y | output, max_capacitance | 822.90 | 563.06 | 1.46 | 822.90 | 360.73 | 2.28 | 511.16 | 1.61 |

## Transistors

From the schematic `cdl/ibt_inv_4.cdl`. m is the number of parallel devices.

| Device | Model | W (um) | L (um) | m |
|---|---|---|---|---|
| MMN0 | sky130_fd_pr__nfet_01v8 | 0.74 | 0.15 | 4 |
| MMP0 | sky130_fd_pr__pfet_01v8 | 1.12 | 0.15 | 4 |

## Timing at tt_025C_1v80

At an input transition of 0.1 ns, interpolated from each Liberty. Where a kit cell splits an arc by state, its slowest group is shown.

| Arc | Edge | Load (pF) | Delay (ps) | hd | Ratio | hs | Ratio | Transition (ps) | hd | Ratio | hs | Ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A to Y | Y rise | 0.002 | 36.8 | 54.1 | 0.68 | 38.2 | 0.96 | 28.9 | 29.6 | 0.98 | 26.9 | 1.07 |
| A to Y | Y rise | 0.01 | 54.5 | 75.1 | 0.73 | 58.5 | 0.93 | 42.0 | 46.5 | 0.90 | 43.5 | 0.97 |
| A to Y | Y rise | 0.04 | 97.9 | 133.4 | 0.73 | 102.1 | 0.96 | 88.2 | 117.0 | 0.75 | 89.9 | 0.98 |
| A to Y | Y fall | 0.002 | 24.3 | 26.3 | 0.92 | 16.5 | 1.48 | 19.2 | 20.2 | 0.95 | 17.9 | 1.07 |
| A to Y | Y fall | 0.01 | 37.9 | 42.0 | 0.90 | 31.8 | 1.19 | 27.8 | 30.4 | 0.91 | 28.4 | 0.98 |
| A to Y | Y fall | 0.04 | 68.5 | 77.3 | 0.89 | 64.2 | 1.07 | 51.1 | 59.7 | 0.86 | 51.9 | 0.98 |

## Timing at ss_100C_1v60

At an input transition of 0.1 ns, interpolated from each Liberty. Where a kit cell splits an arc by state, its slowest group is shown.

| Arc | Edge | Load (pF) | Delay (ps) | hd | Ratio | Transition (ps) | hd | Ratio |
|---|---|---|---|---|---|---|---|---|
| A to Y | Y rise | 0.002 | 45.5 | 72.8 | 0.62 | 32.9 | 33.9 | 0.97 |
| A to Y | Y rise | 0.01 | 65.5 | 99.6 | 0.66 | 47.8 | 62.2 | 0.77 |
| A to Y | Y rise | 0.04 | 117.7 | 189.6 | 0.62 | 108.0 | 181.8 | 0.59 |
| A to Y | Y fall | 0.002 | 40.3 | 54.3 | 0.74 | 22.1 | 23.5 | 0.94 |
| A to Y | Y fall | 0.01 | 56.0 | 72.9 | 0.77 | 32.4 | 37.7 | 0.86 |
| A to Y | Y fall | 0.04 | 94.1 | 123.3 | 0.76 | 68.0 | 96.3 | 0.71 |

## Energy

Internal energy in fJ of each output edge that an input causes, at an input transition of 0.1 ns and a load of 0.01 pF. Each edge leaves out half of the load's C x VDD^2, as the kit's own tables do, so rise and fall compare edge by edge. The rise + fall row is the energy of a whole input cycle less the load's C x VDD^2, which is the same in any split between the edges. Where an input has several internal power groups, the greatest is shown. A negative figure means that the supply takes back more charge than it gives during that edge.

| Input | Edge | Ibtrim tt | hd tt | Ratio | hs tt | Ratio | Ibtrim ss | hd ss | Ratio |
|---|---|---|---|---|---|---|---|---|---|
| A | Y rise | 44.49 | 40.68 | 1.09 | 45.83 | 0.97 | 35.28 | 33.57 | 1.05 |
| A | Y fall | -25.37 | -24.69 | - | -5.90 | - | -19.62 | -19.47 | - |
| A | Y rise + fall | 19.12 | 15.98 | 1.20 | 39.93 | 0.48 | 15.65 | 14.10 | 1.11 |

## Leakage

Leakage power in nW of every input state, from each Liberty.

| State | Ibtrim tt | hd tt | Ratio | hs tt | Ratio | Ibtrim ss | hd ss | Ratio |
|---|---|---|---|---|---|---|---|---|
| !A | 0.01399 | 0.001516 | 9.23 | 0.00555 | 2.52 | 0.03106 | 2.876 | 0.01 |
| A | 2.107 | 0.007409 | 284.42 | 0.2406 | 8.76 | 11.32 | 9.325 | 1.21 |
| Mean | 1.061 | 0.004463 | 237.67 | 0.1231 | 8.62 | 5.676 | 6.1 | 0.93 |

## Same bench

One ngspice deck at tt simulates the extracted ibt_inv_4 and the extracted sky130_fd_sc_hd__inv_4 side by side, both from `signoff extract`, with the same input ramp (0.1 ns), load (0.01 pF) and side inputs. Each row is the side state in which ibt_inv_4 is slowest. Beside each simulated delay stands its own Liberty's figure at the same point, so that the ratio shows where a Liberty and its transistors disagree.

| Arc | Edge | Side state | Ibtrim simulated (ps) | Ibtrim Liberty | Ratio | hd simulated | hd Liberty | Ratio |
|---|---|---|---|---|---|---|---|---|
| A to Y | Y rise | - | 56.7 | 54.5 | 1.04 | 77.8 | 75.1 | 1.04 |
| A to Y | Y fall | - | 39.6 | 37.9 | 1.05 | 42.9 | 42.0 | 1.02 |
