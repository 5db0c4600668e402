Block figures
=============

These are the figures of the benches that no row of the specification uses,
so the sign-off run leaves them out. They were made with
``signoff sim signoff/dldo.toml BENCH --corner CORNER`` on the schematic, and
are rerun by hand when a block changes. Each corner runs at its own supply
(1.2 V at typ, 1.08 V at the slow corners and 1.32 V at the fast ones).

Pass array
----------

The lsb bench holds VOUT at a fixed voltage and reads the current of one unit
and of the whole array at code 255, with every gate at 0 V. The plan asks for
at least 17 uA per unit at slow_hot and VOUT = 0.875 V, so that code 255
carries 4 mA with 10% of the codes to spare, and estimates about 90 uA at
fast_cold, which sets the limit cycle.

.. list-table::
   :header-rows: 1

   * - Corner
     - unit at 0.875 V (uA)
     - unit at 0.9 V (uA)
     - code 255 at 0.875 V (mA)
   * - typ
     - 40.66
     - 38.71
     - 10.37
   * - slow_cold
     - 20.35
     - 18.67
     - 5.19
   * - slow_hot
     - 18.73
     - 17.08
     - 4.78
   * - fast_cold
     - 80.08
     - 77.58
     - 20.42
   * - fast_hot
     - 71.43
     - 69.05
     - 18.16

The unit meets the slow_hot floor with 10% to spare, and the fast_cold unit
is below the plan's estimate, so the spread is 4.3 rather than 5.

Comparator
----------

The lttc_delay bench ramps VOUT through the reference at 5 mV of overdrive
with the sense gate loading V_REF', and reads the delay from the crossing to
the restored output (the worse edge), the recovery of V_REF' after enable, and
the currents.

.. list-table::
   :header-rows: 1

   * - Corner
     - delay (ns)
     - V_REF' recovery (ns)
     - reference pin (uA)
     - whole block 5 mV off balance (uA)
   * - typ
     - 23.9
     - 49.5
     - 0.61
     - 1.51
   * - slow_cold
     - 35.4
     - 67.2
     - 0.24
     - 0.50
   * - fast_hot
     - 21.8
     - 38.6
     - 0.94
     - 3.93

The recovery is well inside the plan's 150 ns and the reference pin stays
below 1 uA. The delay is over the plan's 15 ns budget at every corner run
(see the design notes). These figures are from the first lttc schematic, and
slow_hot and fast_cold were not run on it. The tables under Corner crossings
give all five corners on the present schematic.

The drawn core, extracted with capacitance only and loaded by the extracted
latch, is slower, mostly through the wiring on VX and S1 (about 0.7 fF and
6.5 fF). These figures are from ``signoff sim signoff/dldo.toml lttc_delay
--corner typ,slow_cold,slow_hot,fast_cold,fast_hot`` with both blocks drawn.

.. list-table::
   :header-rows: 1

   * - Corner
     - delay (ns)
     - V_REF' recovery (ns)
     - reference pin (uA)
     - whole block 5 mV off balance (uA)
   * - typ
     - 26.1
     - 53.3
     - 0.61
     - 1.51
   * - slow_cold
     - 41.5
     - 70.6
     - 0.23
     - 0.50
   * - slow_hot
     - 39.0
     - 88.1
     - 0.44
     - 0.90
   * - fast_cold
     - 17.6
     - 31.6
     - 0.87
     - 3.57
   * - fast_hot
     - 22.9
     - 42.5
     - 0.94
     - 3.93

Comparator offset
-----------------

The offset bench sweeps VOUT through the reference in 0.05 mV steps with the
latch as the load, and takes the trip point minus 0.9 V. The specification's
row holds the sigma of 30 samples at typ on the extracted core. For a firmer
figure, ``make offset300`` runs the same bench with 300 samples at typ and at
slow_cold (``signoff sim signoff/dldo.toml offset --corner typ,slow_cold
--samples 300``), and signoff prints the sigma and the range of each corner.
signoff runs sample N with ``.option seed=N``, so the draw is the same on
every run, and the first 30 samples are those of the sign-off row. The table
is from that run with the drawn core extracted (capacitance only) and the
latch extracted as its load.

.. list-table::
   :header-rows: 1

   * - Corner
     - sigma (mV)
     - lowest sample (mV)
     - highest sample (mV)
   * - typ
     - 4.54
     - -11.98
     - 11.78
   * - slow_cold
     - 5.04
     - -10.88
     - 12.88

Both sigmas are well inside the 8 mV limit. The same target on the schematic,
before the core was drawn, gave 4.47 mV at typ and 4.90 mV at slow_cold. The
worst sample there was -12.48 mV at typ and -14.93 mV at slow_cold, both from
seed 266.

Window detector
---------------

The window block (``spice/window.spice``, schematic only) tells the controller
how far VOUT is from the lttc's trip point. It holds three more sense
inverters, all powered from VOUT and driven by the lttc's V_REF' (the lttc's
``vrefp`` port), so it needs no reference of its own and the VREF pin current
stays that of the lttc. Each core has a starved first stage on VDD like the
lttc's and a static output stage, which give a rail-to-rail flag.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vrefp
     - in
     - V_REF' of the lttc, gates only
   * - vout
     - in
     - VOUT, the supply of the three cores
   * - en
     - in
     - high to sense, low for power-down
   * - far_above
     - out
     - high while VOUT is more than dH above the trip point
   * - far_below
     - out
     - high while VOUT is more than dL below the trip point
   * - deep_below
     - out
     - high while VOUT is more than dB below the trip point
   * - vdd, vss
     - supply
     - the chains' supply and ground

In power-down every footer and first-stage footer is open, the first stages
are held high, and every flag is low, which reads as inside the window. The
window then draws only leakage (0.05 to 26 nA over the corners).

A plain width ratio, as the plan proposed, was not good enough. Its edges grew
about 2.5 times from slow_cold to fast_hot, because the shift is a multiple of
kT/q and the narrow PMOS runs into strong inversion at the fast corners. Each
core therefore adds a second mechanism that moves the other way.

