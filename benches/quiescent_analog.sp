quiescent_analog: no load, 1 nF, controller through d_cosim, so the supply and reference current is the analog blocks' alone
.include $ROOT/spice/dldo.spice
.include $ROOT/build/ctrl/ctrl_cosim.spice
.include $ROOT/benches/regulator.inc
.include $ROOT/benches/pins_idle.inc

ven ens 0 pwl(0 0 110n 0 111n {vdd})
ren ens en 50

cload vout 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout dout vsupply#branch vrefsrc#branch
* 1 ns maximum step, because long steps up to a clock edge ended in 'Timestep too small'
tran 5n 5u 0 1n
let isupply = -i(vsupply)
let iref = -i(vrefsrc)
wrdata wave.txt vout dout isupply iref
.endc
.end
