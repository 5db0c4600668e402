# misty-drop

misty-drop is a digital low-dropout regulator hard macro on IHP SG13G2. It
turns a 1.08 to 1.32 V supply into 0.9 V for the baseband logic domain of a
duty-cycled radio, and wakes from enable to regulation within 2 us. A
comparator made of two matched logic-threshold inverters decides once per
20 MHz clock whether the output is below the reference, a StrongARM latch
samples that decision, and a small SystemVerilog controller moves the code of
an 8-bit binary-weighted PMOS pass array.

```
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
| DOUT | out | latched decision in test mode (1 means VOUT below VREF), READY otherwise |

The [datasheet](doc/datasheet.rst) gives the operating conditions, the
figures and curves of the sign-off run and the test-mode procedure.

## Results

The table is the specification table of the sign-off run made by `.ci/run`
on a clean clone of commit 889bf71 (24.6 minutes on 8 cores, 183 CPU minutes),
which ended SIGNOFF OPEN on `signoff/dldo.toml` and SIGNOFF PASS on
`signoff/lttc.toml` and `signoff/sa_latch.toml`. In every whole-regulator
figure the comparator core (`lttc`) and the latch (`sa_latch`) are the drawn
layouts, extracted with capacitance only, and the pass array, drivers,
pull-down and test mux are schematics. signoff calls such a mix "on the
schematic". The controller runs through d_cosim, except in the quiescent and
power-down benches, which run it as kit standard cells; the quiescent bench
starts in the regulating state of its woken harness (`doc/blocks.rst`). The
comparator offset row is on the extracted core. Rows that say "not measured"
are on the pending list with their reason (`signoff/pending`), and the last
four rows are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Regulated output error at 1 mA into 1 nF, typical corner | at most 25 | 2.333 | mV | typ | 2.333 | 2.333 | met on the schematic |
| Regulated output error at 1 mA into 1 nF | at most 25 | 3.488 | mV | fast_cold | 0.376 | 3.488 | met on the schematic |
| Wake-up time, enable to within 20 mV of 0.9 V held 500 ns, 2 mA into 1 nF | at most 2 | 1.1211 | us | typ | 0.8291 | 1.1211 | met on the schematic |
| Wake-up time, stretch goal | at most 1 | 1.1211 | us | typ | 0.8291 | 1.1211 | missed on the schematic (stretch) |
| Worst mean output error, 0.2 to 4 mA, 1.08 to 1.32 V | at most 25 | 5.011 | mV | slow_cold vdd=1.32 | 0.013 | 5.011 | met on the schematic |
| Worst steady-state peak-to-peak ripple, 0.2 to 4 mA, 1.08 to 1.32 V | at most 50 | 33.348 | mV | fast_hot vdd=1.32 | 4.872 | 33.348 | met on the schematic |
| Undershoot for a 0.5 to 1.0 mA step, 10 ns edges, 2 nF | at most 150 | 82.093 | mV | slow_cold | 13.379 | 82.093 | met on the schematic |
| Time until the output is back and stays within 25 mV of 0.9 V after the step | at most 3 | 1.591 | us | slow_cold | 0 | 1.591 | met on the schematic |
| Comparator input-referred offset, sigma of 30 fixed-seed samples, untrimmed | at most 8 | 5.0926 | mV | typ, sigma of 30 samples | 5.0926 | 5.0926 | met |
| Quiescent current, no load, supply and reference pins together | at most 30 | 10.616 | uA | typ | 10.616 | 10.616 | met on the schematic |
| Power-down current at 27 C, supply and reference pins together | at most 1 | 0.9987 | uA | fast_cold temp=27 | 0.20663 | 0.9987 | met on the schematic (stretch) |
| Smallest output step between neighbouring forced codes into 450 ohm | at least 0 | 0.1675 | mV | fast_cold | 0.1675 | 0.3212 | met on the schematic |
| Forced codes with a wrong decision pin, output 0.45 V to supply and over 30 mV from the reference | at most 0 | 0 | codes | typ | 0 | 0 | met on the schematic |
| Model against transistors on wake-up time | at most 15 |  | % |  |  |  | not measured |
| Failed checks of the self-checking controller bench | at most 0 |  | checks |  |  |  | not measured |
| Controller outputs unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| Routing and design-rule violations of the routed controller | at most 0 |  | violations |  |  |  | not measured |
| Worst setup or hold slack of the routed controller, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack of the routed controller, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Time until back within 25 mV and staying after a 0.2 to 4 mA step, 10 ns edges, 2 nF | at most 3 | 10.259 | us | slow_hot iload_from=0.2m iload_to=4m | 3.8943 | 10.259 | missed on the schematic (stretch) |
| Time until back within 25 mV and staying after a 4 to 0.2 mA step, 10 ns edges, 2 nF | at most 3 | 11.933 | us | slow_hot iload_from=4m iload_to=0.2m | 5.6277 | 11.933 | missed on the schematic (stretch) |
| Wake-up time as wakeup_time, 4 mA into 1 nF | at most 2 | 1.5711 | us | typ iload=4m | 1.0537 | 1.5711 | met on the schematic |
| Wake-up time as wakeup_time, no load | at most 2 |  | us |  |  |  | not measured (stretch) |

The same run printed the dip and peak of the big load steps into 2 nF, which
have no limit: the 0.2 to 4 mA step dips by 810 to 853 mV (worst at slow_hot),
and the 4 to 0.2 mA step overshoots by 172 to 399 mV (worst at fast_hot).

The drawn blocks on their own (SIGNOFF PASS): `lttc` is 287 um2 with no DRC
error and an LVS match, and `sa_latch` is 268 um2, clean, and makes no wrong
decision at any corner on its latch bench. The comparator offset with 300
samples is in `doc/blocks.rst` (4.54 mV sigma at typ, 5.04 mV at slow_cold,
extracted).

Margins. Wake-up at 2 mA has 44% to spare and at 4 mA 21%, and over loads of
0.1 to 4 mA the wakeup bench stays within 1.65 us (18%) at every corner
(`doc/controller.rst`). The ripple row has 33% to spare (33.3 mV at fast_hot
and 1.32 V), since the fastest wake-up class walks half an LSB per clock. The
power-down stretch row has almost none (0.9987 uA at fast_cold); the
controller's leakage grew with its 414 cells, and fewer cells are the lever.
The quiescent window holds no kick of the array, so the long-run figure is
about 1 uA higher (`doc/design_notes.rst`).

CI took 24.6 minutes on 8 cores and 183 CPU minutes in that run, inside its
30 minute and 200 CPU minute bounds, and a clean run of the next commit
(b4e9d66, documents and the wakeup bench's run-length parameter) gave the same
table in 17.9 minutes and 133 CPU minutes. The machine's speed moves these
totals by that much (the error bench has taken 62 to 88 CPU minutes with the
same decks), so the CPU bound has little margin on a slow day. The costs are
in `doc/design_notes.rst`.

![Wake-up at 2 mA into 1 nF at typ](doc/wakeup_typ.png)

![Load stairs into 1 nF at typ](doc/stairs_typ.png)

The load stairs step by up to 2 mA with 10 ns edges, far beyond the
specification's 0.5 mA step. This run woke at 0.2 mA, which at typ falls into
the fastest wake-up class, so TRACK walks half an LSB per clock, and on the
2 to 4 mA stair VOUT dips to 0.23 V and stays below 0.88 V for 4.7 us (0.42 V
and about 2 us with the one-LSB walk of the second revision).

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
`doc/model_records.rst`), `make crossings` (block
benches at the corner crossings), `make offset300` (300 offset samples),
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
| `spice/` | the analog blocks as hand-written subcircuits and the top level `dldo` |
| `layout/` | klayout.db scripts that draw the comparator core and the latch from the kit's PCells, and their shared kit set-up |
| `rtl/` | the controller and its d_cosim wrapper |
| `benches/` | ngspice testbenches and the script that reads their waveforms |
| `model/` | the discrete-time loop model, its block runs and the model bench, the search for the controller values and the wake-up table of the design |
| `tb/` | the controller's self-checking logic bench and its reset test |
| `flow/` | the controller's configuration and constraints for the OpenROAD flow |
| `scripts/` | installation, the kit-cell netlist writer for the synthesised controller, and the writer of the quiescent bench's start state |
| `signoff/` | the locked limits, the three sign-off configurations and the pending list |
| `doc/` | controller description, block figures, design review, design notes and the plot and layout-picture scripts |