.. list-table::
   :header-rows: 1

   * - Core
     - Sense PMOS (gate V_REF')
     - Pull-down
     - Why
   * - far above
     - 1.2/1 um, four 0.3 um fingers
     - two 0.15/5 um footers, then a 1.4/1.4 um NMOS with its source on VSS
     - The narrow fingers raise the PMOS threshold. At slow_cold the NMOS, not
       the footer, limits the current, and without the footer under its source
       it holds the edge out at the cold end.
   * - far below
     - 1.5/0.35 um
     - a 0.15/16 um NMOS with its source on VSS, in parallel with a 0.15/4 um
       NMOS over a 2/1 um diode
     - The long NMOS sets tens of nA and most of the edge at cold. The diode
       branch conducts only at the hot and fast corners and pulls the edge back
       in there.
   * - deep below
     - 3/0.35 um in its own n-well on VOUT
     - as far below, with a 0.15/64 um NMOS
     - Without the body effect the PMOS reaches the edge at slow_cold with about
       14 nA. A common-well PMOS would need several times the gate area.

The PMOS of the two lower cores are short so that they are strong for little
gate charge, which couples VOUT into V_REF'. Every core device is 0.5 um2 or
more. The first stages of the two lower cores sit with V_X at VOUT inside the
window, so their header and footer are 4 um long and their PMOS 0.5 um long.

The window bench (``benches/window.sp``) loads the lttc with the latch as the
offset bench does and hangs the window on its V_REF'. It sweeps VOUT from 0.6
to 1.1 V in 1 mV steps and then in 0.05 mV steps around each crossing, and
takes every edge from the lttc's own trip point in the same run. The
parameter ``kick`` (default 1) adds the transient described below. The rows
run with ``kick = 0``, so that their 150 sample runs cost about 2.3 s of CPU
each (5.5 CPU minutes in all).

The edges below are from ``signoff sim signoff/dldo.toml window --corner
typ,slow_cold,slow_hot,fast_cold,fast_hot -j 2``, which runs the 30 samples of
the rows at every corner, on 3469834 with the window's changes. The lttc is
the drawn core, extracted. Each cell gives the mean, the lowest and highest
sample, and the sigma in mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - far above, dH (40 to 120)
     - far below, dL (40 to 120)
     - deep below, dB (120 to 220)
   * - typ
     - 83.2, 76.0 to 91.6 (4.0)
     - 73.7, 68.0 to 80.0 (3.1)
     - 184.0, 175.3 to 193.5 (3.6)
   * - slow_cold
     - 89.8, 83.0 to 99.1 (3.9)
     - 58.3, 50.5 to 64.5 (3.9)
     - 141.2, 133.3 to 150.0 (3.6)
   * - slow_hot
     - 71.8, 65.0 to 79.4 (3.6)
     - 76.0, 71.2 to 82.5 (3.0)
     - 174.5, 165.8 to 183.8 (3.6)
   * - fast_cold
     - 90.7, 82.5 to 100.2 (4.5)
     - 65.0, 58.5 to 71.1 (3.3)
     - 182.9, 174.4 to 192.5 (3.6)
   * - fast_hot
     - 64.2, 55.1 to 73.8 (4.6)
     - 62.6, 57.4 to 69.5 (3.1)
     - 192.2, 184.3 to 201.0 (3.3)

The reference pin carried 0.22 to 0.97 uA over the same 150 samples, the
highest at fast_hot. The tightest margins are far below at slow_cold (10.5 mV)
and deep below at slow_cold (13.3 mV). The deep edge sits near 185 mV at typ,
above the plan's 150 mV, because slow_cold is the binding corner.

With ``kick = 1`` the bench then steps VOUT, in 2 ns, from 10 mV inside each
edge to 20 mV outside it and back, 1 us apart. It prints the largest
disturbance of V_REF' from its dc value (``vrefp_kick_mv``), the longest time
until V_REF' is back within 1 mV (``vrefp_settle_ns``) and the slowest flag.
V_REF' moves the lttc's trip point by about the same amount. The table is from
``signoff sim signoff/dldo.toml window --corner
typ,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 --at kick=1 -j 2`` on
the same tree. The current is the window's own, from VOUT and VDD together,
at VOUT = 0.9 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - current (uA)
     - kick (mV)
     - settling, inner edges (ns)
     - settling, deep edge (ns)
     - flag set, above / below / deep (ns)
     - flag clear, above / below / deep (ns)
   * - typ
     - 0.75
     - 4.3
     - 76
     - 150
     - 4 / 13 / 23
     - 8 / 45 / 131
   * - slow_cold
     - 0.25
     - 4.6
     - 105
     - 130
     - 5 / 34 / 100
     - 13 / 114 / 509
   * - slow_hot
     - 0.52
     - 4.2
     - 99
     - 216
     - 5 / 17 / 30
     - 12 / 55 / 175
   * - fast_cold
     - 1.49
     - 4.6
     - 62
     - 105
     - 3 / 9 / 16
     - 5 / 37 / 95
   * - fast_hot
     - 2.18
     - 6.5
     - 63
     - 136
     - 3 / 7 / 8
     - 7 / 27 / 74

Most of the kick comes at the end of the 2 ns step itself, when the gates of
the cores carry the VOUT step into V_REF'. At fast_hot the two lower cores
give the largest kicks (6.1 and 6.5 mV) as they switch back. The deep core
switches slowly, so V_REF' takes longest to settle after it. The deep flag's
set time at slow_cold is
set by the 14 nA of its pull-down, and its clear time by the 10 mV of
overdrive on the way back. The window adds 0.75 uA at typ, within the 3 uA
budget.

Replica of the pass unit
------------------------

The replica block (``spice/replica.spice``, schematic only) gives the
controller a measure of the pass unit's strength that depends neither on the
load nor on the output capacitor. When ``run`` rises, a copy of the pass unit
charges a MIM capacitor of its own from 0 V, and ``done`` rises when the
capacitor reaches a level near VREF. The controller counts the 50 ns clocks
from run to done, so a weak array gives a long count. After done the block
stops and empties its capacitor, and it draws only leakage until the next
run.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vrefp
     - in
     - V_REF' of the lttc, gates only (0.75 um2 of gate)
   * - run
     - in
     - high to measure, low holds the capacitor at 0 V
   * - done
     - out
     - high once the capacitor has reached the trip point, held until run falls
   * - vdd, vss
     - supply
     - supply and ground

The copy is a stack of 32 pass units in series (each 0.3/0.13 um, n-well on
VDD), with their gates on a common line that is at 0 V while measuring. The
pass unit at VOUT = 0.9 V has only VDD - 0.9 V across it (0.18 to 0.42 V), so
its current depends on the supply far more than that of the same device
charging a capacitor from 0 V. Its current at a drain of 0.4 V is 0.49 to 0.76
of the current at 0.9 V, mostly set by VDD. We therefore put a cascode PMOS
between the stack and the capacitor, with its gate on V_REF' and sized as the
lttc's M1. It holds the stack's drain where the lttc's reference inverter
holds VREF, and the stack charges the capacitor with the unit's operating
point for the whole ramp. In dc sweeps of the stack against its drain voltage,
with the charge time integrated from the swept current, a stack that charges
the capacitor directly gave a spread of 1.5 in count times unit current over
the five corners and the four supply crossings, against 1.1 to 1.2 with the
cascode. At the same drain voltage the ratio of the 32-unit stack's current
to the unit's moved by 4% over those nine points, and that of a single
0.3/4 um device by 1.8 times, because a long channel follows temperature and
process differently.

The sense PMOS is powered from the capacitor and has its gate on V_REF', as
the lttc's sense inverter is powered from VOUT. Its drain VX has no pull-down
while measuring. Once the capacitor nears the cascode's source, the sense
PMOS charges VX, and the starved first stage flips when VX reaches its
threshold. The current at that point follows the ramp's slope, so the trip
sits 50 to 100 mV below the cascode's source, at 0.83 to 0.94 V. The first
stage is latched by done. Done raises the stack's gate line, which stops the
stack and empties the capacitor through a 4 um long NMOS over 20 to 70 ns.
VX follows the capacitor down through the sense PMOS and is emptied only when
run falls, when the sense PMOS is already off.

A pull-down on VX in the lttc's way did not work here. A 0.15/32 um NMOS on
V_REF' moved 3 to 5 fC into V_REF' as VX rose (9 mV at slow_hot). A short
NMOS over a 40 um footer switched by run dumped the footer's channel charge
into VX, which gave up to 11 mV and a false done at fast_hot and 1.08 V. With
the footer's gate held at VDD instead, its 6 um2 of gate leak 17 nA at
fast_cold while run is low.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Why
   * - stack, xr1 to xr32
     - 32 x 0.3/0.13 in series
     - the pass unit itself, so the threshold and its spread are the unit's.
       In series, 32 carry 0.57 to 2.6 uA, which keeps the capacitor small.
   * - cascode, xcas
     - 1/0.5, two fingers
     - as the lttc's M1, so its source sits at VREF when the stack carries
       the lttc's reference current
   * - capacitor, xcap
     - MIM 10.6 x 10.6 (170 fF)
     - sets the count (see the bins below)
   * - reset, xrst
     - 0.15/4
     - empties the capacitor over 20 to 70 ns, which spreads the kick on V_REF'
   * - sense PMOS, xsp
     - 0.5/0.5
     - one finger of the cascode, so that the trip stays a fixed number of
       kT/q below the cascode's source
   * - VX reset, xsr
     - 0.15/0.13
     - holds VX low while run is low
   * - first stage
     - as the lttc's, header and footer 0.15/1
     - limits the current near the trip point. The header opens at done, and
       an NMOS on done holds S1 low.
   * - gate line NAND of run and S1
     - 0.15/1
     - takes the 32 gates to 0 V within a few ns

The capacitor takes 112 um2. The other 50 devices add an estimated 40 um2 if
they are placed beside it.

The replica bench (``benches/replica.sp``) instantiates the lttc with VREF =
0.9 V through 2 kohm, EN high and VOUT held at 0.9 V, so that V_REF' is that of
a regulating lttc (the drawn core, extracted). The window is not on V_REF' in
this bench, so the kicks below are without its gate capacitance. Run rises at
200 ns through 50 ohm with a 1 ns edge and falls after 16 clocks, and the run
fails if done is not high by then. The bench prints the time from run to done
(``t_done_ns``) and the same in clocks (``count_clocks``), the largest
excursion of V_REF' from its value before run (``vrefp_kick_mv``) and the
largest in each of three windows (the first 50 ns, from there until run falls,
and after run falls), the replica's supply current averaged from run to done
(``iq_on_ua``) and from 300 to 500 ns after run falls (``iq_off_na``), and the
current of one real pass unit at VOUT = 0.9 V from a separate pass array in the
same deck (``i_unit_0v9_ua``). A replica that tracks the unit gives the same
count times unit current everywhere.

The table is from these commands on the tree of commit 2a61021, the first at
the locked corners and the next two at the supply crossings::

   signoff sim signoff/dldo.toml replica --corner typ,slow_cold,slow_hot,fast_cold,fast_hot -j 2 --out build/replica
   signoff sim signoff/dldo.toml replica --corner slow_cold,slow_hot --at vdd=1.32 -j 2 --out build/replica_ss_1v32
   signoff sim signoff/dldo.toml replica --corner fast_cold,fast_hot --at vdd=1.08 -j 2 --out build/replica_ff_1v08

The MIM capacitor follows the corner's passives (wcs at the slow corners, bcs
at the fast ones, 1.1 and 0.9 times typical), so the passive crossings were
run as well, with the corners that ``make crossings`` writes to
build/blocks/crossings.toml, alone and at the supply crossings::

   signoff sim build/blocks/crossings.toml replica --corner slow_cold_bcs,slow_hot_bcs,fast_cold_wcs,fast_hot_wcs -j 2 --out build/replica_passives
   signoff sim build/blocks/crossings.toml replica --corner slow_cold_bcs,slow_hot_bcs --at vdd=1.32 -j 2 --out build/replica_ss_bcs_1v32
   signoff sim build/blocks/crossings.toml replica --corner fast_cold_wcs,fast_hot_wcs --at vdd=1.08 -j 2 --out build/replica_ff_wcs_1v08

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - MIM
     - count (clocks)
     - unit at 0.9 V (uA)
     - count x unit (uA clocks)
     - against typ
   * - typ
     - 1.20
     - typ
     - 2.936
     - 38.71
     - 113.6
     - 1.00
   * - slow_cold
     - 1.08
     - wcs
     - 7.012
     - 18.67
     - 130.9
     - 1.15
   * - slow_hot
     - 1.08
     - wcs
     - 6.593
     - 17.08
     - 112.6
     - 0.99
   * - fast_cold
     - 1.32
     - bcs
     - 1.383
     - 77.58
     - 107.2
     - 0.94
   * - fast_hot
     - 1.32
     - bcs
     - 1.485
     - 69.05
     - 102.6
     - 0.90
   * - slow_cold
     - 1.32
     - wcs
     - 2.691
     - 51.76
     - 139.3
     - 1.23
   * - slow_hot
     - 1.32
     - wcs
     - 2.797
     - 45.24
     - 126.5
     - 1.11
   * - fast_cold
     - 1.08
     - bcs
     - 3.103
     - 30.00
     - 93.1
     - 0.82
   * - fast_hot
     - 1.08
     - bcs
     - 3.192
     - 27.55
     - 87.9
     - 0.77
   * - slow_cold
     - 1.08
     - bcs
     - 5.878
     - 18.67
     - 109.8
     - 0.97
   * - slow_hot
     - 1.08
     - bcs
     - 5.523
     - 17.08
     - 94.3
     - 0.83
   * - fast_cold
     - 1.32
     - wcs
     - 1.636
     - 77.58
     - 126.9
     - 1.12
   * - fast_hot
     - 1.32
     - wcs
     - 1.761
     - 69.05
     - 121.6
     - 1.07
   * - slow_cold
     - 1.32
     - bcs
     - 2.272
     - 51.76
     - 117.6
     - 1.04
   * - slow_hot
     - 1.32
     - bcs
     - 2.356
     - 45.24
     - 106.6
     - 0.94
   * - fast_cold
     - 1.08
     - wcs
     - 3.698
     - 30.00
     - 111.0
     - 0.98
   * - fast_hot
     - 1.08
     - wcs
     - 3.807
     - 27.55
     - 104.9
     - 0.92

