Design notes
============

Each entry is a failure met while designing, with its cause and the fix or the
state it was left in. Figures are from the schematic unless an entry says
otherwise.

Controller stuck in OFF in one whole-regulator run
--------------------------------------------------

With EN rising at 100 ns, exactly on a falling edge of CLK, one 6 us regulate
run at a 5 ns maximum step left the code at 0 for the whole run, while the same
deck stopped at 2 us ran normally. The cause was not isolated. EN and CLK reach
the d_cosim bridges at the same time point there, so the order in which the
controller sees them decides whether the input clock gate opens. The benches
now raise EN at 110 ns, between clock edges, and every run since has woken.

Time step too small with reltol 1e-3
------------------------------------

A regulate run with ``reltol=1e-3`` stopped at 1.3 us with "timestep too
small". The kit's PSP devices need ``method=gear reltol=1e-4``, which every
run now uses. At that setting a whole-regulator run costs about 8 s of CPU per
microsecond, so the decks use a 5 ns ``tran`` step (0.1 ns had capped the
maximum step and cost three times as much for the same figures: regulate read
1.699 mV both ways).

Wake-up at no load never settled
--------------------------------

With the bleed allowed in SEARCH only, the loop model left VOUT 40 to 130 mV
high at no load at every corner. SEARCH ends with a kick of 8 LSB, and in TRACK
only the 1 uA of the sense inverter pulls VOUT down, about 1 mV/us. A 2 mA bleed
was no cure either: it moves 1 nF by 100 mV in one clock, so SEARCH ended up to
80 mV low and the accumulator overshot on its way back. The bleed is now
0.2 mA at 0.9 V (10 mV a clock into 1 nF) and stays allowed in TRACK until the
first "below". After that the control clock stops, so the bleed can't add to
the quiescent current. The model now settles at no load at every corner.

Comparator decision delay over its budget
-----------------------------------------

The plan allows 15 ns at slow_cold with 5 mV of overdrive. The first lttc gives
23.9 ns at typ, 35.4 ns at slow_cold and 21.8 ns at fast_hot (lttc_delay bench).
Only gm times 5 mV, about a fifth of the sub-microampere bias, charges V_X, and
the reference-pin limit of 1 uA at fast_hot leaves 0.24 uA at slow_cold, a
spread of 4 rather than 2 because the footer gates see the supply. Footers
from 5 to 30 um long, cores from 0.6/0.5 to 2/1 and several first restoring
stages were tried. The best slow_cold delay was 26 to 28 ns, with 5 um footers
that put the reference pin at 1.48 uA at fast_hot. This is attempt 1, and the
item stays on the pending list.

With the measured delays the loop model's wake-up at typ is 2.11 us against
1.62 us on transistors. The model applies the delay as a pure lag, while in the
loop VOUT ramps through the trip point and the overdrive grows within a few
nanoseconds.

Limit cycle at light load with P = 1
------------------------------------

The first error run at typ (1.2 V, P = 1) read 54.35 mV peak to peak on the
0.2 mA stair against the 50 mV of loop_stability, with the code spanning 0 to
11. At 0.2 mA the settled code is only about 5, so the accumulator walks down
into code 0 and saturates there, and the loop turns into a slow triangle
instead of a two- or three-code cycle. The loop model gives the same
picture, 49.4 mV at typ and 0.2 mA into 1 nF with P = 1.

Attempt 1 raised P from 1 to 2. The model then gives 33.4 mV at typ and
49.4 mV at fast_cold. On transistors the error bench reads 27.4 mV at typ and
1.2 V, and at 1.32 V 40.1 mV at typ, 45.7 mV at fast_cold, 47.6 mV at fast_hot
and 36.5 mV at slow_hot, with the code spanning 6 to 9. The row is met wherever
it was run, with only 2.4 mV to spare at fast_hot.

Time step too small in long whole-regulator runs
------------------------------------------------

Several long runs stopped with "Timestep too small": the error bench at
1.32 V at 13.97 us, the forced bench at slow_cold at 5.8 us, and the quiescent
bench at 0.47 us ("trouble with node vref"). Every stop fell within 0.5 ns
after the start of a rising clock edge, where the clock source puts a
breakpoint. A shunt of 1e12 ohm on every node (``rshunt=1e12``) let the first
two run to the end (42 us and 52 us). The error bench at 1.08 V then stopped at
12.62 us, again at a rising edge. Changing the solver to KLU, the bridge
edges, the tolerances or the integration method each carried that run past
the point, and with KLU the error bench ran to the end at all three supplies
at typ. The quiescent bench, already on KLU, still stopped at 1.52 us with
"trouble with node vref".

The cause inside the simulator was not found. With KLU the error bench at
slow_cold and 1.2 V still stopped at 24.79 us, this time while VOUT ramped
through the trip point, and the quiescent bench stopped at 0.52 us even with
15 fF of estimated routing on VREF (which the macro keeps, as the clock and
enable pins have theirs). Runs that stopped were exactly repeatable, and any
change to the time stepping moved the stop or removed it. Limiting the maximum
step to 1 ns carried both of those runs to the end, at about 10% more CPU
time than the 5 ns that the ``tran`` step gave before. A 2 ns limit carried the
error run but stopped the quiescent run at 3.45 us ("trouble with node vref"
again). Every whole-regulator bench then ran with the 1 ns limit, on KLU and
with the shunt.

The first whole sign-off run with all of that still stopped 3 of its 40
whole-regulator runs (error at fast_cold, 1.08 V at 14.22 us and 1.2 V at
2.87 us, forced at typ at 48.82 us), each 0.3 to 0.4 ns after a rising clock
edge began, before the clock reached mid-rail. Raising the time-point
iteration limit to 100 stopped them at exactly the same points, so Newton
could not converge there at any step. The one thing that every stop shared
was the corner of the clock's pulse source, where ngspice puts a breakpoint,
cuts the step and restarts the integration at first order. The benches'
clock is now a smooth square wave with the same edge times and about 1 ns
edges (a tanh of a sine), which puts no breakpoints, and all three runs went
to the end at the same CPU time. The simulator's own cause is still not
known.

No-load wake-up rises to the supply
-----------------------------------

