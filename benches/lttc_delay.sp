lttc_delay: decision delay at 5 mV overdrive, V_REF' recovery after enable, current at balance

* supply and reference pins each on their own source, for the current figures
vsupply vdd 0 {vdd}
vrefsrc vrefs 0 0.9
rref vrefs vref 2k

* enable through 50 ohm, held high for the dc runs and rising at 20 ns in the transient
venhold enh 0 {vdd}
vensrc ens enh pwl(0 0 20n 0 21n {vdd})
ren ens en 50

* VOUT is the trip point from the dc run plus a step pattern, through 50 ohm
* 50 mV below from 5 ns, 5 mV above from 400 ns, 50 mV above from 700 ns, 5 mV below from 1000 ns
vtrip vbase 0 0.9
vstep vouts vbase pwl(0 0 5n 0 6n -50m 400n -50m 401n 5m 700n 5m 701n 50m 1000n 50m 1001n -5m)
rout vouts vout 50

xdut vref vout en d db vrefp vdd 0 lttc

* latch as the load, held in reset, with the routing to it and its own supply
vlatchsup vlatch 0 {vdd}
xlatch 0 0 d db q vlatch 0 sa_latch
xwd d 0 cparasitic c=4f
xwdb db 0 cparasitic c=4f

.control
set num_threads=1

* trip point, EN high
dc vtrip 0.86 0.94 0.05m
let half = v(vdd)[0] / 2
let vtrip_dc = -1
meas dc vtrip_dc when v(d)=half fall=1
if vtrip_dc < 0
  echo "lttc_delay: no trip point found"
  quit 1
end
set half = $&half
set vtrip_dc = $&vtrip_dc

* current at balance
* At the exact trip point every restoring stage sits at mid-rail, so the figure is the
* larger of the two resolved states 5 mV either side, and the trip-point current is printed apart.
alter vtrip dc = $vtrip_dc
op
let i_trip_ua = -(i(vsupply) + i(vrefsrc) + i(vtrip)) * 1e6
set i_trip_ua = $&i_trip_ua
set vrefp_final = $&v(vrefp)
let v_below = $vtrip_dc - 5m
alter vtrip dc = v_below
op
let i_below_ua = -(i(vsupply) + i(vrefsrc) + i(vtrip)) * 1e6
set i_below_ua = $&i_below_ua
let v_above = $vtrip_dc + 5m
alter vtrip dc = v_above
op
let i_above_ua = -(i(vsupply) + i(vrefsrc) + i(vtrip)) * 1e6
let i_lttc_ua = $i_below_ua
if i_above_ua > $i_below_ua
  let i_lttc_ua = i_above_ua
end
let i_vref_ua = -i(vrefsrc) * 1e6
set i_lttc_ua = $&i_lttc_ua
set i_vref_ua = $&i_vref_ua
alter vtrip dc = $vtrip_dc

* enable from power-down, then the two steps
alter venhold dc = 0
tran 0.05n 1400n
let vrefp_error = abs(v(vrefp) - $vrefp_final)
let t_vrefp = -1
meas tran t_vrefp when vrefp_error=2m cross=last from=20n to=390n

* decision delays, from VOUT crossing the trip point to D at half supply
let t_cross_up = -1
let t_d_fall = -1
meas tran t_cross_up when v(vout)=$vtrip_dc rise=1 from=399n to=420n
meas tran t_d_fall when v(d)=$half fall=1 from=399n to=700n
let t_cross_down = -1
let t_d_rise = -1
meas tran t_cross_down when v(vout)=$vtrip_dc fall=1 from=999n to=1020n
meas tran t_d_rise when v(d)=$half rise=1 from=999n to=1400n

* the recovery must be complete before the first step
let vrefp_error_end = -1
meas tran vrefp_error_end find vrefp_error at=390n
if t_vrefp < 0 | vrefp_error_end < 0 | vrefp_error_end > 2m
  echo "lttc_delay: V_REF' not within 2 mV by 390 ns"
  quit 1
end
if t_cross_up < 0 | t_d_fall < 0 | t_cross_down < 0 | t_d_rise < 0
  echo "lttc_delay: a decision edge is missing"
  quit 1
end

let t_fall_ns = (t_d_fall - t_cross_up) * 1e9
let t_rise_ns = (t_d_rise - t_cross_down) * 1e9
let t_delay_ns = t_fall_ns
if t_rise_ns > t_fall_ns
  let t_delay_ns = t_rise_ns
end
let t_vrefp_ns = (t_vrefp - 20.5n) * 1e9

echo "t_delay_ns = $&t_delay_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "t_rise_ns = $&t_rise_ns"
echo "t_vrefp_ns = $&t_vrefp_ns"
echo "i_lttc_ua = $i_lttc_ua"
echo "i_vref_ua = $i_vref_ua"
echo "i_trip_ua = $i_trip_ua"
.endc
.end
