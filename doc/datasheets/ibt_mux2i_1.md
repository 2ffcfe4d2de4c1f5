<!-- Written by datasheet/datasheet.tcl from the committed Liberty, LEF and CDL; do not edit. -->

# ibt_mux2i_1

Function Y = !((A0&!S)|(A1&S)). The nearest kit cells are sky130_fd_sc_hd__mux2i_1 and, at the same row height of 3.33 um, sky130_fd_sc_hs__mux2i_1. Figures of the hs cell are given at tt only, because the sky130hs platform has no Liberty at ss.

## Size

From the LEF of each cell.

| Figure | ibt_mux2i_1 | sky130_fd_sc_hd__mux2i_1 | Ratio | sky130_fd_sc_hs__mux2i_1 | Ratio |
|---|---|---|---|---|---|
| Width (um) | 3.840 | 3.680 | 1.04 | 3.840 | 1.00 |
| Height (um) | 3.330 | 2.720 | 1.22 | 3.330 | 1.00 |
| Sites | 8 | - | - | - | - |
| Area (um2) | 12.7872 | 10.0096 | 1.28 | 12.7872 | 1.00 |

## Pins

Capacitance in fF from each Liberty. The output rows give max_capacitance, which Ibtrim sets at tt and keeps at ss. A dash marks a pin or a figure that a cell does not have.

| Pin | Direction | Ibtrim tt | hd tt | Ratio | Ibtrim ss | hd ss | Ratio | hs tt | Ratio |
|---|---|---|---|---|---|---|---|---|---|
| A0 | input | 3.05 | 2.21 | 1.38 | 3.00 | 2.23 | 1.35 | 3.00 | 1.02 |
| A1 | input | 2.96 | 2.26 | 1.31 | 2.92 | 2.27 | 1.28 | 2.76 | 1.07 |
| S | input | 5.66 | 4.65 | 1.22 | 5.59 | 4.67 | 1.20 | 5.10 | 1.11 |
| Y | output, max_capacitance | 97.93 | 68.67 | 1.43 | 97.93 | 39.38 | 2.49 | 69.52 | 1.41 |

## Transistors

From the schematic `cdl/ibt_mux2i_1.cdl`. m is the number of parallel devices.

| Device | Model | W (um) | L (um) | m |
|---|---|---|---|---|
| MMN4 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1 |
| MMP4 | sky130_fd_pr__pfet_01v8 | 0.65 | 0.15 | 1 |
| MMN0 | sky130_fd_pr__nfet_01v8 | 0.74 | 0.15 | 1 |
| MMN1 | sky130_fd_pr__nfet_01v8 | 0.74 | 0.15 | 1 |
| MMP0 | sky130_fd_pr__pfet_01v8 | 1.12 | 0.15 | 1 |
| MMP1 | sky130_fd_pr__pfet_01v8 | 1.12 | 0.15 | 1 |
| MMN3 | sky130_fd_pr__nfet_01v8 | 0.74 | 0.15 | 1 |
| MMN2 | sky130_fd_pr__nfet_01v8 | 0.74 | 0.15 | 1 |
| MMP3 | sky130_fd_pr__pfet_01v8 | 1.12 | 0.15 | 1 |
| MMP2 | sky130_fd_pr__pfet_01v8 | 1.12 | 0.15 | 1 |

## Timing at tt_025C_1v80

At an input transition of 0.1 ns, interpolated from each Liberty. Where a kit cell splits an arc by state, its slowest group is shown.

