offset: lttc trip point against the 0.9 V reference, VOUT swept by dc

* supply, reference through 2 kohm, enable
vsupply vdd 0 {vdd}
vrefsrc vrefs 0 0.9
rref vrefs vref 2k
ven en 0 {vdd}

* VOUT through 50 ohm
voutsrc vouts 0 0.9
rout vouts vout 50

xdut vref vout en d db vrefp vdd 0 lttc

* latch as the load, held in reset, with the routing to it and its own supply
vlatchsup vlatch 0 {vdd}
xlatch 0 0 d db q vlatch 0 sa_latch
xwd d 0 cparasitic c=4f
xwdb db 0 cparasitic c=4f

.control
set num_threads=1

* 0.05 mV steps, 1601 points
dc voutsrc 0.86 0.94 0.05m
let half = v(vdd)[0] / 2
let last = length(v(d)) - 1
if v(d)[0] < 0.9 * v(vdd)[0]
  echo "offset: D is not high below the trip point"
  quit 1
end
if v(d)[last] > 0.1 * v(vdd)[0]
  echo "offset: D is not low above the trip point"
  quit 1
end

* a failed measure leaves the sentinel in place
let vtrip = -1
meas dc vtrip when v(d)=half fall=1
if vtrip < 0
  echo "offset: no trip point found"
  quit 1
end

let offset_mv = (vtrip - 0.9) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
