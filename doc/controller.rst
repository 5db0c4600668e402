Controller
==========

The controller drives the 8-bit code of the pass array from one comparator
decision per clock. At wake-up it charges the output with a fixed code, then
runs a search whose step halves at each reversal, and finally tracks the load
one LSB per clock with a proportional kick. The StrongARM latch samples the
comparator on the rising edge of CLK, and every controller register updates on
the next falling edge, so a new code reaches the array half a clock (25 ns at
20 MHz) after the sample.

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
     - code = CHARGE_CODE, pd 0, latch_en 1. The first dec = 0 moves to SEARCH
       with step = STEP0, acc = sat(CHARGE_CODE - STEP0),
       code = sat(acc - KICK) and last = 0.
   * - SEARCH
     - first "above" decision
     - if dec differs from last, step = max(1, step >> 1). Then
       acc = sat(acc +/- step) and code = sat(acc +/- KICK) in the direction
       of dec, and last = dec. Once step is 1 after the update the next state
       is TRACK.
   * - TRACK
     - step reaches 1
     - acc = sat(acc +/- 1), code = sat(acc +/- P) in the direction of dec,
       ready 1
   * - FORCED
     - TEST high while EN is high (TEST synchronised by two flip-flops)
     - code = CODE pins, latch_en 1, pd 0, bleed 0, ready 0

The bleed output is registered. It is 1 for the clock after a falling edge at
which the next state is SEARCH, the next code is 0 and dec is 0, that is when
VOUT is still above the reference with the array already off. It switches an
NMOS on VOUT that removes the wake-up overshoot at light load. In TRACK only
acc, code and the decision flip-flop are clocked, and the rest sit behind kit
clock gates to save quiescent current.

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
   * - step
     - 8
     - search step
   * - last
     - 1
     - previous decision in SEARCH
   * - dec
     - 1
     - decision read from the latch
   * - bleed
     - 1
     - bleed NMOS enable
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
   * - STEP0
     - 16
     - first search step
   * - KICK
     - 8
     - proportional kick in SEARCH
   * - P
     - 1
     - proportional kick in TRACK

The bleed NMOS is sized to sink 2 mA at VOUT = 0.9 V (its current is taken as
proportional to VOUT in the model).

Choosing the values
-------------------

The values come from the loop model in ``model/``. It steps VOUT on a 0.5 ns
grid with a fourth-order Runge-Kutta step between clock events, with the array
as k identical units whose current against VOUT is interpolated from the .dc of
one unit at each corner. The load folds back linearly below 0.2 V, the sense
inverter draws 1 uA and the comparator sees VOUT through its decision delay
(5 ns at typ and the fast corners, 10 ns at slow_hot, 15 ns at slow_cold, no
offset). Every parameter is entered by hand until the block benches feed the
model, so the figures below are model estimates with hand-entered parameters.

``python3 -m model.choose`` (from the project root, about 80 s on two
processes) evaluates 240 settings of CHARGE_CODE (170, 192, 224, 255), STEP0
(16 to 128), KICK (0 to 16) and P (1, 2) at all five corners, 1 and 2 nF and
loads of 0 to 4 mA, and then five bleed currents from 0.5 to 8 mA for the six
best. Each setting is ranked by its worst margin against the specification's
rows (wake-up, output error, loop_stability, load-step undershoot and
settling), with the 30 mV limit-cycle budget as the tie-break.
``python3 -m model.choose --only 170 16 8 1 2`` prints the tables for one
setting. With the same search settings, P = 0 gives up to 198 mV of limit
cycle at fast_hot, because the accumulator then has to walk across the whole
dead band, and P = 2 gives 43 mV at fast_cold.

CHARGE_CODE must carry the 2 mA wake load and charge 1 nF to 0.9 V within
1 us at slow_hot, which needs at least code 170 at 17.1 uA per unit. The
lowest allowed value wins, because wake-up is limited by the overshoot at the
fast corners, where code 170 already gives over 13 mA. A small STEP0 with a
large KICK walks the code down quickly after CHARGE and still reaches step 1
in four reversals. P = 1 gives the smallest limit cycle and still keeps the
load-step undershoot below 100 mV at every corner.

Note that a load above the CHARGE_CODE current never ends CHARGE (4 mA at
slow_hot needs code 234). The output then sits just below the reference with
ready low until the load falls. The model therefore wakes at no more than 2 mA
and raises heavier loads 3 us later, as the error testbench does with its
stairs.

Predicted figures
-----------------

Wake-up at 2 mA into 1 nF, from EN to the start of the first 500 ns held
within 20 mV of 0.9 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - t_wake (us)
     - TRACK entry (us)
     - code at SEARCH end
     - settled code
   * - typ
     - 1.58
     - 1.70
     - 43
     - 51.7
   * - slow_cold
     - 0.93
     - 1.45
     - 99
     - 107.0
   * - slow_hot
     - 0.86
     - 1.30
     - 109
     - 117.0
   * - fast_cold
     - 1.61
     - 1.60
     - 17
     - 25.8
   * - fast_hot
     - 1.53
     - 1.50
     - 21
     - 29.0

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
     - 21.8
     - +1.5
     - 63.7
     - 1.65
   * - slow_cold
     - 18.5
     - +0.5
     - 92.1
     - 1.74
   * - slow_hot
     - 10.7
     - -0.3
     - 95.5
     - 1.80
   * - fast_cold
     - 32.9
     - +4.0
     - 22.2
     - 0.00
   * - fast_hot
     - 38.5
     - -2.5
     - 52.3
     - 1.16

At fast_cold the undershoot stays inside the 25 mV band, so the settling time
is zero. The closest row is wake-up at fast_cold (1.61 us against 2 us). The
1 us stretch is met only at slow_cold and slow_hot.

Known shortfalls
----------------

The limit cycle exceeds the 30 mV design budget at the fast corners into 1 nF
(38.5 mV at fast_hot and 0.2 mA, 32.9 mV at fast_cold) although it stays
within the 50 mV loop_stability row. The dec-to-code latency and the one-LSB
walk of acc spread the code over 5 to 8 LSB in steady state, so P alone cannot
bring it lower.

At no load into 1 nF the output does not reach the 20 mV band in the 12 us
run at any corner. SEARCH ends (at 1.6 to 2.1 us) with VOUT 40 to 130 mV high,
and in TRACK the bleed is off, so only the 1 uA of the sense inverter
discharges the output (about 1 mV/us). No bleed current from 0.5 to 8 mA
changes this. There is no row at no load, and the quiescent testbench starts
from a settled state.
