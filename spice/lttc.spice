* lttc: logic-threshold triggered comparator, D high when VOUT is below VREF

.subckt lttc vref vout en d db vrefp vdd vss

* reference inverter, diode-connected on VREF
* M1 and M3 share an n-well on VDD, so VOUT also drives M3 through its body.
xm1 vrefp vrefp vref vdd sg13_lv_pmos w=1u l=0.5u ng=2 $ 0.5 um2 for about 4.5 mV sigma, W/L 2 for the slow_cold current
xm2 vrefp vrefp nref vss sg13_lv_nmos w=1u l=0.5u ng=2 $ same area as M1, sets V_REF' near 0.4 V
* Each footer is two 5 um halves in series, so that the pair can be laid out common-centroid.
xf1a nref en nfoot1 vss sg13_lv_nmos w=0.15u l=5u ng=1 $ 10 um in all, holds the VREF pin below 1 uA at fast_hot
xf1b nfoot1 en vss vss sg13_lv_nmos w=0.15u l=5u ng=1 $ second half of the reference footer

* sense inverter on VOUT, same sizes as the reference
xm3 vx vrefp vout vdd sg13_lv_pmos w=1u l=0.5u ng=2 $ matched to M1
xm4 vx vrefp nsense vss sg13_lv_nmos w=1u l=0.5u ng=2 $ matched to M2
xf2a nsense en nfoot2 vss sg13_lv_nmos w=0.15u l=5u ng=1 $ matched to F1a
xf2b nfoot2 en vss vss sg13_lv_nmos w=0.15u l=5u ng=1 $ matched to F1b

xcref vrefp vss cap_cmim w=7u l=7u $ about 75 fF, damps the kick from VX and recovers well inside 150 ns

* first restoring stage, starved
* The header and footer cap the shoot-through while VX sits near the trip point.
* The pull-up holds S1 high in power-down, which reads as VOUT below VREF.
xs1h s1h vss vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ 1 um long to limit the current near the trip point
xs1p s1 vx s1h vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, every fF on VX adds delay
xs1n s1 vx s1f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, every fF on VX adds delay
xs1f s1f en vss vss sg13_lv_nmos w=0.15u l=1u ng=1 $ as the header, and open in power-down
xs1e s1 en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, only holds S1 in power-down

* output stages
xs2p s2 s1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ small load on the slow S1 edge
xs2n s2 s1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ small load on the slow S1 edge
xdp d s2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ drives the latch input and 4 fF of routing
xdn d s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives the latch input and 4 fF of routing
xdbp db s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as the D driver
xdbn db s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as the D driver

.ends lttc
