* two sequential cells and one gate, in the form scripts/ctrl_spice.py writes
.subckt ctrl clk en dec q vdd vss
X_1_ q clk dec en vdd vss sg13g2_dfrbpq_1
Xgate_kit_gate gclk clk en vdd vss sg13g2_lgcp_1
X_2_ n1 q vdd vss sg13g2_inv_1
.ends ctrl
