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
| A0 | input | 2.79 | 2.21 | 1.26 | 2.74 | 2.23 | 1.23 | 3.00 | 0.93 |
| A1 | input | 2.80 | 2.26 | 1.24 | 2.75 | 2.27 | 1.21 | 2.76 | 1.01 |
| S | input | 5.48 | 4.65 | 1.18 | 5.41 | 4.67 | 1.16 | 5.10 | 1.08 |
| Y | output, max_capacitance | 97.81 | 68.67 | 1.42 | 97.81 | 39.38 | 2.48 | 69.52 | 1.41 |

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
| A0 to Y | Y rise | 0.002 | 124.6 | 126.7 | 0.98 | 99.0 | 1.26 | 103.8 | 97.2 | 1.07 | 84.2 | 1.23 |
| A0 to Y | Y rise | 0.01 | 208.1 | 242.0 | 0.86 | 175.0 | 1.19 | 219.2 | 251.5 | 0.87 | 186.8 | 1.17 |
| A0 to Y | Y rise | 0.04 | 516.7 | 666.0 | 0.78 | 454.7 | 1.14 | 657.2 | 828.5 | 0.79 | 589.1 | 1.12 |
| A0 to Y | Y fall | 0.002 | 62.0 | 70.6 | 0.88 | 54.0 | 1.15 | 47.7 | 44.7 | 1.07 | 39.7 | 1.20 |
| A0 to Y | Y fall | 0.01 | 103.4 | 119.1 | 0.87 | 91.4 | 1.13 | 92.6 | 99.4 | 0.93 | 74.4 | 1.24 |
| A0 to Y | Y fall | 0.04 | 242.6 | 288.2 | 0.84 | 203.7 | 1.19 | 272.7 | 323.7 | 0.84 | 218.8 | 1.25 |
| A1 to Y | Y rise | 0.002 | 105.2 | 133.0 | 0.79 | 91.7 | 1.15 | 106.9 | 99.7 | 1.07 | 79.9 | 1.34 |
| A1 to Y | Y rise | 0.01 | 189.4 | 254.4 | 0.74 | 167.8 | 1.13 | 220.5 | 260.4 | 0.85 | 181.1 | 1.22 |
| A1 to Y | Y rise | 0.04 | 499.2 | 699.6 | 0.71 | 447.4 | 1.12 | 657.1 | 861.1 | 0.76 | 583.2 | 1.13 |
| A1 to Y | Y fall | 0.002 | 79.7 | 74.2 | 1.07 | 59.4 | 1.34 | 51.3 | 47.3 | 1.08 | 43.9 | 1.17 |
| A1 to Y | Y fall | 0.01 | 118.6 | 123.8 | 0.96 | 100.1 | 1.19 | 96.0 | 104.3 | 0.92 | 84.5 | 1.14 |
| A1 to Y | Y fall | 0.04 | 257.5 | 297.3 | 0.87 | 228.3 | 1.13 | 276.4 | 333.4 | 0.83 | 254.3 | 1.09 |
| S to Y when A0&!A1 | Y rise | 0.002 | 130.8 | 171.3 | 0.76 | 131.1 | 1.00 | 73.7 | 99.4 | 0.74 | 73.8 | 1.00 |
| S to Y when A0&!A1 | Y rise | 0.01 | 215.3 | 291.0 | 0.74 | 206.8 | 1.04 | 190.2 | 260.3 | 0.73 | 181.1 | 1.05 |
| S to Y when A0&!A1 | Y rise | 0.04 | 523.9 | 733.1 | 0.71 | 484.7 | 1.08 | 627.4 | 861.7 | 0.73 | 583.2 | 1.08 |
| S to Y when A0&!A1 | Y fall | 0.002 | 132.2 | 130.2 | 1.02 | 104.0 | 1.27 | 37.4 | 38.1 | 0.98 | 33.1 | 1.13 |
| S to Y when A0&!A1 | Y fall | 0.01 | 173.4 | 177.0 | 0.98 | 137.4 | 1.26 | 83.9 | 97.6 | 0.86 | 71.3 | 1.18 |
| S to Y when A0&!A1 | Y fall | 0.04 | 312.2 | 346.1 | 0.90 | 249.6 | 1.25 | 263.3 | 323.2 | 0.81 | 219.0 | 1.20 |
| S to Y when !A0&A1 | Y rise | 0.002 | 119.2 | 146.9 | 0.81 | 110.0 | 1.08 | 94.1 | 95.9 | 0.98 | 80.6 | 1.17 |
| S to Y when !A0&A1 | Y rise | 0.01 | 203.1 | 261.2 | 0.78 | 185.8 | 1.09 | 214.0 | 251.3 | 0.85 | 186.5 | 1.15 |
| S to Y when !A0&A1 | Y rise | 0.04 | 512.5 | 683.5 | 0.75 | 464.3 | 1.10 | 657.1 | 828.4 | 0.79 | 589.0 | 1.12 |
| S to Y when !A0&A1 | Y fall | 0.002 | 67.8 | 74.4 | 0.91 | 59.4 | 1.14 | 42.8 | 43.4 | 0.99 | 40.6 | 1.05 |
| S to Y when !A0&A1 | Y fall | 0.01 | 108.6 | 123.5 | 0.88 | 98.2 | 1.11 | 91.1 | 103.2 | 0.88 | 83.2 | 1.09 |
| S to Y when !A0&A1 | Y fall | 0.04 | 247.9 | 296.8 | 0.84 | 226.3 | 1.10 | 276.3 | 333.6 | 0.83 | 254.2 | 1.09 |

