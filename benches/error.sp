error: stairs of 0.2, 0.5, 1, 2 and 4 mA into 1 nF, 4.5 us for the first and 3.5 us for each later one, measured over the last 2 us of each
.include $ROOT/spice/dldo.spice
.include $ROOT/build/ctrl/ctrl_cosim.spice
.include $ROOT/benches/regulator.inc
.include $ROOT/benches/pins_idle.inc

ven ens 0 pwl(0 0 110n 0 111n {vdd})
ren ens en 50

* load profile in mA, 10 ns edges; the first stair also covers the wake-up
vprofile profile 0 pwl(0 0.2 4.5u 0.2 4.51u 0.5 8u 0.5 8.01u 1 11.5u 1 11.51u 2 15u 2 15.01u 4)
bload vout 0 i = 1m * v(profile) * min(1, max(v(vout), 0) / 0.2)
cload vout 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout dout xdut.sw0 xdut.sw1 xdut.sw2 xdut.sw3 xdut.sw4 xdut.sw5 xdut.sw6 xdut.sw7 xdut.far_above xdut.far_below xdut.deep_below
* 1 ns maximum step, because long steps up to a clock edge ended in 'Timestep too small'
tran 5n 18.5u 0 1n
wrdata wave.txt vout dout xdut.sw0 xdut.sw1 xdut.sw2 xdut.sw3 xdut.sw4 xdut.sw5 xdut.sw6 xdut.sw7 xdut.far_above xdut.far_below xdut.deep_below
.endc
.end
