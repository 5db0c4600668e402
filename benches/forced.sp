forced: TEST high, CODE counting 0 to 255, each code held 100 ns, 450 ohm and 20 pF on VOUT
.include $ROOT/spice/dldo.spice
.include $ROOT/build/ctrl/ctrl_cosim.spice
.include $ROOT/benches/regulator.inc

ven ens 0 pwl(0 0 110n 0 111n {vdd})
ren ens en 50
vtest tests 0 {vdd}
rtest tests test 50

* binary count from 1 us, code k held from 1 us + k * 100 ns
* The pins change 10 ns before a falling CLK edge, so the controller takes the
* new code at that edge, the latch decides at the second rising edge after it
* (75 ns later), and DOUT is read 95 ns after the change.
vcode0 codes0 0 pulse(0 {vdd} 1.09u 1n 1n 99n 200n)
vcode1 codes1 0 pulse(0 {vdd} 1.19u 1n 1n 199n 400n)
vcode2 codes2 0 pulse(0 {vdd} 1.39u 1n 1n 399n 800n)
vcode3 codes3 0 pulse(0 {vdd} 1.79u 1n 1n 799n 1600n)
vcode4 codes4 0 pulse(0 {vdd} 2.59u 1n 1n 1599n 3200n)
vcode5 codes5 0 pulse(0 {vdd} 4.19u 1n 1n 3199n 6400n)
vcode6 codes6 0 pulse(0 {vdd} 7.39u 1n 1n 6399n 12800n)
vcode7 codes7 0 pulse(0 {vdd} 13.79u 1n 1n 12799n 25600n)
rcode0 codes0 code0 50
rcode1 codes1 code1 50
rcode2 codes2 code2 50
rcode3 codes3 code3 50
rcode4 codes4 code4 50
rcode5 codes5 code5 50
rcode6 codes6 code6 50
rcode7 codes7 code7 50

rload vout 0 450
cload vout 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout dout
* 1 ns maximum step, because long steps up to a clock edge ended in 'Timestep too small'
tran 5n 26.6u 0 1n
wrdata wave.txt vout dout
.endc
.end
