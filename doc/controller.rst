Controller
==========

The controller drives the 8-bit code of the pass array from one comparator
decision per clock and the three flags of the window detector. At wake-up it
charges the output with a fixed code until the first "above" or for at most
14 clocks, then runs a search whose step halves at each reversal, and finally
tracks the load one LSB per clock with a proportional kick. The number of
clocks that the charge took sorts the wake-up into one of four classes, which
set where the search starts, its step and its kick, and in the fastest class a
half-LSB walk in TRACK. Once TRACK has turned from "above" to "below" for
the first time, READY rises and the window takes over whenever VOUT leaves
it: outside the inner edges the code moves by a quarter of itself each clock,
and below the deep edge the search restarts upward from the present code. The StrongARM latch samples the comparator, and
the controller samples the flags, on the rising edge of CLK, and every
controller register updates on the next falling edge, so a new code reaches
the array half a clock (25 ns at 20 MHz) after the sample.

Operation
---------

CLK is gated at the macro input by EN through a kit clock-gate cell
(sg13g2_lgcp_1), and the two-flip-flop enable synchroniser runs on the gated
clock. EN low resets every register asynchronously and stops the gated clock.
In the text below dec is the latched decision (1 means VOUT below VREF) and
sat() clamps to 0..255.

.. list-table::
   :header-rows: 1

   * - State
     - Entered
     - At each falling edge
   * - OFF
     - EN low
     - code 0, pd 1, latch_en 0, bleed 0, ready 0
   * - CHARGE
     - two synchroniser clocks after EN rises, or TEST falling
     - code = CHARGE_CODE, pd 0, latch_en 1, ready 0. The first dec = 0 moves
       to SEARCH with the class of the clocks spent in CHARGE (table below):
       acc, step and kick are the class's, code = sat(acc - kick) and
       last = 0. If dec is still 1 at the CHARGE_CLOCKS-th falling edge, the
       load draws more than the charge code carries, and SEARCH starts upward
       instead in the SLOW class with acc = sat(CHARGE_CODE + SLOW_STEP),
       code = sat(acc + SLOW_KICK) and last = 1.
   * - SEARCH
     - first "above" decision
     - if dec differs from last, step = max(1, step >> 1). Then
       acc = sat(acc +/- step) and code = sat(acc +/- kick) in the direction
       of dec, and last = dec. Once step is 1 after the update the next state
       is TRACK.
   * - TRACK
     - step reaches 1
     - inside the window, or until TRACK is settled (its first turn from
       "above" to "below"): acc = sat(acc +/- 1), code = sat(acc +/- P) in
       the direction of dec; in the STRONG class {acc, half} moves by one
       instead, half an LSB, clamped to 0..511. Once settled, with far_below
       and share = max(1, acc >> SHIFT_BELOW), or run_share if the clock
       before also stepped up from below: acc = sat(acc + share) and
       code = sat(acc + 2 share + P), and run_share = share; with
       far_above: acc = sat(acc - max(FLOOR_ABOVE, acc >> SHIFT_ABOVE)) and
       code = sat(acc - (2 (acc >> SHIFT_ABOVE) + P)), the shift taken of acc
       before the update. With deep_below the state goes back to SEARCH with
       acc = sat(acc + BOOST_STEP), code = sat(acc + BOOST_KICK), step
       BOOST_STEP, and that search halves its step at every clock. ready is
       settled itself: 1 from TRACK's first turn from "above" to "below", and
       held through such a search until EN falls, TEST rises or CHARGE
       restarts
   * - illegal codes 5 to 7
     - never in operation
     - next state OFF, code 0
   * - FORCED
     - TEST high while EN is high (TEST synchronised by two flip-flops)
     - code = CODE pins, latch_en 1, pd 0, bleed 0, ready 0. Leaving FORCED
       restarts at CHARGE with ready still 0.

The bleed output is registered. Until TRACK is settled it
is 1 for the clock after a falling edge at which the next code is 0 and dec is
0, that is while VOUT is still above the reference with the array already off.
After that, "far above" at code 0 arms it. Once set it holds until the next
"below". It switches an NMOS of 0.2 mA on VOUT. The boost output switches a
second NMOS of twice the width beside it while the bleed is on and VOUT is far
above, and in the STRONG class's search. In a settled TRACK with no window
flag and the bleed off only acc, code, the decision flip-flop, below_run and
the three window samples are clocked, and the rest sit behind kit clock gates
to save quiescent current.

Registers and parameters
------------------------

.. list-table::
   :header-rows: 1

   * - Name
     - Width
     - Function
   * - state
     - 3
     - OFF, CHARGE, SEARCH, TRACK, FORCED
   * - acc
     - 8
     - search and tracking accumulator
   * - code
     - 8
     - code driven to the array drivers
   * - half
     - 1
     - half-LSB bit below acc, used in TRACK in the STRONG class
   * - step
     - 4
     - search step
   * - charge_count
     - 4
     - clocks spent in CHARGE
   * - charge_class
     - 2
     - wake-up class (SLOW, MID, LIGHT, STRONG), set when CHARGE ends
   * - last
     - 1
     - previous decision in SEARCH
   * - dec
     - 1
     - decision read from the latch
   * - bleed, boost
     - 1 + 1
     - bleed NMOS enable, and the boost NMOS beside it
   * - window
     - 3
     - far_above, far_below and deep_below, sampled on the rising edge of the
       gated clock
   * - settled
     - 1
     - TRACK has turned from "above" to "below" since CHARGE
   * - below_run, run_share
     - 1 + 6
     - the last clock stepped up from below the window, and the share of that
       run's first step (run_share on a clock gate of its own that opens
       only at such a step)
   * - boosting
     - 1
     - the search was restarted from TRACK and halves its step at every clock
   * - sync
     - 2 + 2
     - EN and TEST synchronisers

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Meaning
   * - CHARGE_CODE
     - 170
     - code held in CHARGE
   * - CHARGE_CLOCKS
     - 14
     - longest CHARGE (0.7 us)
   * - STRONG_CLOCKS, LIGHT_CLOCKS, MID_CLOCKS
     - 3, 4, 6
     - class bounds: the clocks spent in CHARGE up to the first "above"
   * - STRONG_ACC, STRONG_STEP, STRONG_KICK
     - 0, 16, 24
     - search start of the STRONG class
   * - LIGHT_ACC, LIGHT_STEP, LIGHT_KICK
     - 48, 12, 16
     - search start of the LIGHT class
   * - MID_ACC, MID_STEP, MID_KICK
     - 16, 12, 24
     - search start of the MID class
   * - SLOW_ACC, SLOW_STEP, SLOW_KICK
     - 146, 12, 12
     - search start of the SLOW class; after a time-out acc starts at
       CHARGE_CODE + SLOW_STEP
   * - P
     - 2
     - proportional kick in TRACK
   * - SHIFT_BELOW
     - 2
     - below the window the step is a quarter of the code, at least 1
   * - SHIFT_ABOVE, FLOOR_ABOVE
     - 3, 4
     - above the window the step is an eighth of the code, at least 4
   * - BOOST_STEP, BOOST_KICK
     - 48, 16
     - first step and kick of the search restarted below the deep edge

