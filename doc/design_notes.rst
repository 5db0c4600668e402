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
