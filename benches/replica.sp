replica: clocks from run to done, the kick on V_REF', currents, and one pass unit at VOUT 0.9 V

* supply, reference through 2 kohm, enable
vsupply vdd 0 {vdd}
vrefsrc vrefs 0 0.9
rref vrefs vref 2k
ven en 0 {vdd}

* VOUT held at 0.9 V, so V_REF' is that of a regulating lttc
voutsrc vout 0 0.9
xlttc vref vout en d db vrefp vdd 0 lttc
xwd d 0 cparasitic c=4f
xwdb db 0 cparasitic c=4f

* run through 50 ohm, 1 ns edges, high from 200 ns to 1000 ns (16 clocks)
vrunsrc runs 0 pwl(0 0 200n 0 201n {vdd} 1000n {vdd} 1001n 0)
rrun runs run 50

* replica on its own supply, done into the controller input and its routing
vrepsup vddr 0 {vdd}
xdut vrefp run done vddr 0 replica
xwdone done 0 cparasitic c=4f

* one pass unit at VOUT 0.9 V, the other 254 off
vunit unit 0 0.9
xunit vdd 0 unit 0 vdd vdd vdd vdd vdd vdd vdd pass_array

.control
set num_threads=1

* The operating point's vectors go with its plot, so the unit current is kept as a string.
op
let i_unit_0v9_ua = i(vunit) * 1e6
set i_unit_0v9_ua = $&i_unit_0v9_ua

tran 0.1n 1500n
let supply = v(vdd)[0]
let half = supply / 2
let replica_ua = -i(vrepsup) * 1e6

* done must be low before run, high before run falls and low again after
let done_before = -1
let done_held = -1
let done_after = -1
meas tran done_before find v(done) at=199n
meas tran done_held find v(done) at=999n
meas tran done_after find v(done) at=1500n
if done_before < 0 | done_held < 0 | done_after < 0
  echo "replica: done could not be read"
  quit 1
end
if done_before > 0.1 * supply
  echo "replica: done is high before run rises"
  quit 1
end
if done_held < 0.9 * supply
  echo "replica: done is not high when run falls"
  quit 1
end
if done_after > 0.1 * supply
  echo "replica: done is still high after run falls"
  quit 1
end

* a failed measure leaves the sentinel in place
let t_run = -1
let t_run_fall = -1
let t_done = -1
meas tran t_run when v(run)=half rise=1
meas tran t_run_fall when v(run)=half fall=1
meas tran t_done when v(done)=half rise=1
if t_run < 0 | t_run_fall < 0 | t_done < 0
  echo "replica: an edge of run or done is missing"
  quit 1
end
if t_done < t_run
  echo "replica: done rises before run"
  quit 1
end
set t_run = $&t_run
set t_done = $&t_done
let t_done_ns = (t_done - t_run) * 1e9
let count_clocks = t_done_ns / 50

* V_REF' from its value just before run: the largest excursion, and the largest in the first
* 50 ns (the stack starts), from there until run falls (done) and after run falls
let vrefp_base = -1
meas tran vrefp_base avg v(vrefp) from=150n to=199n
if vrefp_base < 0
  echo "replica: V_REF' could not be read"
  quit 1
end
set t_run_fall = $&t_run_fall
let t_start_end = t_run + 50n
set t_start_end = $&t_start_end
let vrefp_error = abs(v(vrefp) - vrefp_base) * 1e3
let kick_start = -1
let kick_done = -1
let kick_fall = -1
meas tran kick_start max vrefp_error from=$t_run to=$t_start_end
meas tran kick_done max vrefp_error from=$t_start_end to=$t_run_fall
meas tran kick_fall max vrefp_error from=$t_run_fall to=1300n
if kick_start < 0 | kick_done < 0 | kick_fall < 0
  echo "replica: the kick on V_REF' could not be read"
  quit 1
end
let vrefp_kick_mv = kick_start
if kick_done > vrefp_kick_mv
  let vrefp_kick_mv = kick_done
end
if kick_fall > vrefp_kick_mv
  let vrefp_kick_mv = kick_fall
end
let vrefp_kick_start_mv = kick_start
let vrefp_kick_done_mv = kick_done
let vrefp_kick_fall_mv = kick_fall

* supply current while measuring, and after run falls and the edges have settled
let current_on = -1
let current_off = -1
meas tran current_on avg replica_ua from=$t_run to=$t_done
meas tran current_off avg replica_ua from=1300n to=1500n
if current_on < 0 | current_off < 0
  echo "replica: a supply current could not be read"
  quit 1
end
let iq_on_ua = current_on
let iq_off_na = current_off * 1e3

echo "t_done_ns = $&t_done_ns"
echo "count_clocks = $&count_clocks"
echo "vrefp_kick_mv = $&vrefp_kick_mv"
echo "vrefp_kick_start_mv = $&vrefp_kick_start_mv"
echo "vrefp_kick_done_mv = $&vrefp_kick_done_mv"
echo "vrefp_kick_fall_mv = $&vrefp_kick_fall_mv"
echo "iq_on_ua = $&iq_on_ua"
echo "iq_off_na = $&iq_off_na"
echo "i_unit_0v9_ua = $i_unit_0v9_ua"
.endc
.end