A no-load wake-up at typ into 1 nF (the error deck with the load set to zero,
controller through d_cosim, 10 us) took VOUT to 1.20 V at 0.7 us. CHARGE holds
code 170, which is about 7 mA at typ, until the first "above", and the search
then walks the code down while VOUT keeps rising. The 0.2 mA bleed brought VOUT
back to the band by 3.1 us, when READY rose, and VOUT then sat 12 mV high with
code 0, falling by about 0.6 mV/us through the sense inverter. No row of the
specification covers the overshoot, and it is on the pending list. A CHARGE
that ends on the first "above" within the same clock, or a code that steps
down from CHARGE as VOUT nears the reference, would cure it.

Quiescent run stops at no load
------------------------------

With the smooth clock every d_cosim run of the second sign-off run went to the
end, but the quiescent bench, which runs the controller as kit cells, stopped
at 2.90 us with "Timestep too small" and "trouble with node vref". VOUT was
then falling through the reference at 0.2 mV/ns under the bleed, so the
comparator sat at its trip point for tens of nanoseconds. The same deck with
the pulse clock had run to the end in the first sign-off run and read
25.85 uA. The sparse solver, the trapezoidal method, gmin of 1e-11, abstol of
1e-13, maxord 2 and the deck without the 15 fF on VREF each stopped it
between 0.6 and 2.9 us, always at node vref. A 0.5 ns maximum step carried it
to the end at 25.78 uA in 31 minutes, and the quiescent bench now runs with
that step. The cause was not found, so this stop too can come back when the
circuit changes.

CHARGE never ended above the charge code's current
--------------------------------------------------

At slow_hot a load of 3 or 4 mA draws more than code 170 carries near 0.9 V
(4 mA needs code 234), so VOUT settled at 0.89 and 0.78 V, no "above" ever
came, and CHARGE held the code for the whole 6 us run with READY low. CHARGE
now ends after 20 clocks at the latest, and the search then starts upward from
the charge code. On transistors the wakeup bench at slow_hot with 4 mA then
woke in 1.32 us and settled at code 234.7. With the drawn core at slow_cold and
4 mA it took 1.84 us, 8% inside the row, because VOUT had settled at 0.81 V
0.3 us before the time-out. The time-out is now 14 clocks.

Wake-up search underdamped at ss, -40 C and 1.32 V
--------------------------------------------------

With the first cut's STEP0 of 16 and KICK of 8, the wakeup bench at 2 mA at
the crossing of ss, -40 C and a 1.32 V supply took 2.00 us, over the 2 us
row. CHARGE drove VOUT to 1.23 V, and since every decision read "above" until
VOUT came back down, the code walked from 146 to 2 before the first reversal.
VOUT then fell to 0.73 V, rose to 1.01 V after the next reversal, and READY
rose only at 2.15 us. A larger kick gives each reversal a proportional jump
that damps the search. On transistors at that crossing (controller through
d_cosim, schematic core and latch), STEP0 and KICK of 16 and 16 gave 1.70 us,
16 and 24 gave 1.67 us, 16 and 32 gave 1.22 us but never held the band at
fast_hot, where the larger jump left the output outside it, and 24 and 24 gave
1.28 us. With 24 and 24 the wakeup bench at 2 mA read 1.13 to 1.33 us at the
five corners and 0.90 to 1.22 us at the other supply crossings, and 24 and 24
is now used.

No growth of the TRACK step in the RTL
--------------------------------------

A TRACK step that doubled after a run of equal decisions was tried in the loop
model in three forms (see the controller description). The first two did not
settle the 0.5 to 1 mA step into 2 nF at every corner while they sped up the
0.2 to 4 mA step, and the third, which grows the step only during runs of
"below", settled both in the model (2.05 and 2.84 us). The natural limit cycle into 2 nF at fast_cold already has runs of seven
equal decisions. The first form's RTL, with the step, run and reversal
registers behind a gate of their own, also grew the controller from 297 to
520 cells, which would have cost CI time in the quiescent bench as well as
current. The RTL keeps the one-LSB walk, and the project's big-step rows stay
missed. The third form is the one to build next, with its cell count and
the quiescent row checked first.

No-load wake-up rests above the band
------------------------------------

The wakeup bench with no load at fast_cold (schematic core and latch) took
VOUT to 1.32 V, brought it back with the bleed by about 2 us, and then left it
at 0.929 V with code 0 from 3.2 us on. The first "below" in TRACK stops the
bleed, and only the sense inverter then discharges VOUT, at about 1 mV/us. At
typ the same bench woke in 2.99 us. The project's stretch row wakeup_noload is
missed, and no row of the specification covers the case.

Quiescent bench with a wake-up load
-----------------------------------

The first cut's quiescent bench woke with no load and waited for the bleed to
bring VOUT back from the supply, which cost 31 minutes of CPU for 5 us and made
it the longest run of CI. The bench now wakes with a load and ramps it to zero.
The first try, 1 mA ramped off between 1.2 and 2 us, was faster than the
one-LSB walk can follow (26 codes in 16 clocks at typ), so VOUT rose to
1.09 V and came back into the band only at 3.4 us, leaving a 0.29 us window
that read 101.5 uA while the code still moved. With 0.5 mA ramped off between
1.3 and 2.3 us (13 codes in 20 clocks) VOUT was at 0.903 V from 2.3 us on with
READY high, and the window from 2.5 to 3.3 us read 10.84 uA, with the two
halves of the window within 0.07 uA of each other. The run now stops at
2.9 us.

The window holds no kick of the array. The sense inverter draws its 1 uA from
VOUT, and at no load the array returns that charge only in a kick every few
tens of microseconds, so the long-run supply current is about 1 uA above the
figure.

Two time-step stops came back on the way. With the schematic core, which had
lost its wire loads when the core was drawn, the quiescent run stopped at
1.55 us with "trouble with node xdut.xcmp.nref", and with the drawn core and a
1 ns maximum step it stopped at 0.45 us at node vref. With the drawn core and
the 0.5 ns step it ran to the end, in 28.5 minutes for 3.3 us on an otherwise
idle machine.

CI over its 30 minute aim
-------------------------

The first CI run of the revision on a clean clone took 34.6 minutes on 8
cores and 186 CPU minutes. By bench, in CPU minutes: error 61.8 (15 runs),
forced 31.9, bigstep 30.0, quiescent 23.7 (one run), powerdown 13.9, wakeup
10.4 (15 runs at 2 mA, 4 mA and no load), loadstep 7.4, regulate 4.7 and
offset 0.7. signoff runs the rows in the order of the locked limits, so the
quiescent run, the longest single run, started only after 9.5 minutes, when
the error, wakeup, loadstep and offset runs had taken the cores, and it ended
the run at 33 minutes. Its cost is about 8 minutes of CPU per simulated
microsecond with the 318 kit cells of the controller at a 0.5 ns maximum
step, and a 1 ns step stopped with "Timestep too small". The levers are a
shorter wake-up before its window and fewer cells in the controller.