| Arc | Edge | Load (pF) | Delay (ps) | hd | Ratio | hs | Ratio | Transition (ps) | hd | Ratio | hs | Ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A0 to Y | Y rise | 0.002 | 124.7 | 126.7 | 0.98 | 99.0 | 1.26 | 102.1 | 97.2 | 1.05 | 84.2 | 1.21 |
| A0 to Y | Y rise | 0.01 | 208.4 | 242.0 | 0.86 | 175.0 | 1.19 | 217.5 | 251.5 | 0.86 | 186.8 | 1.16 |
| A0 to Y | Y rise | 0.04 | 517.2 | 666.0 | 0.78 | 454.7 | 1.14 | 655.4 | 828.5 | 0.79 | 589.1 | 1.11 |
| A0 to Y | Y fall | 0.002 | 61.8 | 70.6 | 0.88 | 54.0 | 1.14 | 47.1 | 44.7 | 1.06 | 39.7 | 1.19 |
| A0 to Y | Y fall | 0.01 | 103.5 | 119.1 | 0.87 | 91.4 | 1.13 | 92.0 | 99.4 | 0.93 | 74.4 | 1.24 |
| A0 to Y | Y fall | 0.04 | 242.8 | 288.2 | 0.84 | 203.7 | 1.19 | 272.0 | 323.7 | 0.84 | 218.8 | 1.24 |
| A1 to Y | Y rise | 0.002 | 101.3 | 133.0 | 0.76 | 91.7 | 1.10 | 100.6 | 99.7 | 1.01 | 79.9 | 1.26 |
| A1 to Y | Y rise | 0.01 | 186.1 | 254.4 | 0.73 | 167.8 | 1.11 | 214.7 | 260.4 | 0.82 | 181.1 | 1.19 |
| A1 to Y | Y rise | 0.04 | 496.4 | 699.6 | 0.71 | 447.4 | 1.11 | 652.3 | 861.1 | 0.76 | 583.2 | 1.12 |
| A1 to Y | Y fall | 0.002 | 79.2 | 74.2 | 1.07 | 59.4 | 1.33 | 50.5 | 47.3 | 1.07 | 43.9 | 1.15 |
| A1 to Y | Y fall | 0.01 | 118.2 | 123.8 | 0.95 | 100.1 | 1.18 | 95.2 | 104.3 | 0.91 | 84.5 | 1.13 |
| A1 to Y | Y fall | 0.04 | 257.1 | 297.3 | 0.86 | 228.3 | 1.13 | 275.6 | 333.4 | 0.83 | 254.3 | 1.08 |
| S to Y when A0&!A1 | Y rise | 0.002 | 133.1 | 171.3 | 0.78 | 131.1 | 1.02 | 71.9 | 99.4 | 0.72 | 73.8 | 0.97 |
| S to Y when A0&!A1 | Y rise | 0.01 | 217.9 | 291.0 | 0.75 | 206.8 | 1.05 | 188.3 | 260.3 | 0.72 | 181.1 | 1.04 |
| S to Y when A0&!A1 | Y rise | 0.04 | 527.2 | 733.1 | 0.72 | 484.7 | 1.09 | 625.5 | 861.7 | 0.73 | 583.2 | 1.07 |
| S to Y when A0&!A1 | Y fall | 0.002 | 136.3 | 130.2 | 1.05 | 104.0 | 1.31 | 36.9 | 38.1 | 0.97 | 33.1 | 1.11 |
| S to Y when A0&!A1 | Y fall | 0.01 | 178.1 | 177.0 | 1.01 | 137.4 | 1.30 | 83.3 | 97.6 | 0.85 | 71.3 | 1.17 |
| S to Y when A0&!A1 | Y fall | 0.04 | 317.3 | 346.1 | 0.92 | 249.6 | 1.27 | 262.5 | 323.2 | 0.81 | 219.0 | 1.20 |
| S to Y when !A0&A1 | Y rise | 0.002 | 110.1 | 146.9 | 0.75 | 110.0 | 1.00 | 83.5 | 95.9 | 0.87 | 80.6 | 1.04 |
| S to Y when !A0&A1 | Y rise | 0.01 | 186.0 | 261.2 | 0.71 | 185.8 | 1.00 | 202.4 | 251.3 | 0.81 | 186.5 | 1.08 |
| S to Y when !A0&A1 | Y rise | 0.04 | 496.0 | 683.5 | 0.73 | 464.3 | 1.07 | 655.2 | 828.4 | 0.79 | 589.0 | 1.11 |
| S to Y when !A0&A1 | Y fall | 0.002 | 66.5 | 74.4 | 0.89 | 59.4 | 1.12 | 41.5 | 43.4 | 0.96 | 40.6 | 1.02 |
| S to Y when !A0&A1 | Y fall | 0.01 | 107.1 | 123.5 | 0.87 | 98.2 | 1.09 | 90.0 | 103.2 | 0.87 | 83.2 | 1.08 |
| S to Y when !A0&A1 | Y fall | 0.04 | 246.5 | 296.8 | 0.83 | 226.3 | 1.09 | 275.4 | 333.6 | 0.83 | 254.2 | 1.08 |

## Timing at ss_100C_1v60

At an input transition of 0.1 ns, interpolated from each Liberty. Where a kit cell splits an arc by state, its slowest group is shown.

