misty-drop datasheet
====================

misty-drop is a digital low-dropout regulator hard macro on IHP SG13G2. It
turns a 1.08 to 1.32 V supply into 0.9 V for a baseband logic domain that is
switched on for every connection event of a duty-cycled radio, and brings its
output into regulation within 2 us of enable at 2 mA into 1 nF; at the slow
corners a light load into 1.5 to 2 nF takes up to 2.62 us (`Known
limitations`_). Its comparator is a pair of matched logic-threshold inverters,
one biased from the reference and one powered from the output. A StrongARM
latch samples the comparator once per 20 MHz clock, three more skewed
inverters on the comparator's reference node flag an output far from the
reference, and a small synthesised controller moves the code of a 255-unit
binary-weighted PMOS pass array. The macro has no amplifier and no bias
circuit of its own, so it draws about 14 uA while it regulates with no load.

.. code-block:: text

               VREF (0.9 V via 2 kohm)        VDD
                  |                            |
           +------+------+              +------+------+
   VOUT -->| lttc        |--D/DB-->     | pass_array  |--> VOUT (1-2 nF off chip)
           | ref + sense |   sa_latch --+ 255 units   |
           | + restoring |   Q          +------^------+
           +------+------+   |                 | G[7:0]
             V_REF'|         |                 |
           +------+------+   |                 |
   VOUT -->| window      |---+ 3 flags         |
           +-------------+   v          +------+------+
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
of two LSB. DOUT (READY) goes high the first time tracking turns from
"above" to "below", which is when the window's corrections below arm. The
output settles as a limit cycle of a few codes around the load's code, which
is the ripple in the table below.

Each clock the latch samples the comparator, and the controller samples the
window detector's three flags, on the rising edge of CLK, and the new code
reaches the array half a clock later. Inside the window (VOUT within about
50 to 100 mV of the reference) a load change is followed at one LSB per
clock. Below it the code moves up each clock by a quarter of the code it had
when VOUT left the window, above it down by an eighth of itself (at least
4 codes), and more than about 130 to 200 mV below
the reference the search restarts upward from the present code, so a 0.2 to
4 mA step into 2 nF is back within 25 mV in at most 1.9 us and the step back
in at most 2.4 us. When VOUT is far above the reference with the array off,
the pull-down bleeds 0.6 mA from VOUT until the comparator reads "below", so
a load released to zero is back in regulation within 1.3 us. READY stays
high through these corrections.