A second CI run started the sign-off of the drawn core and latch beside the
regulator's, to save their minute and a half. Every run then shared the cores
with the two short configurations at the start, and the whole took 38.3
minutes and 208 CPU minutes, so the three configurations run one after the
other again. A third run, with the same benches and order as the first, gave
the same figures in 40.7 minutes and 222 CPU minutes: every bench ran 10 to
35% slower than in the first run (error 83 CPU minutes against 62), so the
machine's speed moves these totals by that much. The 200 CPU minute bound
holds only on the faster runs, and the error bench, at 15 runs of 28.5 us, is
the next lever after the quiescent run.

A shorter quiescent run with an earlier ramp, stopped at vref
-------------------------------------------------------------

To end the quiescent run at 2.5 us, the 0.5 mA load was ramped off between 1.0
and 1.8 us, during SEARCH. That run stopped at 2.0 us with "Timestep too
small" and "trouble with node vref", after 18 minutes of CPU, so the bench
keeps the ramp from 1.3 to 2.3 us that ran to the end twice.

Wake-up missed 2 us at light and middle loads
---------------------------------------------

The wakeup rows were run at 2 and 4 mA and with no load only. Run at 0.2,
0.5 and 1 mA (``signoff sim signoff/dldo.toml wakeup --corner
typ,slow_cold,fast_hot --at iload=0.2m,0.5m,1m``, extracted core and latch),
the controller of the second revision took 2.27 us at typ and 0.2 mA, 2.06 us
at fast_hot and 0.2 mA and 3.25 us at fast_hot and 0.5 mA. So wakeup_time was
met at its own load only, and not over the load range.

Two causes, both seen the same way in the loop model. CHARGE_CODE 170 is sized
for the weakest array, and at the fast corners it carries 13 to 15 mA, so by
the time the first "above" has gone through the comparator, the latch and the
half clock, VOUT is at 1.24 to 1.30 V. The search then started at acc 146 and
walked down 24 codes a clock, which kept charging for six more clocks, and
at light load only the load and the 0.2 mA bleed take that back. Then at the
fast corners the steady TRACK cycle itself was 45 to 53 mV peak to peak in the
model, wider than the 40 mV that the 20 mV band allows, and it rang for
microseconds after a search that ended far from the load's code.

Fix: the clocks that CHARGE takes to its first "above" sort the wake-up into
four classes, because a short charge means a strong array, a light load or a
small capacitor, and each class starts the search at its own accumulator,
step and kick. In the fastest class (three clocks or fewer) the bleed gets a
0.4 mA boost, and TRACK walks half an LSB per clock, which halves the
integral gain where the LSB current is largest. The values come from grids of
the loop model over 20 loads from 0 to 4 mA at the five corners, with the
comparator delays of the drawn core (controller description). The model's worst wake-up over
0.05 to 4 mA is now 1.82 us (typ, 0.15 mA), and its worst steady ripple
into 1 nF 40.3 mV against 49.5 mV before. On transistors (extracted core and
latch, d_cosim controller), ``signoff sim signoff/dldo.toml wakeup --corner
typ,slow_cold,slow_hot,fast_cold,fast_hot --at
iload=0.1m,0.2m,0.3m,0.5m,1m,2m,2.5m,3m,4m`` gave the figures in the
controller description.

The controller grew from 318 to 414 kit cells, and one more flip-flop (the
half LSB) is clocked in TRACK.

Quiescent run still the longest, with the larger controller
------------------------------------------------------------

The wake-up classes grew the controller to 414 kit cells, and the woken
quiescent run then cost about 11 minutes of CPU per simulated microsecond.
With the half-LSB walk the old harness (0.5 mA ramped off in 1 us) also
failed: the walk could not follow the ramp, VOUT was left at 1.024 V with the
code at 0, and no window was in the band (d_cosim controller, typ). The
harness now wakes with 0.2 mA, ramped off from 1.0 to 2.0 us, and averages
from 2.2 to 2.6 us. On kit cells that run read 10.613 uA (``signoff sim
signoff/dldo.toml quiescent_wake --corner typ``, 2.6 us, about half an hour
of one core). The first clean CI run of the classes started it only after 19
minutes and took 46 minutes in all, with other runs sharing the machine.

Fix: the quiescent bench now starts in the regulating state. A run of the
woken harness on kit cells (``make quiescent-state``) saves every node at
2.5125 us, in the middle of a low phase of CLK, and scripts/quiescent_state.py
writes VOUT and every node inside the 47 flip-flops and clock gates of the
controller and inside the latch as .ic lines to benches/quiescent_state.inc,
which is committed. The quiescent bench starts from that state with EN high,
no load and the clock shifted to the same phase, runs 0.5 us and averages from
0.1 us. It read 10.616 uA, against 10.613 uA from the woken run, with VOUT
within 0.3 mV of it, in about 6 minutes of CPU. ``make`` checks that the
committed state lists the same sequential cells as the controller netlist,
and fails otherwise, so a state written for another netlist is never used.

Two more runs were shortened on the way. The power-down bench starts with EN
low, so its operating point is already the power-down state; it now runs
0.5 us and averages from 0.2 us (0.9987 uA at fast_cold against 0.9973 uA
over 0.5 to 1 us). The bigstep bench ran both steps in one 32 us run, the
longest whole-regulator run left and the last to start; it is now one step of
18 us whose two loads the rows set through ``at``, so its ten runs pack into
the end of the sign-off (11.93 us for the down step at slow_hot, against
11.98 us before).

The next clean CI run (commit 889bf71, nothing else on the machine) took 24.6
minutes on 8 cores and 183 CPU minutes. By bench, in CPU minutes: error 88.1
(15 runs), bigstep 29.6 (10 runs), forced 19.9, wakeup 10.3, loadstep 9.5,
power-down 9.3, regulate 6.6, quiescent 5.1 and offset 0.6. The quiescent run
started at 13 minutes and ended at 18, and the last runs, the no-load
wake-ups, ended at 22.7 minutes of the regulator's sign-off. The error bench
took 62 CPU minutes in the first clean run of the second revision and 83 in
its third, with the same decks, so the 200 CPU minute bound holds with about
8% to spare on this run and may not on a slow one; the error bench (15 runs
of 28.5 us, sized to the one-LSB walk at slow_hot) remains the lever.
A clean run of the next commit (b4e9d66) gave the same specification table in
17.9 minutes and 133 CPU minutes.

