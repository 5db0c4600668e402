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
* With EN low from the start every register is held in reset and the input
* gate stops the clock, so the operating point is already the power-down
* state; the average from 0.2 us leaves out the start of the clock.
* 1 ns maximum step, because long steps up to a clock edge ended in 'Timestep too small'
tran 5n 0.5u 0 1n
meas tran isupply avg i(vsupply) from=0.2u to=0.5u
meas tran iref avg i(vrefsrc) from=0.2u to=0.5u
meas tran vout_max max v(vout) from=0.2u to=0.5u
let ipd_ua = -(isupply + iref) * 1e6
print vout_max
print ipd_ua
.endc
.end
