* pass_array: 255 PMOS units in binary groups, sources on VDD, drains on VOUT

.subckt pass_array vdd vss vout g0 g1 g2 g3 g4 g5 g6 g7

* unit is w=0.3u l=0.13u, one finger (18.7 uA at ss, 1.08 V, 85 C, VOUT 0.875 V)
* minimum length for current per area, minimum finger width for the smallest LSB
xm0 vout g0 vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
xm1 vout g1 vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=2
xm2 vout g2 vdd vdd sg13_lv_pmos w=1.2u  l=0.13u ng=4
xm3 vout g3 vdd vdd sg13_lv_pmos w=2.4u  l=0.13u ng=8
xm4 vout g4 vdd vdd sg13_lv_pmos w=4.8u  l=0.13u ng=16
xm5 vout g5 vdd vdd sg13_lv_pmos w=9.6u  l=0.13u ng=32
xm6 vout g6 vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=64
xm7 vout g7 vdd vdd sg13_lv_pmos w=38.4u l=0.13u ng=128

* gate lines, about 0.25 fF of Metal1 per unit plus 2 fF of feed
xc0 g0 vss cparasitic c=2.25f
xc1 g1 vss cparasitic c=2.5f
xc2 g2 vss cparasitic c=3f
xc3 g3 vss cparasitic c=4f
xc4 g4 vss cparasitic c=6f
xc5 g5 vss cparasitic c=10f
xc6 g6 vss cparasitic c=18f
xc7 g7 vss cparasitic c=34f

* wide VOUT bus over the array
xcout vout vss cparasitic c=60f

.ends pass_array