READY tells the load domain that the corrections are armed. With 0.2 mA at
wake-up it rises 1.1 to 3.4 us after EN (later with the larger capacitor and
at the slow corners), and a load that then rises to 3 mA at once is back
within 25 mV of 0.9 V within 2.1 us at every corner into 1 or 2 nF. The first
clocks after such a step are not yet covered. VOUT dips to 0.48 to 0.51 V
into 1 nF and to 0.56 to 0.64 V into 2 nF, because no clocked correction acts
sooner than 150 to 200 ns after the step (block descriptions, "Load starting
on READY"). In the loop model's sweep over 1 to 2 nF, a step of up
to 1 mA at any clock after READY keeps VOUT above 0.64 V and a step to 2 mA
above 0.53 V, while a step to 3 or 4 mA into 1 nF can take it below 0.5 V
(controller description, "READY armed, fifth revision"). A domain that starts
on READY should therefore bring its load up in steps of about 1 mA, until the
unclocked deep path of the next revision lands. With it, READY will mean that
a load of up to 4 mA may start at any clock after it with VOUT above 0.6 V.

Electrical characteristics
--------------------------

The table gives every row of the sign-off run that ``.ci/run`` made on a clean
clone of commit 7cee569, as signoff printed it. The "From" column says what was simulated:

.. list-table::
   :header-rows: 1

   * - From
     - Simulated
   * - mixed
     - the whole regulator with the comparator core and latch drawn and
       extracted (capacitance only), the pass array, drivers, pull-down and
       test mux as schematics, and the controller through d_cosim. signoff
       calls such a mix "on the schematic".
   * - mixed, kit cells
     - the same with the controller as kit standard cells on transistors
   * - extracted core, extracted latch
     - the drawn block alone, extracted
   * - model
     - the loop model, with its parameters from block runs at the same corner
   * - RTL, routed controller
     - the controller's logic bench and reset test, and its routed netlist
       through OpenSTA

.. results-table begin

Written by doc/datasheet_tables.py from the sign-off run of .ci/run on a clean clone of commit 7cee569 (SIGNOFF PASS on dldo, PASS on lttc, PASS on sa_latch). Each result is signoff's own line for the row.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - From
     - Result
   * - Regulated output error at 1 mA into 1 nF, typical corner
     - at most 25 mV
     - mixed
     - met: 1.974 mV (at most 25) at typ
   * - Regulated output error at 1 mA into 1 nF
     - at most 25 mV
     - mixed
     - met: 4.032 mV (at most 25) at fast_cold; 5 values from 0.503 to 4.032
   * - Wake-up time, enable to within 20 mV of 0.9 V held 500 ns, 2 mA into 1 nF
     - at most 2 us
     - mixed
     - met: 1.1214 us (at most 2) at typ; 5 values from 0.8267 to 1.1214
   * - Wake-up time, stretch goal (stretch)
     - at most 1 us
     - mixed
     - missed on the schematic: 1.1214 us (at most 1) at typ; 5 values from 0.8267 to 1.1214, 3 outside
   * - Worst mean output error, 0.2 to 4 mA, 1.08 to 1.32 V
     - at most 25 mV
     - mixed
     - met: 4.719 mV (at most 25) at slow_cold vdd=1.32; 75 values from 0.175 to 4.719
   * - Worst steady-state peak-to-peak ripple, 0.2 to 4 mA, 1.08 to 1.32 V
     - at most 50 mV
     - mixed
     - met: 40.879 mV (at most 50) at slow_cold vdd=1.2; 75 values from 4.891 to 40.879
   * - Undershoot for a 0.5 to 1.0 mA step, 10 ns edges, 2 nF
     - at most 150 mV
     - mixed
     - met: 82.566 mV (at most 150) at slow_hot; 5 values from 51.165 to 82.566
   * - Time until the output is back and stays within 25 mV of 0.9 V after the step
     - at most 3 us
     - mixed
     - met: 1.3025 us (at most 3) at slow_cold; 5 values from 0.6273 to 1.3025
   * - Comparator input-referred offset, sigma of 30 fixed-seed samples, untrimmed
     - at most 8 mV
     - extracted core
     - met: 5.092556 mV (at most 8) at typ, sigma of 30 samples
   * - Quiescent current, no load, supply and reference pins together
     - at most 30 uA
     - mixed, kit cells
     - met: 14.194 uA (at most 30) at typ
   * - Power-down current at 27 C, supply and reference pins together (stretch)
     - at most 1 uA
     - mixed, kit cells
     - missed on the schematic: 1.118879 uA (at most 1) at fast_cold temp=27; 5 values from 0.21005 to 1.1189, 2 outside
   * - Smallest output step between neighbouring forced codes into 450 ohm
     - at least 0 mV
     - mixed
     - met: 0.1678 mV (at least 0) at fast_cold; 5 values from 0.1678 to 0.3214
   * - Forced codes with a wrong decision pin, output 0.45 V to supply and over 30 mV from the reference
     - at most 0 codes
     - mixed
     - met: 0 codes (at most 0) at typ; 5 values from 0 to 0
   * - Model against transistors on wake-up time
     - at most 15 %
     - model
     - met: 0.01 % (at most 15) at typ
   * - Failed checks of the self-checking controller bench
     - at most 0 checks
     - RTL
     - met: 0 checks (at most 0) at typ
   * - Controller outputs unknown after reset in Icarus
     - at most 0 outputs
     - RTL
     - met: 0 outputs (at most 0) at typ
   * - Routing and design-rule violations of the routed controller
     - at most 0 violations
     - routed controller
     - met: 0 violations (at most 0) at typ
   * - Worst setup or hold slack of the routed controller, slow corner, 5% derate
     - at least 0 ns
     - routed controller
     - met: 0.2752 ns (at least 0) at typ
   * - Worst setup or hold slack of the routed controller, fast corner, 5% derate
     - at least 0 ns
     - routed controller
     - met: 0.116 ns (at least 0) at typ
   * - Time until back within 25 mV and staying after a 0.2 to 4 mA step, 10 ns edges, 2 nF
     - at most 3 us
     - mixed
     - met: 1.9143 us (at most 3) at slow_cold iload_from=0.2m iload_to=4m; 5 values from 0.6503 to 1.9143
   * - Depth of the dip below 0.9 V after a 0.2 to 4 mA step, 10 ns edges, 2 nF (stretch)
     - at most 300 mV
     - mixed
     - missed on the schematic: 461.093 mV (at most 300) at slow_cold iload_from=0.2m iload_to=4m; 5 values from 258.15 to 461.09, 4 outside
   * - Time until back within 25 mV and staying after a 4 to 0.2 mA step, 10 ns edges, 2 nF
     - at most 3 us
     - mixed
     - met: 2.426 us (at most 3) at slow_cold iload_from=4m iload_to=0.2m; 5 values from 1.1159 to 2.426
   * - Time until back within 25 mV and staying after a 1 mA load falls to zero, 10 ns edge, 1 nF
     - at most 3 us
     - mixed
     - met: 1.318 us (at most 3) at slow_cold; 5 values from 0.3141 to 1.318
   * - Wake-up time as wakeup_time, 4 mA into 1 nF
     - at most 2 us
     - mixed
     - met: 1.5714 us (at most 2) at typ iload=4m; 5 values from 1.0238 to 1.5714
   * - Wake-up time as wakeup_time, no load (stretch)
     - at most 2 us
     - mixed
     - missed on the schematic: 2.1856 us (at most 2) at fast_hot iload=0 t_stop=4u; 5 values from 1.3363 to 2.1856, 2 outside
   * - Estimate of the loop model: worst steady-state ripple, 0.2 to 4 mA into 1 nF, trip noise drawn with seed 1
     - at most 50 mV
     - model
     - met: 37.26 mV (at most 50) at fast_cold; 5 values from 20.2 to 37.26
   * - Model against transistors on wake-up time, 2 mA into 1 nF, at every corner
     - at most 15 %
     - model
     - met: 0.22 % (at most 15) at slow_cold; 5 values from 0.01 to 0.22
   * - Worst wake-up of the loop model, 0.2 to 4 mA into 1 to 2 nF (stretch)
     - at most 2 us
     - model
     - missed on the schematic: 2.623 us (at most 2) at slow_cold; 5 values from 1.612 to 2.623, 2 outside
   * - Slowest settling of the loop model after a load step to 0 to 4 mA at READY or up to 40 clocks after it, 1 to 2 nF (stretch)
     - at most 3 us
     - model
     - missed on the schematic: 4 us (at most 3) at typ; 5 values from 4 to 4, 5 outside
   * - Load steps after READY that take VOUT below 0.5 V in the loop model's sweep (stretch)
     - at most 0 steps
     - model
     - missed on the schematic: 169 steps (at most 0) at slow_hot; 5 values from 22 to 169, 5 outside
   * - Window edge far above the lttc's trip point, every one of 30 fixed-seed samples
     - at most 120 mV
     - mixed
     - met: 55.087 mV (at least 40, at most 120) at fast_hot kick=0 sample 3; 150 values from 55.087 to 100.17
   * - Window edge far below the lttc's trip point, every one of 30 fixed-seed samples
     - at most 120 mV
     - mixed
     - met: 50.5 mV (at least 40, at most 120) at slow_cold kick=0 sample 22; 150 values from 50.5 to 82.45
   * - Window boost edge deep below the lttc's trip point, every one of 30 fixed-seed samples
     - at most 220 mV
     - mixed
     - met: 133.25 mV (at least 120, at most 220) at slow_cold kick=0 sample 22; 150 values from 133.25 to 201.03
   * - Current into the VREF pin with the window on V_REF', VOUT at 0.9 V
     - at most 1 uA
     - mixed
     - met: 0.968543 uA (at most 1) at fast_hot kick=0 sample 6; 150 values from 0.21793 to 0.96854
   * - Current of one pass unit at VOUT 0.875 V, from the model bench's pass-array run
     - at least 17 uA
     - model
     - met: 18.731 uA (at least 17) at slow_hot
   * - Lowest VOUT from READY when the load rises from 0.2 to 3 mA as READY rises, 10 ns edge (stretch)
     - at least 0.6 V
     - mixed
     - missed on the schematic: 0.4779 V (at least 0.6) at slow_hot cl=1n; 10 values from 0.4779 to 0.638, 6 outside
   * - Time from READY until back within 25 mV and staying, load 0.2 to 3 mA as READY rises
     - at most 3 us
     - mixed
     - met: 2.0738 us (at most 3) at slow_cold cl=2n; 10 values from 0.7295 to 2.0738
   * - Comparator input-referred offset on the extracted core, sigma of 30 fixed-seed samples, untrimmed
     - at most 8 mV
     - extracted core
     - met: 5.092556 mV (at most 8) at typ, sigma of 30 samples
   * - Wrong or unresolved Q at the falling CLK edge, over the decisions whose D met the 1 ns setup and hold window
     - at most 0 samples
     - extracted latch
     - met: 0 samples (at most 0) at typ; 5 values from 0 to 0

.. results-table end

Curves
------

The transistor curves are drawn by ``doc/datasheet_plots.py`` from the run
folders of the sign-off run named in each plot's caption (the sign-off run of ``.ci/run`` on a clean clone of commit 7cee569), at typ,
with the comparator core and latch extracted and the other blocks as
schematics. The error and ripple curves are the loop model's, drawn by
``model/records.py`` (``make model-records``) from the model bench's block
runs.

.. figure:: wakeup_loads.png

   Wake-up from EN into 1 nF at no load, 2 mA and 4 mA. The no-load run
   starts near the supply because the bench's operating point is solved
   before the controller asserts PD, and the pull-down clears it before EN.
   At typ the wake-up with no load holds the band from 1.34 us; at the fast
   corners it takes 2.16 and 2.19 us (signoff/pending).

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

   Comparator core layout (287 um2), drawn by ``layout/lttc.py`` and pictured
   by ``doc/layout_png.py``.

.. figure:: sa_latch_layout.png

   Latch layout (268 um2), drawn by ``layout/sa_latch.py`` and pictured by
   ``doc/layout_png.py``.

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
   one clock.
3. Read DOUT after a rising CLK edge, once it has had 10 ns to settle. A 1
   means VOUT is below VREF.

The test bench of this macro uses 450 ohm and 20 pF, which with the array
give a time constant of about 9 ns. It holds each code for one clock and
reads VOUT and DOUT 45 ns after the falling edge that takes the code, 5 ns
before the next code is taken, so the latch has sampled the comparator 25 ns
after VOUT began to move. There the decision is right at every code whose
VOUT lies between 0.45 V and VDD and more than 30 mV from VREF, at every
corner.

A code only a few millivolts past the comparator's trip point needs longer,
because the comparator decides slowly at a small overdrive (see its decision
delay under Known limitations). Such a code can still read 1 at the first
rising edge after it is taken and read 0 only at the second, so the codes
next to the trip point are held for two clocks.

Finding the trip code
~~~~~~~~~~~~~~~~~~~~~

The trip code at a load is the lowest code at which DOUT reads 0, which is the
code where the array's current first carries the load at 0.9 V. Step CODE
upward from 0 (or search it bit by bit from the MSB, since VOUT rises
monotonically with the code) and note the first code at which DOUT falls.
Then step back down one code at a time, holding each for two clocks, until
DOUT reads 1. The lowest code that read 0 is the trip code. The load current
divided by the trip code estimates the unit current at 0.9 V, and the VOUT
measured on either side of the trip code brackets the comparator's trip
point.

With 450 ohm to ground (2 mA at 0.9 V) a tester should find these figures,
which the forced bench of the same sign-off run printed (450 ohm and 20 pF
on VOUT). The bench steps every code for one clock and leaves out the second
look, so its trip code can be one above the tester's where the first code
past the trip point lies within a few millivolts of it.

.. test-table begin

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip code
     - VOUT at the trip code (V)
     - VOUT at code 255 (V)
     - Smallest step (mV)
     - Wrong decisions
   * - typ
     - 53
     - 0.9075
     - 1.1405
     - 0.2339
     - 0
   * - slow_cold
     - 110
     - 0.9053
     - 1.0089
     - 0.2892
     - 0
   * - slow_hot
     - 118
     - 0.9014
     - 1.0000
     - 0.3214
     - 0
   * - fast_cold
     - 27
     - 0.9180
     - 1.2771
     - 0.1678
     - 0
   * - fast_hot
     - 30
     - 0.9120
     - 1.2702
     - 0.1941
     - 0

.. test-table end

A trip code well outside its corner's range points to a weak or strong pass
array, and a decision error at a code far from the trip code points to the
comparator or the latch.

Known limitations
-----------------

These are the weaknesses of this revision that the benches show. Each stands
on the project's pending list with its figures.

* A wake-up with no load can leave VOUT resting 15 to 25 mV above the
  reference once the bleed's last "below" comes at code 0, where only the
  1 uA of the sense inverter brings it down. typ and the slow corners hold the
  band from 1.34 to 1.58 us, the fast corners only from 2.16 and 2.19 us,
  over the project's 2 us stretch row.
* The 0.2 to 4 mA step with 10 ns edges into 2 nF dips by 258 to 461 mV,
  over the project's 300 mV stretch row at every corner but fast_hot, though
  it is back within 25 mV within 1.91 us.
* The steady ripple reaches 40.9 mV at slow_cold and 1.2 V at 0.2 mA, 18%
  inside the 50 mV row, where the loop's delay of about two clocks meets a
  one-LSB walk on an array with almost no conductance at light load.
* At the slow corners a load of 0.5 to 1 mA into 1.5 to 2 nF wakes later
  than 2 us: 2.62 us at slow_cold (0.5 mA, 1.5 nF) and 2.26 us at slow_hot
  (1 mA, 2 nF), in the loop model's sweep on the model bench runs of
  6d4bfa4 with this controller. CHARGE lasts longer into the larger
  capacitor, so the SLOW wake-up class takes it for a heavier load, starts
  the search at code 134 and walks down 12 codes a clock for 11 clocks
  before its first reversal. The corner measure that should set the search
  start is not wired yet.
* The wake-up is not yet within the 1 us stretch goal: 0.83 to 1.12 us at
  2 mA over the corners, and up to 1.64 us at 4 mA at the supply crossings.
* The power-down current at 27 C is 1.119 uA at the fast corners, over its
  1 uA stretch goal, because the controller's 544 cells leak with the supply
  on; a gated controller supply is planned.
* The comparator's decision delay at 5 mV of overdrive is 26 ns at typ and
  42 ns at slow_cold, over the 15 ns that the loop was first planned with,
  and its systematic offset reaches 4.1 mV at the slow process, 1.32 V and
  -40 C.