The unit current spans 4.5 times, and count times unit current stays within
0.90 to 1.15 of typ at the locked corners and within 0.77 to 1.23 over every
crossing. Two things set most of what is left. The MIM capacitor's 10% moves
the count alone, as slow_hot with bcs passives shows (5.52 against 6.59). The
cascode's source sits 0 to 90 mV above VREF (0.90 V at ff and 1.08 V, 0.99 V
at ss, 1.32 V and -40 C), because its current is the stack's while M1's is the
lttc's reference current (about 0.2 to 0.95 uA), and the two follow process,
supply and temperature differently. At ss and 1.32 V the stack then sees
about 0.33 V instead of the unit's 0.42 V and the count is high, and at ff and
1.08 V the reverse. The trip follows the cascode's source, which adds to both.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - MIM
     - kick (mV)
     - start / to run's fall / after (mV)
     - measuring (uA)
     - after run falls (nA)
   * - typ
     - 1.20
     - typ
     - 3.8
     - 3.8 / 3.3 / 1.5
     - 1.27
     - 1.19
   * - slow_cold
     - 1.08
     - wcs
     - 3.3
     - 3.3 / 2.0 / 1.7
     - 0.57
     - 0.42
   * - slow_hot
     - 1.08
     - wcs
     - 3.1
     - 1.9 / 3.1 / 1.4
     - 0.57
     - 0.70
   * - fast_cold
     - 1.32
     - bcs
     - 4.8
     - 4.8 / 4.6 / 1.8
     - 2.61
     - 2.74
   * - fast_hot
     - 1.32
     - bcs
     - 5.0
     - 4.0 / 5.0 / 1.1
     - 2.38
     - 16.91
   * - slow_cold
     - 1.32
     - wcs
     - 5.0
     - 5.0 / 3.9 / 1.7
     - 1.59
     - 0.52
   * - slow_hot
     - 1.32
     - wcs
     - 3.2
     - 3.2 / 3.2 / 1.4
     - 1.44
     - 0.99
   * - fast_cold
     - 1.08
     - bcs
     - 3.0
     - 3.0 / 2.7 / 1.8
     - 1.06
     - 1.23
   * - fast_hot
     - 1.08
     - bcs
     - 2.3
     - 2.3 / 2.3 / 1.2
     - 1.02
     - 12.09

