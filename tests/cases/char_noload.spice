* an inverter whose input draws no charge, so no input capacitance can be written
.subckt ibt_inv_1 A VGND VNB VPB VPWR Y
B1 Y VGND V = V(VPWR) - V(A)
.ends
