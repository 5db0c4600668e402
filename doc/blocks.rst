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

The second revision (318 cells, woken with 0.5 mA) read 10.84, 2.39 and
8.45 uA. The controller's share grew by the half-LSB flip-flop, which is
clocked in TRACK, and the leakage of 96 more cells. The analog share is
0.65 uA lower; VOUT sits 6 mV higher in this window, and the cause was not
looked into further. The first cut read 25.78 and 13.46 uA in a window that
still held the bleed and the array kicks after a no-load wake-up. In the
present window the code is 0 and TRACK has seen its first "below", so only
the accumulator, code, half-LSB and decision flip-flops and the clock gates
are clocked, and no array kick falls in it (see the design notes).

Corner crossings
----------------

Each locked corner pairs a process with one supply and one set of passives.
Before the corners count as closed, the specification asks for every block
bench to be run once at the crossings that its ranges allow. We run ss at
1.32 V and ff at 1.08 V, each at both temperatures with the corner's own
passives, and ss with bcs passives and ff with wcs passives, each at its
corner's own supply and temperature. ``make crossings`` runs lsb, lttc_delay
and offset at these eight crossings and, for reference, at the five locked
corners. The supply crossings are the locked corners run with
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