.. list-table:: Wake-up classes
   :header-rows: 1

   * - Class
     - Clocks in CHARGE
     - Seen at (1 nF)
     - Besides the search start
   * - STRONG
     - 1 to 3
     - fast corners at every load, typ at light load
     - bleed boosted to 0.6 mA, TRACK walks half an LSB per clock
   * - LIGHT
     - 4
     - typ at light and middle load
     -
   * - MID
     - 5, 6
     - typ at heavy load, slow corners at light load
     -
   * - SLOW
     - 7 or more, and the time-out
     - slow corners, heavy load
     -

The bleed NMOS is sized to sink 0.2 mA at VOUT = 0.9 V, which moves 1 nF by
10 mV in one clock, and the boost NMOS 0.4 mA (both currents are taken as
proportional to VOUT in the model).

A short charge means a strong array, a light load or a small capacitor, and
each of these makes a large code overshoot: the array keeps charging through
the 1.5 clocks that the first "above" takes to reach the code. The class reads
that from the one figure the controller already has. In the STRONG class the
half-LSB walk halves the integral gain of TRACK exactly where the LSB current
is largest (78 uA at fast_cold against 17 uA at slow_hot), which narrows the
limit cycle, and the boost takes the charge overshoot back three times as fast
as the bleed alone.

Choosing the values
-------------------

The values come from the loop model in ``model/``. It steps VOUT on a 0.5 ns
grid with a fourth-order Runge-Kutta step between clock events, with the array
as k identical units whose current against VOUT is interpolated from the .dc of
one unit at each corner. The load folds back linearly below 0.2 V, the sense
inverter draws 1 uA and the comparator sees VOUT through its decision delay at
5 mV of overdrive (26.1 ns at typ, 41.5 at slow_cold, 39.0 at slow_hot,
17.6 at fast_cold and 22.9 at fast_hot, from the lttc_delay bench on the
drawn core), with no offset. Every parameter is typed in by hand from the
block benches, so the figures below are model estimates.

Wake-up classes (third revision)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The values of the second revision (STEP0 and KICK of 24 from acc 146) met
wakeup_time at 2 mA, but on transistors at 0.2 to 0.5 mA they took 2.06 to
3.25 us at typ and fast_hot (design notes). The classes were chosen with grids
of the loop model over 20 loads from 0 to 4 mA at the five corners into 1 nF,
scored by the worst wake-up over the loads above zero: first the class bounds,
the search start of the fast class, the half-LSB walk and the boost
(each alone left a worst case of 2.3 to 3.9 us), then the middle and slow
classes (8640 settings), and last the light class apart from the strong one
(``python3 -m model.classes --grid`` repeats that last grid of 144 settings).
A larger bleed in every class (0.4 to 0.8 mA) lengthened the worst case to
2.8 to 3.4 us, because the registered bleed then pulls VOUT below the band
before the first "below" reaches it, so only the STRONG class has the boost.
``python3 -m model.classes`` prints the wake-up of the design at every load,
and ``python3 -m model.choose --design`` the tables below.

Second revision
~~~~~~~~~~~~~~~

``python3 -m model.choose`` evaluates 270 settings of CHARGE_CODE (170, 192,
224, 255), STEP0 (16 to 128), KICK (0 to 16) and P (1, 2) at all five corners,
1 and 2 nF and loads of 0 to 4 mA, and then five bleed currents from 0.1 to
2 mA for the six best. Each setting is ranked by its worst margin against the
specification's rows (wake-up, output error, loop_stability, load-step
undershoot and settling), with the 30 mV limit-cycle budget as the tie-break.
``python3 -m model.choose --only 170 24 24 2 0.2`` prints the tables for the
chosen setting, and the tables below are its output. Every case now wakes
directly at its own load, since the CHARGE time-out ends CHARGE at any load.

CHARGE_CODE must carry the 2 mA wake load and charge 1 nF to 0.9 V within
1 us at slow_hot, which needs at least code 170 at 17.1 uA per unit. The
lowest allowed value wins, because wake-up is limited by the overshoot at the
fast corners, where code 170 already gives over 13 mA.

STEP0 and KICK were 16 and 8 in the first cut. On transistors that search was
underdamped at the crossing of ss and -40 C with a 1.32 V supply: the code
walked from 146 to 2 while VOUT was still above the reference from the CHARGE
overshoot, VOUT fell to 0.73 V, and the wake-up at 2 mA took 2.00 us. A KICK as
large as the step gives each reversal a proportional jump of twice the kick,
which damps the search. The wakeup bench at 2 and 4 mA was run on transistors
with STEP0 and KICK of 16 and 16, 16 and 24, 16 and 32, and 24 and 24 (see the
design notes), and 24 and 24 gave the shortest worst case, 1.33 us at 2 mA
over the five corners and the supply crossings.

The first search ranked P = 1 first, with the smallest limit cycle at 1 nF and
0.5 mA or more. On transistors at typ, though, P = 1 left the code saturating
at 0 on the 0.2 mA stair and gave 54 mV of ripple there (see the design notes),
so P is now 2. With P = 2 the code keeps a two-sided cycle around the settled
code even at light load. With the direct wake at every load the search now
ranks CHARGE_CODE 170, STEP0 32, KICK 4, P 2 and a 0.1 mA bleed first, with a
worst margin of -0.69 (wake-up 3.4 us at fast_hot), which is below the +0.01
of the values in use. The grid holds the bleed at 2 mA until the six finalists
and has no KICK above 16, so it never meets the values in use, and they stay.

