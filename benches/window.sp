window: edges of the window detector from the lttc's trip point, its current, and the V_REF' kick when a core switches

* supply, reference through 2 kohm, enable
vsupply vdd 0 {vdd}
vrefsrc vrefs 0 0.9
rref vrefs vref 2k
ven en 0 {vdd}

* VOUT through 50 ohm: a dc level for the sweeps plus the step pattern of the transient
voutsrc vbase 0 0.9
vstep vouts vbase pwl(0 0 1u 0)
rout vouts vout 50

xdut vref vout en d db vrefp vdd 0 lttc

* window on its own supply source and behind an ammeter on VOUT, for its current
vwinsup vddw 0 {vdd}
vwinout vout voutw 0
xwin vrefp voutw en far_above far_below deep_below vddw 0 window
xwa far_above 0 cparasitic c=4f
xwb far_below 0 cparasitic c=4f
xwc deep_below 0 cparasitic c=4f

* The transient runs with kick = 1. The rows set kick = 0, so that their sample runs stay dc only.
.param kick = 1
vkick kickflag 0 {kick}

* latch as the load, held in reset, with the routing to it and its own supply
vlatchsup vlatch 0 {vdd}
xlatch 0 0 d db q vlatch 0 sa_latch
xwd d 0 cparasitic c=4f
xwdb db 0 cparasitic c=4f

.control
set num_threads=1

* coarse sweep, 1 mV steps: end states and rough crossings
dc voutsrc 0.6 1.1 1m
let supply = v(vdd)[0]
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply
let last = length(v(d)) - 1
if v(d)[0] < high | v(d)[last] > low
  echo "window: D does not swing across the sweep"
  quit 1
end
if v(far_above)[0] > low | v(far_above)[last] < high
  echo "window: far_above does not swing across the sweep"
  quit 1
end
if v(far_below)[0] < high | v(far_below)[last] > low
  echo "window: far_below does not swing across the sweep"
  quit 1
end
if v(deep_below)[0] < high | v(deep_below)[last] > low
  echo "window: deep_below does not swing across the sweep"
  quit 1
end

* a failed measure leaves the sentinel in place
let rough_trip = -1
let rough_above = -1
let rough_above_last = -1
let rough_below = -1
let rough_below_last = -1
let rough_deep = -1
let rough_deep_last = -1
meas dc rough_trip when v(d)=half fall=1
meas dc rough_above when v(far_above)=half rise=1
meas dc rough_above_last when v(far_above)=half rise=last
meas dc rough_below when v(far_below)=half fall=1
meas dc rough_below_last when v(far_below)=half fall=last
meas dc rough_deep when v(deep_below)=half fall=1
meas dc rough_deep_last when v(deep_below)=half fall=last
if rough_trip < 0 | rough_above < 0 | rough_below < 0 | rough_deep < 0
  echo "window: an edge or the trip point was not found"
  quit 1
end
* A flag that crosses half the supply more than once has no single edge.
if rough_above_last > rough_above + 1.5m | rough_below_last > rough_below + 1.5m | rough_deep_last > rough_deep + 1.5m
  echo "window: a flag crosses half the supply more than once"
  quit 1
end
if rough_deep > rough_below | rough_below > rough_trip | rough_above < rough_trip
  echo "window: the edges are out of order"
  quit 1
end

* Later analyses start plots of their own, so the figures needed there go into variables.
let kick_run = v(kickflag)[0]
set kick_run = $&kick_run
set supply = $&supply
set half = $&half
set high = $&high
set low = $&low
let trip_from = rough_trip - 2m
let trip_to = rough_trip + 2m
let above_from = rough_above - 2m
let above_to = rough_above + 2m
let below_from = rough_below - 2m
let below_to = rough_below + 2m
let deep_from = rough_deep - 2m
let deep_to = rough_deep + 2m
set trip_from = $&trip_from
set trip_to = $&trip_to
set above_from = $&above_from
set above_to = $&above_to
set below_from = $&below_from
set below_to = $&below_to
set deep_from = $&deep_from
set deep_to = $&deep_to

