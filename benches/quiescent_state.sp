quiescent_state: the quiescent harness woken on kit cells, whole state saved at a snapshot in the clock's low phase
* Generator of benches/quiescent_state.inc (make quiescent-state). The run
* wakes with 0.2 mA, ramps the load to zero from 1.0 to 2.0 us as the
* quiescent harness does, and saves every node from 2.5120 us to 2.5125 us,
* the middle of a low phase of CLK. scripts/quiescent_state.py writes the
* last point of the controller's storage nodes and of VOUT as .ic lines.
.include $ROOT/build/ctrl/ctrl_cells.spice
.include $ROOT/benches/quiescent.inc

.control
set num_threads=1
set filetype=ascii
save all
* 0.5 ns maximum step, as the quiescent bench
tran 5n 2.5125u 2.512u 0.5n
write state.raw
meas tran snapshot_vout_v find v(vout) at=2.5125u
.endc
.end
