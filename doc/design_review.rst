Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification, the plan and the locked rows. They worked concrete cases by hand
and with small loop models, and simulated no circuit. The table keeps each
finding that held, the fix taken into the plan, and the test or run in this
project that covers it. "Exists" says whether that test is in the project now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 25 5

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - Wake-up from 0 V at 2 mA into 1 nF: an MSB-first search from code 128
       reads "below" for its first decisions and ends at code 186 to 246
       against 31 to 123 needed, so TRACK walks down for 6 to 9 us.
     - serious
     - CHARGE at a high code until the first "above", then a search whose
       step halves on each reversal, with a kick. Values chosen with the loop
       model at all corners.
     - wakeup bench (prints the code at the end of SEARCH and the settled
       code); regulate rows; logic bench cases from 0 V, 0.6 V and the supply
       for target codes 3, 31, 56, 123 and 250.
     - wakeup and regulate yes; logic bench written, not gating yet
   * - R2
     - Quiescent current at typ with no load: 40 flip-flops clocked at 20 MHz
       draw 15 to 21 uA, and the total reaches 29 to 37 uA against 30 uA.
     - serious
     - At most 20 flip-flops clocked in TRACK, the rest behind kit clock gates.
     - quiescent bench on the synthesised netlist as kit cells, and
       quiescent_analog, the same run with the controller through d_cosim,
       which draws no supply current. The difference is the controller's
       share.
     - yes
   * - R3
     - Power-down at 27 C with the clock running: an ungated controller draws
       about 18 uA against the 1 uA stretch row.
     - minor
     - CLK gated at the macro input by EN, synchroniser on the gated clock.
     - powerdown bench at every corner, 27 C.
     - yes
   * - R4
     - ss, 1.08 V, 85 C, 4 mA: a unit sized at slow_cold carries only 2.4 to
       3.4 mA at code 255.
     - serious
     - Unit sized at slow_hot, LSB bounded at fast_cold, both locked corners.
     - lsb bench at all five corners; error and wakeup at slow_hot and
       fast_cold.
     - yes
   * - R5
     - slow_cold, 5 mV overdrive: an unstarved inverter at its own threshold
       gives 43 to 325 ns of decision delay.
     - serious
     - Matched long-channel footers on both inverters, V_REF' capacitor bounded
       by a 150 ns recovery.
     - lttc_delay bench (delay at 5 mV overdrive, V_REF' recovery, current).
       At slow_cold it gives 35.4 ns, over the plan's 15 ns, see the design
       notes and the pending list.
     - yes
   * - R6
     - fast_hot, 65 uA LSB, 1 nF, P = 2: the discrete loop gives 27 to 31 mV
       of limit cycle, not the 4 to 7 mV of a describing-function estimate.
     - minor
     - Limit cycle budgeted from the discrete model, P and timing chosen with
       it. P is 2, because P = 1 saturated the code at 0 at 0.2 mA on
       transistors.
     - error bench ripple_mv at every corner and supply; the loop model.
     - yes
   * - R7
     - error bench at slow_cold, 2 to 4 mA stair: the accumulator walks 120
       codes and a per-stair peak to peak reads 540 mV.
     - minor
     - Stairs of 8 us, each measured over its last 2 us.
     - error bench, printing the code span in each window.
     - yes
   * - R8
     - quiescent bench at no load: the wake-up overshoot bleeds back through
       about 1 uA, which takes hundreds of microseconds.
     - minor
     - Average only while VOUT is within 20 mV and READY is high.
     - quiescent bench, printing the window length and VOUT range.
     - yes
   * - R9
     - Load step: the worst undershoot is at typ and slow_hot, not slow_cold.
     - minor
     - Budget names all corners, slow_hot locked.
     - loadstep bench at every corner.
     - yes
   * - C1
     - Typical, no load, 1 nF: after CHARGE nothing removes the overshoot, so
       SEARCH sees "above" for over 100 us and never reaches TRACK.
     - serious
     - A switched bleed on VOUT (0.2 mA at 0.9 V), on while the code is 0 and
       the decision is "above", in SEARCH and in TRACK until its first
       "below".
     - quiescent bench (no-load wake-up at typ); the model's no-load case at
       all corners.
     - yes