A load above the CHARGE_CODE current never gives an "above" (4 mA at slow_hot
needs code 234). CHARGE_CLOCKS ends CHARGE after 14 clocks in that case, and
the search then walks upward from CHARGE_CODE in steps of STEP0. At the slow
corners and 2 mA the first "above" comes after 8 clocks into 1 nF and after 13
to 14 clocks into 2 nF, so the time-out fires only for loads that the charge
code cannot carry. With 20 clocks the wakeup bench at slow_cold and 4 mA took
1.84 us on the extracted core, and the model gave 1.85 us, because VOUT sat at
0.81 V for the last 0.3 us of CHARGE. In the model 14 clocks bring that case
to 1.54 us with no change at 2 mA into 1 or 2 nF. Fewer clocks shorten it
further but slow the 2 mA wake-up into 2 nF at slow_cold (2.05 us with 10).

Predicted figures
-----------------

Wake-up into 1 nF, from EN to the start of the first 500 ns held within 20 mV
of 0.9 V, at 2 mA, at 4 mA and with no load (``python3 -m model.choose
--design``):

.. list-table::
   :header-rows: 1

   * - Corner
     - t_wake at 2 mA (us)
     - t_wake at 4 mA (us)
     - TRACK entry at 2 mA (us)
     - code at SEARCH end
     - settled code
     - no load, TRACK entry (us)
     - no load, t_wake (us)
   * - typ
     - 1.28
     - 1.57
     - 1.24
     - 68
     - 51.9
     - 1.04
     - not held
   * - slow_cold
     - 1.34
     - 1.18
     - 1.54
     - 120
     - 107.0
     - 1.69
     - 1.52
   * - slow_hot
     - 1.20
     - 1.06
     - 1.39
     - 129
     - 117.0
     - 1.44
     - 1.45
   * - fast_cold
     - 0.97
     - 1.59
     - 0.94
     - 41
     - 25.8
     - 1.14
     - not held
   * - fast_hot
     - 1.22
     - 1.53
     - 1.14
     - 45
     - 29.1
     - 1.24
     - not held

The model's worst wake-up over the 19 loads from 0.05 to 4 mA of
``python3 -m model.classes`` is 1.82 us (typ, 0.15 mA); at no load VOUT does
not hold the band at typ and at the fast corners, where the steady state is
above it (Known shortfalls).

Steady state over 0.2 to 4 mA into 1 and 2 nF (the worst case of each), and
the 0.5 to 1 mA step with 10 ns edges into 2 nF:

.. list-table::
   :header-rows: 1

   * - Corner
     - ripple (mV p-p)
     - mean error (mV)
     - undershoot (mV)
     - settling (us)
   * - typ
     - 33.4
     - +2.0
     - 63.6
     - 0.98
   * - slow_cold
     - 22.5
     - +0.8
     - 78.0
     - 1.53
   * - slow_hot
     - 15.3
     - -0.5
     - 70.3
     - 1.52
   * - fast_cold
     - 37.8
     - +1.5
     - 55.1
     - 1.09
   * - fast_hot
     - 39.7
     - -3.0
     - 38.2
     - 0.90

On transistors
~~~~~~~~~~~~~~

Wake-up into 1 nF on the wakeup bench with the drawn core and latch extracted
and the controller through d_cosim (``signoff sim signoff/dldo.toml wakeup
--corner typ,slow_cold,slow_hot,fast_cold,fast_hot --at
iload=0.1m,0.2m,0.3m,0.5m,1m,2m,2.5m,3m,4m``), in us:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.1 mA
     - 0.2 mA
     - 0.3 mA
     - 0.5 mA
     - 1 mA
     - 2 mA
     - 2.5 mA
     - 3 mA
     - 4 mA
   * - typ
     - 0.86
     - 0.84
     - 1.65
     - 1.04
     - 0.90
     - 1.12
     - 1.07
     - 1.26
     - 1.57
   * - slow_cold
     - 1.24
     - 1.10
     - 1.08
     - 1.32
     - 1.26
     - 1.04
     - 0.89
     - 1.14
     - 1.19
   * - slow_hot
     - 1.16
     - 1.02
     - 1.40
     - 0.97
     - 1.31
     - 0.83
     - 0.87
     - 0.95
     - 1.05
   * - fast_cold
     - 1.00
     - 1.12
     - 0.92
     - 1.06
     - 1.44
     - 0.87
     - 0.97
     - 1.00
     - 1.50
   * - fast_hot
     - 0.94
     - 1.01
     - 0.77
     - 0.96
     - 1.21
     - 0.92
     - 1.14
     - 1.53
     - 1.50

The worst is 1.65 us at typ and 0.3 mA (18% inside the 2 us row). With the
second revision the same bench gave 2.27 us at typ and 0.2 mA and 3.25 us at
fast_hot and 0.5 mA.

Faster slew in TRACK
--------------------

TRACK moves one LSB per clock, which is 0.8 mA/us at typ and 0.34 mA/us at
slow_hot. A 0.2 to 4 mA step into 2 nF therefore takes 5 us at typ and about
10 us at slow_hot to settle, against the project's 3 us stretch rows. Three
run-length schemes were tried in the loop model and none was taken into the
RTL. Both followed the rules of the revised plan (no growth before READY, growth
from step 1 only after two reversals at step 1, the run held while acc is
pinned at 0 or 255).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Scheme
     - Best result in the model
   * - 1
     - The step doubles after R equal decisions (R from 3 to 8, up to a step
       of 2 to 16), or grows by one LSB, with and without a kick of P times
       the step.
     - R = 6, step up to 2 and a scaled kick: 0.2 to 4 mA settles in 3.7 us,
       4 to 0.2 mA in 4.9 us. Every larger step left the 0.5 to 1 mA step into
       2 nF unsettled after 6 us at some corner, and R of 3 or 4 raised the
       steady ripple to 58 to 132 mV.
   * - 2
     - The first doubling after R equal decisions (6 to 10), each further one
       after R2 (1 to 3), up to a step of 8 or 32.
     - No setting settled the 0.5 to 1 mA step at every corner.
   * - 3
     - As attempt 1 with the kick scaled by the step, but the step grows only
       during runs of "below" (R from 4 to 10, up to a step of 2 to 16), with
       STEP0 and KICK of 24.
     - R = 6 and a step up to 4: the 0.2 to 4 mA step settles in 2.84 us at
       every corner and the 0.5 to 1 mA step in 2.05 us (1.80 us without
       growth), with the steady ripple unchanged. The 4 to 0.2 mA step is
       unchanged. Not taken into the RTL, because the first attempt's RTL
       showed the cost in cells, and CI was then over its time with the
       quiescent run of the second revision's 318 cells. The scheme
       predates the wake-up classes and was not tried with them.

