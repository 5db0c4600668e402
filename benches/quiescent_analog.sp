quiescent_analog: no load, 1 nF, controller through d_cosim, so the supply and reference current is the analog blocks' alone
.include $ROOT/build/ctrl/ctrl_cosim.spice
.include $ROOT/benches/quiescent.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout dout vsupply#branch vrefsrc#branch
tran 5n 2.6u 0 1n
let isupply = -i(vsupply)
let iref = -i(vrefsrc)
wrdata wave.txt vout dout isupply iref
.endc
.end
