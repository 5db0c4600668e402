* quiescent harness: wake-up with 0.2 mA, then the load ramps to zero from 1.0 to 2.0 us into 1 nF

.include $ROOT/spice/dldo.spice
.include $ROOT/benches/regulator.inc
.include $ROOT/benches/pins_idle.inc

ven ens 0 pwl(0 0 110n 0 111n {vdd})
ren ens en 50

* A wake-up with no load overshoots to the supply and takes several
* microseconds to bleed back, so the bench wakes with a load and removes it
* slowly enough for the walk to follow: 0.2 mA is 5 codes at typ, which the
* half-LSB walk of the STRONG class (the class of this wake-up) covers in 10
* of the ramp's 20 clocks.
vprofile profile 0 pwl(0 0.2 1.0u 0.2 2.0u 0)
bload vout 0 i = 1m * v(profile) * min(1, max(v(vout), 0) / 0.2)
* The quiescent figure adds this capacitor's current, so QUIESCENT_HARNESS_CLOAD
* in benches/figures.py must hold the same value.
cload vout 0 1n