The passive crossings give kicks of 2.1 to 5.8 mV, the largest at ss, 1.32 V,
-40 C with bcs passives, and the same currents. The kick in the first 50 ns
comes from the stack's drain rising to the cascode's source within a few ns.
It falls at the start of CHARGE, while VOUT is still far below the reference.
The kick before run falls comes from the sense PMOS as it turns on and from
the capacitor being emptied, and the kick after run falls from VX being
emptied. At the locked corners and supply crossings the start kick peaks 6 to
20 ns after run and is below 1.5 mV 40 ns after run, and V_REF' then stays
within about 1 mV until the sense PMOS turns on. It is back within 0.5 mV
90 ns after done and 40 ns after run falls. The current while measuring is
mostly the stack's, and after run falls only leakage is left.

With 10 mismatch samples at typ (``signoff sim signoff/dldo.toml replica
--corner typ --samples 10 -j 2 --out build/replica_samples``, seeds 1 to 10),
the count was 2.888 to 2.965 clocks (sigma 0.027) and the kick 3.65 to
4.07 mV. The single real unit of each sample carried 37.1 to 40.2 uA
(sigma 1.03 uA), so count times unit current (109.0 to 118.5) follows that one
unit's mismatch, which the array averages over its many units.

Bins
~~~~

We propose three bins with edges at 2 and 5 clocks (done within 100 ns and
within 250 ns of run). With a counter that sees done at the first clock edge
after it, the edges are counts of 2 and 5, after the synchronizer's fixed
latency is taken off.

.. list-table::
   :header-rows: 1

   * - Bin
     - Count (clocks)
     - Seen at
     - Unit at 0.9 V (uA)
   * - strong
     - 2 or less
     - fast corners
     - 69 to 78
   * - typical
     - over 2, up to 5
     - typ, ss at 1.32 V, ff at 1.08 V
     - 27.5 to 52
   * - weak
     - over 5
     - slow corners
     - 17 to 19

The capacitor is sized for these edges rather than for a count of 8 at
slow_hot. The strong edge has to fall between the fast corners with wcs
passives (1.76 clocks at fast_hot) and ss at 1.32 V with bcs passives
(2.27 at -40 C), whose units differ by only 1.3 times, and 170 fF puts it near
the middle. At slow_hot the count is then 6.6 clocks (5.5 with bcs passives). The
margins to the nearest edge, in clocks, are below.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - MIM own / crossed
     - Bin
     - Margin own / crossed (clocks)
   * - typ
     - 1.20
     - typ
     - typical
     - 0.94
   * - slow_cold
     - 1.08
     - wcs / bcs
     - weak
     - 2.01 / 0.88
   * - slow_hot
     - 1.08
     - wcs / bcs
     - weak
     - 1.59 / 0.52
   * - fast_cold
     - 1.32
     - bcs / wcs
     - strong
     - 0.62 / 0.36
   * - fast_hot
     - 1.32
     - bcs / wcs
     - strong
     - 0.51 / 0.24
   * - slow_cold
     - 1.32
     - wcs / bcs
     - typical
     - 0.69 / 0.27
   * - slow_hot
     - 1.32
     - wcs / bcs
     - typical
     - 0.80 / 0.36
   * - fast_cold
     - 1.08
     - bcs / wcs
     - typical
     - 1.10 / 1.30
   * - fast_hot
     - 1.08
     - bcs / wcs
     - typical
     - 1.19 / 1.19