* fine sweeps, 0.05 mV steps, 2 mV either side of each rough crossing
dc voutsrc $trip_from $trip_to 0.05m
let vtrip = -1
meas dc vtrip when v(d)=$half fall=1
set vtrip = $&vtrip
dc voutsrc $above_from $above_to 0.05m
let vabove = -1
meas dc vabove when v(far_above)=$half rise=1
set vabove = $&vabove
dc voutsrc $below_from $below_to 0.05m
let vbelow = -1
meas dc vbelow when v(far_below)=$half fall=1
set vbelow = $&vbelow
dc voutsrc $deep_from $deep_to 0.05m
let vdeep = -1
meas dc vdeep when v(deep_below)=$half fall=1
set vdeep = $&vdeep
if $vtrip < 0 | $vabove < 0 | $vbelow < 0 | $vdeep < 0
  echo "window: a fine sweep lost its crossing"
  quit 1
end
let edge_above_mv = ($vabove - $vtrip) * 1000
let edge_below_mv = ($vtrip - $vbelow) * 1000
let edge_deep_mv = ($vtrip - $vdeep) * 1000
set edge_above_mv = $&edge_above_mv
set edge_below_mv = $&edge_below_mv
set edge_deep_mv = $&edge_deep_mv
let above_in = $vabove - 10m - $vtrip
let above_out = $vabove + 20m - $vtrip
let below_in = $vbelow + 10m - $vtrip
let below_out = $vbelow - 20m - $vtrip
let deep_in = $vdeep + 10m - $vtrip
let deep_out = $vdeep - 20m - $vtrip
set above_in = $&above_in
set above_out = $&above_out
set below_in = $&below_in
set below_out = $&below_out
set deep_in = $&deep_in
set deep_out = $&deep_out

* currents at VOUT = 0.9 V, every flag inside the window
op
if v(far_above) > $low | v(far_below) > $low | v(deep_below) > $low
  echo "window: a flag is set at VOUT = 0.9 V"
  quit 1
end
let window_current_ua = (i(vwinout) - i(vwinsup)) * 1e6
let vref_pin_ua = -i(vrefsrc) * 1e6
let vrefp_dc = v(vrefp)
set window_current_ua = $&window_current_ua
set vref_pin_ua = $&vref_pin_ua
set vrefp_dc = $&vrefp_dc

* power-down: every flag low and only leakage
alter ven dc = 0
op
if v(far_above) > $low | v(far_below) > $low | v(deep_below) > $low
  echo "window: a flag is set in power-down"
  quit 1
end
let window_off_na = (i(vwinout) - i(vwinsup)) * 1e9
set window_off_na = $&window_off_na
alter ven dc = $supply

