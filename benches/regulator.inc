* whole-regulator harness: supply, reference through 2 kohm, 20 MHz clock, macro, DOUT pin load

vsupply vdd 0 {vdd}
vrefsrc vrefs 0 0.9
rref vrefs vref 2k

* 20 MHz, edges centred at 25 ns and 50 ns, about 1 ns from 10 to 90%.
* A smooth square wave instead of a pulse source: the pulse corners put a
* breakpoint on every edge, and long runs stopped there with "Timestep too small".
bclk clks 0 v = {vdd} * 0.5 * (1 + tanh(18 * sin(2 * pi * 20meg * (time - 25n))))
rclk clks clk 50

xdut vdd 0 vref vout clk en test code0 code1 code2 code3 code4 code5 code6 code7 dout dldo
cdout dout 0 1p
