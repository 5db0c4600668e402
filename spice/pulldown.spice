* pulldown: power-down clamp, and the wake-up bleed and its boost on VOUT

.subckt pulldown vout pd bleed boost vdd vss

* clamp driver, two inverters
xmpd1p pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmpd1n pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpd2p pdg pdb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmpd2n pdg pdb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* clamp, about 150 ohm at ss and 1.08 V, takes 2 nF below 50 mV within 2 us
xmpd vout pdg vss vss sg13_lv_nmos w=20u l=0.13u ng=10

* bleed driver, two inverters
xmbl1p bleedb bleed vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmbl1n bleedb bleed vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmbl2p bleedg bleedb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmbl2n bleedg bleedb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* bleed, about 0.2 mA at 0.9 V (10 mV a clock into 1 nF), pulls the wake-up overshoot back at light load
xmbl vout bleedg vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1

* boost driver, two inverters
xmbs1p boostb boost vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmbs1n boostb boost vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmbs2p boostg boostb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmbs2n boostg boostb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* boost, twice the bleed (0.4 mA at 0.9 V), so that the fastest wake-up class
* discharges its overshoot with 0.6 mA in all
xmbs vout boostg vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1

xcpd pdg vss cparasitic c=3f
xcbl bleedg vss cparasitic c=2f
xcbs boostg vss cparasitic c=2f
.ends pulldown
