* quiescent harness: wake-up with 0.5 mA, then the load ramps to zero from 1.3 to 2.3 us into 1 nF

.include $ROOT/spice/dldo.spice
.include $ROOT/benches/regulator.inc
.include $ROOT/benches/pins_idle.inc

ven ens 0 pwl(0 0 110n 0 111n {vdd})
ren ens en 50

* A wake-up with no load overshoots to the supply and takes several
* microseconds to bleed back, so the bench wakes with a load and removes it
* slowly enough for the one-LSB walk to follow (13 codes in 20 clocks at typ).
vprofile profile 0 pwl(0 0.5 1.3u 0.5 2.3u 0)
bload vout 0 i = 1m * v(profile) * min(1, max(v(vout), 0) / 0.2)
cload vout 0 1n