Model wake-up 36% off the transistors at fast_cold
--------------------------------------------------

The first model bench fed the loop model with the delay of the lttc for steps
from 50 mV beyond the trip point. The model's wake-up at 2 mA into 1 nF was
then 1.28 us at typ against 1.12 us on transistors, and 1.18 us against
0.87 us at fast_cold. There were two causes. On a ramp the sense node follows
VOUT before the crossing, so the decision comes 8 to 23 ns after the crossing
at typ rather than the 26 ns of a 5 mV step from saturation, and the model
decided one clock late after the first overshoot. The model also took the
bleed and boost currents as 0.2 and 0.4 mA at every corner, while the pull-down
draws 0.33 and 0.68 mA at fast_cold, so its VOUT came down more slowly. The
bench now measures the delay on ramps of 0.05 to 5 mV/ns, looked up at the
overdrive at the moment of the decision, and takes the pull-down currents from
a dc run. The two runs then agree within 0.2% at all five corners
(runs of the model bench by hand with ``signoff sim signoff/dldo.toml model``
at typ and fast_cold, and the sign-off run at every corner).

Wake-up class taken from the charge time alone
----------------------------------------------

The logic bench's flat plant gives 17 uA per LSB at every VOUT. There CHARGE
takes 7 to 9 clocks at light load (codes 3, 31 and 56 into 1 nF), which the
controller reads as a heavy load, so the SLOW search starts from code 146 and
walks down. t_wake was 2.29 and 3.48 us, over the 2 us limit, and the code was
still walking at clock 80. On the kit's own unit tables the charge at light
load is fast enough for the STRONG and LIGHT classes and every wake-up into
1 nF passed. The seven checks stay in the bench as listed misses, and the item
is on the pending list. A class that also looks at the first decisions of the
search, or a skewed sense core, would separate the two cases.

Model wake-up 39% off the transistors at fast_hot
-------------------------------------------------

The sign-off run of 47a61a2 gave ``wakeup_error_pct`` of 38.8% at fast_hot
(1.278 us in the model against 0.921 us on transistors), where the entry above
had seen agreement at the other corners. At fast_hot CHARGE drives VOUT through
the trip point at about 10 mV/ns. The transistors read "above" at the first
sample after the crossing, and the model read it one clock later, which moved
the wake-up into another class. The delay table held ramps of 0.05 to 5 mV/ns
only, each running 25 mV past the trip point. At 5 mV/ns the decision came
after the ramp had stopped, so the table's top point read 7.2 ns at a nominal
36 mV where VOUT had been held at 25 mV. The model then took that delay for
every steeper ramp and looked back to a VOUT just under the trip point.

The ramps now run at 0.05 to 20 mV/ns, each for 30 ns past the crossing
(25 mV at least, 250 mV at most), and a decision after a ramp's end fails the
block run. At fast_hot the steepest ramp decides in 4.7 ns at 94 mV, and the
model gives 0.922 us against 0.921 us. Runs of the model bench by hand at each
corner (``signoff sim signoff/dldo.toml model --corner NAME``) agree within
0.21% at all five, and the project row ``model_agreement_corners`` now holds
every corner to the 15% of the typical row.

Ripple estimate that changed with the cases run beside it
---------------------------------------------------------

The loop model drew the trip noise of every case from one random stream, so a
case's noise depended on how many cases shared the run. At slow_cold and
1.2 V the model bench's 20 loads gave a worst ripple estimate of 30.2 mV,
while the long records' 41 loads gave 40.3 mV, and other seeds gave about
40 mV. The single draw had hidden about 10 mV of the light-load ripple. Each
case now has a stream of its own, keyed by the seed, the corner and the load,
and the bench and the records agree at every load they share (40.1 mV there
in both, ``make model-records`` on bd53dd3).

Quiescent figure left out the array's kicks
-------------------------------------------

The quiescent bench averages the supply and reference-pin current over a
window with no kick of the array. VOUT falls through that window because the
sense inverter draws its current from VOUT, and at no load the array gives
that charge back from the supply only in a kick every few tens of
microseconds. The window's mean therefore read low by the charge of the
kicks, which the entry on the quiescent bench with a wake-up load put at
about 1 uA.

Fix: the figure is now the long-run average. We add the load capacitor's
current, 1 nF times the slope of a straight line fitted to VOUT over the kept
samples, to the window's mean. Each sample is weighted in the fit by the time
that it stands for, because the time step is short around the clock edges.
The capacitance is a named constant in the figure script and must follow the
capacitor of the two quiescent harnesses, which a unit test checks. In the
run of the bench started in the regulating state (``signoff sim
signoff/dldo.toml quiescent --corner typ``, on 3469834 with this change), VOUT
fell by 0.646 mV/us, evenly over the window (the means of its eight 50 ns
slices fell by 32.3 uV each).

.. list-table::
   :header-rows: 1

   * - Figure
     - before (uA)
     - after (uA)
   * - window mean (iq_mean_ua)
     - 10.616
     - 10.616
   * - capacitor current (iq_slope_ua)
     -
     - 0.646
   * - quiescent current (iq_ua)
     - 10.616
     - 11.261

The row holds 30 uA at typ, so 18.7 uA are left. quiescent_wake and
quiescent_analog read their figures through the same function and their
harness has the same 1 nF, but they were not run again.

Window edges from a width ratio spread 2.5 times over the corners
-----------------------------------------------------------------

The plan skews each window core by its PMOS width alone. On copies of the
lttc's sense inverter with the lttc's NMOS and footers, a 0.5/1 um PMOS put
the far-above edge at 39 mV at slow_cold and 97 mV at fast_hot, and an 8 um
PMOS the far-below edge at 55 and 94 mV. No single size then keeps 30 samples
inside 40 to 120 mV. A width ratio shifts the edge by a multiple of kT/q, and
the weak PMOS of the far-above core also reaches strong inversion at the fast
corners, where the footers carry the most current.

Fix: each core adds a shift that moves the other way. The far-above PMOS has
0.3 um fingers, whose higher threshold does not grow with temperature, and its
NMOS sits under the footers with its source on VSS, so that at slow_cold,
where that NMOS and not the footer limits, it pulls the edge out. The two
lower cores have NMOS-limited pull-downs with their sources on VSS, and a
second branch over a diode that conducts only at the hot and fast corners.
The spread over the corners is now 1.4, 1.3 and 1.4 for the three edges (see
Window detector in the block figures).