if $kick_run > 0.5
  * VOUT steps across each edge, 10 mV inside to 20 mV outside in 2 ns and back, 1 us apart.
  * The moves between edges cross the inner edges too and are not measured.
  alter voutsrc dc = $vtrip
  alter @vstep[pwl] = [ 0 $above_in 200n $above_in 202n $above_out 1200n $above_out 1202n $above_in 2200n $above_in 2202n $below_in 3200n $below_in 3202n $below_out 4200n $below_out 4202n $below_in 5200n $below_in 5202n $deep_in 6200n $deep_in 6202n $deep_out 7200n $deep_out 7202n $deep_in 8200n $deep_in ]
  save v(vrefp) v(far_above) v(far_below) v(deep_below)
  tran 0.1n 8200n 0 0.5n
  let vrefp_error = abs(v(vrefp) - $vrefp_dc)

  * each measured step: the flag must have switched before the next one
  let a_set = -1
  let a_clear = -1
  let b_set = -1
  let b_clear = -1
  let c_set = -1
  let c_clear = -1
  meas tran a_set find v(far_above) at=1150n
  meas tran a_clear find v(far_above) at=2150n
  meas tran b_set find v(far_below) at=4150n
  meas tran b_clear find v(far_below) at=5150n
  meas tran c_set find v(deep_below) at=7150n
  meas tran c_clear find v(deep_below) at=8150n
  if a_set < $high | a_clear < 0 | a_clear > $low | b_set < $high | b_clear < 0 | b_clear > $low | c_set < $high | c_clear < 0 | c_clear > $low
    echo "window: a flag did not follow its step within 1 us"
    quit 1
  end

  * flag delay from the start of each step, the worst of the six
  let t_a_set = -1
  let t_a_clear = -1
  let t_b_set = -1
  let t_b_clear = -1
  let t_c_set = -1
  let t_c_clear = -1
  meas tran t_a_set when v(far_above)=$half rise=1 from=200n to=1200n
  meas tran t_a_clear when v(far_above)=$half fall=1 from=1200n to=2200n
  meas tran t_b_set when v(far_below)=$half rise=1 from=3200n to=4200n
  meas tran t_b_clear when v(far_below)=$half fall=1 from=4200n to=5200n
  meas tran t_c_set when v(deep_below)=$half rise=1 from=6200n to=7200n
  meas tran t_c_clear when v(deep_below)=$half fall=1 from=7200n to=8200n
  if t_a_set < 0 | t_a_clear < 0 | t_b_set < 0 | t_b_clear < 0 | t_c_set < 0 | t_c_clear < 0
    echo "window: a flag edge is missing"
    quit 1
  end
  let delays = vector(6)
  let delays[0] = t_a_set - 200n
  let delays[1] = t_a_clear - 1200n
  let delays[2] = t_b_set - 3200n
  let delays[3] = t_b_clear - 4200n
  let delays[4] = t_c_set - 6200n
  let delays[5] = t_c_clear - 7200n
  let flag_delay_ns = vecmax(delays) * 1e9

  * V_REF' kick and settling after each measured step
  * V_REF' must be back within 1 mV of its dc value before every step, or the figures are void.
  let starts = vector(6)
  let starts[0] = 200n
  let starts[1] = 1200n
  let starts[2] = 3200n
  let starts[3] = 4200n
  let starts[4] = 6200n
  let starts[5] = 7200n
  let kick = 0
  let settle = 0
  let k = 0
  while k < 6
    let t0 = starts[k]
    let t1 = t0 + 1000n
    set t0 = $&t0
    set t1 = $&t1
    let before = -1
    let peak = -1
    meas tran before find vrefp_error at=$t0
    meas tran peak max vrefp_error from=$t0 to=$t1
    if before < 0 | before > 1m | peak < 0
      echo "window: V_REF' not within 1 mV of its dc value before the step at $t0"
      quit 1
    end
    if peak > kick
      let kick = peak
    end
    if peak > 1m
      let back = -1
      meas tran back when vrefp_error=1m cross=last from=$t0 to=$t1
      let after = -1
      meas tran after find vrefp_error at=$t1
      if back < 0 | after < 0 | after > 1m
        echo "window: V_REF' not back within 1 mV 1 us after the step at $t0"
        quit 1
      end
      if back - t0 > settle
        let settle = back - t0
      end
    end
    let k = k + 1
  end
  let vrefp_kick_mv = kick * 1000
  let vrefp_settle_ns = settle * 1e9
end

echo "edge_above_mv = $edge_above_mv"
echo "edge_below_mv = $edge_below_mv"
echo "edge_deep_mv = $edge_deep_mv"
echo "window_current_ua = $window_current_ua"
echo "vref_pin_ua = $vref_pin_ua"
echo "window_off_na = $window_off_na"
if $kick_run > 0.5
  echo "vrefp_kick_mv = $&vrefp_kick_mv"
  echo "vrefp_settle_ns = $&vrefp_settle_ns"
  echo "flag_delay_ns = $&flag_delay_ns"
end
.endc
.end
