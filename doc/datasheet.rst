misty-drop datasheet
====================

misty-drop is a digital low-dropout regulator hard macro on IHP SG13G2. It
turns a 1.08 to 1.32 V supply into 0.9 V for a baseband logic domain that is
switched on for every connection event of a duty-cycled radio, and brings its
output into regulation within 2 us of enable. Its comparator is a pair of
matched logic-threshold inverters, one biased from the reference and one
powered from the output. A StrongARM latch samples the comparator once per
20 MHz clock, and a small synthesised controller moves the code of a 255-unit
binary-weighted PMOS pass array. The macro has no amplifier and no bias
circuit of its own, so it draws about 10 uA while it regulates with no load.

.. code-block:: text

               VREF (0.9 V via 2 kohm)        VDD
                  |                            |
           +------+------+              +------+------+
   VOUT -->| lttc        |--D/DB-->     | pass_array  |--> VOUT (1-2 nF off chip)
           | ref + sense |   sa_latch --+ 255 units   |
           | + restoring |   Q          +------^------+
           +-------------+   |                 | G[7:0]
                             v          +------+------+
   CLK, EN, TEST, CODE --> ctrl (SV) -->| array_driver|
                             | SW[7:0]  +-------------+
                             +--> PD, BLEED, BOOST --> pulldown (VOUT to VSS)
                             +--> READY, Q, TEST --> test_mux --> DOUT

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, ground
   * - VREF
     - analog in
     - 0.9 V reference, applied through 2 kohm. The pin draws at most 1 uA,
       so the drop in the source resistance stays near 2 mV.
   * - VOUT
     - analog out
     - regulated 0.9 V, with 1 to 2 nF on the board side
   * - CLK
     - in
     - 20 MHz clock, 50% duty
   * - EN
     - in
     - high to regulate, low for power-down. EN low resets the controller
       asynchronously.
   * - TEST
     - in
     - test mode, in which CODE drives the pass array
   * - CODE[7:0]
     - in
     - forced code in test mode, ignored otherwise
   * - DOUT
     - out
     - READY in normal operation, the latched decision in test mode
       (1 means VOUT below VREF). Drives 1 pF.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Reference
     - 0.9 V through 2 kohm
   * - Clock
     - 20 MHz, 50% duty, edges of about 1 ns
   * - Load current
     - 0 to 4 mA
   * - Load capacitance
     - 1 to 2 nF

The figures below hold at the five corners of the table, each at its own
supply, and the output error and ripple also at 1.08, 1.2 and 1.32 V at every
corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
   * - typ
     - typical
     - 1.2 V
     - 27 C
   * - slow_cold
     - slow
     - 1.08 V
     - -40 C
   * - slow_hot
     - slow
     - 1.08 V
     - 85 C
   * - fast_cold
     - fast
     - 1.32 V
     - -40 C
   * - fast_hot
     - fast
     - 1.32 V
     - 85 C

Operation
---------

While EN is low the clock is gated off at the macro's input, the pass array
is off and the pull-down holds VOUT at 0 V. After EN rises the controller
waits two clocks in its synchroniser and then drives a high charge code until
the comparator first reads "above", or for at most 14 clocks. A search whose
step halves at each reversal then finds the code for the load, and from then
on the controller tracks the load one LSB per clock with a proportional kick
of two LSB. DOUT (READY) goes high at the first tracking clock. The output
settles as a limit cycle of a few codes around the load's code, which is the
ripple in the table below.

Each clock the latch samples on the rising edge of CLK, and the new code
reaches the array half a clock later. A load step is followed at one LSB per
clock, which is 17 to 78 uA per clock over the corners. The specification's
0.5 to 1 mA step is well inside that, while a 0.2 to 4 mA step takes several
microseconds to recover (see the curves and the known limitations).

Electrical characteristics
--------------------------

RESULTS_TABLE

Curves
------

The transistor curves are drawn by ``doc/datasheet_plots.py`` from the run
folders of the sign-off run named in each plot's caption (RUNNAME), at typ,
with the comparator core and latch extracted and the other blocks as
schematics. The error and ripple curves are the loop model's, drawn by
``model/records.py`` (``make model-records``) from the model bench's block
runs.

.. figure:: wakeup_loads.png

   Wake-up from EN into 1 nF at no load, 2 mA and 4 mA. The no-load run
   starts near the supply because the bench's operating point is solved
   before the controller asserts PD, and the pull-down clears it before EN.
   At no load VOUT rests just above the band at the end of the 4 us run.

.. figure:: loadstep.png

   The specification's load step, 0.5 to 1 mA with 10 ns edges into 2 nF.

.. figure:: bigstep.png

   Load steps of 0.2 to 4 mA and back into 2 nF, beyond the specification.