The natural limit cycle into 2 nF at fast_cold already holds runs of seven
equal decisions, so a run length cannot tell a load step from the steady
state there. The 4 to 0.2 mA step is bounded by the light load itself, because
once the code is 0 only the 0.2 mA load discharges the overshoot (0.1 V/us into
2 nF). The register cost also counts: the first attempt's RTL grew the
controller from 297 to 520 cells, which the quiescent row cannot afford. The
lever left is the one of the comparator's source paper, further sense cores on
V_REF' with skewed thresholds that flag the boost range directly.

Known shortfalls
----------------

The model's wake-up at 2 mA (1.28 us at typ and 0.97 us at fast_cold) is 11
to 14% longer than the wakeup bench on transistors (1.12 and 0.87 us). The
model applies the comparator delay at 5 mV of overdrive as a pure lag, while
in the loop VOUT ramps through the trip point and the overdrive grows within a
few nanoseconds, so the model is slow here. The comparison with the
transistors is the specification's model-agreement row, which is not run yet.

The limit cycle at the fast corners into 1 nF is 37.8 mV (fast_cold) and
39.7 mV (fast_hot) in the model with the half-LSB walk, against 49.4 and
47.8 mV before, just inside the 40 mV design budget and above the 30 mV aim.
The half-LSB walk belongs to the STRONG class, which a wake-up into 1 nF at a
fast corner always reaches; into 2 nF the fast corners fall into the LIGHT or
MID class and walk whole LSBs, where the larger capacitor halves the cycle
anyway. A smaller LSB at the fast corners or a shorter decision delay are the
levers left.

The half-LSB walk also halves the slew of TRACK in the STRONG class: in the
model the 0.2 to 4 mA step into 1 nF woken at a fast corner settles in 5.4 us
at fast_cold against 3.6 us before (the project's stretch rows, which are
measured into 2 nF). The class cannot tell a strong array from a light load:
on transistors a wake-up at typ with up to about 0.5 mA into 1 nF also ends
CHARGE within three clocks (the model, whose comparator lag is a pure delay,
gives four), so it walks half an LSB too. On the error bench at typ and
1.2 V, woken at 0.2 mA, the 2 to 4 mA stair then dips to 0.23 V and stays
below 0.88 V for 4.7 us, against 0.42 V and about 2 us before (CI sign-off
run of 889bf71). The class is kept until EN falls.

At no load the search ends with code 0 and READY high, and VOUT rests where
the charge overshoot left it once the bleed stops at the first "below": at
4 us 21 mV above the reference at typ and 44 to 47 mV at the fast corners on
transistors, falling by 0.65 to 0.94 mV/us through the sense inverter. The
wake-up with no load therefore does not hold the 20 mV band within the 4 us
of the sign-off run at typ, fast_cold and fast_hot (the project's stretch row
wakeup_noload). Runs of 40 us (``signoff sim signoff/dldo.toml wakeup
--corner typ,slow_cold,slow_hot,fast_cold,fast_hot --at iload=0 --at
t_stop=40u``) gave 5.36 us at typ, 2.02 and 2.00 us at slow_cold and
slow_hot, and 29.7 and 37.3 us at fast_cold and fast_hot. A bleed left on in
TRACK would bring VOUT down, but at no load it would then be drawn in every
cycle against the array's kicks, which the quiescent row cannot afford.

With 2 nF the model's wake-up reaches 3 to 4 us at light load at the slow and
fast corners (``python3 -m model.classes --cap 2``). No row of the
specification wakes into 2 nF, and the classes were chosen for 1 nF.

The window, fourth revision
---------------------------

