<!-- Written by datasheet/datasheet.tcl from the committed Liberty, LEF and CDL; do not edit. -->
# Ibtrim datasheets

Each page gives one logic cell beside its nearest cell of the kit's hd library and the same-height hs cell of the sky130hs platform. The table below holds the typical corner (tt_025C_1v80). Delay is the mean over every arc and output edge, and energy the mean internal energy over every input and output edge, both at an input transition of 0.1 ns and a load of 0.01 pF. Leakage is the mean over every input state. Each ratio is Ibtrim over the kit cell.

| Cell | Area (um2) | / hd | / hs | Delay (ps) | / hd | / hs | Energy (fJ) | / hd | / hs | Leakage (nW) | / hd | / hs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| [ibt_inv_1](ibt_inv_1.md) | 4.7952 | 1.28 | 1.00 | 86.9 | 0.89 | 1.12 | 3.46 | 1.26 | 0.52 | 0.2652 | 49.78 | 1.70 |
| [ibt_inv_4](ibt_inv_4.md) | 9.5904 | 1.53 | 1.20 | 46.2 | 0.79 | 1.02 | 9.56 | 1.20 | 0.48 | 1.061 | 237.67 | 8.62 |
| [ibt_buf_2](ibt_buf_2.md) | 7.9920 | 1.60 | 1.00 | 141.5 | 0.96 | 1.27 | 17.07 | 1.27 | 1.01 | 0.6358 | 161.62 | 8.48 |
| [ibt_nand2_1](ibt_nand2_1.md) | 6.3936 | 1.70 | 1.33 | 98.2 | 0.86 | 1.09 | 5.10 | 1.39 | 0.66 | 0.2673 | 126.20 | 3.61 |
| [ibt_mux2i_1](ibt_mux2i_1.md) | 12.7872 | 1.28 | 1.00 | 165.0 | 0.83 | 1.14 | 14.37 | 2.28 | 0.77 | 0.3963 | 67.27 | 1.18 |
| [ibt_dlyt3_1](ibt_dlyt3_1.md) | 43.1568 | 11.50 | 9.00 | 136.0 | 1.40 | 1.75 | 40.17 | 14.62 | 6.01 | 0.3549 | 66.64 | 2.27 |
| [ibt_tie_1](ibt_tie_1.md) | 4.7952 | 1.28 | 1.00 | - | - | - | - | - | - | -2.498e-08 | - | - |
| [ibt_dfrtp_1](ibt_dfrtp_1.md) | 39.9600 | 1.60 | 1.09 | - | - | - | - | - | - | 0.4626 | 39.70 | 0.75 |

## Device types

Ibtrim uses sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 only. The comparison depends on the kit cells' devices, listed below. The hd cells' come from the kit's CDL. No netlist of the hs cells is on the machine, so theirs come from a Magic extraction of the sky130hs platform's GDS (design review, finding 32). The kit's CDL names its models without the prefix sky130_fd_pr__, which is added here. The hd cells' pfet_01v8_hvt gives them slower rising edges and far less leakage, and the hs cells' nfet_01v8_lvt gives them faster falling edges, for those reasons alone.

| Kit cell | Source | Devices |
|---|---|---|
| sky130_fd_sc_hd__inv_1 | kit CDL | sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt |
| sky130_fd_sc_hd__inv_4 | kit CDL | sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt |
| sky130_fd_sc_hd__buf_2 | kit CDL | sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt |
| sky130_fd_sc_hd__nand2_1 | kit CDL | sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt |
| sky130_fd_sc_hd__mux2i_1 | kit CDL | sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt |
| sky130_fd_sc_hd__conb_1 | kit CDL | sky130_fd_pr__res_generic_po |
| sky130_fd_sc_hd__dfrtp_1 | kit CDL | sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt, sky130_fd_pr__special_nfet_01v8 |
| sky130_fd_sc_hs__inv_1 | Magic extraction of the GDS | sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__pfet_01v8 |
| sky130_fd_sc_hs__inv_4 | Magic extraction of the GDS | sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__pfet_01v8 |
| sky130_fd_sc_hs__buf_2 | Magic extraction of the GDS | sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__pfet_01v8 |
| sky130_fd_sc_hs__nand2_1 | Magic extraction of the GDS | sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__pfet_01v8 |
| sky130_fd_sc_hs__mux2i_1 | Magic extraction of the GDS | sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__pfet_01v8 |
| sky130_fd_sc_hs__conb_1 | Magic extraction of the GDS | sky130_fd_pr__res_generic_po |
| sky130_fd_sc_hs__dfrtp_1 | Magic extraction of the GDS | sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__pfet_01v8 |