The thinnest margins, 0.24 and 0.27 clocks (12 and 14 ns), are at the strong
edge, about nine times the mismatch sigma at typ. A fourth bin would have to
split the typical one, but an edge at 3 clocks would leave 0.06 to 0.31 clocks
between typ, ss at 1.32 V and ff at 1.08 V, which is too little.

Not done yet:

- The block is neither in spice/dldo.spice nor wired to the controller, which
  still takes its wake-up class from the charge time.
- There is no layout. The capacitor node's wiring and the MIM's own parasitic
  capacitance will lengthen the count, so the capacitor must be trimmed after
  extraction to keep the strong edge centred.
- The cascode's source error sets most of the spread at the supply crossings.
  Holding the stack's drain at VREF with an amplifier rather than a cascode on
  V_REF' would remove most of it, at some current and area.
- The bench has no rows in the specification, and the mismatch samples were
  run at typ only.

Quiescent current
-----------------

The quiescent bench runs the whole regulator at typ and the controller as kit
standard cells, started in the regulating state with no load: VOUT and every
node inside the controller's flip-flops and clock gates and inside the latch
are set by .ic from benches/quiescent_state.inc, and the clock is shifted to
the phase of that state. It averages the supply and reference-pin current from
0.1 to 0.5 us while VOUT is within 20 mV of 0.9 V and READY is high. The state
is that of the woken harness (benches/quiescent.inc: wake-up with 0.2 mA into
1 nF, the load ramped to zero from 1.0 to 2.0 us) at 2.5125 us, and
``make quiescent-state`` writes it again. quiescent_wake is the woken harness
on kit cells, averaged from 2.2 to 2.6 us, and quiescent_analog the same with
the controller through d_cosim, whose bridges draw nothing from the supply, so
it gives the analog blocks' share. All three were run with ``signoff sim
signoff/dldo.toml BENCH --corner typ`` on the drawn core and latch.

.. list-table::
   :header-rows: 1

   * - Part
     - current at typ (uA)
     - VOUT in the window (V)
   * - whole macro, started in the regulating state (quiescent)
     - 10.616
     - 0.9093 to 0.9095
   * - whole macro, woken (quiescent_wake)
     - 10.613
     - 0.9095 to 0.9098
   * - analog blocks, woken (quiescent_analog)
     - 1.741
     - 0.9096 to 0.9099
   * - standard-cell controller, by difference
     - 8.87
     - -

The second revision (318 cells, woken with 0.5 mA) read 10.84, 2.39 and
8.45 uA. The controller's share grew by the half-LSB flip-flop, which is
clocked in TRACK, and the leakage of 96 more cells. The analog share is
0.65 uA lower; VOUT sits 6 mV higher in this window, and the cause was not
looked into further. The first cut read 25.78 and 13.46 uA in a window that
still held the bleed and the array kicks after a no-load wake-up. In the
present window the code is 0 and TRACK has seen its first "below", so only
the accumulator, code, half-LSB and decision flip-flops and the clock gates
are clocked, and no array kick falls in it (see the design notes).

Load starting on READY
----------------------

A load domain can take READY (DOUT with TEST low) as its own enable, so that
its load arrives just as the controller enters TRACK after a wake-up. The
ready_load bench (``benches/ready_load.sp``) wakes the regulator from EN at
110 ns with 0.2 mA, folded back below 0.2 V as in the other benches, into the
capacitor ``cl`` (2 nF unless the run sets ``--at cl=1n``). A bench source
outside the macro watches DOUT, and when DOUT crosses half the supply the load
ramps to 3 mA in 10 ns (a comparator and an XSPICE slew block). Every figure
is counted from the rise of READY:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - t_ready_us
     - READY's rise through half the supply, from EN's rise
   * - vout_min_v
     - lowest VOUT from READY to the end of the run
   * - t_below_0v6_us
     - total time below 0.6 V from READY to the end of the run
   * - t_settle_us
     - time from READY until VOUT is back within 25 mV of 0.9 V and stays
       there to the end of the run

The rows ready_load_floor (at least 0.6 V) and ready_load_settle (at most
3 us) hold these at every corner into 1 and 2 nF. ready_load_settle gates
since the fifth revision of the controller met it, and ready_load_floor is a
stretch row until the unclocked deep path lands. The fifth revision's runs
are in the controller description ("READY armed, fifth revision"). The run ends 3.5 us after READY, whenever READY comes. The deck halts the
transient with ngspice's ``stop when`` at the first time point past READY,
sets a second halt 3.5 us later and resumes. A settling time within the row's
3 us therefore leaves VOUT in the band for at least the last 0.5 us. A run
that ends outside the band gives no settling time and its post fails, as does
a run without a rise of READY or one that ends short of READY plus 3.5 us.

A run takes 90 to 124 s of CPU time, and the ten runs of the two rows took
17.3 CPU minutes (1037 s user, two runs at a time). That is more than the
6 CPU minutes that the clean CI run of f0c25e3 left inside the 200 minute
bound, so the forced bench's hold per code and the loaded wake-up runs were
shortened first (design notes, "Forced bench at two clocks a code").

The fourth revision of the controller cannot carry this load at most corners.
The table gives every run of ``signoff sim signoff/dldo.toml ready_load
--corner typ,slow_cold,slow_hot,fast_cold,fast_hot --at cl=1n,2n -j 2`` on the
tree of 6d4bfa4, with the drawn core and latch extracted. The runs marked none
ended outside the band, so signoff printed no figure for them, and their other
figures are taken from each run's post.log. The last column is the time from
the first to the last file of each run folder, which for one ngspice thread
is its CPU time (1054 s in all against 1037 s user for the command).

