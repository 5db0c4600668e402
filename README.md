# misty-drop

misty-drop is a digital low-dropout regulator hard macro on IHP SG13G2. It
turns a 1.08 to 1.32 V supply into 0.9 V for the baseband logic domain of a
duty-cycled radio, and wakes from enable to regulation within 2 us at 2 mA
into 1 nF; at the slow corners a light load into 1.5 to 2 nF takes up to
2.62 us (the loop model's sweep in the sign-off run of 7cee569, pending). A
comparator made of two matched logic-threshold inverters decides once per
20 MHz clock whether the output is below the reference, a StrongARM latch
samples that decision, and a small SystemVerilog controller moves the code of
an 8-bit binary-weighted PMOS pass array. A window detector of three more
skewed inverters on the comparator's reference node tells the controller when
the output is far above, far below or deep below the reference, so that large
load steps and a load released to zero are caught within a few clocks.

```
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
```

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, ground |
| VREF | analog in | 0.9 V reference, applied through 2 kohm |
| VOUT | analog out | regulated 0.9 V, 1 to 2 nF off the macro |
| CLK | in | 20 MHz clock, 50% duty |
| EN | in | high to regulate, low for power-down and reset |
| TEST | in | test mode, CODE drives the array |
| CODE[7:0] | in | forced code in test mode |
| DOUT | out | latched decision in test mode (1 means VOUT below VREF), READY otherwise (tracking has settled and the window's corrections are armed) |

The [datasheet](doc/datasheet.rst) gives the operating conditions, the
figures and curves of the sign-off run and the test-mode procedure.

## Results

The table is written by `doc/datasheet_tables.py` from the sign-off run that
`.ci/run` made on a clean clone of commit 7cee569 with an empty HOME
(36.7 minutes on 8 cores, 255.6 CPU minutes, over both of CI's bounds; see
below). It ended SIGNOFF PASS on
`signoff/dldo.toml`, `signoff/lttc.toml` and `signoff/sa_latch.toml`. In every
whole-regulator figure ("mixed") the comparator core (`lttc`) and the latch
(`sa_latch`) are the drawn layouts, extracted with capacitance only, and the
pass array, drivers, pull-down and test mux are schematics. signoff calls such
a mix "on the schematic". The controller runs through d_cosim, except in the
quiescent and power-down benches, which run it as kit standard cells. The
quiescent bench starts in the regulating state of its woken harness
(`doc/blocks.rst`). Stretch rows gate nothing, and those that are missed or
not measured stand on the pending list with their reason (`signoff/pending`).
The rows after the flow slacks are the project's own, and the last two come
from the drawn blocks' own configurations.

<!-- results-table begin -->

Written by doc/datasheet_tables.py from the sign-off run of .ci/run on a clean clone of commit 7cee569 (SIGNOFF PASS on dldo, PASS on lttc, PASS on sa_latch). Each result is signoff's own line for the row.

| Row | Limit | From | Result |
|---|---|---|---|
| Regulated output error at 1 mA into 1 nF, typical corner | at most 25 mV | mixed | met: 1.974 mV (at most 25) at typ |
| Regulated output error at 1 mA into 1 nF | at most 25 mV | mixed | met: 4.032 mV (at most 25) at fast_cold; 5 values from 0.503 to 4.032 |
| Wake-up time, enable to within 20 mV of 0.9 V held 500 ns, 2 mA into 1 nF | at most 2 us | mixed | met: 1.1214 us (at most 2) at typ; 5 values from 0.8267 to 1.1214 |
| Wake-up time, stretch goal (stretch) | at most 1 us | mixed | missed on the schematic: 1.1214 us (at most 1) at typ; 5 values from 0.8267 to 1.1214, 3 outside |
| Worst mean output error, 0.2 to 4 mA, 1.08 to 1.32 V | at most 25 mV | mixed | met: 4.719 mV (at most 25) at slow_cold vdd=1.32; 75 values from 0.175 to 4.719 |
| Worst steady-state peak-to-peak ripple, 0.2 to 4 mA, 1.08 to 1.32 V | at most 50 mV | mixed | met: 40.879 mV (at most 50) at slow_cold vdd=1.2; 75 values from 4.891 to 40.879 |
| Undershoot for a 0.5 to 1.0 mA step, 10 ns edges, 2 nF | at most 150 mV | mixed | met: 82.566 mV (at most 150) at slow_hot; 5 values from 51.165 to 82.566 |
| Time until the output is back and stays within 25 mV of 0.9 V after the step | at most 3 us | mixed | met: 1.3025 us (at most 3) at slow_cold; 5 values from 0.6273 to 1.3025 |
| Comparator input-referred offset, sigma of 30 fixed-seed samples, untrimmed | at most 8 mV | extracted core | met: 5.092556 mV (at most 8) at typ, sigma of 30 samples |
| Quiescent current, no load, supply and reference pins together | at most 30 uA | mixed, kit cells | met: 14.194 uA (at most 30) at typ |
| Power-down current at 27 C, supply and reference pins together (stretch) | at most 1 uA | mixed, kit cells | missed on the schematic: 1.118879 uA (at most 1) at fast_cold temp=27; 5 values from 0.21005 to 1.1189, 2 outside |
| Smallest output step between neighbouring forced codes into 450 ohm | at least 0 mV | mixed | met: 0.1678 mV (at least 0) at fast_cold; 5 values from 0.1678 to 0.3214 |
| Forced codes with a wrong decision pin, output 0.45 V to supply and over 30 mV from the reference | at most 0 codes | mixed | met: 0 codes (at most 0) at typ; 5 values from 0 to 0 |
| Model against transistors on wake-up time | at most 15 % | model | met: 0.01 % (at most 15) at typ |
| Failed checks of the self-checking controller bench | at most 0 checks | RTL | met: 0 checks (at most 0) at typ |
| Controller outputs unknown after reset in Icarus | at most 0 outputs | RTL | met: 0 outputs (at most 0) at typ |
| Routing and design-rule violations of the routed controller | at most 0 violations | routed controller | met: 0 violations (at most 0) at typ |
| Worst setup or hold slack of the routed controller, slow corner, 5% derate | at least 0 ns | routed controller | met: 0.2752 ns (at least 0) at typ |
| Worst setup or hold slack of the routed controller, fast corner, 5% derate | at least 0 ns | routed controller | met: 0.116 ns (at least 0) at typ |
| Time until back within 25 mV and staying after a 0.2 to 4 mA step, 10 ns edges, 2 nF | at most 3 us | mixed | met: 1.9143 us (at most 3) at slow_cold iload_from=0.2m iload_to=4m; 5 values from 0.6503 to 1.9143 |
| Depth of the dip below 0.9 V after a 0.2 to 4 mA step, 10 ns edges, 2 nF (stretch) | at most 300 mV | mixed | missed on the schematic: 461.093 mV (at most 300) at slow_cold iload_from=0.2m iload_to=4m; 5 values from 258.15 to 461.09, 4 outside |
| Time until back within 25 mV and staying after a 4 to 0.2 mA step, 10 ns edges, 2 nF | at most 3 us | mixed | met: 2.426 us (at most 3) at slow_cold iload_from=4m iload_to=0.2m; 5 values from 1.1159 to 2.426 |
| Time until back within 25 mV and staying after a 1 mA load falls to zero, 10 ns edge, 1 nF | at most 3 us | mixed | met: 1.318 us (at most 3) at slow_cold; 5 values from 0.3141 to 1.318 |
| Wake-up time as wakeup_time, 4 mA into 1 nF | at most 2 us | mixed | met: 1.5714 us (at most 2) at typ iload=4m; 5 values from 1.0238 to 1.5714 |
| Wake-up time as wakeup_time, no load (stretch) | at most 2 us | mixed | missed on the schematic: 2.1856 us (at most 2) at fast_hot iload=0 t_stop=4u; 5 values from 1.3363 to 2.1856, 2 outside |
| Estimate of the loop model: worst steady-state ripple, 0.2 to 4 mA into 1 nF, trip noise drawn with seed 1 | at most 50 mV | model | met: 37.26 mV (at most 50) at fast_cold; 5 values from 20.2 to 37.26 |
| Model against transistors on wake-up time, 2 mA into 1 nF, at every corner | at most 15 % | model | met: 0.22 % (at most 15) at slow_cold; 5 values from 0.01 to 0.22 |
| Worst wake-up of the loop model, 0.2 to 4 mA into 1 to 2 nF (stretch) | at most 2 us | model | missed on the schematic: 2.623 us (at most 2) at slow_cold; 5 values from 1.612 to 2.623, 2 outside |
| Slowest settling of the loop model after a load step to 0 to 4 mA at READY or up to 40 clocks after it, 1 to 2 nF (stretch) | at most 3 us | model | missed on the schematic: 4 us (at most 3) at typ; 5 values from 4 to 4, 5 outside |
| Load steps after READY that take VOUT below 0.5 V in the loop model's sweep (stretch) | at most 0 steps | model | missed on the schematic: 169 steps (at most 0) at slow_hot; 5 values from 22 to 169, 5 outside |
| Window edge far above the lttc's trip point, every one of 30 fixed-seed samples | at most 120 mV | mixed | met: 55.087 mV (at least 40, at most 120) at fast_hot kick=0 sample 3; 150 values from 55.087 to 100.17 |
| Window edge far below the lttc's trip point, every one of 30 fixed-seed samples | at most 120 mV | mixed | met: 50.5 mV (at least 40, at most 120) at slow_cold kick=0 sample 22; 150 values from 50.5 to 82.45 |
| Window boost edge deep below the lttc's trip point, every one of 30 fixed-seed samples | at most 220 mV | mixed | met: 133.25 mV (at least 120, at most 220) at slow_cold kick=0 sample 22; 150 values from 133.25 to 201.03 |
| Current into the VREF pin with the window on V_REF', VOUT at 0.9 V | at most 1 uA | mixed | met: 0.968543 uA (at most 1) at fast_hot kick=0 sample 6; 150 values from 0.21793 to 0.96854 |
| Current of one pass unit at VOUT 0.875 V, from the model bench's pass-array run | at least 17 uA | model | met: 18.731 uA (at least 17) at slow_hot |
| Lowest VOUT from READY when the load rises from 0.2 to 3 mA as READY rises, 10 ns edge (stretch) | at least 0.6 V | mixed | missed on the schematic: 0.4779 V (at least 0.6) at slow_hot cl=1n; 10 values from 0.4779 to 0.638, 6 outside |
| Time from READY until back within 25 mV and staying, load 0.2 to 3 mA as READY rises | at most 3 us | mixed | met: 2.0738 us (at most 3) at slow_cold cl=2n; 10 values from 0.7295 to 2.0738 |
| Comparator input-referred offset on the extracted core, sigma of 30 fixed-seed samples, untrimmed | at most 8 mV | extracted core | met: 5.092556 mV (at most 8) at typ, sigma of 30 samples |
| Wrong or unresolved Q at the falling CLK edge, over the decisions whose D met the 1 ns setup and hold window | at most 0 samples | extracted latch | met: 0 samples (at most 0) at typ; 5 values from 0 to 0 |

<!-- results-table end -->

The big load steps into 2 nF settle within 3 us at every corner (the
project's rows), and the dip of the 0.2 to 4 mA step has a stretch row of
300 mV. In the same run that step dips by 258 to 461 mV (worst at
slow_cold), and the 4 to 0.2 mA step overshoots by 155 to 292 mV (worst at
fast_cold). A 1 mA load released to zero is back within 25 mV in 0.31 to
1.32 us.

The drawn blocks on their own: `lttc` is 287 um2 with no DRC error and an LVS
match, and `sa_latch` is 268 um2, clean, and makes no wrong decision at any
corner on its latch bench. The comparator offset with 300 samples is in
`doc/blocks.rst` (4.54 mV sigma at typ, 5.04 mV at slow_cold, extracted).

Margins. Wake-up at 2 mA has 44% to spare (1.12 us at typ, as in the third
revision) and at 4 mA 21% (1.57 us at typ). Over loads of 0 to 4 mA at the
supply crossings the wakeup bench stays within 1.64 us (18%), at fast_hot
and 1.08 V and 4 mA (`doc/blocks.rst`). The load step settles with 57% to
spare (1.30 us at slow_cold) and dips with 45% (82.6 mV at slow_hot). The
ripple row has 18% to spare (40.9 mV at slow_cold and 1.2 V, the 0.2 mA stair
just after the wake-up), against 33% in the third revision; the trials that
did not close that gap are in `doc/controller.rst` ("Margins against the
third revision"), and the levers left are a faster comparator at the slow
corners and a walk whose speed follows the decisions. The regulation row at
1 mA has 84% (4.03 mV at fast_cold, 3.49 mV in the third revision). The
loop model's ripple estimate has 25% (37.3 mV at fast_cold), and it agrees
with the transistors on wake-up within 0.22% at every corner. The unit
current at slow_hot has 10% to spare, against the fast-corner ripple that a
wider unit would raise. The big steps settle with 19% to spare (2.43 us at
slow_cold, 4 to 0.2 mA). The fast-corner hold slack of the routed controller
is 0.11 ns, and HOLD_SLACK_MARGIN is the lever there. The quiescent current,
14.2 uA, includes the charge that the array returns in its kicks (C times
VOUT's slope over the window). The power-down stretch row is missed
(1.119 uA at the fast corners), because the controller's leakage grew with
its 544 cells; the gated controller supply of the plan is the fix.

READY rises at tracking's first turn from "above" to "below", where the
window's corrections arm. A load that rises from 0.2 to 3 mA as READY rises
is back within 25 mV within 2.07 us at every corner into 1 and 2 nF (31% to
spare), where the fourth revision never came back in six of those ten runs,
but VOUT dips to 0.48 V into 1 nF (the stretch row's floor is 0.6 V). The
loop model's sweep over 1 to 2 nF, wake-up loads of 0 to 4 mA and steps at
and after READY counts 22 to 169 steps a corner below 0.5 V, every one to 3
or 4 mA into 1 to 1.5 nF, and wakes within 2 us except at the slow corners
(2.62 us at 0.5 mA into 1.5 nF). Both wait for the unclocked deep path and
the corner measure (`doc/controller.rst`, "READY armed, fifth revision").

CI took 36.7 minutes on 8 cores and 255.6 CPU minutes in that run (15261 s
user, 78 s system), over its 30 minute and 200 CPU minute bounds. The forced
bench now holds a code for one clock and the loaded wake-up runs end at
3 us, which took about 16 CPU minutes out, and the ready_load rows and the
model's sweep put about 24 back. Every bench also ran about 40% longer than
in the run of 1963100 (187.4 CPU minutes), the unchanged window bench as
much as the others, so most of the excess is the machine's speed on the day
(`doc/design_notes.rst`, "CI cost of the fifth revision"). The error bench
(85 CPU minutes in this run) is the lever that remains.

![Wake-up at 2 mA into 1 nF at typ, sign-off run of 7cee569](doc/wakeup_typ.png)

![Load stairs into 1 nF at typ, sign-off run of 7cee569](doc/stairs_typ.png)

The load stairs step by up to 2 mA with 10 ns edges, far beyond the
specification's 0.5 mA step. This run woke at 0.2 mA, which at typ falls into
the fastest wake-up class, so TRACK walks half an LSB per clock inside the
window. On the 2 to 4 mA stair the window's code-set steps hold the dip to
0.743 V, below 0.88 V for 0.25 us (the third revision dipped to 0.23 V and
stayed below 0.88 V for 4.7 us).

![Comparator core layout](doc/lttc_layout.png)

![Latch layout](doc/sa_latch_layout.png)


## Setting up and running

The machine needs ngspice 45 with d_cosim and vlnggen, Verilator, Icarus
Verilog, Yosys with read_slang, OpenROAD and OpenSTA with the OpenROAD flow
scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, a Python with
the klayout module in `$PYTHON_EXE` (default /opt/eda/bin/python3), and
`signoff`, the project's sign-off command. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`.

On a fresh machine these two commands do all the set-up. The first runs the
regulator at typical (wake-up at 2 mA and regulation on transistors, in about
two CPU minutes) and prints its figures, and the second runs the unit tests
and the whole sign-off of every configuration in `signoff/`. The wakeup rows
that the first prints are all at 2 mA, because it runs only the load of the
specification's wake-up row.

```
scripts/install && make typ
scripts/install && make test
```

`.ci/run` runs the second one.

Longer runs that CI leaves out are make targets: `make model-records` (the
loop model's error, ripple and wake-up records at every corner, written to
`doc/model_records.rst`), `make window-cases` (the loop model's cases of the
window controller at every corner, written into `doc/controller.rst` from the
model bench runs of a sign-off), `make sweep` (the loop model's sweep over
1 to 2 nF, wake-up loads and load steps after READY, on the same runs),
`make sweep-points` (its worst points on transistors), `make crossings` (block
benches, and wake-up at 0 to 4 mA, at the corner crossings), `make offset300` (300 offset samples),
`make logic` (the controller's logic bench and reset test, also the sign-off
bench `logic`), `make flow` (the controller through the OpenROAD flow, also the
sign-off bench `flow`), `make quiescent-wake` (the
quiescent harness woken from EN on kit cells) and `make quiescent-state`,
which rewrites `benches/quiescent_state.inc`, the regulating state that the
quiescent bench starts from. Run it after any change to the controller, the
analog blocks or the quiescent harness and commit the result; `make` fails
while the state belongs to another controller netlist.

## Contents

| Folder | Contents |
|---|---|
| `spice/` | the analog blocks (comparator, window detector, latch, pass array, drivers, pull-down, test mux) as hand-written subcircuits and the top level `dldo`, and the replica of the pass unit for the corner measure (a first cut, not yet in the top level) |
| `layout/` | klayout.db scripts that draw the comparator core and the latch from the kit's PCells, and their shared kit set-up |
| `rtl/` | the controller and its d_cosim wrapper |
| `benches/` | ngspice testbenches and the script that reads their waveforms |
| `model/` | the discrete-time loop model, its block runs and the model bench, the search for the controller values, the wake-up table of the design, the window controller's cases and the sweep over capacitance, load and step time |
| `tb/` | the controller's self-checking logic bench and its reset test |
| `flow/` | the controller's configuration and constraints for the OpenROAD flow |
| `scripts/` | installation, the kit-cell netlist writer for the synthesised controller, and the writer of the quiescent bench's start state |
| `signoff/` | the locked limits, the three sign-off configurations and the pending list |
| `doc/` | controller description, block figures, design review, design notes and the plot and layout-picture scripts |
