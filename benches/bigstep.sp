bigstep: one load step with 10 ns edges at 3.5 us into 2 nF, from iload_from to iload_to (0.2 to 4 mA, or back)
.include $ROOT/spice/dldo.spice
.include $ROOT/build/ctrl/ctrl_cosim.spice
.include $ROOT/benches/regulator.inc
.include $ROOT/benches/pins_idle.inc

* The rows set both loads through signoff's at: 0.2 to 4 mA and 4 to 0.2 mA.
.param iload_from=0.2m iload_to=4m

ven ens 0 pwl(0 0 110n 0 111n {vdd})
ren ens en 50

* The wake-up at either load is over well before the step (at most 1.6 us
* into 2 nF in the loop model), and the 4.5 us after it measure a settling
* time of up to 3.5 us with its 1 us stay.
vprofile profile 0 pwl(0 {iload_from * 1e3} 3.5u {iload_from * 1e3} 3.51u {iload_to * 1e3})
bload vout 0 i = 1m * v(profile) * min(1, max(v(vout), 0) / 0.2)
cload vout 0 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout
tran 5n 8u 0 1n
wrdata wave.txt vout
.endc
.end