## Timing at ss_100C_1v60

At an input transition of 0.1 ns, interpolated from each Liberty. Where a kit cell splits an arc by state, its slowest group is shown.

| Arc | Edge | Load (pF) | Delay (ps) | hd | Ratio | Transition (ps) | hd | Ratio |
|---|---|---|---|---|---|---|---|---|
| A0 to Y | Y rise | 0.002 | 157.6 | 189.5 | 0.83 | 135.9 | 156.5 | 0.87 |
| A0 to Y | Y rise | 0.01 | 267.8 | 381.7 | 0.70 | 289.0 | 409.2 | 0.71 |
| A0 to Y | Y rise | 0.04 | 673.2 | 1083.5 | 0.62 | 860.5 | 1352.1 | 0.64 |
| A0 to Y | Y fall | 0.002 | 94.2 | 126.3 | 0.75 | 73.5 | 82.3 | 0.89 |
| A0 to Y | Y fall | 0.01 | 157.8 | 229.2 | 0.69 | 152.0 | 213.1 | 0.71 |
| A0 to Y | Y fall | 0.04 | 385.6 | 601.0 | 0.64 | 452.2 | 706.1 | 0.64 |
| A1 to Y | Y rise | 0.002 | 135.0 | 204.8 | 0.66 | 143.3 | 165.6 | 0.87 |
| A1 to Y | Y rise | 0.01 | 245.3 | 412.2 | 0.60 | 294.2 | 436.2 | 0.67 |
| A1 to Y | Y rise | 0.04 | 651.1 | 1169.3 | 0.56 | 863.7 | 1443.7 | 0.60 |
| A1 to Y | Y fall | 0.002 | 116.4 | 133.2 | 0.87 | 78.2 | 89.3 | 0.88 |
| A1 to Y | Y fall | 0.01 | 179.7 | 238.7 | 0.75 | 158.2 | 222.2 | 0.71 |
| A1 to Y | Y fall | 0.04 | 408.5 | 615.2 | 0.66 | 460.2 | 721.3 | 0.64 |
| S to Y when A0&!A1 | Y rise | 0.002 | 187.1 | 293.9 | 0.64 | 101.0 | 165.5 | 0.61 |
| S to Y when A0&!A1 | Y rise | 0.01 | 297.6 | 498.1 | 0.60 | 252.6 | 436.3 | 0.58 |
| S to Y when A0&!A1 | Y rise | 0.04 | 701.3 | 1252.7 | 0.56 | 822.5 | 1445.3 | 0.57 |
| S to Y when A0&!A1 | Y fall | 0.002 | 181.7 | 222.5 | 0.82 | 59.7 | 82.4 | 0.73 |
| S to Y when A0&!A1 | Y fall | 0.01 | 247.2 | 324.3 | 0.76 | 137.2 | 213.3 | 0.64 |
| S to Y when A0&!A1 | Y fall | 0.04 | 474.7 | 695.1 | 0.68 | 435.4 | 706.8 | 0.62 |
| S to Y when !A0&A1 | Y rise | 0.002 | 152.6 | 221.9 | 0.69 | 125.1 | 155.0 | 0.81 |
| S to Y when !A0&A1 | Y rise | 0.01 | 263.8 | 412.1 | 0.64 | 283.1 | 409.0 | 0.69 |
| S to Y when !A0&A1 | Y rise | 0.04 | 669.8 | 1112.0 | 0.60 | 860.4 | 1351.5 | 0.64 |
| S to Y when !A0&A1 | Y fall | 0.002 | 102.9 | 140.2 | 0.73 | 66.7 | 86.4 | 0.77 |
| S to Y when !A0&A1 | Y fall | 0.01 | 167.3 | 244.4 | 0.68 | 150.7 | 221.0 | 0.68 |
| S to Y when !A0&A1 | Y fall | 0.04 | 396.4 | 620.6 | 0.64 | 459.9 | 720.4 | 0.64 |

