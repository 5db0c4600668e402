quiescent: no load, 1 nF, controller as kit standard cells, supply and reference current while regulating
* The run starts in the regulating state that the woken harness reaches
* (benches/quiescent_steady.inc), so it needs no wake-up; the woken run is
* the bench quiescent_wake (make quiescent-wake).
.include $ROOT/build/ctrl/ctrl_cells.spice
.include $ROOT/benches/quiescent_steady.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout dout vsupply#branch vrefsrc#branch
tran 5n 0.5u 0 0.5n
let isupply = -i(vsupply)
let iref = -i(vrefsrc)
wrdata wave.txt vout dout isupply iref
.endc
.end