Deep edge short at slow_cold
----------------------------

At slow_cold the deep edge needs the core's PMOS to carry its pull-down
current at 150 mV less gate drive than the lttc's M3, a current density about
300 times lower. With a common n-well that took about 8 um2 of PMOS for 120 mV
at 17 nA, and that gate area carried VOUT into V_REF' (next entry). A weaker
pull-down makes the flag too slow, since at 1 nA V_X needs about 1 us to fall.

Fix: the deep core's PMOS has its own n-well on VOUT. Without the body effect
the edge moves out by 40 to 50 mV at 1.08 V and by 75 to 80 mV at 1.32 V, so
1 um2 and 14 nA reach 141 mV at slow_cold. Note that the deep edge now
moves with the supply more than the other two. The supply crossings (ss at
1.32 V, ff at 1.08 V) were not run on the window.

Window gates slowed the lttc
----------------------------

The first cut of the window had about 12 um2 of gate on V_REF', most of it in
the strong PMOS of the lower cores, whose channels sit at VOUT. A 55 mV step
of VOUT then moved V_REF' by 13 mV instead of 2 mV, and the lttc_delay deck
with the window added on V_REF' read 52 ns at typ and 77 ns at slow_cold
instead of 26 and 42 ns.

Fix, in part: short PMOS in the lower cores (0.35 um), the far-above core's
NMOS below its footers, where its source and drain stay near VSS, and no more
gate area than the edges need. The same deck with the present window reads
34.0 ns at typ and 54.8 ns at slow_cold, and V_REF' recovers from enable in
87 and 126 ns instead of 53 and 71 ns. We ran it by hand on 3469834 with the
window's changes, as ``benches/lttc_delay.sp`` with the one line ``xwin vrefp
vout en fa fb fc vdd 0 window`` added, against ``signoff sim
signoff/dldo.toml lttc_delay --corner typ,slow_cold -j 2`` for the lttc
alone. Part of the penalty comes from the deck's own levels, 50 mV either
side of the trip point and so only 8 to 41 mV from the inner edges. The remaining
levers are a larger V_REF' capacitor in the lttc, which slows its recovery,
and a series resistance to the deep core's gates, which slows the deep flag.
The delay stays open.

Window bench figures lost between analyses
------------------------------------------

The first window bench printed no edges and ran its transient in power-down.
Every ngspice analysis makes a new current plot, so the vectors of the dc
sweep were gone at the operating point, and an ``if`` on a missing vector only
warns and goes on. The bench now copies into variables every figure that a
later analysis needs, right after the analysis that made it.

Window samples too costly for sign-off
--------------------------------------

The window rows hold 30 samples at every corner, 150 runs. With its transient
the bench took 22 s of CPU a run, about 55 CPU minutes in all, which the CI
bound has no room for. The transient now runs only with ``kick = 1``, the
default, and the rows set ``kick = 0``. A dc run takes about 2.3 s, 5.5 CPU
minutes for the rows.

A window-steered search that cycled at the fast corners
-------------------------------------------------------

The first loop-model cut of the fourth revision dropped the wake-up classes
and ran every correction through the window: a search from a fixed start
after CHARGE, TRACK once inside the window, and the step set by the code
outside it. At fast_cold and fast_hot with 1 to 3 mA into 1 nF it fell into
cycles of 300 to 700 mV between the edges. The flags are sampled with the
latch and VOUT moves by up to 300 mV in a clock there, so the search restarted
below the deep edge still read "deep" a clock after it had already carried the
load and added a second step of 64 codes.

Fix: the restarted search halves its step at every clock, so its whole travel
is bounded, and the window acts only once TRACK has seen its first "below".
The wake-up keeps the third revision's classes, which the model showed to be
faster at 2 mA than any steered search we tried (controller description).

Window loads in the model's comparator runs
-------------------------------------------

With the window cores beside the lttc in the model bench's trip, ramp and
noise runs, the ramp delays include the kick of a window core that switches
during the ramp, and the model's wake-up at typ came out at 1.277 us against
1.122 us on the transistors (13.8%). The loop does not see those kicks in the
same way, because near the trip point the cores do not switch. Without the
window in those runs the model gives 1.1225 us (0.07%).

Fix: the window is on V_REF' only in the model bench's window run, which
gives the edges. The lttc's own delay with the window beside it is in the
block figures, and the whole-regulator benches carry the window.

Shorter error and bigstep runs
------------------------------

The error bench's stairs had been sized for the one-LSB walk at slow_hot
(28.5 us in all) and the bigstep run held the new load 14 us. With the window
the loop model settles every stair within 2 us and both big steps within
2.8 us at every corner, so the stairs are now 4 us each (4.5 us for the first,
which holds the wake-up, 20.5 us in all), and the bigstep run steps at 3.5 us
and ends at 9 us. The error bench still prints each stair's code span, which
shows whether the code had stopped walking when it was measured, and now also
the number of clock edges in each window at which a window flag was set.

Fourth revision red in CI: a window cycle at slow_cold and 1.32 V, and a quiescent state above the band
---------------------------------------------------------------------------------------------------------

The first clean CI run of the fourth revision (clone of 076f5bf, empty HOME,
24.3 minutes on 8 cores, 180 CPU minutes) ended SIGNOFF FAIL on dldo; lttc and
sa_latch passed. Two rows failed besides the known model agreement at
fast_hot:

- loop_stability, 209 mV at slow_cold and 1.32 V (the 2 mA stair; 79 mV on
  the 1 mA stair). The code cycles between about 17 and 81 with a period of
  about 0.8 us, and VOUT between 0.76 and 1.03 V: a code-set step from about
  code 30 at the lower edge, plus its lead, overshoots, the fine walk then
  takes the code down, and VOUT leaves the window again. This is the cycle of
  design review R21 at a supply crossing that the loop model was not run at
  (its corners hold only their own supply). The LSB at slow_cold and 1.32 V is
  near the fast corners', while the comparator is the slowest.
- quiescent_current gave no value. The regulating state written by
  ``make quiescent-state`` for the new controller rests at 0.940 V at no load,
  inside the window and 40 mV above the reference, the same weakness as the
  no-load wake-up, so the bench never finds VOUT within 20 mV.

The fourth revision therefore stays on the branch window-rev4 and main keeps
the third revision. The next steps are the loop model at the supply
crossings, a coarse step without the lead (or a smaller share) checked there
first, and a no-load end of the wake-up search that leaves VOUT within the
band.

