loadstep: 0.5 to 1 mA with a 10 ns edge at 6 us into 2 nF
.include $ROOT/spice/dldo.spice
.include $ROOT/build/ctrl/ctrl_cosim.spice
.include $ROOT/benches/regulator.inc
.include $ROOT/benches/pins_idle.inc

ven ens 0 pwl(0 0 110n 0 111n {vdd})
ren ens en 50

vprofile profile 0 pwl(0 0.5 6u 0.5 6.01u 1)
bload vout 0 i = 1m * v(profile) * min(1, max(v(vout), 0) / 0.2)
cload vout 0 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout
* 1 ns maximum step, because long steps up to a clock edge ended in 'Timestep too small'
tran 5n 10u 0 1n
wrdata wave.txt vout
.endc
.end
