* whole-regulator harness: supply, reference through 2 kohm, 20 MHz clock, macro, DOUT pin load

vsupply vdd 0 {vdd}
vrefsrc vrefs 0 0.9
rref vrefs vref 2k

* first rising edge at 25 ns, 1 ns edges
vclk clks 0 pulse(0 {vdd} 24.5n 1n 1n 24n 50n)
rclk clks clk 50

xdut vdd 0 vref vout clk en test code0 code1 code2 code3 code4 code5 code6 code7 dout dldo
cdout dout 0 1p