The window cycle at the high supply, and the no-load rest above the band
------------------------------------------------------------------------

Cause, cycle. The loop model got load stairs (``later_steps`` of a case) and
was run on the error bench's stairs at every corner and supply, each corner's
unit and pull-down tables taken from the model bench runs at that supply and
its comparator and window from the runs of the sign-off of 076f5bf. It shows
the same cycle as the transistors at slow_cold and 1.32 V (251 mV on the 2 mA
stair, against 209 mV on the transistors), and one more at slow_hot and
1.32 V on the 4 mA stair (382 mV). At 1.32 V a pass unit has 0.42 V across it
at 0.9 V and is nearly a current source, so the array gives no damping, while
the slow comparator and window add the longest delay. Trials, worst stair
ripple over the 15 corner and supply points:

- the step without its lead: worse (up to 501 mV), the lead is the damping;
- an eighth of the code in both directions: 38 mV, but the 4 to 0.2 mA step
  into 2 nF took up to 3.01 us at slow_hot and 1.08 V (row: 3 us);
- an eighth below the window and a quarter above: still 445 mV at slow_hot
  and 1.32 V, so the step down is the one that starts the cycle;
- a quarter below and an eighth above: no stair above 40 mV.

Fix, cycle: above the window the accumulator moves by max(4, acc >> 3) and
the code leads it by 2 (acc >> 3) + P; below it the accumulator moves by
max(1, acc >> 2) and the code leads it by twice that plus P. The floor of 4
drains the accumulator of a released load in a few clocks (4 to 0.2 mA into
2 nF: at most 2.55 us, was 3.01 us with a floor of 1), and the doubled lead
brings the 0.2 to 4 mA step at slow_cold and 1.32 V in at 0.92 us (2.61 us
with a lead of one step). The stairs stay below 45 mV at
every corner and supply with the comparator and window delays scaled by 0.8
and 1.25 (53 mV at 1.5), where the fourth revision's steps cycle at 411 mV
already at 1.25.

Cause, rest above the band. With no load the correct code is 0, and only the
1 uA of the sense inverter discharges the output, so VOUT stays wherever the
last step left it. The wake-up search hands over to TRACK while VOUT is still
falling through the reference, TRACK's first decision is "below", and the
loop counted itself settled at once. The walk down from the search's last
code then carried VOUT 30 to 50 mV above the reference, inside the window,
where the settled rules no longer run the bleed. The boost that ran with the
bleed in the STRONG class before settling also took VOUT 60 mV below the
reference, and the walk back overshot.

Fix, rest: TRACK is settled at its first turn from "above" to "below", so
the bleed runs at code 0 while VOUT is above until then, and the boost runs
while VOUT is far above and, in the STRONG class, during the search after
CHARGE, but no longer in an unsettled TRACK. In the model every no-load wake-up then ends
within 15 mV of the reference at every corner and supply. Into 1 nF the
band is held from at most 1.89 us at a corner's own supply (slow_cold), and
from 4.38 us at slow_cold and 1.32 V; into 2 nF from at most 2.63 us at a
corner's own supply.

Tried and not taken: a counter that arms the bleed after 16 or 32 "above"
decisions at code 0. It holds the band at no load, but turns the no-load
state into a cycle of bleed and walk with 20 to 40 mV of ripple and 10 to
50 uA through the array, which the quiescent row (30 uA at typ) cannot carry.
Clearing the accumulator while the bleed runs gave a larger light-load
ripple at slow_cold and 1.2 V (56 mV on the 0.2 mA stair).

