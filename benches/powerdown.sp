powerdown: EN low with the clock running, controller as kit standard cells
.include $ROOT/spice/dldo.spice
.include $ROOT/build/ctrl/ctrl_cells.spice
.include $ROOT/benches/regulator.inc
.include $ROOT/benches/pins_idle.inc

ven ens 0 0
ren ens en 50

cload vout 0 1n

.control
set num_threads=1
save vout vsupply#branch vrefsrc#branch
* 1 ns maximum step, because long steps up to a clock edge ended in 'Timestep too small'
tran 5n 1u 0 1n
meas tran isupply avg i(vsupply) from=0.5u to=1u
meas tran iref avg i(vrefsrc) from=0.5u to=1u
meas tran vout_max max v(vout) from=0.5u to=1u
let ipd_ua = -(isupply + iref) * 1e6
print vout_max
print ipd_ua
.endc
.end
