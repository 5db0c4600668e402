Loop model
==========

The loop model (``model/loop.py``) is a discrete-time simulation of the
regulator with many cases side by side. VOUT is integrated with a 0.5 ns
Runge-Kutta step:

.. code-block:: text

   C dVOUT/dt = code * I_unit(VOUT) - (I_load + 1 uA) * fold(VOUT)
                - bleed * I_bleed(VOUT) - boost * I_boost(VOUT)

The latch samples on each rising edge of CLK. It reads "below" when
VREF + offset + noise > VOUT(t - d), where d is the decision delay looked up
at the overdrive that VOUT has at the sample. The controller updates on the
falling edge as ``rtl/ctrl.sv`` does, with the same classes, steps, kicks and
half-LSB walk, and the new code reaches the array 2 ns later.

Parameters from block runs
--------------------------

The model bench (``python3 -m model.bench``, the sign-off bench ``model``)
measures every parameter at the corner that signoff gives, on the extracted
comparator core and latch and the schematic pass array and pull-down:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - I_unit(VOUT)
     - dc sweep of the LSB unit from 0 V to the supply, less the array's leakage
   * - I_bleed, I_boost
     - dc sweep of the pull-down with each input high, less its leakage
   * - offset
     - dc sweep of the lttc, trip point minus 0.9 V
   * - delay against overdrive
     - VOUT ramped through the trip point at 0.05 to 20 mV/ns, the worse
       edge at each slope
   * - delay against overdrive while CHARGE runs
     - the same ramps, reaching 0.45 V either side, with the window's cores
       on V_REF', rising edges only
   * - window edges
     - dc sweep of VOUT with the window beside the lttc
   * - trip noise
     - .noise of the lttc at its trip point, output noise at the sense node
       from 100 kHz to 10 GHz divided by the gain there

The charge ramp after EN passes every window edge on its way to the trip
point, and the window cores' kick on V_REF' delays the comparator's decision
there, so the loop reads the second delay table while CHARGE runs and the
first one after it (design notes, the window's kick on the charge ramp).
The trip noise below 100 kHz moves slower than the loop, which follows it as
it follows an offset. The same bench runs the whole regulator on transistors
(wake-up at 2 mA into 1 nF, controller through d_cosim) and prints
``wakeup_error_pct``, the model's wake-up against it. It also prints
``ripple_estimate_mv``, the worst peak-to-peak VOUT of the model from 8 to
10 us at loads of 0.2 to 4 mA in 0.2 mA steps into 1 nF, with the trip noise
drawn from a fixed seed (1). Transient runs are noiseless, so this is an
estimate, and its row is the project's own. Each run writes its parameters to
``model_parameters.json`` in its run folder.

The design tools (``model/choose.py`` and ``model/classes.py``) still use the
unit tables and delays typed into ``model/params.py`` from the first block
benches, because the wake-up classes were chosen with them.

Results
-------

Runs of the model bench at the five corners by hand
(``signoff sim signoff/dldo.toml model --corner NAME``, on the tree of
ca28240), with the fourth revision's controller and the window.

.. list-table::
   :header-rows: 1

   * - Corner
     - Unit at 0.875 V (uA)
     - Ramp delay at 5 mV, alone / while CHARGE runs (ns)
     - Trip noise (uV rms)
     - Wake-up, model / transistors (us)
     - Ripple estimate (mV)
   * - typ
     - 40.7
     - 20.1 / 22.7
     - 198
     - 1.1225 / 1.1217
     - 20.9
   * - slow_cold
     - 20.3
     - 40.3 / 44.4
     - 221
     - 1.0460 / 1.0438
     - 22.1
   * - slow_hot
     - 18.7
     - 31.6 / 35.3
     - 313
     - 0.8310 / 0.8303
     - 20.2
   * - fast_cold
     - 80.1
     - 12.5 / 15.1
     - 358
     - 0.8715 / 0.8705
     - 38.0
   * - fast_hot
     - 71.2
     - 15.2 / 18.1
     - 300
     - 1.2780 / 1.2723
     - 34.0

Before the steeper ramps the model missed fast_hot by 39%, and before the
table with the window 27.5% (design notes). The
wake-up agreement is a project row at every corner, so the records below,
which use the model at all five corners, rest on a checked model.

Records
-------

The long records are the model's figures, not transistor runs.
``make model-records`` runs the model bench at the five corners, each at 1.08,
1.2 and 1.32 V (15 runs through ``signoff sim ... --at vdd=1.08,1.2,1.32``,
into ``build/model_records/runs``). Then ``python3 -m model.records`` builds
the model's corners from the runs' ``model_parameters.json`` and writes the
tables to ``doc/model_records.rst`` and the plot below. signoff sim exits
non-zero on these runs even when all of them succeed, because the agreement
rows have no wake-up off a corner's own supply. The target therefore checks
that each run printed its figures, and model.records refuses a missing or
garbled parameter file. The target took 7.2 min of CPU (3.6 min on three
cores), of which the loop model took about 1 min.

Each load from 0 to 4 mA in 0.1 mA steps is woken from EN into 1 nF and
measured from 8 to 10 us, with the trip noise drawn from seed 1, so the ripple
is an estimate. Every case draws its noise from a stream of its own, keyed by
the seed, its corner and its load, so a load gives the same figures in the
bench's 20-load run and in the records' 41-load run. The error bench's stairs
(0.2, 0.5, 1, 2 and 4 mA, 3.5 us each after a first stair of 4.5 us that
holds the wake-up at 0.2 mA) also run as
one case at every corner and supply, measured over the last 2 us of each
stair as the bench measures them; the first cut of the fourth revision
cycled there at slow_cold and 1.32 V, which the corners' own supplies had not
shown (design notes).

With the fourth revision as built (records of make model-records on the
runs of 1963100), from 0.2 to 4 mA the worst mean error is 6.7 mV (slow_cold
at 1.32 V, 3.9 mA) and the worst ripple estimate of a single load 37.9 mV
(fast_cold at 1.32 V, 0.3 mA); on the stairs the worst ripple is 43.2 mV
(slow_cold at 1.2 V, the 0.2 mA stair, 14% margin, against 40.9 mV on
transistors) and the worst mean error 5.3 mV. No point misses the specification's 25 mV error or 50 mV ripple. At
light load the settled code is only a few LSB, and each decision that comes
one clock late moves VOUT by a whole unit, so the comparator delay and P are
the levers.

Every wake-up holds the band within the 10 us of the records. The slowest is
at no load, 5.0 us at fast_cold into 1 nF, where the walk after the bleed's
last "below" leaves VOUT resting about 23 mV above the reference with code 0,
just outside the 20 mV band, and only the 1 uA sense current discharges it.
The mean error at no load reaches 20.6 mV (slow_cold at 1.32 V), below the
rows' load range. Every wake-up at 2 mA into 1 nF takes at most 1.278 us
(fast_hot).

.. image:: error_ripple_load.png

The tables are in the generated ``doc/model_records.rst``.
