* test_mux: DOUT is Q in test mode (SEL high), READY otherwise

.subckt test_mux q ready sel dout vdd vss

* select inverter
xms1 selb sel vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xms2 selb sel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* transmission gates into M
xmq1 q sel m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmq2 q selb m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmr1 ready selb m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmr2 ready sel m vdd sg13_lv_pmos w=1u l=0.13u ng=1

* output buffer, tapered by 4 for 1 pF at the pin
xmb1 mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmb2 mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmb3 dout mb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xmb4 dout mb vss vss sg13_lv_nmos w=8u l=0.13u ng=4

xcm m vss cparasitic c=2f
xcd dout vss cparasitic c=10f
.ends test_mux