.. list-table::
   :header-rows: 1

   * - Corner
     - cl (nF)
     - t_ready_us
     - vout_min_v
     - t_below_0v6_us
     - t_settle_us
     - VOUT at the end (V)
     - CPU (s)
   * - typ
     - 1
     - 0.9410
     - 0.5291
     - 0.0893
     - 1.0188
     - 0.898
     - 105
   * - typ
     - 2
     - 1.3410
     - 0.0874
     - 3.2714
     - none
     - 0.562
     - 108
   * - slow_cold
     - 1
     - 1.1413
     - 0.0459
     - 3.3849
     - none
     - 0.180
     - 101
   * - slow_cold
     - 2
     - 2.4413
     - 0.0668
     - 3.2787
     - none
     - 0.177
     - 124
   * - slow_hot
     - 1
     - 1.0913
     - 0.0445
     - 3.3879
     - none
     - 0.175
     - 90
   * - slow_hot
     - 2
     - 2.3413
     - 0.0724
     - 3.2726
     - none
     - 0.179
     - 118
   * - fast_cold
     - 1
     - 0.9909
     - 0.5530
     - 0.0316
     - 0.7366
     - 0.901
     - 115
   * - fast_cold
     - 2
     - 1.0909
     - 0.6342
     - 0
     - 1.0750
     - 0.901
     - 109
   * - fast_hot
     - 1
     - 0.9909
     - 0.5399
     - 0.0433
     - 0.6416
     - 0.894
     - 91
   * - fast_hot
     - 2
     - 1.5909
     - 0.1408
     - 2.0961
     - none
     - 0.935
     - 93

Only fast_cold into 2 nF stays above 0.6 V. Into 1 nF typ and the fast
corners dip to 0.53 to 0.55 V and settle within 1.02 us. At the slow corners
VOUT falls to 0.04 to 0.07 V into either capacitor and is still near 0.18 V
at the end of the run. At typ and fast_hot into 2 nF it falls to 0.09 and
0.14 V, and at the end it is climbing through 0.56 V at typ and has overshot
to 0.935 V at fast_hot.

Corner crossings
----------------

Each locked corner pairs a process with one supply and one set of passives.
Before the corners count as closed, the specification asks for every block
bench to be run once at the crossings that its ranges allow. We run ss at
1.32 V and ff at 1.08 V, each at both temperatures with the corner's own
passives, and ss with bcs passives and ff with wcs passives, each at its
corner's own supply and temperature. ``make crossings`` runs lsb, lttc_delay
and offset at these eight crossings and, for reference, at the five locked
corners, and the wakeup bench over load at the four supply crossings (see
Wake-up over load). The supply crossings are the locked corners run with
``--at vdd=1.32`` or ``--at vdd=1.08``. signoff sim takes ``--at res=bcs`` as
a deck parameter rather than a model corner, so the passive crossings are four
more corners in a configuration that the target writes to
build/blocks/crossings.toml. That configuration includes signoff/dldo.toml and
is kept out of signoff/ because CI runs every configuration there. The offset
bench runs once without mismatch (``--samples 0``) and then as 30 samples with
seeds 1 to 30.

The figures are from the schematic, with each lttc footer drawn as two 5 um
halves in series, two fingers in the latch's input and cross-coupled pairs,
and no wire loads in either block. The first lttc, with its wire loads, was 1
to 5 ns slower (compare the table under Comparator).

Every block works at every crossing. Each run found its trip point, V_REF' was
back within 2 mV before the first step, and both decision edges were seen.

Pass array
~~~~~~~~~~

The unit current follows the supply and ignores the passives, since the lsb
bench solves operating points only. At ss and 1.32 V the unit carries
53.27 uA at -40 C, well below the 80.08 uA of fast_cold, so the largest LSB
and the limit cycle are still set at fast_cold. At ff and 1.08 V it drops to
30.42 uA at 85 C. No crossing goes below the 18.73 uA of slow_hot, and the
plan's 17 uA floor keeps its 10% margin. The locked corners are in the table under Pass array.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
     - unit at 0.875 V (uA)
     - unit at 0.9 V (uA)
     - code 255 at 0.875 V (mA)
   * - slow_cold vdd=1.32
     - ss
     - 1.32
     - -40
     - wcs
     - 53.27
     - 51.76
     - 13.58
   * - slow_hot vdd=1.32
     - ss
     - 1.32
     - 85
     - wcs
     - 46.66
     - 45.24
     - 11.90
   * - fast_cold vdd=1.08
     - ff
     - 1.08
     - -40
     - bcs
     - 32.99
     - 30.00
     - 8.41
   * - fast_hot vdd=1.08
     - ff
     - 1.08
     - 85
     - bcs
     - 30.41
     - 27.55
     - 7.71
   * - slow_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
     - 20.35
     - 18.67
     - 5.19
   * - slow_hot_bcs
     - ss
     - 1.08
     - 85
     - bcs
     - 18.73
     - 17.08
     - 4.78
   * - fast_cold_wcs
     - ff
     - 1.32
     - -40
     - wcs
     - 80.08
     - 77.58
     - 20.42
   * - fast_hot_wcs
     - ff
     - 1.32
     - 85
     - wcs
     - 71.43
     - 69.05
     - 18.16

Comparator
~~~~~~~~~~

A higher supply raises the threshold of the core PMOS, whose n-well is on
VDD, and takes current from the core. ss at 1.32 V and -40 C is therefore the
slowest case, at 34.3 ns against 30.8 ns at slow_cold, with 0.42 uA in the
whole block. At ff and 1.08 V the reverse happens, and the reference pin
reaches 0.93 uA at -40 C, still below the 0.94 uA of fast_hot and the plan's
1 uA. The recovery follows the capacitor on V_REF'. bcs passives at ss save 10
to 12 ns and wcs passives at ff add 5 to 6 ns. The longest recovery is 83.1 ns
at slow_hot, inside the plan's 150 ns. The delay is over the plan's 15 ns
budget at every corner and crossing, as on the pending list, and the
crossings raise the worst case by 3.5 ns.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
     - delay (ns)
     - V_REF' recovery (ns)
     - reference pin (uA)
     - whole block 5 mV off balance (uA)
   * - typ
     - tt
     - 1.20
     - 27
     - typ
     - 21.7
     - 50.2
     - 0.61
     - 1.51
   * - slow_cold
     - ss
     - 1.08
     - -40
     - wcs
     - 30.8
     - 67.4
     - 0.23
     - 0.50
   * - slow_hot
     - ss
     - 1.08
     - 85
     - wcs
     - 30.4
     - 83.1
     - 0.44
     - 0.90
   * - fast_cold
     - ff
     - 1.32
     - -40
     - bcs
     - 15.5
     - 29.7
     - 0.87
     - 3.57
   * - fast_hot
     - ff
     - 1.32
     - 85
     - bcs
     - 20.4
     - 39.5
     - 0.94
     - 3.93
   * - slow_cold vdd=1.32
     - ss
     - 1.32
     - -40
     - wcs
     - 34.3
     - 70.1
     - 0.18
     - 0.42
   * - slow_hot vdd=1.32
     - ss
     - 1.32
     - 85
     - wcs
     - 29.6
     - 76.8
     - 0.42
     - 1.33
   * - fast_cold vdd=1.08
     - ff
     - 1.08
     - -40
     - bcs
     - 15.4
     - 30.7
     - 0.93
     - 2.02
   * - fast_hot vdd=1.08
     - ff
     - 1.08
     - 85
     - bcs
     - 21.6
     - 42.5
     - 0.92
     - 2.38
   * - slow_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
     - 31.0
     - 57.2
     - 0.23
     - 0.50
   * - slow_hot_bcs
     - ss
     - 1.08
     - 85
     - bcs
     - 30.5
     - 71.1
     - 0.44
     - 0.90
   * - fast_cold_wcs
     - ff
     - 1.32
     - -40
     - wcs
     - 15.6
     - 34.5
     - 0.87
     - 3.57
   * - fast_hot_wcs
     - ff
     - 1.32
     - 85
     - wcs
     - 20.5
     - 45.6
     - 0.94
     - 3.93