The comparator gives only the sign of the error, so the third revision could
not tell a small error from a large one after wake-up. A 0.2 to 4 mA step into
2 nF took 3.9 to 10.3 us to settle, because TRACK walked one LSB per clock, and
a load released to zero left VOUT near the supply for hundreds of
microseconds, because nothing but the sense inverter discharged it once the
bleed had stopped. The window detector (block descriptions, "Window
detector") adds three flags around the comparator's trip point: far above and
far below at the inner edges, and deep below at a second edge about 150 mV
down. The wake-up is left as it was, because the loop model showed that the
search from the charge-time classes still reaches the band sooner than any
search steered by the flags, and the flags act only once TRACK has seen its
first "below".

Outside the inner edges the accumulator moves by a share of itself, so the
step is a fixed share of the load current and never grows with time, which
design review R21 asks for. Below the window the share is a quarter of the
code at the first step of a run of steps up (at least one code), held through
the run, and the code leads the accumulator by twice the share plus P; above
it the share is an eighth, at least 4 codes, and the code leads by twice the
eighth plus P, without the floor. Re-entering the window takes the lead back
at once. The smaller share above keeps the loop out of the R21 cycle at the
high supply (see "Supply crossings" below), and its floor drains the
accumulator of a released load in a few clocks. From a light load a quarter of
the code is too slow (R28): compounded at every clock it took about 25 clocks
from code 11 at slow_hot to reach the 4 mA code, held it would take longer
still, and 2 nF empties meanwhile. Below the deep edge the search therefore
restarts upward from the present code with a step of 48 and a kick of 16,
halving its step at every clock so that its whole travel is bounded (48 + 24 +
... + 1 codes), and hands back to TRACK at step 1. READY stays high through
it.

TRACK counts as settled at its first turn from "above" to "below". Until
then the bleed runs at code 0 while VOUT is above, as in the third revision;
after it, "far above" at code 0 arms the bleed, which holds until the main
comparator's next "below" (R22). The boost NMOS adds to it while VOUT is
beyond the upper edge, so a release from a heavy load is taken down at 0.6 mA
and the last 60 mV at 0.2 mA, which leaves less undershoot when the bleed
stops; in the STRONG class it also runs in the search after CHARGE, which
must not wait for the flag on the fast charge ramp. The first cut counted
TRACK as settled at its first "below" and ran the boost in the STRONG class
until then, in TRACK as well; a wake-up with no load then handed
over to TRACK while VOUT was still falling through the reference, counted
itself settled, and walked down to code 0 with VOUT 30 to 50 mV above the
reference, where it rested (design notes).

Model cases
~~~~~~~~~~~

Before the RTL changed, the loop model was run with the window edges at every
corner over the cases of the plan: wake-up at 0 to 4 mA into 1 and 2 nF, the
two big steps into 2 nF, a 1 mA load released to zero, the 0.5 to 1 mA load
step with the inner edges at both ends of their spread, and the steady ripple
at 0.2 to 4 mA into 1 nF with the number of window flags set while it was
measured. The table below is rewritten by ``make window-cases`` from the
model bench runs of a sign-off.

.. window-cases begin

.. Generated by python3 -m model.window_cases /tmp/clean1/build/signoff/dldo/spec/model (tree 7cee569); do not edit.

====================================================================  ===========  ===========  ===========  ===========  ===========
Case                                                                  typ          slow_cold    slow_hot     fast_cold    fast_hot
====================================================================  ===========  ===========  ===========  ===========  ===========
Edges above, below, deep (mV)                                         83, 73, 184  90, 57, 141  72, 75, 175  90, 64, 183  64, 62, 192
Wake-up, 2 mA into 1 nF (us)                                          1.12         1.05         0.83         0.83         1.03
Wake-up, 4 mA into 1 nF (us)                                          1.57         1.19         1.06         1.08         1.03
Wake-up, no load into 1 nF (us)                                       1.34         1.89         1.45         1.36         4.91
Longest wake-up, 0.5 to 4 mA into 1 nF (us)                           1.57         1.41         1.31         1.30         1.19
Longest wake-up, 0.5 to 4 mA into 2 nF (us)                           1.90         2.21         2.25         1.52         1.36
Wake-up, no load into 2 nF (us)                                       2.21         2.63         2.45         1.59         2.13
0.2 to 4 mA into 2 nF, settling (us)                                  1.22         1.86         0.96         1.53         0.66
0.2 to 4 mA into 2 nF, dip (mV)                                       335          407          427          322          337
4 to 0.2 mA into 2 nF, settling (us)                                  1.53         2.42         2.55         1.13         1.14
1 mA released to zero into 1 nF, settling (us)                        0.70         1.20         1.24         0.37         0.44
0.5 to 1 mA into 2 nF, inner edges low, dip (mV) and settling (us)    67, 1.16     58, 0.50     66, 0.78     49, 0.81     55, 0.48
0.5 to 1 mA into 2 nF, edges as measured, dip (mV) and settling (us)  31, 0.56     71, 0.63     76, 0.93     49, 0.81     56, 1.15
0.5 to 1 mA into 2 nF, inner edges high, dip (mV) and settling (us)   31, 0.56     75, 0.72     76, 1.58     49, 0.81     56, 1.15
Worst steady ripple, 0.2 to 4 mA into 1 nF (mV)                       20.9         22.1         20.2         37.3         33.7
Window flags set in the ripple windows                                0            0            0            0            0
====================================================================  ===========  ===========  ===========  ===========  ===========

Loop model with the corners of the model bench runs in /tmp/clean1/build/signoff/dldo/spec/model at their own supply, tree 7cee569. Trip noise drawn with seed 1. Settling is to within 25 mV, staying 1 us, and "none" means it did not settle within the 10 us run. The load step is run with both inner edges scaled by 0.8 and 1.2.

.. window-cases end

Several schemes were tried in the loop model first, on the hand-typed edges of
``model/params.py`` (60, 60 and 150 mV at typ):

- Without the charge-time classes, a search from a fixed start steered by the
  flags (a crossing of an edge toward the reference read as a reversal)
  entered the band at 2 mA in 1.3 to 1.8 us and fell into 300 to 700 mV
  cycles at fast_cold between 1 and 3 mA. A search restarted below the deep
  edge that halved only at reversals did the same, because VOUT lags the code
  by more than a clock there and the search added a second step of 64 codes.
  Halving at every clock after a restart removed the cycles.
- The half-LSB walk at every corner (the third revision had it in the
  STRONG class only) kept the ripple but slowed the slow corners inside the
  window, where the 0.5 to 1 mA step then took 4.2 us at slow_hot.
- A window that acted from the first TRACK clock, before TRACK had seen a
  "below", took the wake-up at 2 mA to as much as 1.3 us. Arming it only once
  settled kept the third revision's wake-up.

With no load the first cut's search ended with code 0 inside the window and
VOUT 20 to 45 mV above the reference, where the flags do not arm the bleed,
and only the sense inverter discharges it. Three attempts were recorded in
the model before the settling rule changed: ending the search at the bleed's
first "below" and handing over to TRACK at code 0 gave 0.6 to 0.9 us with no
load but 2.3 to 2.7 us at 0.5 to 1 mA into 1 nF at typ and slow_hot; limiting
that to the STRONG class left 2.4 us at 1 mA at fast_cold and fast_hot; a
STRONG kick of 4 or 8 in place of 16 still left fast_hot or typ above the
band. The fourth attempt is the settling rule above, with the boost only
while far above, which leaves every wake-up with no load in the model within
15 mV of the reference.

Supply crossings
~~~~~~~~~~~~~~~~

The first cut's shares (a quarter both ways, the code leading by one share
plus P) were chosen on each corner at its own supply, and the first CI run
cycled at slow_cold and 1.32 V (design notes). The loop model now runs the
error bench's stairs (0.2, 0.5, 1, 2 and 4 mA after a wake-up at 0.2 mA into
1 nF, 4 us each when these trials were run and 3.5 us since the CI budget
note of the design notes) as one case, and the records (``make
model-records``) hold
its ripple on every stair at every corner and supply. Trials of the shares,
run on the corners of the model bench runs of the sign-off of 076f5bf with
the unit and pull-down tables of ``make model-records`` at each supply,
worst stair ripple over the 15 corners and supplies, each with its weak
point:

- a quarter both ways, lead of one share plus P (the first cut): 382 mV;
- no lead: 501 mV;
- an eighth both ways: 38 mV, but the 4 to 0.2 mA step into 2 nF took
  3.01 us at slow_hot and 1.08 V;
- an eighth below and a quarter above: 445 mV;
- a quarter below, an eighth above, a lead of twice the share plus P and a
  floor of 4 above (taken, with the floor out of the lead): 45 mV at
  slow_cold and 1.2 V on the 0.2 mA stair, just after the wake-up, and 53 mV
  with every comparator and window delay scaled by 1.5.

