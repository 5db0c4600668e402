lsb: one pass unit and the whole array at VOUT 0.875 V, gates at 0 V
vsupply vdd 0 {vdd}
vout vout 0 0.875
vfull full 0 0.875
xunit vdd 0 vout 0 vdd vdd vdd vdd vdd vdd vdd pass_array
xfull vdd 0 full 0 0 0 0 0 0 0 0 pass_array

.control
set num_threads=1
op
let i_lsb_ua = i(vout) * 1e6
let i_full_ma = i(vfull) * 1e3
print i_lsb_ua
print i_full_ma
alter vout dc=0.9
op
let i_lsb_0v9_ua = i(vout) * 1e6
print i_lsb_0v9_ua
.endc
.end