The logic bench's code-set case now cycles after its step to code 200 on the
typical plant (7.74 mA, beyond the specification's 4 mA), and is listed.

A first cut let the floor lead the code as well (2 max(4, acc >> 3) + P).
On the transistors a 1 mA load released at fast_cold then took the code from
11 to 0 in one step with the accumulator still near 7; once "far above"
cleared, the walk raised the code to 2 while the bleed ran, and after the
first "below" to 6, which left VOUT resting at 0.936 V: release_to_zero took
4.78 us (signoff sim signoff/dldo.toml release --corner fast_cold, on
e80fb94). Clearing the accumulator whenever such a step reached code 0 was
tried next and lost the load: the logic bench's 1.5 to 1 mA step at fast_cold
then cycled between codes 0 and 91. Without the floor in the lead the code
reaches 0 only as the accumulator does.

A second cut ran the boost only while VOUT was far above. On the fast
charge ramp (about 13 V/us at fast_cold and 1.32 V) whether "far above" is
caught at the first clock after CHARGE then decides whether the boost starts
a clock earlier or later, and the search after it lands on another path: the
loop model woke at 2 mA at fast_cold in 1.20 us against 0.863 us on the
transistors (38.9%, model bench runs of make model-records on 2ce9519). With
the boost in the STRONG class's search, whatever the flag, the model follows
the transistors' codes clock for clock on that wake-up.

The window's kick on the charge ramp, in the loop model
-------------------------------------------------------

Cause. On the transistors the wake-up at 2 mA at fast_hot ended CHARGE one
clock later than the loop model did (1.272 us against 0.922 us, 27.5%): the
charge ramp after EN switches all three window cores on its way to the trip
point, and their kick on V_REF' delays the comparator's decision at the trip
point. The model's ramp runs held the lttc alone, and with the window in
those runs every decision of the loop came out slower than on the
transistors (13.8% at typ), because near the trip point the cores do not
switch.

Fix. The model bench runs the ramps twice, without and with the window on
V_REF', and the loop reads the second table only while CHARGE runs
(``charge_delay_5mv_ns`` 22.7 ns against 20.1 ns at typ, 18.1 against 15.2 ns
at fast_hot). The ramps with the window reach 0.45 V either side of the trip
point, so that they pass every window edge as the charge ramp does and the
slow corners still decide before the fastest ramp ends, and only their
rising edges are measured, because CHARGE ends on one. The model then agrees
with the transistors on the wake-up at 2 mA within 0.45% at every corner
(signoff sim signoff/dldo.toml model at each corner, on the tree after
8c907e7).

Wake-up at fast_hot after the window
------------------------------------

Failure. The first sign-off of the fourth revision (dc12f09) woke at 2 mA in
1.2715 us at fast_hot, against 1.1211 us at worst in the third revision, so
the wake-up row's margin fell from 44% to 36%.

Cause. The window's kick on V_REF' ends CHARGE a clock later, so the STRONG
class starts its search from a charge overshoot to 1.24 V. With the bleed,
the boost and the load, VOUT falls to 0.67 V before the first "below" reaches
the code, and the search, its step of 8 halved to 4 at that turn, climbs
4 codes a clock from code 0 to 52 before it turns.

Fix. The STRONG class's search starts with a step of 16 and a kick of 24 (loop
model grid in the controller description, "Margins against the third
revision"). On transistors the wake-up at 2 mA is 1.0303 us at fast_hot and
the slowest corner is typ again at 1.1214 us (signoff sim signoff/dldo.toml
wakeup at each corner, on the tree of e6d5f0c).

Load step settling after the window
-----------------------------------

Failure. The first sign-off of the fourth revision (dc12f09) settled the
0.5 to 1 mA step into 2 nF in 1.7876 us at slow_cold, against 1.591 us in the
third revision (40% margin against 47%).

Cause. The dip crosses the far-below edge, and the code-set steps up took a
quarter of the present code at every clock, so four steps compounded from
code 28 to about 68 while VOUT lagged the flag by two clocks, where the load
needs about 52. VOUT then overshot to 940 mV, inside the far-above edge of
90 mV, and the one-LSB walk took a microsecond to bring it back within 25 mV.

Fix. The share of a run of steps up is taken at its first step and held
through the run (run_share in the controller description), which is what
design review R21 asks of a step that must not grow with time. In the loop
model on the corners of make model-records at every supply, the worst
settling of the load step with the inner edges at both ends of their spread
fell from 2.14 to 1.66 us and no other window case grew by more than 0.13 us
(slow_cold at 1.32 V, 0.2 to 4 mA: 1.54 to 1.67 us). On transistors the step
settles in 1.3026 us at slow_cold (signoff sim signoff/dldo.toml loadstep
at each corner, on the tree of ea3b218), with the same undershoot. The
controller grew from 503 to 542 kit cells.

CI cost of the fourth revision
------------------------------

The clean CI run of dc12f09 (empty HOME, 8 cores) took 26.5 minutes and
196.5 CPU minutes (195.4 user, 1.1 system), against 180 CPU minutes for the
first run of the fourth revision with the same benches and one more ramp run
of the model bench per corner (under half a CPU minute each). By the run
folders' first and last file times the benches took about: error 70 CPU
minutes (15 runs of 20.5 us, the longest 5.2 minutes), forced 25, bigstep 19,
wakeup 15, powerdown 14, loadstep 11, regulate 8.5, release 8, quiescent 6
(one run), model 5.6, window 4.9, flow 2.4. The bound is met with under 2%
to spare, so the same decks on a slower day can cross it. The error bench is
the lever: its first stair holds the wake-up and is 4.5 us, and each later
stair 4 us, of which the ripple is read over the last 2 us; the forced
bench's code sweep is the next.

CI over its CPU budget
----------------------

Failure. The clean CI run of 8ffc497 (empty HOME, 8 cores) passed, but took
29.4 minutes and 216.2 CPU minutes (12903 s user, 70 s system), over the
200 CPU minute budget and within 35 s of the 30 minute one. By the run
folders' first and last file times the benches took: error 80.1 CPU
minutes, forced 27.4, bigstep 21.5, wakeup 15.1, powerdown 14.6, loadstep
12.5, release 8.8, regulate 8.0, model 6.3, quiescent 6.1, window 5.2, flow
2.4, logic 0.6, the offset samples 0.6, and the drawn blocks'
configurations 2.5.

Cause. The decks were those of the run of dc12f09 (196.5 CPU minutes) but
for the controller's 39 more cells, and nearly every bench took about a
tenth longer, so the machine's speed on the day moved the total past the
bound that the last run met with under 2% to spare.

Fix. The error bench's later stairs are 3.5 us (18.5 us in all, from
20.5 us), measured over their last 2 us as before, 1.5 us after the step.
On the waves of the 8ffc497 run the 2 us windows that begin 1.5 us after
each step give at most 38.0 mV of ripple (slow_cold at 1.2 V, 0.5 mA) and
4.9 mV of error, against that run's worst of 40.9 and 5.2 mV, so the rows'
worst figures do not move; single stairs at the slow corners read up to
5.3 mV more than at 2 us after the step. The bigstep runs end at 8 us and the
release runs at 7 us, 4.5 and 4 us after the step. Cut at those times, the
8ffc497 waves give the same settling, dip and peak at every corner. A
larger maximum time step is no lever: the error deck at typ and 1.2 V with
2 ns or 4 ns in place of 1 ns stopped with "Timestep too small" at 2.72 and
4.92 us. The wakeup, loadstep, regulate and forced runs keep their lengths.