The model records of the revision as first built gave 41.5 mV there (17%
margin on the 50 mV row), and those of the revision with the STRONG start and
the held share below the window (make model-records on 1963100) give 43.2 mV;
the transistors give 40.9 mV in both sign-off runs (dc12f09 and 1963100). That
stair is measured from 2.5 to 4.5 us after the bench's start, while the
light-load wake-up's one-LSB walk still cycles; the levers are a faster walk
at light load or a smaller kick P there. Two trials in the loop model on the
corners of ``make model-records`` (scratch runs, not committed): P = 1
everywhere raised the worst stair ripple to 83.4 mV and left a wake-up at 2 nF
that never held the band; P = 3 brought slow_cold at 1.2 V to 36.9 mV but
fast_cold at 1.32 V to 40.0 mV and the worst stair to 46.4 mV. Neither was
taken.

Margins against the third revision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sign-off of the fourth revision (dc12f09) left two margins of the
specification's rows below the third revision's README table: the wake-up at
2 mA had 36% to spare (1.27 us at fast_hot) against 44%, and the ripple row
18% (40.9 mV at slow_cold and 1.2 V) against 33%.

Wake-up. At fast_hot and 1.32 V a wake-up at 2 mA falls into the STRONG
class. The window's kick on V_REF' ends CHARGE a clock later than in the
third revision, VOUT peaks at 1.24 V, and with the bleed, the boost and the
load it falls to 0.67 V before the first "below" reaches the code. The search
from code 0, with its step of 8 halved to 4 at that turn, then climbed 4 codes
a clock to code 52, where the load needs about 30, and the band held only from
1.27 us. A grid in the loop model over the STRONG start (acc 0, 8 and 16, step
8 and 16, kick 8, 16 and 24), each with and without a search that keeps its
step at a turn to "below" while far below, was run on the corners of ``make
model-records`` at every supply (scratch runs, not committed). It was scored by
the wake-up at 2 mA at each corner's own supply, the longest wake-up at 0.5 to
4 mA into 1 nF at any supply, and the error bench's stairs. Step 16 and kick 24
from acc 0 gave 1.03 us at fast_hot, which leaves typ's 1.12 us the slowest as
in the third revision, and the longest loaded wake-up fell from 1.96 to
1.86 us. The big steps, the release and the load step of the window cases
did not change, and the setting was taken. The search that keeps its step
while far below reached 1.18 us at best.

On transistors (signoff sim signoff/dldo.toml wakeup at each corner, on the
tree of e6d5f0c) the wake-up at 2 mA is 1.0303 us at fast_hot (1.2715 before)
and 0.8267 us at fast_cold (0.8702). At 4 mA it is 1.0238 and 1.083 us there
(1.4996 and 1.3177), and with no load 2.1885 and 2.1661 us (2.8473 and
2.1379). typ at 2 and 4 mA and the slow corners do not wake in the STRONG
class and give the same figures as before; typ with no load does, at
1.3363 us (1.1992). The error bench at fast_cold and 1.32 V gives 36.96 mV
on its worst stair (28.2 mV before), below slow_cold's 40.9 mV, which still
sets the ripple row.

Load step. The first sign-off also settled the 0.5 to 1 mA step into 2 nF in
1.7876 us at slow_cold, against 1.591 us in the third revision, because the
code-set steps up compounded a quarter of the present code at every clock
while VOUT lagged the flag (design notes, load step settling after the
window). The share of a run of steps up is now held at its first step's. In
the loop model the worst load-step settling over the corners, supplies and
edge spreads fell from 2.14 to 1.66 us, and on transistors slow_cold settles
in 1.3026 us (signoff sim signoff/dldo.toml loadstep at each corner, on the
tree of ea3b218).

Ripple. Trials in the loop model on the same corners, each scored by the
worst stair of the error bench (41.5 mV in the model at slow_cold and 1.2 V
before the share below the window was held), none of them taken:

- P = 1 everywhere: 83.4 mV, and a wake-up at 2 nF that never held the band;
  P = 3 everywhere: 46.4 mV (recorded above);
- a kick of 3 or 4 below code 8, 16 or 32: 43.0 to 59.2 mV, and a kick of 1
  there with the half-LSB walk: 81.6 to 83.4 mV;
- the half-LSB walk below code 8 to 48 in every class: the slow corners'
  stairs fell to 20.6 mV at slow_cold and 1.2 V (below code 32), but the 4 to
  0.2 mA step into 2 nF then took 3.3 to 4.2 us at slow_hot and slow_cold and
  1.08 V, because the climb from code 0 after the bleed walks at half speed;
- the same with a whole-LSB walk until the first turn after a code-set step
  or a bleed: the step down kept its 2.55 us, but the worst stair moved to
  35.6 to 38.0 mV at slow_hot or slow_cold and 1.2 V, and the 0.5 to 1 mA
  step into 2 nF took 2.4 to 2.7 us to settle with the threshold at code 12
  to 32;
- a walk that turns to a whole LSB after 8 to 16 equal decisions: the climb
  after a release to 0.2 mA overshot and did not settle within 10 us;
- acc set at each turn to the mean of the last two turns within 16 codes,
  run at slow_cold and 1.2 V only: a shorter cycle of about the same height
  (33.4 to 38.3 mV on the three lightest stairs).

