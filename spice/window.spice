* window: three skewed sense inverters on V_REF', flags high far from the lttc's trip point

.subckt window vrefp vout en far_above far_below deep_below vdd vss

* far above: a weak PMOS against a footer-limited pull-down
* The footer sits above the NMOS, so the NMOS source is on VSS. At slow_cold the NMOS and not
* the footer sets the current, and the undegenerated NMOS holds the edge out there.
xpa vxa vrefp vout vdd sg13_lv_pmos w=1.2u l=1u ng=4 $ 0.3 um fingers raise |Vt|, a shift that grows less with temperature than a W/L ratio
xfaa vxa en nfa vss sg13_lv_nmos w=0.15u l=5u ng=1 $ as the lttc footer, caps the current near 1 uA at the fast corners
xfab nfa en nsa vss sg13_lv_nmos w=0.15u l=5u ng=1 $ second half, as the lttc
xna nsa vrefp vss vss sg13_lv_nmos w=1.4u l=1.4u ng=1 $ 2 um2, because at slow_cold its threshold sets most of the mismatch

* far below: a strong PMOS against an NMOS-limited pull-down
xpb vxb vrefp vout vdd sg13_lv_pmos w=1.5u l=0.35u ng=2 $ short, for strength with little gate charge coupled to VOUT
xnb vxb vrefp nsb vss sg13_lv_nmos w=0.15u l=16u ng=1 $ weak, sets tens of nA at slow_cold and most of the edge there
xkb vxb vrefp nkb vss sg13_lv_nmos w=0.15u l=4u ng=1 $ second pull-down, held off by the diode at cold
xdb nkb nkb nsb vss sg13_lv_nmos w=2u l=1u ng=1 $ conducts only at hot and fast corners, where it pulls the edge back in
xfb nsb en vss vss sg13_lv_nmos w=0.5u l=2u ng=1 $ switch only, never limits

* deep below: as far below, with a stronger PMOS in its own n-well and a weaker pull-down
* The n-well is on VOUT, not VDD. Without the body effect the PMOS reaches about 140 mV at
* slow_cold with 14 nA, which a common-well PMOS does only at several times the gate area.
xpc vxc vrefp vout vout sg13_lv_pmos w=3u l=0.35u ng=3 $ 1 um2 for the mismatch and the edge depth
xnc vxc vrefp nsc vss sg13_lv_nmos w=0.15u l=64u ng=1 $ weaker than xnb by four, for the deeper edge at slow_cold
xkc vxc vrefp nkc vss sg13_lv_nmos w=0.15u l=4u ng=1 $ as xkb
xdc nkc nkc nsc vss sg13_lv_nmos w=2u l=1u ng=1 $ as xdb
xfc nsc en vss vss sg13_lv_nmos w=0.5u l=2u ng=1 $ as xfb

* far above chain, starved first stage as in the lttc
* The pull-up holds S1 high in power-down, which reads as inside the window.
xs1ah s1ah vss vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ limits the current near the edge
xs1ap s1a vxa s1ah vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, small load on VX
xs1an s1a vxa s1af vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, small load on VX
xs1af s1af en vss vss sg13_lv_nmos w=0.15u l=1u ng=1 $ as the header, and open in power-down
xs1ae s1a en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ only holds S1 in power-down
xoap far_above s1a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ drives the controller input
xoan far_above s1a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ drives the controller input

* far below chain
* Inside the window VX sits at VOUT, so the first stage's PMOS sees VDD - VOUT and conducts.
* The 4 um header and footer and a long PMOS hold that current near 200 nA at fast_hot.
xs1bh s1bh vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 $ starves the stage with VX at VOUT
xs1bp s1b vxb s1bh vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ long, halves that current again
xs1bn s1b vxb s1bf vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, small load on VX
xs1bf s1bf en vss vss sg13_lv_nmos w=0.15u l=4u ng=1 $ as the header, and open in power-down
xs1be s1b en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ only holds S1 in power-down
* The NAND with EN takes the flag low in power-down, where S1 is held high.
xs2bp s2b s1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ small load on the slow S1 edge
xs2be s2b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ holds S2 high in power-down
xs2bn s2b s1b s2bm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ stacked, twice the single width
xs2bm s2bm en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ stacked, twice the single width
xobp far_below s2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ drives the controller input
xobn far_below s2b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ drives the controller input

* deep below chain, as far below
xs1ch s1ch vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 $ as xs1bh
xs1cp s1c vxc s1ch vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ as xs1bp
xs1cn s1c vxc s1cf vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as xs1bn
xs1cf s1cf en vss vss sg13_lv_nmos w=0.15u l=4u ng=1 $ as xs1bf
xs1ce s1c en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ as xs1be
xs2cp s2c s1c vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xs2bp
xs2ce s2c en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xs2be
xs2cn s2c s1c s2cm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as xs2bn
xs2cm s2cm en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as xs2bm
xocp deep_below s2c vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xobp
xocn deep_below s2c vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as xobn

.ends window