The clean CI run of 1963100 with these lengths (empty HOME, 8 cores) took
25.6 minutes and 187.4 CPU minutes (11183 s user, 62 s system): error 62.3
CPU minutes, forced 26.6, bigstep 18.1, wakeup 14.2, powerdown 14.0,
loadstep 10.6, regulate 7.7, release 7.6, quiescent 5.8, model 5.7, window
5.0, flow 2.3, and 7.5 for the rest (the unit tests, the builds, the logic
bench, the offset samples and the drawn blocks' configurations). Every bench
took less than in the run of 8ffc497, the ones not shortened by 3 to 15%, so
the machine also ran faster during this run; the bound holds with 6% to
spare, and the forced bench's code sweep and the error bench stay the
levers. The clean CI run of f0c25e3 (the same decks and controller, the
logic bench refactored) gave the same row figures in 26.3 minutes and
193.8 CPU minutes (11566 s user, 64 s system), 3% inside the bound, so the
machine's speed still moves the total by about as much as the margin.

READY before the window's rules armed
-------------------------------------

Failure. A load that rose from 0.2 to 3 mA as READY rose, on the fourth
revision (ready_load bench on 6d4bfa4), took VOUT to 0.087 V at typ, 0.067 V
at slow_cold and 0.141 V at fast_hot into 2 nF, and to 0.046 V at slow_cold
into 1 nF. Six of the ten runs were not back within 25 mV 3.5 us after READY.

Cause. READY rose at the first TRACK clock, and the window's code-set steps
and restarted search armed only at TRACK's first turn from "above" to
"below". The wake-ups at 0.2 mA entered TRACK on a "below" with VOUT still
rising, so the load met a walk of one LSB a clock with both lower flags up.

Fix. READY is the settled flag, so it rises at that turn. On the fifth
revision every ready_load run is back within 2.07 us of READY (slow_cold into
2 nF), and VOUT stays above 0.48 V. The loop model reproduced the fourth
revision's dips to the millivolt before the RTL changed.

Window armed at the first TRACK clock
-------------------------------------

Failure. The first model trial of the fifth revision armed the window's rules
at the first TRACK clock and left READY there. The wake-up at fast_cold, 4 mA
into 1 nF, then never held the band: TRACK was entered with VOUT far above,
and the code-set steps down and up, each a share of the code with a lead of
twice the share, drove the loop round the edges for the whole run (codes 33
to 92, VOUT 0.83 to 1.04 V).

Cause. Outside the window the step is sized for a load step, which changes the
code by a large share. At TRACK entry VOUT is far from the reference because
of the search's own transient, while the code is close to the load's.

Fix. Not taken. READY waits for the first turn instead, which arms the rules
only once the transient is over. The fourth revision had met the same cycle
at 2 mA (controller description, "Model cases").

Forced bench at two clocks a code
---------------------------------

Failure. The forced bench took 26.6 CPU minutes of the clean CI run of
1963100 (five runs of 26.6 us), and the rows about to be added need about 15
to 20 CPU minutes of the 200 minute bound won back first.

Cause. The bench held each code for two clocks, and most of a run's time
points sit on the clock edges. In the run at typ 82% of the 99,000 time
points fall within 5 ns of an edge, about 186 a clock in all, and only 20%
of the steps are at the 1 ns maximum. The cost follows the number of clocks,
so a larger maximum step can save little.

Fix. Each code is now held for one clock, the first from 0.5 us rather than
1 us, and VOUT and DOUT are read 45 ns after the falling edge that takes the
code, 5 ns before the next one is taken. With the array, 450 ohm and 20 pF
settle with a time constant of about 9 ns, so 0.7% of a step is still to come
at 45 ns, which is most at code 1 (0.11 to 0.36 mV over the corners). Every
corner's smallest step is the last one (254 to 255), where the array is in
triode and VOUT settles within a few nanoseconds. There and at the carries
into codes 128, 192, 224 and 240 (0.19 to 1.4 mV) the one-clock runs read
the same steps as the two-clock runs to within 0.1 uV, and every step to
within 0.72% of itself. The latch now samples the comparator 25 ns after
VOUT begins to move, against 75 ns before, and every judged code still reads
right.

We ran ``signoff sim signoff/dldo.toml forced --corner
typ,slow_cold,slow_hot,fast_cold,fast_hot -j 2`` on the tree of 6d4bfa4 (two
clocks) and of 0d61907 (one clock). VOUT at codes 0 and 255, the smallest
step and its code (254), the judged codes and the decision errors (0) were
the same at every corner. The CPU times are those of the run folders, on a
machine shared with other work, so they are about 1.5 times those of CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest step (mV)
     - Judged codes
     - Trip code, two clocks / one clock
     - VOUT at the trip code (V)
     - CPU time (s)
   * - typ
     - 0.2339
     - 228
     - 52 / 53
     - 0.9017 / 0.9075
     - 482 / 234
   * - slow_cold
     - 0.2892
     - 192
     - 109 / 110
     - 0.9035 / 0.9053
     - 501 / 252
   * - slow_hot
     - 0.3214
     - 186
     - 118 / 118
     - 0.9014 / 0.9014
     - 489 / 232
   * - fast_cold
     - 0.1678
     - 243
     - 26 / 27
     - 0.9030 / 0.9180
     - 521 / 251
   * - fast_hot
     - 0.1941
     - 241
     - 30 / 30
     - 0.9120 / 0.9120
     - 434 / 228

The five runs took 1197 s against 2426 s, 49%, so the bench should cost about
13 CPU minutes in CI. The trip code moved up by one at typ, slow_cold and
fast_cold. There the first code past the trip point lies 1.7 to 3.5 mV above
0.9 V, and the comparator took longer than 25 ns to decide it. The datasheet's
procedure now steps back down with two clocks a code to find the trip code,
and says that the bench's trip code can be one above a tester's.

Three other ways were tried and dropped. Reading code k's decision one clock
later, while code k + 1 is applied, shows the latch edge 25 ns after code
k + 1 is taken, which is the same edge that the one-clock bench reads for code
k + 1. That read gives trip codes of 52, 109, 117, 26 and 29, one below the
two-clock ones at slow_hot and fast_hot, and near 0.9 V neighbouring codes
differ by up to 18.4 mV (fast_cold), so a judged code would be judged by its
neighbour's decision. A 2 ns maximum step stopped with "Timestep too small"
at slow_cold (7.52 us) and slow_hot (0.32 us), each about 1.7 ns before a
rising clock edge, and at typ it gave the same figures with 7% fewer time
points and 2% less CPU time. A clock with edges of about 3 ns in place of
1 ns, tried at typ alone, gave the same figures in 236 s.

CI cost of the fifth revision
-----------------------------

Failure. The clean CI run of 7cee569 (empty HOME, 8 cores) passed with
SIGNOFF PASS on every configuration, but took 36.7 minutes and 255.6 CPU
minutes (15261 s user, 78 s system), over both bounds. By the run folders'
first and last file times the benches took: error 85.5 minutes, bigstep
24.9, powerdown 18.4, forced 18.1, wakeup 17.0, ready_load 16.7, loadstep
15.7, regulate 11.1, release 10.3, model 10.1, quiescent 8.2, window 7.4,
flow 4.1, the offset samples 1.0 and logic 0.9. The ready_load runs came
last and set the wall time.

Cause. Against the run of 1963100 the forced bench took 13 minutes less
(one clock a code) and the wakeup bench's loaded runs 1 us less each, while
the ready_load rows (10 runs) and the model's sweep (about 30 s a corner
after it was run as one loop) are new. Every unchanged bench ran 31 to 48%
longer than in that run, the window bench (no controller) from 5.0 to 7.4
minutes, so the machine ran that much slower on the day. A regulate run at
typ took 112 s of CPU on the idle machine after the CI run, against about
92 s a run in the run of 1963100.

State. Not fixed in this revision. Scaled by the window bench's 1.48, the
run would come to about 173 CPU minutes on the machine of 1963100, an estimate only. The
error bench is the lever left (15 runs of 18.5 us), and the ready_load rows
should start before the short benches so that they do not set the wall time.

The clean CI run of 4f03a3e, with the same benches, passed on every
configuration in 39.4 minutes and 283.9 CPU minutes (16940 s user, 93 s
system); its error bench took 95.6 minutes by the run folders' times, and its
window bench again 7.4, so both bounds stay missed on this machine.
