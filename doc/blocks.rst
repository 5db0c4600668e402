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
(see the design notes). slow_hot and fast_cold were not run.

Quiescent current
-----------------

The quiescent bench runs the whole regulator at typ with no load and the
controller as kit standard cells, and averages the supply and reference-pin
current while VOUT is within 20 mV of 0.9 V and READY is high. The
quiescent_analog bench is the same deck with the controller through d_cosim,
whose bridges draw nothing from the supply, so it gives the analog blocks'
share over the same window (1.9 us, VOUT from 0.890 to 0.920 V in both).

.. list-table::
   :header-rows: 1

   * - Part
     - current at typ (uA)
   * - whole macro (quiescent)
     - 25.78
   * - analog blocks (quiescent_analog)
     - 13.46
   * - standard-cell controller, by difference
     - 12.32

The quiescent figure is from a run of the quiescent deck at its present
0.5 ns maximum step, made by hand while the time-step stops were traced, and
the quiescent_analog figure is from a signoff sim run at typ (see the design
notes). For all but the first 0.2 us or so of the window TRACK
has seen its first "below" (READY rises a few clocks before that), so only the
accumulator, code and decision flip-flops and the clock gates are clocked.
