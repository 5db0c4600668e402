quiescent: no load, 1 nF, controller as kit standard cells, supply and reference current while regulating
.include $ROOT/spice/dldo.spice
.include $ROOT/build/ctrl/ctrl_cells.spice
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
* 0.5 ns maximum step: with 1 ns the run stopped with 'Timestep too small' while
* VOUT crossed the reference slowly at no load
tran 5n 5u 0 0.5n
let isupply = -i(vsupply)
let iref = -i(vrefsrc)
wrdata wave.txt vout dout isupply iref
.endc
.end