.. figure:: error_ripple_load.png

   Mean output error and peak-to-peak ripple against load at the five
   corners, estimated by the loop model with the comparator's trip noise.

.. figure:: offset_histogram.png

   Comparator offset of 30 mismatch samples on the extracted core at typ.

.. figure:: lttc_layout.png

   Comparator core layout.

.. figure:: sa_latch_layout.png

   Latch layout.

Test mode
---------

Test mode lets a tester force the code of the pass array from the CODE pins
and read the comparator's latched decision on DOUT. It measures the array's
output against code, the comparator's trip point and the LSB current without
the loop closed.

Entering and leaving
~~~~~~~~~~~~~~~~~~~~

1. Bring up VDD, VREF and CLK, and raise EN. The regulator wakes as usual.
2. Set CODE[7:0] to the first code wanted, then raise TEST. DOUT switches from
   READY to the decision at once, because TEST selects the mux directly.
   The controller synchronises TEST with two flip-flops, so it enters FORCED
   at the third falling CLK edge after TEST rises (about 150 ns at 20 MHz).
   From then on the array carries the code on the CODE pins.
3. To leave, lower TEST. DOUT shows READY again at once, which is low,
   because the controller leaves FORCED for CHARGE at the third falling edge
   and runs a whole wake-up. READY rises again when the wake-up reaches tracking, within
   the wake-up time of the table above. Lowering EN instead ends test mode
   with the usual power-down, and the macro then wakes in normal operation
   when EN rises with TEST low.

Forcing a code and reading DOUT
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In FORCED the controller copies CODE[7:0] to the array at every falling CLK
edge, so a new code must be stable before a falling edge (the test bench
changes CODE 10 ns ahead of it). The array
follows within a few nanoseconds, and VOUT then settles with the time
constant of the load (450 ohm and 1 nF give 450 ns). The latch samples the
comparator at every rising edge, and DOUT holds the latest decision. To read
a code's decision:

1. Change CODE at least 10 ns before a falling CLK edge.
2. Wait for VOUT to settle, five time constants of the load and at least
   two clocks.
3. Read DOUT after a rising CLK edge, once it has had 10 ns to settle. A 1
   means VOUT is below VREF.

The test bench of this macro uses 450 ohm and 20 pF, holds each code for
100 ns and reads DOUT 95 ns after the code changes. There the decision is
right at every code whose VOUT lies between 0.45 V and VDD and more than
30 mV from VREF, at every corner.

Finding the trip code
~~~~~~~~~~~~~~~~~~~~~

The trip code at a load is the lowest code at which DOUT reads 0, which is the
code where the array's current first carries the load at 0.9 V. Step CODE
upward from 0 (or search it bit by bit from the MSB, since VOUT rises
monotonically with the code) and note the first code at which DOUT falls. The
load current divided by the trip code estimates the unit current at 0.9 V,
and the VOUT measured on either side of the trip code brackets the
comparator's trip point. With 450 ohm to ground (2 mA at 0.9 V) a tester
should find these figures:

TEST_TABLE

A trip code well outside its corner's range points to a weak or strong pass
array, and a decision error at a code far from the trip code points to the
comparator or the latch.

Known limitations
-----------------

These are the weaknesses of this revision that the benches show. Each stands
on the project's pending list with its figures.

* A wake-up with no load leaves VOUT 21 to 47 mV above the band once the
  bleed stops, and only the 1 uA of the sense inverter brings it down. At typ
  the band is held from 5.4 us, at the slow corners from 2.0 us and at the
  fast corners only from 30 to 37 us (runs of 40 us at each corner). A load
  removed faster than the one-LSB walk can follow leaves VOUT high in the same
  way for about 100 us.
* Large load steps recover slowly. A 0.2 to 4 mA step with 10 ns edges into
  2 nF dips by 810 to 853 mV and is back within 25 mV after 3.9 to 10.3 us,
  and the 4 to 0.2 mA step after 5.6 to 11.9 us. The controller walks one LSB
  per clock, or half an LSB when the wake-up was fast, so after a wake-up at
  light load at typ a 2 to 4 mA step dips to 0.23 V.
* The wake-up is not yet within the 1 us stretch goal: 0.83 to 1.12 us at
  2 mA over the corners, and up to 1.65 us at 0.3 mA.
* The power-down current at 27 C is within its 1 uA stretch goal with almost
  no margin at the fast corner, because the controller's cells leak with the
  supply on.
* The comparator's decision delay at 5 mV of overdrive is 26 ns at typ and
  42 ns at slow_cold, over the 15 ns that the loop was first planned with,
  and its systematic offset reaches 4.1 mV at the slow process, 1.32 V and
  -40 C.