| Arc | Edge | Load (pF) | Delay (ps) | hd | Ratio | Transition (ps) | hd | Ratio |
|---|---|---|---|---|---|---|---|---|
| A0 to Y | Y rise | 0.002 | 157.9 | 189.5 | 0.83 | 133.6 | 156.5 | 0.85 |
| A0 to Y | Y rise | 0.01 | 268.4 | 381.7 | 0.70 | 286.7 | 409.2 | 0.70 |
| A0 to Y | Y rise | 0.04 | 673.9 | 1083.5 | 0.62 | 858.1 | 1352.1 | 0.63 |
| A0 to Y | Y fall | 0.002 | 94.1 | 126.3 | 0.75 | 72.5 | 82.3 | 0.88 |
| A0 to Y | Y fall | 0.01 | 158.0 | 229.2 | 0.69 | 150.9 | 213.1 | 0.71 |
| A0 to Y | Y fall | 0.04 | 386.0 | 601.0 | 0.64 | 451.1 | 706.1 | 0.64 |
| A1 to Y | Y rise | 0.002 | 129.6 | 204.8 | 0.63 | 134.5 | 165.6 | 0.81 |
| A1 to Y | Y rise | 0.01 | 240.9 | 412.2 | 0.58 | 286.7 | 436.2 | 0.66 |
| A1 to Y | Y rise | 0.04 | 647.7 | 1169.3 | 0.55 | 858.1 | 1443.7 | 0.59 |
| A1 to Y | Y fall | 0.002 | 115.6 | 133.2 | 0.87 | 76.9 | 89.3 | 0.86 |
| A1 to Y | Y fall | 0.01 | 179.1 | 238.7 | 0.75 | 156.9 | 222.2 | 0.71 |
| A1 to Y | Y fall | 0.04 | 407.9 | 615.2 | 0.66 | 458.9 | 721.3 | 0.64 |
| S to Y when A0&!A1 | Y rise | 0.002 | 190.6 | 293.9 | 0.65 | 98.6 | 165.5 | 0.60 |
| S to Y when A0&!A1 | Y rise | 0.01 | 301.7 | 498.1 | 0.61 | 250.1 | 436.3 | 0.57 |
| S to Y when A0&!A1 | Y rise | 0.04 | 706.4 | 1252.7 | 0.56 | 819.9 | 1445.3 | 0.57 |
| S to Y when A0&!A1 | Y fall | 0.002 | 187.5 | 222.5 | 0.84 | 58.8 | 82.4 | 0.71 |
| S to Y when A0&!A1 | Y fall | 0.01 | 253.9 | 324.3 | 0.78 | 136.1 | 213.3 | 0.64 |
| S to Y when A0&!A1 | Y fall | 0.04 | 482.0 | 695.1 | 0.69 | 433.9 | 706.8 | 0.61 |
| S to Y when !A0&A1 | Y rise | 0.002 | 139.2 | 221.9 | 0.63 | 110.1 | 155.0 | 0.71 |
| S to Y when !A0&A1 | Y rise | 0.01 | 239.6 | 412.1 | 0.58 | 265.2 | 409.0 | 0.65 |
| S to Y when !A0&A1 | Y rise | 0.04 | 645.1 | 1112.0 | 0.58 | 857.8 | 1351.5 | 0.63 |
| S to Y when !A0&A1 | Y fall | 0.002 | 100.5 | 140.2 | 0.72 | 64.5 | 86.4 | 0.75 |
| S to Y when !A0&A1 | Y fall | 0.01 | 165.0 | 244.4 | 0.68 | 148.8 | 221.0 | 0.67 |
| S to Y when !A0&A1 | Y fall | 0.04 | 394.1 | 620.6 | 0.64 | 458.5 | 720.4 | 0.64 |

## Energy

Internal energy in fJ of each output edge that an input causes, at an input transition of 0.1 ns and a load of 0.01 pF. Each edge leaves out half of the load's C x VDD^2, as the kit's own tables do, so rise and fall compare edge by edge. The rise + fall row is the energy of a whole input cycle less the load's C x VDD^2, which is the same in any split between the edges. Where an input has several internal power groups, the greatest is shown. A negative figure means that the supply takes back more charge than it gives during that edge.

