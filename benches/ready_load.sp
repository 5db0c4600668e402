ready_load: EN from 0 V at 0.2 mA into cl, the load rising to 3 mA with a 10 ns edge as READY rises, until 3.5 us after READY
.include $ROOT/spice/dldo.spice
.include $ROOT/build/ctrl/ctrl_cosim.spice
.include $ROOT/benches/regulator.inc
.include $ROOT/benches/pins_idle.inc

.param cl = 2n
.param iload_wake = 0.2m iload_ready = 3m

ven ens 0 pwl(0 0 110n 0 111n {vdd})
ren ens en 50

* load domain started by READY (DOUT with TEST low), outside the macro
bready ready_seen 0 v = v(dout) > {vdd / 2} ? 1 : 0
aramp ready_seen load_on ramp_10n
.model ramp_10n slew(rise_slope = 1e8 fall_slope = 1e8)

* load folds back below 0.2 V
bload vout 0 i = (iload_wake + (iload_ready - iload_wake) * v(load_on)) * min(1, max(v(vout), 0) / 0.2)
cload vout 0 {cl}

* The run is cut 3.5 us after READY to save CPU time. The first leg halts at
* READY, and the second at READY + 3.5 us, which is set once READY is known.
* A READY later than 4.5 us leaves the run short at 8 us, which the figures
* reject, and with no READY the run ends at 8 us.
.csparam ready_level = {vdd / 2}
.csparam after_ready = 3.5u
.csparam run_cap = 8u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout dout
stop when time > 111n when v(dout) > $&ready_level
* 1 ns maximum step, because long steps up to a clock edge ended in 'Timestep too small'
tran 5n $&run_cap 0 1n

* With the controller through d_cosim, ngspice reports the halt at READY as
* "Too many iterations without convergence". No step failed there: a run to a
* fixed end at typ gave the same wave point for point.
let halted = time[length(time) - 1]
if halted < $&run_cap
  let run_end = halted + $&after_ready
  delete all
  stop when time > $&run_end
  resume
end
wrdata wave.txt vout dout
.endc
.end
