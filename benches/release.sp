release: wake-up at 1 mA (iload) into 1 nF, then the load falls to zero with a 10 ns edge at 3 us
.include $ROOT/spice/dldo.spice
.include $ROOT/build/ctrl/ctrl_cosim.spice
.include $ROOT/benches/regulator.inc
.include $ROOT/benches/pins_idle.inc

ven ens 0 pwl(0 0 110n 0 111n {vdd})
ren ens en 50

.param iload = 1m

* Wake-ups from 0.1 to 4 mA are over by 1.65 us at every corner (controller
* description), so the step comes at 3 us. The 4 us after it hold the 3 us of
* the row and 1 us of stay.
vprofile profile 0 pwl(0 1 3u 1 3.01u 0)
bload vout 0 i = {iload} * v(profile) * min(1, max(v(vout), 0) / 0.2)
cload vout 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout dout xdut.sw0 xdut.sw1 xdut.sw2 xdut.sw3 xdut.sw4 xdut.sw5 xdut.sw6 xdut.sw7
* 1 ns maximum step, because long steps up to a clock edge ended in 'Timestep too small'
tran 5n 7u 0 1n
wrdata wave.txt vout dout xdut.sw0 xdut.sw1 xdut.sw2 xdut.sw3 xdut.sw4 xdut.sw5 xdut.sw6 xdut.sw7
.endc
.end
