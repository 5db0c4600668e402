ready_step: EN from 0 V at iload_wake into cl, the load stepping to iload_step with a 10 ns edge step_delay after READY
.include $ROOT/spice/dldo.spice
.include $ROOT/build/ctrl/ctrl_cosim.spice
.include $ROOT/benches/regulator.inc
.include $ROOT/benches/pins_idle.inc

* one point of the loop model's sweep on transistors (make sweep-points)
.param cl = 1n
.param iload_wake = 0.2m iload_step = 3m
.param step_delay = 0

ven ens 0 pwl(0 0 110n 0 111n {vdd})
ren ens en 50

* load domain started by READY (DOUT with TEST low), outside the macro, after
* a bench delay of step_delay
aready [dout] [ready_d] ready_in
.model ready_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
adelay ready_d ready_late ready_wait
.model ready_wait d_buffer rise_delay={max(step_delay, 1p)} fall_delay=1p
aseen [ready_late] [ready_seen] ready_out
.model ready_out dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
aramp ready_seen load_on ramp_10n
.model ramp_10n slew(rise_slope = 1e8 fall_slope = 1e8)

* load folds back below 0.2 V
bload vout 0 i = ({iload_wake} + ({iload_step} - {iload_wake}) * v(load_on)) * min(1, max(v(vout), 0) / 0.2)
cload vout 0 {cl}

* As in ready_load, the run halts at READY and ends 5 us after the step.
.csparam ready_level = {vdd / 2}
.csparam after_ready = {step_delay + 5u}
.csparam run_cap = 10u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout dout load_on
stop when time > 111n when v(dout) > $&ready_level
* 1 ns maximum step, because long steps up to a clock edge ended in 'Timestep too small'
tran 5n $&run_cap 0 1n
let halted = time[length(time) - 1]
if halted < $&run_cap
  let run_end = halted + $&after_ready
  delete all
  stop when time > $&run_end
  resume
end
wrdata wave.txt vout dout load_on
.endc
.end
