quiescent_wake: the quiescent harness woken from EN on kit cells, supply and reference current while regulating
.include $ROOT/build/ctrl/ctrl_cells.spice
.include $ROOT/benches/quiescent.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout dout vsupply#branch vrefsrc#branch
* 0.5 ns maximum step: with 1 ns the run stopped with 'Timestep too small' while
* VOUT crossed the reference slowly at no load
tran 5n 2.6u 0 0.5n
let isupply = -i(vsupply)
let iref = -i(vrefsrc)
wrdata wave.txt vout dout isupply iref
.endc
.end