| Input | Edge | Ibtrim tt | hd tt | Ratio | hs tt | Ratio | Ibtrim ss | hd ss | Ratio |
|---|---|---|---|---|---|---|---|---|---|
| A0 | Y rise | 31.79 | 22.89 | 1.39 | 36.08 | 0.88 | 25.69 | 18.46 | 1.39 |
| A0 | Y fall | -13.65 | -12.06 | - | -11.85 | - | -10.55 | -9.04 | - |
| A0 | Y rise + fall | 18.14 | 10.83 | 1.67 | 24.23 | 0.75 | 15.15 | 9.42 | 1.61 |
| A1 | Y rise | 31.06 | 22.85 | 1.36 | 35.38 | 0.88 | 25.10 | 18.32 | 1.37 |
| A1 | Y fall | -11.09 | -10.62 | - | -11.69 | - | -8.11 | -7.95 | - |
| A1 | Y rise + fall | 19.96 | 12.23 | 1.63 | 23.69 | 0.84 | 16.99 | 10.36 | 1.64 |
| S | Y rise | 41.28 | 25.57 | 1.61 | 57.03 | 0.72 | 33.20 | 20.55 | 1.62 |
| S | Y fall | 6.46 | -10.83 | - | 7.41 | 0.87 | 5.49 | -8.04 | - |
| S | Y rise + fall | 47.74 | 14.75 | 3.24 | 64.44 | 0.74 | 38.69 | 12.51 | 3.09 |

## Leakage

Leakage power in nW of every input state, from each Liberty.

| State | Ibtrim tt | hd tt | Ratio | hs tt | Ratio | Ibtrim ss | hd ss | Ratio |
|---|---|---|---|---|---|---|---|---|
| !A0&!A1&!S | 0.01516 | 0.0005004 | 30.30 | 0.00257 | 5.90 | 0.02472 | 1.005 | 0.02 |
| !A0&!A1&S | 0.2146 | 0.009401 | 22.82 | 0.4914 | 0.44 | 1.478 | 7.585 | 0.19 |
| !A0&A1&!S | 0.02033 | 0.0006906 | 29.44 | 0.00348 | 5.84 | 0.0332 | 1.396 | 0.02 |
| !A0&A1&S | 0.6619 | 0.01152 | 57.48 | 0.6986 | 0.95 | 4.898 | 10.25 | 0.48 |
| A0&!A1&!S | 1.057 | 0.002869 | 368.37 | 0.2139 | 4.94 | 5.665 | 3.894 | 1.45 |
| A0&!A1&S | 0.2147 | 0.009591 | 22.39 | 0.4926 | 0.44 | 1.481 | 7.976 | 0.19 |
| A0&A1&!S | 0.5409 | 0.002412 | 224.22 | 0.1547 | 3.50 | 3.055 | 3.147 | 0.97 |
| A0&A1&S | 0.4456 | 0.01014 | 43.93 | 0.6406 | 0.70 | 3.402 | 8.602 | 0.40 |
| Mean | 0.3963 | 0.005891 | 67.27 | 0.3372 | 1.18 | 2.505 | 5.482 | 0.46 |

## Same bench

One ngspice deck at tt simulates the extracted ibt_mux2i_1 and the extracted sky130_fd_sc_hd__mux2i_1 side by side, both from `signoff extract`, with the same input ramp (0.1 ns), load (0.01 pF) and side inputs. Each row is the side state in which ibt_mux2i_1 is slowest. Beside each simulated delay stands its own Liberty's figure at the same point, so that the ratio shows where a Liberty and its transistors disagree.

| Arc | Edge | Side state | Ibtrim simulated (ps) | Ibtrim Liberty | Ratio | hd simulated | hd Liberty | Ratio |
|---|---|---|---|---|---|---|---|---|
| A0 to Y | Y rise | A1&!S | 208.3 | 208.4 | 1.00 | 262.0 | 242.0 | 1.08 |
| A0 to Y | Y fall | A1&!S | 103.8 | 103.5 | 1.00 | 105.8 | 119.1 | 0.89 |
| A1 to Y | Y rise | !A0&S | 186.5 | 186.1 | 1.00 | 235.2 | 254.4 | 0.92 |
| A1 to Y | Y fall | !A0&S | 118.3 | 118.2 | 1.00 | 118.9 | 123.8 | 0.96 |
| S to Y | Y rise | A0&!A1 | 218.7 | 217.9 | 1.00 | 293.9 | 291.0 | 1.01 |
| S to Y | Y fall | A0&!A1 | 178.5 | 178.1 | 1.00 | 182.7 | 177.0 | 1.03 |
| S to Y | Y rise | !A0&A1 | 186.3 | 186.0 | 1.00 | 274.9 | 261.2 | 1.05 |
| S to Y | Y fall | !A0&A1 | 107.4 | 107.1 | 1.00 | 116.7 | 123.5 | 0.94 |
