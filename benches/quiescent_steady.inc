* quiescent harness started in the regulating state: no load, 1 nF, EN high
* from the start, and every storage node of the controller and VOUT set by
* .ic from benches/quiescent_state.inc, the state of the woken harness at a
* snapshot in the middle of a low phase of CLK (make quiescent-state).

.include $ROOT/spice/dldo.spice
.include $ROOT/benches/pins_idle.inc
.include $ROOT/benches/quiescent_state.inc

vsupply vdd 0 {vdd}
vrefsrc vrefs 0 0.9
rref vrefs vref 2k

* the 20 MHz clock of benches/regulator.inc, shifted so that t = 0 falls at
* the snapshot's phase, 12.5 ns before a rising edge
bclk clks 0 v = {vdd} * 0.5 * (1 + tanh(18 * sin(2 * pi * 20meg * (time - 12.5n))))
rclk clks clk 50

xdut vdd 0 vref vout clk en test code0 code1 code2 code3 code4 code5 code6 code7 dout dldo
cdout dout 0 1p

ven ens 0 {vdd}
ren ens en 50

* The quiescent figure adds this capacitor's current, so QUIESCENT_HARNESS_CLOAD
* in benches/figures.py must hold the same value.
cload vout 0 1n