The cycle at light load is set by the loop's delay, about two clocks at
slow_cold, where the decision at 5 mV of overdrive takes 41.5 ns, against a
walk of one LSB a clock on an array that gives almost no conductance below
code 16. The levers left are a faster comparator at the slow corners (the
lttc's delay budget on the pending list) and a walk whose speed follows the
decisions, once the loop model shows that it cannot overshoot after a
release.

READY armed, fifth revision
---------------------------

In the fourth revision READY rose at the first TRACK clock, but the window's
code-set steps and the restarted search waited for TRACK's first turn from
"above" to "below". A TRACK entered on a "below" with VOUT still creeping up
then met a load that started with READY with a walk of one LSB a clock. With
0.2 mA rising to 3 mA as READY rose into 2 nF, VOUT fell to 0.07 V at
slow_cold on transistors (block descriptions, "Load starting on READY").

READY is now the settled flag itself. It rises at TRACK's first turn from
"above" to "below", which is also where the window's rules arm, and it holds
through a restarted search, so READY is never high while those rules are
disarmed. The plan asked for the rules to act from the first TRACK clock
instead. In the loop model that made the code-set steps fire on the wake-up's
own transient: at fast_cold, 4 mA into 1 nF, TRACK was entered with VOUT far
above, the code moved by a quarter of itself and its lead of twice that, and
the loop cycled between the edges for the rest of the run (the fourth
revision had met the same at 2 mA). Arming the restarted search alone at
the first TRACK clock changed no case of the sweep, because no wake-up enters
TRACK below the deep edge, so it was left out.

The sweep
~~~~~~~~~

``python3 -m model.sweep`` (also part of the model bench at each corner's own
supply) wakes the loop model at 1, 1.25, 1.5, 1.75 and 2 nF and at 0, 0.2,
0.5, 1, 2, 3 and 4 mA, and steps the load to 0, 0.5, 1, 2, 3 or 4 mA with a
10 ns edge at READY and 2, 5, 10, 20 and 40 clocks after it, each at two
phases (at READY's falling edge and 27 ns later, just after the latch's
sample). That is 2,520 steps a corner, noiseless, and each run lasts 5 us
after its step. It takes about 75 s of one core a corner. The rows
``sweep_wake`` (at most 2 us), ``sweep_settle`` (at most 3 us) and
``sweep_brownouts`` (no step below 0.5 V) are stretch rows for now.

The table gives the sweep on the corners of the model bench runs of the
fourth revision's sign-off tree (``signoff sim signoff/dldo.toml model`` at
every corner on 6d4bfa4), with the fourth revision's controller and with
this one.

===================================  =============  =============  =============  =============  =============
Figure (fourth revision / fifth)     typ            slow_cold      slow_hot       fast_cold      fast_hot
===================================  =============  =============  =============  =============  =============
Steps below 0.5 V                    228 / 51       408 / 148      387 / 169      24 / 22        65 / 37
Steps below 0.6 V                    409 / 264      519 / 295      513 / 335      193 / 190      267 / 223
Lowest VOUT after READY (V)          0.039 / 0.344  0.020 / 0.187  0.019 / 0.181  0.409 / 0.452  0.085 / 0.374
Steps not back within 25 mV in 4 us  35 / 43        224 / 45       252 / 40       46 / 52        29 / 33
Highest VOUT after READY (V)         1.200 / 1.199  1.080 / 1.080  1.080 / 1.080  1.320 / 1.307  1.320 / 1.305
0.2 to 3 mA at READY, 1 nF: lowest   0.529 / 0.507  0.046 / 0.483  0.045 / 0.477  0.553 / 0.610  0.513 / 0.515
0.2 to 3 mA at READY, 2 nF: lowest   0.087 / 0.619  0.067 / 0.612  0.065 / 0.599  0.635 / 0.639  0.141 / 0.637
Worst wake-up, 0.2 to 4 mA (us)      1.90           2.62           2.26           1.65           1.61
===================================  =============  =============  =============  =============  =============

The model's ready_load cases of the fourth revision agree with the
transistors to the millivolt (0.0874 against 0.0874 V at typ into 2 nF,
0.0459 against 0.0459 V at slow_cold into 1 nF). Every remaining brown-out
is a step of 3 or 4 mA into 1 to 1.5 nF, most of them after a wake-up with
no load or 0.2 mA, which no clocked rule can catch (design review R30); the
unclocked deep path is the fix. Most steps that do not settle are a light
load released to zero: the code walks down to 0 and VOUT rests 25 to 90 mV
above the reference, inside the upper window edge, where the bleed is not
armed (the no-load wake-up on the pending list has the same cause). The
wake-up row is missed at the slow corners, at 0.5 to 1 mA into 1.5 to 2 nF:
CHARGE takes 6 or 7 clocks there, the SLOW class starts the search at
code 134, and the search walks down 12 codes a clock for 11 clocks before
its first reversal (R32).

Trials toward the wake-up row and the restarted search, in the loop model
and not taken (the first two on the same corners as the table):

- a search whose step doubles after two or three equal decisions: VOUT lags
  the code by about two clocks, so each reversal came with a repeat, the
  step never reached 1, and 17 to 30 of the 30 loaded points a corner never
  held the band;
- a SLOW class step of 24: 3.47 us at slow_hot (0.5 mA, 2 nF), and the
  2 mA wake-up into 1 nF at slow_cold slowed from 1.05 to 1.41 us;
- a SLOW class step of 32 from code 128 with a kick of 16: 2.41 us at
  slow_cold (1 mA, 2 nF) and 2.07 us at slow_hot, and 1.55 us for 2 mA into
  1 nF at slow_cold;
- a corner measure, taken as a class of the unit current at 0.9 V (below
  30, 30 to 55 and above 55 uA), that sets the restarted search's step and
  kick (48 and 16, 32 and 12, 16 and 8, or 64, 32 and 12) and the half-LSB
  walk of the strong class: the fast corners' steps that do not settle fell
  from 116 and 109 to 28 to 94, but their brown-outs rose from 13 and 39 to
  57 to 198, and the typical corner's from 36 to 72 or 82; a restarted
  search that keeps its step while the deep flag stays up raised the slow
  corners' lowest VOUT from 0.18 to 0.22 V but took the ready_load case at
  slow_hot into 2 nF from 0.78 to 3.4 us. These runs were on the typed-in tables of
  ``model/params.py``. So the classes stay, and the corner measure waits for
  a search start that uses it. Its replica is a first cut on the schematic
  (block descriptions, "Replica of the pass unit"), whose count sorts the
  corners into three classes at 2 and 5 clocks.

On transistors
~~~~~~~~~~~~~~

The ready_load bench on the fifth revision, ``signoff sim signoff/dldo.toml
ready_load --corner typ,slow_cold,slow_hot,fast_cold,fast_hot --at
cl=1n,2n`` on the tree of 34776ba (10 runs, 1,076 CPU seconds):

==========  ====  ===============  ==============  ====================  ===============
Corner      CL    READY after EN   lowest VOUT     time below 0.6 V      back within
                  (us)             (V)             (us)                  25 mV (us)
