forced: TEST high, CODE counting 0 to 255, each code held one clock (50 ns), 450 ohm and 20 pF on VOUT
.include $ROOT/spice/dldo.spice
.include $ROOT/build/ctrl/ctrl_cosim.spice
.include $ROOT/benches/regulator.inc

ven ens 0 pwl(0 0 110n 0 111n {vdd})
ren ens en 50
vtest tests 0 {vdd}
rtest tests test 50

* binary count, code k taken at the falling CLK edge at 0.5 us + k * 50 ns
* The pins change 10 ns before that edge. The latch decides at the rising edge
* 25 ns after it, and VOUT and DOUT are read 45 ns after it, just before the
* next code is taken (the pins already carry that code then).
vcode0 codes0 0 pulse(0 {vdd} 0.54u 1n 1n 49n 100n)
vcode1 codes1 0 pulse(0 {vdd} 0.59u 1n 1n 99n 200n)
vcode2 codes2 0 pulse(0 {vdd} 0.69u 1n 1n 199n 400n)
vcode3 codes3 0 pulse(0 {vdd} 0.89u 1n 1n 399n 800n)
vcode4 codes4 0 pulse(0 {vdd} 1.29u 1n 1n 799n 1600n)
vcode5 codes5 0 pulse(0 {vdd} 2.09u 1n 1n 1599n 3200n)
vcode6 codes6 0 pulse(0 {vdd} 3.69u 1n 1n 3199n 6400n)
vcode7 codes7 0 pulse(0 {vdd} 6.89u 1n 1n 6399n 12800n)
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
tran 5n 13.3u 0 1n
wrdata wave.txt vout dout
.endc
.end
