* an inverter whose input draws no charge, so no input capacitance can be written
* (a steep switch that slews through R1 into the load like a real gate)
.subckt ibt_inv_1 A VGND VNB VPB VPWR Y
B1 Yd VGND V = V(VPWR) / (1 + exp(40 * (V(A) - V(VPWR) / 2)))
R1 Yd Y 34k
.ends