==========  ====  ===============  ==============  ====================  ===============
typ         1 nF  1.19             0.507           0.109                 1.07
typ         2 nF  1.54             0.619           0                     1.61
slow_cold   1 nF  1.74             0.486           0.301                 1.66
slow_cold   2 nF  3.44             0.557           0.262                 2.07
slow_hot    1 nF  1.99             0.478           0.340                 0.90
slow_hot    2 nF  3.09             0.614           0                     0.76
fast_cold   1 nF  1.24             0.495           0.074                 0.73
fast_cold   2 nF  1.39             0.638           0                     0.98
fast_hot    1 nF  1.14             0.514           0.065                 0.75
fast_hot    2 nF  1.79             0.635           0                     1.43
==========  ====  ===============  ==============  ====================  ===============

Every run is back within 25 mV within 2.07 us of READY (31% inside the
3 us row), against six of ten that never came back in the fourth revision.
The floor of 0.6 V is held into 2 nF except at slow_cold and is missed into
1 nF at every corner, as R30 predicts. READY comes later than before, at
1.1 to 3.4 us after EN at 0.2 mA, because it now waits for the first turn;
at slow_cold into 2 nF the turn comes 3.4 us after EN, while in the loop
model VOUT holds the wake-up band from 1.75 us. VOUT approaches the reference
from below there, and the turn waits for the walk to carry it above once.

The three worst points of the sweep at each corner (lowest VOUT, slowest
settling, highest VOUT, all into 1 nF) were then run once on transistors with
the ready_step bench (``make sweep-points`` on the tree of f1d5e86). The load
steps a given time after READY with a 10 ns edge. The model's figures are for
the same case on the same corners, and settling counts from the step.

==========  =====================  ==========  ======================  ======================  ====================
Corner      Case                   Step after  Lowest VOUT (V)         Highest VOUT (V)        Back within 25 mV
                                   READY       model / transistors     model / transistors     (us) model / trans.
==========  =====================  ==========  ======================  ======================  ====================
typ         0 to 4 mA              2 us        0.344 / 0.515           1.005 / 0.951           2.41 / 1.16
typ         0.2 to 0 mA            0           0.877 / 0.876           0.948 / 0.947           never / never
typ         4 to 0 mA              1.027 us    0.891 / 0.888           1.199 / 1.197           1.40 / 1.33
slow_cold   0 to 4 mA              1 us        0.187 / 0.189           0.928 / 0.929           1.31 / 1.30
slow_cold   0.2 to 0 mA            0           0.893 / 0.894           0.952 / 0.937           never / never
slow_cold   4 to 0 mA              1 us        0.891 / 0.891           1.080 / 1.080           1.76 / 1.80
slow_hot    0 to 4 mA              0           0.181 / 0.275           0.914 / 0.915           0.84 / 0.77
slow_hot    0.2 to 0 mA            0           0.893 / 0.892           0.947 / 0.947           never / never
slow_hot    4 to 0 mA              27 ns       0.891 / 0.891           1.080 / 1.080           1.77 / 1.81
fast_cold   0.2 to 4 mA            27 ns       0.452 / 0.452           1.107 / 1.107           1.23 / 1.22
fast_cold   0.2 to 0 mA            277 ns      0.865 / 0.863           0.951 / 0.950           never / never
fast_cold   4 to 0 mA              27 ns       0.870 / 0.870           1.307 / 1.293           1.24 / 1.12
fast_hot    0 to 4 mA              2 us        0.374 / 0.546           1.015 / 1.050           0.65 / 1.04
fast_hot    0.2 to 0 mA            100 ns      0.879 / 0.878           0.933 / 0.932           never / 2.48
fast_hot    4 to 0 mA              2 us        0.877 / 0.875           1.305 / 1.302           1.11 / 1.30
==========  =====================  ==========  ======================  ======================  ====================

"Never" means still outside the band at the end of the run, 5 us after the
step. The model and the transistors agree within a few millivolts except
for three of the four steps after a wake-up with no load (typ, slow_hot and
fast_hot), where the model's lowest VOUT is 0.09 to 0.17 V below the
transistors', so the sweep's brown-out count errs on the safe side there.
The cause was not traced; both rest near code 0 before the step. The slowest settling in both is the
light load released to zero, which rests 30 to 50 mV above the reference
(sweep-settle on the pending list).

Logic bench and flow
--------------------

``tb/ctrl_tb.sv`` runs the RTL in Verilator around discrete RC plants: the
unit tables of slow_hot, typ and fast_cold at 0.2 to 4 mA, and a flat plant of
17 uA per LSB loaded to given codes. A reference model written from this
description runs beside the RTL and is compared at every falling edge. The
bench covers wake-up from 0 V in every class, the CHARGE time-out, the walk's
runs, reversals and saturation at both ends, EN falling in each state, and
TEST entry and exit. The reference model holds READY to the settled flag at
every edge, and three cases step the load from 0.2 to 3 mA at the clock READY
rises (typ, slow_hot and fast_cold plants), each back within 25 mV and
cycling within 8 codes of its target 80 clocks later. From code 0 at the
slow_hot plant a load of code 200 (3.42 mA) is reached in 12 clocks, through
the restarted searches. ``scripts/logic_bench.py`` builds and runs it and the
Icarus reset test (``tb/ctrl_reset_tb.sv``, every output bit counted while X
or Z), and prints ``failures``, ``reset_unknowns`` and ``listed_misses``.

Three groups of checks miss and are listed in
``tests/cases/logic_listed_misses.txt``. The first cut's check that TRACK
starts within 4 codes of the target misses in 25 wake-ups by 8 to 25 codes,
because the classes leave that much to TRACK. Two light-load wake-ups on
the flat plant are taken for heavy loads (see the design notes), and miss 6
regulation checks. The code-set case's step to code 200 on the typical plant
(7.74 mA, beyond the specification's 4 mA) cycles between the window's edges
with the fourth revision's shares and lead, and misses 2 regulation checks. A
listed case that stops missing fails the bench.

``scripts/flow.py`` runs the controller through the stock OpenROAD flow
(``flow/ctrl``) with the kit's slow and fast Liberty and a 5% derate, and then
times the routed design with OpenSTA at one corner at a time. Inputs are
budgeted from the CLK pin: ``dec`` arrives within 5 ns of the rising edge,
TEST and CODE within 15 ns, EN within 15 ns of the falling edge, and every
output must settle 5 ns before the next rising edge. The flow's netlist
(644 cells in its synthesis report, on the tree of ea3b218) is its own
synthesis, not the 542-cell netlist of the current benches.
