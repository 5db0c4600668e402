bigstep: 0.2 to 4 mA with 10 ns edges at 4 us into 2 nF, and back to 0.2 mA at 18 us
.include $ROOT/spice/dldo.spice
.include $ROOT/build/ctrl/ctrl_cosim.spice
.include $ROOT/benches/regulator.inc
.include $ROOT/benches/pins_idle.inc

ven ens 0 pwl(0 0 110n 0 111n {vdd})
ren ens en 50

* The one-LSB walk needs about 11 us for 0.2 to 4 mA at slow_hot, so each
* level is held long enough for the settling time to be measured.
vprofile profile 0 pwl(0 0.2 4u 0.2 4.01u 4 18u 4 18.01u 0.2)
bload vout 0 i = 1m * v(profile) * min(1, max(v(vout), 0) / 0.2)
cload vout 0 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout
tran 5n 32u 0 1n
wrdata wave.txt vout
.endc
.end
