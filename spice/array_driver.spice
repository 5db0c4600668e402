* array_driver: an inverting chain per bit, SW[k] high turns group k on (G[k] low)

.subckt array_driver_inv a y vdd vss wn=0.3u wp=0.6u
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends array_driver_inv

.subckt array_driver sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 g0 g1 g2 g3 g4 g5 g6 g7 vdd vss

* bits 0 to 5, under 30 fF of gate and wire: one inverter each
xc0 sw0 g0 vdd vss array_driver_inv
xc1 sw1 g1 vdd vss array_driver_inv
xc2 sw2 g2 vdd vss array_driver_inv
xc3 sw3 g3 vdd vss array_driver_inv
xc4 sw4 g4 vdd vss array_driver_inv wn=0.6u wp=1.2u
xc5 sw5 g5 vdd vss array_driver_inv wn=0.6u wp=1.2u

* bits 6 and 7, 50 to 100 fF: taper by about 3 a stage
xa6 sw6 a6 vdd vss array_driver_inv
xb6 a6 b6 vdd vss array_driver_inv wn=0.6u wp=1.2u
xc6 b6 g6 vdd vss array_driver_inv wn=1.5u wp=3u
xa7 sw7 a7 vdd vss array_driver_inv
xb7 a7 b7 vdd vss array_driver_inv wn=0.6u wp=1.2u
xc7 b7 g7 vdd vss array_driver_inv wn=2u wp=4u

.ends array_driver
