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
     - wakeup bench (prints the code at READY and the settled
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
     - Stairs from 4 to 9 us, each as long as the one-LSB walk to its code at
       slow_hot plus 1 us, measured over its last 2 us. The walk itself is
       R11.
     - error bench, printing the code span in each window.
     - yes
   * - R8
     - quiescent bench at no load: the wake-up overshoot bleeds back through
       about 1 uA, which takes hundreds of microseconds.
     - minor
     - Average only while VOUT is within 20 mV and READY is high. The
       harness wakes with 0.2 mA and ramps the load to zero from 1.0 to
       2.0 us, so the regulator reaches its no-load TRACK without the
       overshoot to the supply; the quiescent bench starts in the state that
       this harness reaches and averages from 0.1 us (blocks description).
     - quiescent bench, printing the window length and VOUT range, and
       quiescent_wake, the woken harness (make quiescent-wake).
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
   * - R10
     - slow_hot, wake-up with 3 and 4 mA into 1 nF: code 170 carries less than
       the load, the first "above" never comes and CHARGE never ends.
     - serious
     - CHARGE ends after CHARGE_CLOCKS (14) clocks at the latest, and SEARCH
       then walks upward from the charge code.
     - project row wakeup_heavy (wakeup bench at 4 mA, every corner); logic
       bench target 250.
     - yes
   * - R11
     - typ, 0.2 to 3 mA step into 1 nF: TRACK adds one LSB per clock and VOUT
       falls to 0.07 V. A 1 to 0.5 mA step rises to 1.0 V.
     - serious
     - A faster slew while the output is far from the reference. Two
       run-length schemes failed in the loop model (see the controller
       description) and the RTL keeps the one-LSB walk.
     - project stretch rows bigstep_settle_up and bigstep_settle_down (bigstep
       bench, every corner), missed and on the pending list.
     - yes
   * - R12
     - No-load wake-up at typ and fast_cold: CHARGE drives VOUT to the supply,
       and at fast_cold it then rests 27 mV high with code 0.
     - minor
     - Not mended. The bleed is off once TRACK has seen a "below", so that it
       adds nothing to the quiescent current.
     - project stretch row wakeup_noload (wakeup bench with no load, printing
       vout_peak_v), missed and on the pending list.
     - yes
   * - R13
     - Wake-up at 2 mA into 1 nF: the search ends 5 to 10 codes from the
       settled code, and fast_cold has 5% of margin to 2 us.
     - minor
     - Mended by the wake-up classes of the third revision (controller
       description): the wakeup bench at 2 mA takes 0.83 to 1.12 us over the
       corners, and at most 1.65 us over loads of 0.1 to 4 mA.
     - wakeup bench at every corner, printing the code at READY (the end
       of SEARCH until the fifth revision, TRACK's first turn since) and
       code_settled, and by hand at nine loads.
     - yes
   * - R14
     - CI took 45.6 minutes on 8 cores and 181 CPU minutes.
     - minor
     - Shorter error stairs, forced codes and power-down run, the big step
       split into two runs, and a quiescent bench that starts in the
       regulating state. The clean CI run of 889bf71 took 24.6 minutes on 8
       cores and 183 CPU minutes (see the design notes).
     - the run times of the CI log.
     - yes
   * - R15
     - typ, no load, with step growth after a run: the "above" runs at code 0
       grow the step, and the gated registers never stop.
     - serious
     - The run is held while acc is pinned. No growth is in the RTL now.
     - quiescent bench; loop model attempts.
     - yes
   * - R16
     - fast_cold, 2 nF, 0.5 to 1 mA step, growth after 7 equal decisions: the
       loop locks into an 856 to 947 mV cycle.
     - serious
     - Growth from step 1 only after two reversals at step 1. The model
       attempts still failed this case for every run length that sped up the
       big step, so no growth is in the RTL now.
     - loadstep rows at every corner.
     - yes
   * - R17
     - fast_hot, wake-up at 2 mA with growth in SEARCH: the code reaches 0 at
       1.14 V and wake-up grows to 2.4 us.
     - serious
     - SEARCH only halves its step.
     - wakeup row at every corner.
     - yes
   * - R18
     - Ripple margin: 47.6 mV at fast_hot and 1.32 V against 50 mV.
     - minor
     - Not mended. The comparator decision delay is the lever.
     - loop_stability row at every corner and supply.
     - yes
   * - R19
     - READY high, then TEST high with CODE 0, then TEST low: VOUT is below
       the band for 1.6 us while DOUT shows READY high.
     - minor
     - READY is a registered copy of "the next state is TRACK", so it is low
       in FORCED and CHARGE and rises at the first TRACK.
     - logic bench FORCED case (READY low in FORCED and after TEST falls),
       and a whole-regulator run at typ by hand (2 mA into 1 nF, TEST high
       from 2.5 to 3.5 us with CODE 0): READY fell at 2.7 us, stayed low
       through the restart, and rose at 4.9 us with VOUT inside the band.
     - yes

Review of the fourth revision's plan
------------------------------------

The fourth revision (the window detector and a gated controller supply) was
reviewed by one reviewer, by reading and hand calculation with the measured
figures of the third revision. R20, R24 and R26 belong to the gated
controller supply, which is not built yet, so they have no test here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 25 5

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R20
     - A wake-up after the controller supply has decayed: its flip-flops come
       up at random with the reset already released.
     - serious
     - EN synchroniser on VDD releasing the reset and the isolation once the
       supply is up, and illegal state codes to OFF. The second part is in
       the RTL now.
     - logic bench case forcing each illegal state code (built); the wake-up
       from a dead supply with the controller as kit cells (not built, with
       the gated supply).
     - part
   * - R21
     - fast_cold, 2 nF, 0.5 to 1 mA: a window step that doubles each clock
       adds 8 and 16 codes where 6 were needed, and the loop cycles between
       the edges.
     - serious
     - Outside the inner edges the step is a share of the code (a quarter
       below, taken at the first step of a run and held through it, an
       eighth but at least 4 above) and never grows with time, and the
       code's lead of twice the share is taken back on re-entry. The first
       cut's quarter both ways still cycled at slow_cold and 1.32 V, and a
       quarter of the present code at every clock compounded into an
       overshoot after the 0.5 to 1 mA step (design notes).
     - loadstep rows at every corner; loop_stability at every corner and
       supply; the model's load step with the inner edges at both ends of
       their spread (controller description, model cases) and its error
       bench stairs at every corner and supply (model records); bigstep
       rows.
     - yes
   * - R22
     - release_to_zero and wakeup_noload at the hot corners: a bleed that
       stops at the upper edge leaves VOUT 7 to 71 mV high for up to 80 us.
     - serious
     - "Far above" at code 0 arms the bleed, which holds until the first
       "below". TRACK counts as settled only at its first turn from "above"
       to "below", so the bleed also runs at code 0 until then.
     - release_to_zero row and wakeup_noload stretch row at every corner;
       quiescent bench (no bleed in steady state).
     - yes
   * - R23
     - Window edges over temperature and mismatch: an edge grows about 1.5
       times from -40 to 85 C, and flags that toggle in steady state would
       fire the coarse step and the bleed.
     - serious
     - Edges set from the steady cycle, with the skew chosen at the hot end;
       the fine walk inside the window as in the third revision.
     - window bench at every corner with 30 mismatch samples and its rows;
       the model's steady ripple with the number of flags set (model cases).
     - yes
   * - R24
     - A header sized for the clock-edge peaks leaks 0.45 to 0.9 uA in
       power-down.
     - serious
     - Header sized for the average current, with its own leakage budget.
     - powerdown bench (not built, with the gated supply).
     - no
   * - R25
     - A window core's V_X swings the whole VOUT and kicks V_REF' by 4 to
       12 mV for 10 to 30 ns.
     - minor
     - A settling time of V_REF' after a window core switches, in place of a
       flat 1 mV.
     - window bench (V_REF' kick and settling).
     - yes
   * - R26
     - The wake-up from a dead controller supply can only be run with kit
       cells, 60 to 80 CPU minutes for five corners.
     - minor
     - That bench at typ in CI and by hand at the other corners.
     - not built, with the gated supply.
     - no
   * - R27
     - Ending CHARGE at the lower window edge saves only 6 to 17 ns against
       51 to 101 ns of loop latency.
     - minor
     - CHARGE still ends at the first "above", and the search start comes
       from the model.
     - wakeup rows; the model cases.
     - yes
   * - R28
     - A step set by the present code is slow from a light load: 0.2 to
       4 mA at slow_hot needs about 25 clocks from code 11.
     - serious
     - A third core sets a deep edge about 150 mV below, beyond which the
       search restarts upward from the present code.
     - bigstep rows and the bigstep dip stretch row at every corner;
       loadstep rows.
     - yes
   * - R29
     - A load that rises from 0.2 to 3 mA with READY into 2 nF took VOUT to
       0.07 to 0.14 V at typ, the slow corners and fast_hot, because READY
       rose at the first TRACK clock while the window's rules waited for
       TRACK's first turn from "above" to "below".
     - serious
     - READY rises at that turn, where the rules arm, and holds through a
       restarted search. Arming the rules at the first TRACK clock instead
       made a code-set cycle in the loop model (fast_cold, 4 mA into 1 nF,
       never settled), so that half of the plan's fix was not taken.
     - ready_load rows at 1 and 2 nF at every corner; the model's sweep
       (sweep_brownouts, sweep_settle); the logic bench's reference model,
       which holds READY to the armed window at every clock.
     - yes
   * - R30
     - 0.2 to 3 mA into 1 nF at READY: no clocked rule acts before VOUT is
       near 0.5 V (0.36 V at slow_cold).
     - serious
     - An unclocked path from the deep flag to a bank of upper units.
     - not built; the window bench's deep ramps and the sweep at several
       clock phases (the phases are in the sweep now).
     - no
   * - R31
     - A 128 group 1% low fails the monotonic forced row at the carry code.
     - serious
     - Group matching stated in units at the carry codes, extracted with
       resistance.
     - not built, with the drawn pass array.
     - no
   * - R32
     - The wake-up classes read a larger capacitor as a heavier load (0.5 mA
       into 1.5 nF at slow_cold overshoots to 1.035 V).
     - serious
     - A corner measure from a replica of the pass unit.
     - the sweep's sweep_wake; the replica's own bench (a first cut, in
       the block descriptions). The measure is not wired to the controller
       yet, and the classes stay.
     - partly
   * - R33
     - A header sized for the average current droops 0.15 to 0.4 V at each
       clock edge.
     - serious
     - Size the controller supply from the edge charge.
     - not built, with the gated supply.
     - no
   * - R34
     - The clock-gate cell on VDD draws 0.27 uA in power-down with the clock
       running.
     - minor
     - CLK and EN meet in a NAND ahead of it.
     - not built, with the gated supply.
     - no
   * - R35
     - Ten more whole-regulator runs for the READY rows cost about
       12 CPU minutes.
     - minor
     - The ready_load runs stop 3.5 us after READY, and time is won back
       elsewhere before they land.
     - the per-bench CPU times of the CI run (design notes).
     - yes
   * - R36
     - The controller's cells alone need about 18,200 um2 at 40% use.
     - minor
     - Size the macro from the sum of its blocks.
     - not built, with the drawn macro.
     - no
   * - R37
     - 0 to 4 mA into 1 nF after a no-load wake falls to 0.19 V at slow_cold,
       because the restarted search travels at most 94 codes.
     - serious
     - The restarted search's first step from the corner measure.
     - the sweep's late steps (sweep_brownouts, sweep_dip_v). Not built; a
       search that holds its step while the deep flag stays up was tried in
       the model (controller description).
     - no
   * - R38
     - A 2 nF board misses the stated 2 us wake-up at the slow corners:
       0.5 mA into 1.5 nF takes 2.62 us.
     - minor
     - README and datasheet state the wake-up's conditions and list the
       miss.
     - sweep_wake (pending).
     - yes
