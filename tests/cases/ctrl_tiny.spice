.subckt ctrl clk en test code0 code1 code2 code3 code4 code5 code6 code7 dec
+ sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 pd bleed boost ready latch_en vdd vss
Xinput_gate_kit_gate gclk clk en vdd vss sg13g2_lgcp_1
X_10_ state_0 open1 gclk dec en vdd vss sg13g2_dfrbp_1
X_11_ ready state_0 code7 test vdd vss sg13g2_mux2_1
X_12_ latch_en test vdd vss sg13g2_inv_1
X_13_ pd vdd vss sg13g2_tiehi
X_14_ bleed vdd vss sg13g2_tielo
X_15_ boost vdd vss sg13g2_tielo
X_20_ sw0 code0 vdd vss sg13g2_buf_1
X_21_ sw1 code1 vdd vss sg13g2_buf_1
X_22_ sw2 code2 vdd vss sg13g2_buf_1
X_23_ sw3 code3 vdd vss sg13g2_buf_1
X_24_ sw4 code4 vdd vss sg13g2_buf_1
X_25_ sw5 code5 vdd vss sg13g2_buf_1
X_26_ sw6 code6 vdd vss sg13g2_buf_1
X_27_ sw7 state_0 vdd vss sg13g2_buf_1
.ends ctrl