## Energy

Internal energy in fJ of each output edge that an input causes, at an input transition of 0.1 ns and a load of 0.01 pF. Each edge leaves out half of the load's C x VDD^2, as the kit's own tables do, so rise and fall compare edge by edge. The rise + fall row is the energy of a whole input cycle less the load's C x VDD^2, which is the same in any split between the edges. Where an input has several internal power groups, the greatest is shown. A negative figure means that the supply takes back more charge than it gives during that edge.

| Input | Edge | Ibtrim tt | hd tt | Ratio | hs tt | Ratio | Ibtrim ss | hd ss | Ratio |
|---|---|---|---|---|---|---|---|---|---|
| A0 | Y rise | 31.73 | 22.89 | 1.39 | 36.08 | 0.88 | 25.61 | 18.46 | 1.39 |
| A0 | Y fall | -13.42 | -12.06 | - | -11.85 | - | -10.37 | -9.04 | - |
| A0 | Y rise + fall | 18.31 | 10.83 | 1.69 | 24.23 | 0.76 | 15.24 | 9.42 | 1.62 |
| A1 | Y rise | 31.75 | 22.85 | 1.39 | 35.38 | 0.90 | 25.62 | 18.32 | 1.40 |
| A1 | Y fall | -11.15 | -10.62 | - | -11.69 | - | -8.16 | -7.95 | - |
| A1 | Y rise + fall | 20.60 | 12.23 | 1.68 | 23.69 | 0.87 | 17.46 | 10.36 | 1.68 |
| S | Y rise | 42.10 | 25.57 | 1.65 | 57.03 | 0.74 | 34.08 | 20.55 | 1.66 |
| S | Y fall | 5.22 | -10.83 | - | 7.41 | 0.70 | 4.45 | -8.04 | - |
| S | Y rise + fall | 47.32 | 14.75 | 3.21 | 64.44 | 0.73 | 38.53 | 12.51 | 3.08 |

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
| A0 to Y | Y rise | A1&!S | 208.1 | 208.1 | 1.00 | 262.0 | 242.0 | 1.08 |
| A0 to Y | Y fall | A1&!S | 103.7 | 103.4 | 1.00 | 105.8 | 119.1 | 0.89 |
| A1 to Y | Y rise | !A0&S | 187.6 | 189.4 | 0.99 | 235.2 | 254.4 | 0.92 |
| A1 to Y | Y fall | !A0&S | 118.7 | 118.6 | 1.00 | 118.9 | 123.8 | 0.96 |
| S to Y | Y rise | A0&!A1 | 216.2 | 215.3 | 1.00 | 293.9 | 291.0 | 1.01 |
| S to Y | Y fall | A0&!A1 | 173.9 | 173.4 | 1.00 | 182.7 | 177.0 | 1.03 |
| S to Y | Y rise | !A0&A1 | 189.1 | 203.1 | 0.93 | 274.9 | 261.2 | 1.05 |
| S to Y | Y fall | !A0&A1 | 108.7 | 108.6 | 1.00 | 116.7 | 123.5 | 0.94 |