Offset
~~~~~~

The systematic offset moves with the supply, because the first restoring
stage trips near half of VDD and the sense gain divides the difference. At
ss, 1.32 V and -40 C it reaches 4.12 mV, over the plan's 3 mV budget for
systematic offset, and at ff, 1.08 V and 85 C it is -2.72 mV. The sigma of 30
samples stays between 4.62 and 4.84 mV everywhere, well inside the 8 mV
limit. The passives move neither figure, because the sweep is a dc one and the
only passives in the lttc are capacitors.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
     - without mismatch (mV)
     - sigma of 30 samples (mV)
     - lowest sample (mV)
     - highest sample (mV)
   * - typ
     - tt
     - 1.20
     - 27
     - typ
     - 0.72
     - 4.65
     - -10.93
     - 9.43
   * - slow_cold
     - ss
     - 1.08
     - -40
     - wcs
     - 1.43
     - 4.62
     - -10.62
     - 9.78
   * - slow_hot
     - ss
     - 1.08
     - 85
     - wcs
     - -0.03
     - 4.62
     - -11.62
     - 8.78
   * - fast_cold
     - ff
     - 1.32
     - -40
     - bcs
     - 1.14
     - 4.68
     - -10.43
     - 9.73
   * - fast_hot
     - ff
     - 1.32
     - 85
     - bcs
     - -0.68
     - 4.77
     - -12.18
     - 8.22
   * - slow_cold vdd=1.32
     - ss
     - 1.32
     - -40
     - wcs
     - 4.12
     - 4.84
     - -8.43
     - 13.07
   * - slow_hot vdd=1.32
     - ss
     - 1.32
     - 85
     - wcs
     - 2.43
     - 4.64
     - -9.37
     - 11.03
   * - fast_cold vdd=1.08
     - ff
     - 1.08
     - -40
     - bcs
     - -1.12
     - 4.65
     - -12.53
     - 7.67
   * - fast_hot vdd=1.08
     - ff
     - 1.08
     - 85
     - bcs
     - -2.72
     - 4.75
     - -14.08
     - 6.32
   * - slow_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
     - 1.43
     - 4.62
     - -10.62
     - 9.78
   * - slow_hot_bcs
     - ss
     - 1.08
     - 85
     - bcs
     - -0.03
     - 4.62
     - -11.62
     - 8.78
   * - fast_cold_wcs
     - ff
     - 1.32
     - -40
     - wcs
     - 1.14
     - 4.68
     - -10.43
     - 9.73
   * - fast_hot_wcs
     - ff
     - 1.32
     - 85
     - wcs
     - -0.68
     - 4.77
     - -12.18
     - 8.22

Latch
~~~~~

The latch bench (``signoff sim signoff/sa_latch.toml latch``, drawn latch
extracted) makes no wrong decision at the supply crossings either. Its clock to
Q is no worse than at the locked corners, where slow_cold gives 1.99 ns.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - decision errors
     - decisions counted
     - clock to Q (ns)
   * - slow_cold vdd=1.32
     - ss
     - 1.32
     - -40
     - 0
     - 11
     - 0.99
   * - slow_hot vdd=1.32
     - ss
     - 1.32
     - 85
     - 0
     - 11
     - 1.00
   * - fast_cold vdd=1.08
     - ff
     - 1.08
     - -40
     - 0
     - 11
     - 1.03
   * - fast_hot vdd=1.08
     - ff
     - 1.08
     - 85
     - 0
     - 11
     - 0.96

The latch has no passive of the kit, so the passive crossings were not run on
it.

Whole regulator
~~~~~~~~~~~~~~~

The wakeup bench at 0.3, 2 and 4 mA and the loadstep bench were run at the
supply crossings with ``signoff sim signoff/dldo.toml BENCH --corner CORNER
--at vdd=1.32`` (or 1.08) and ``--at iload=0.3m,2m,4m``, with the controller
of the third revision (wake-up classes) through d_cosim and the drawn core and
latch extracted. Every figure is inside its row (2 us, 150 mV and 3 us); the
least margin is the wake-up at 2 mA at ss, 85 C and 1.32 V (1.79 us, 10%).
The error bench runs at all three supplies at every corner in the sign-off
run, so it was not run here. The second revision's figures at the same
crossings were 1.28 to 1.38 us at 2 mA and 0.81 to 1.53 us at 4 mA.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - wake-up at 0.3 mA (us)
     - wake-up at 2 mA (us)
     - wake-up at 4 mA (us)
     - load-step undershoot (mV)
     - load-step settling (us)
   * - slow_cold vdd=1.32
     - ss
     - 1.32
     - -40
     - 1.44
     - 1.51
     - 1.49
     - 43.6
     - 1.12
   * - slow_hot vdd=1.32
     - ss
     - 1.32
     - 85
     - 1.25
     - 1.79
     - 1.21
     - 78.6
     - 1.87
   * - fast_cold vdd=1.08
     - ff
     - 1.08
     - -40
     - 0.98
     - 0.91
     - 1.41
     - 62.9
     - 1.06
   * - fast_hot vdd=1.08
     - ff
     - 1.08
     - 85
     - 0.87
     - 0.95
     - 1.63
     - 53.9
     - 1.02

