* sa_latch: StrongARM latch on the gated clock, NAND set-reset latch holding Q

.subckt sa_latch clk en d db q vdd vss

* clock gate, CLKG = CLK and EN (EN only moves while CLK is low)
xmg1 clkn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmg2 clkn en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmg3 clkn clk gs vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmg4 gs en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmg5 clkg clkn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmg6 clkg clkn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* tail and input pair; D and DB are rail to rail, so small devices are enough
* The input and cross-coupled pairs have two 0.3 um fingers each, drawn ABBA.
xmt tail clkg vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmi1 x1 d tail vss sg13_lv_nmos w=0.6u l=0.13u ng=2
xmi2 x2 db tail vss sg13_lv_nmos w=0.6u l=0.13u ng=2

* cross-coupled pair, OUTM falls when D is high
xmn1 outm outp x1 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
xmn2 outp outm x2 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
xmp1 outm outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
xmp2 outp outm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2

* reset to VDD while CLKG is low, outputs and inner nodes
xmr1 outm clkg vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmr2 outp clkg vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmr3 x1 clkg vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmr4 x2 clkg vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* set-reset latch, Q = NAND(OUTM, QB), QB = NAND(OUTP, Q)
xms1 q outm vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xms2 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xms3 q outm s1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xms4 s1 qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xms5 qb outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xms6 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xms7 qb outp s2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xms8 s2 q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends sa_latch
