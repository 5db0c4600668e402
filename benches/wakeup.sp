wakeup: EN from 0 V, 2 mA (iload) into 1 nF, until VOUT holds 0.9 V +- 20 mV for 500 ns
.include $ROOT/spice/dldo.spice
.include $ROOT/build/ctrl/ctrl_cosim.spice
.include $ROOT/benches/regulator.inc
.include $ROOT/benches/pins_idle.inc

ven ens 0 pwl(0 0 110n 0 111n {vdd})
ren ens en 50

* load folds back below 0.2 V
.param iload = 2m

* The run lasts t_stop. Loaded wake-ups enter the band by 1.6 us at the
* latest, so 3 us holds the 500 ns and leaves 0.8 us to spare. With no load VOUT
* comes into the band only as the sense inverter drains it, so that row runs
* 4 us, and a longer run by hand measures it (controller description).
.param t_stop = 3u
.csparam wakeup_stop = {t_stop}
bload vout 0 i = {iload} * min(1, max(v(vout), 0) / 0.2)
cload vout 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout dout xdut.sw0 xdut.sw1 xdut.sw2 xdut.sw3 xdut.sw4 xdut.sw5 xdut.sw6 xdut.sw7
* 1 ns maximum step, because long steps up to a clock edge ended in 'Timestep too small'
tran 5n $&wakeup_stop 0 1n
wrdata wave.txt vout dout xdut.sw0 xdut.sw1 xdut.sw2 xdut.sw3 xdut.sw4 xdut.sw5 xdut.sw6 xdut.sw7
.endc
.end