Wake-up over load
~~~~~~~~~~~~~~~~~

``make crossings-wakeup``, which ``make crossings`` runs first, takes the
wakeup bench from no load to 4 mA in 0.5 mA steps at the four supply
crossings, with the controller through d_cosim. It runs one command for each
supply, two simulations at a time unless ``WAKEUP_JOBS`` says otherwise::

   signoff sim signoff/dldo.toml wakeup -j 2 --corner slow_cold,slow_hot --at vdd=1.32 --at iload=0,0.5m,1m,1.5m,2m,2.5m,3m,3.5m,4m --out build/blocks/wakeup/vdd_1v32
   signoff sim signoff/dldo.toml wakeup -j 2 --corner fast_cold,fast_hot --at vdd=1.08 --at iload=0,0.5m,1m,1.5m,2m,2.5m,3m,3.5m,4m --out build/blocks/wakeup/vdd_1v08

These are 36 runs of 4 us, about 20 CPU minutes. A no-load wake-up can rest
above the band past the end of its run and then gives no figure, so the target
goes on after such a run. Each log in build/blocks/wakeup starts with its
command, and scripts/crossings_wakeup.py reads them, lists every run that gave
no figure with the reason from the log, and writes the tables below. It fails
and leaves the tables as they were if a run has no line at all in its log.

Besides the wake-up time, the tables give the highest and the lowest VOUT
after CHARGE. CHARGE drives the first code that the array shows after EN
(170), and it ends at the first clock at which the code leaves it. From there
to the end of the run, the highest VOUT shows how far the search overshoots
and the lowest how deep the first reversals go. A wake-up whose code never
leaves the charge code gives no figure. For a quick check the crossings and
loads can be narrowed, for example ``make crossings-wakeup
WAKEUP_CROSSINGS=slow_hot@1.32 WAKEUP_LOADS=0.5m,4m``.

.. crossings-wakeup begin

Written by scripts/crossings_wakeup.py from the logs of make crossings-wakeup on the tree of commit e6d5f0c with uncommitted changes. The commands were:

- ``signoff sim signoff/dldo.toml wakeup -j 5 --corner slow_cold,slow_hot --at vdd=1.32 --at iload=0,0.5m,1m,1.5m,2m,2.5m,3m,3.5m,4m --out build/blocks/wakeup/vdd_1v32``
- ``signoff sim signoff/dldo.toml wakeup -j 5 --corner fast_cold,fast_hot --at vdd=1.08 --at iload=0,0.5m,1m,1.5m,2m,2.5m,3m,3.5m,4m --out build/blocks/wakeup/vdd_1v08``

.. list-table:: Wake-up time (us)
   :header-rows: 1

   * - Load (mA)
     - slow_cold vdd=1.32
     - slow_hot vdd=1.32
     - fast_cold vdd=1.08
     - fast_hot vdd=1.08
   * - 0
     - none
     - 1.6528
     - 1.2379
     - 1.0322
   * - 0.5
     - 1.3669
     - 0.9399
     - 0.8023
     - 1.0396
   * - 1
     - 1.5743
     - 1.2501
     - 1.1015
     - 1.2115
   * - 1.5
     - 1.0333
     - 1.3177
     - 1.0929
     - 0.9713
   * - 2
     - 1.2417
     - 1.3718
     - 0.9056
     - 0.9487
   * - 2.5
     - 1.5611
     - 1.4508
     - 0.9623
     - 1.3295
   * - 3
     - 1.3868
     - 1.1715
     - 1.1022
     - 1.4742
   * - 3.5
     - 1.2421
     - 1.6169
     - 1.2642
     - 1.626
   * - 4
     - 1.6329
     - 1.2051
     - 1.4065
     - 1.6351

.. list-table:: Highest and lowest VOUT after CHARGE (V)
   :header-rows: 1

   * - Load (mA)
     - slow_cold vdd=1.32
     - slow_hot vdd=1.32
     - fast_cold vdd=1.08
     - fast_hot vdd=1.08
   * - 0
     - none
     - 1.2087 / 0.8742
     - 1.0415 / 0.8624
     - 1.0288 / 0.8594
   * - 0.5
     - 1.2304 / 0.7996
     - 1.1755 / 0.8441
     - 1.0198 / 0.8444
     - 1.0496 / 0.8562
   * - 1
     - 1.2051 / 0.7836
     - 1.1431 / 0.8089
     - 1.0398 / 0.8073
     - 1.0299 / 0.7792
   * - 1.5
     - 1.178 / 0.7417
     - 1.2133 / 0.7416
     - 1.0217 / 0.771
     - 1.009 / 0.8446
   * - 2
     - 1.1489 / 0.742
     - 1.1846 / 0.6582
     - 1.0023 / 0.777
     - 0.9865 / 0.7569
   * - 2.5
     - 1.1177 / 0.6182
     - 1.1535 / 0.6907
     - 0.9811 / 0.7977
     - 0.9842 / 0.6099
   * - 3
     - 1.0842 / 0.6401
     - 1.1195 / 0.7368
     - 0.9577 / 0.7226
     - 0.9618 / 0.4767
   * - 3.5
     - 1.1527 / 0.6983
     - 1.0824 / 0.5954
     - 0.9571 / 0.613
     - 0.9375 / 0.58
   * - 4
     - 1.1228 / 0.5601
     - 1.042 / 0.674
     - 0.9338 / 0.4959
     - 0.9239 / 0.4642

The runs marked none gave no figure:

- slow_cold vdd=1.32, 0 mA: the post of bench wakeup exited with 1: figures.py wakeup: VOUT never stayed within 20 mV for 500 ns

.. crossings-wakeup end

With the fourth revision every loaded wake-up at the crossings holds the band
within the specification's 2 us. With the STRONG class's search start of
step 16 and kick 24 the thinnest is fast_hot at 1.08 V and 4 mA, 1.635 us
(18% margin); before it, slow_cold at 1.32 V and 3 mA took 1.956 us (2%), and
now 1.387 us. At the crossings the unit current differs from the corner's own
supply (about 52 uA at 0.9 V at slow_cold and 1.32 V against 19 uA at
1.08 V), so the searches of the classes, which were chosen on the own-supply
unit tables, overshoot by more LSB or fewer; the lever left is a class start
scaled by the charge time, checked in the loop model at the crossings first.
With no load, slow_cold at 1.32 V rests above the band past the 4 us of the
run, the weakness of the no-load wake-up listed in ``signoff/pending``.
