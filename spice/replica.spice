* replica: one pass unit's strength as the time to charge a MIM capacitor to near VREF

.subckt replica vrefp run done vdd vss

* stack gate, low while run is high and done is low
* The same gate empties the capacitor, so the block stops at done and waits for run to fall.
xgp1 rg run vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ holds the stack off while run is low
xgp2 rg s1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ stops the stack soon after done
xgn1 rg run gn vss sg13_lv_nmos w=0.15u l=1u ng=1 $ an edge of a few ns into the 32 gates
xgn2 gn s1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 $ as xgn1
xgbp runb run vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, only drives the VX reset
xgbn runb run vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, only drives the VX reset

* replica: 32 pass units in series, gates at 0 V while measuring
* A stack of minimum-length units keeps the unit's threshold and its spread over corners,
* which a single long device does not.
xr1 r1 rg vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ the pass unit, n-well on VDD as in the array
xr2 r2 rg r1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr3 r3 rg r2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr4 r4 rg r3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr5 r5 rg r4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr6 r6 rg r5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr7 r7 rg r6 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr8 r8 rg r7 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr9 r9 rg r8 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr10 r10 rg r9 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr11 r11 rg r10 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr12 r12 rg r11 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr13 r13 rg r12 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr14 r14 rg r13 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr15 r15 rg r14 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr16 r16 rg r15 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr17 r17 rg r16 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr18 r18 rg r17 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr19 r19 rg r18 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr20 r20 rg r19 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr21 r21 rg r20 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr22 r22 rg r21 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr23 r23 rg r22 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr24 r24 rg r23 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr25 r25 rg r24 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr26 r26 rg r25 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr27 r27 rg r26 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr28 r28 rg r27 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr29 r29 rg r28 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr30 r30 rg r29 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr31 r31 rg r30 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1
xr32 rd rg r31 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xr1

* cascode on V_REF'
* It holds the stack's drain where the lttc holds VREF, so that the stack sees the unit's
* drain-source voltage at VOUT = 0.9 V while the capacitor charges from 0 V.
xcas ramp vrefp rd vdd sg13_lv_pmos w=1u l=0.5u ng=2 $ as the lttc's M1, whose current is near the stack's

xcap ramp vss cap_cmim w=10.6u l=10.6u $ 170 fF, which centres the strong edge of the count between the MIM corners
xrst ramp rg vss vss sg13_lv_nmos w=0.15u l=4u ng=1 $ empties the capacitor over 20 to 70 ns, which spreads the kick on V_REF'

* sense PMOS powered from the capacitor, into VX
* VX has no pull-down while measuring. The sense PMOS charges it once the capacitor nears the
* cascode's source, and S1 flips when VX reaches its threshold. The current at that point follows
* the ramp's slope, so the trip sits a fixed number of kT/q below the cascode's source and no
* static path hangs on V_REF'.
xsp vx vrefp ramp vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ one finger of xcas, so that it trips a fixed number of kT/q below it
* VX is emptied only once run falls. After done it follows the capacitor down through the
* sense PMOS and stops near V_REF' plus a threshold, so the sense PMOS is off when VX falls.
xsr vx runb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, holds VX low while run is low

* first restoring stage, starved and latched by done
* The pull-up holds S1 high while run is low, which holds done low.
xs1h s1h done vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ limits the current near the trip point, and opens at done
xs1p s1 vx s1h vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, small load on VX
xs1n s1 vx s1f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, small load on VX
xs1l s1 done s1f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ holds S1 low after the capacitor is emptied
xs1f s1f run vss vss sg13_lv_nmos w=0.15u l=1u ng=1 $ as the header, and open while run is low
xs1e s1 run vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, only holds S1 while run is low

* output stage
xdp done s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ drives the controller input and 4 fF of routing
xdn done s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives the controller input and 4 fF of routing

* wire loads
xwrg rg vss cparasitic c=3f $ gate line along the stack, about 15 um of Metal1
xwrd rd vss cparasitic c=0.5f
xwramp ramp vss cparasitic c=1f
xwvx vx vss cparasitic c=0.5f
xwvrefp vrefp vss cparasitic c=3f $ V_REF' feed from the lttc

.ends replica
