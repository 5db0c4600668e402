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

## Results

The table is the specification table of the sign-off run made by `.ci/run`
on a clean clone of commit f360156 (34.6 minutes on 8 cores, 186 CPU minutes),
which ended SIGNOFF OPEN on `signoff/dldo.toml` and SIGNOFF PASS on
`signoff/lttc.toml` and `signoff/sa_latch.toml`. In every whole-regulator
figure the comparator core (`lttc`) and the latch (`sa_latch`) are the drawn
layouts, extracted with capacitance only, and the pass array, drivers,
pull-down and test mux are schematics. signoff calls such a mix "on the
schematic". The controller runs through d_cosim, except in the quiescent and
power-down benches, which run it as kit standard cells. The comparator offset
row is on the extracted core. Rows that say "not measured" are on the pending
list with their reason (`signoff/pending`), and the last four rows are the
project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Regulated output error at 1 mA into 1 nF, typical corner | at most 25 | 2.464 | mV | typ | 2.464 | 2.464 | met on the schematic |
| Regulated output error at 1 mA into 1 nF | at most 25 | 2.464 | mV | typ | 0.374 | 2.464 | met on the schematic |
| Wake-up time, enable to within 20 mV of 0.9 V held 500 ns, 2 mA into 1 nF | at most 2 | 1.3337 | us | fast_hot | 1.1335 | 1.3337 | met on the schematic |
| Wake-up time, stretch goal | at most 1 | 1.3337 | us | fast_hot | 1.1335 | 1.3337 | missed on the schematic (stretch) |
| Worst mean output error, 0.2 to 4 mA, 1.08 to 1.32 V | at most 25 | 7.229 | mV | slow_cold vdd=1.32 | 0.112 | 7.229 | met on the schematic |
| Worst steady-state peak-to-peak ripple, 0.2 to 4 mA, 1.08 to 1.32 V | at most 50 | 47.891 | mV | fast_hot vdd=1.32 | 4.872 | 47.891 | met on the schematic |
| Undershoot for a 0.5 to 1.0 mA step, 10 ns edges, 2 nF | at most 150 | 82.659 | mV | slow_hot | 35.649 | 82.659 | met on the schematic |
| Time until the output is back and stays within 25 mV of 0.9 V after the step | at most 3 | 1.653 | us | slow_hot | 0.4408 | 1.653 | met on the schematic |
| Comparator input-referred offset, sigma of 30 fixed-seed samples, untrimmed | at most 8 | 5.0926 | mV | typ, sigma of 30 samples | 5.0926 | 5.0926 | met |
| Quiescent current, no load, supply and reference pins together | at most 30 | 10.807 | uA | typ | 10.807 | 10.807 | met on the schematic |
| Power-down current at 27 C, supply and reference pins together | at most 1 | 0.90241 | uA | fast_cold temp=27 | 0.20547 | 0.90241 | met on the schematic (stretch) |
| Smallest output step between neighbouring forced codes into 450 ohm | at least 0 | 0.1675 | mV | fast_cold | 0.1675 | 0.3212 | met on the schematic |
| Forced codes with a wrong decision pin, output 0.45 V to supply and over 30 mV from the reference | at most 0 | 0 | codes | typ | 0 | 0 | met on the schematic |
| Model against transistors on wake-up time | at most 15 |  | % |  |  |  | not measured |
| Failed checks of the self-checking controller bench | at most 0 |  | checks |  |  |  | not measured |
| Controller outputs unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| Routing and design-rule violations of the routed controller | at most 0 |  | violations |  |  |  | not measured |
| Worst setup or hold slack of the routed controller, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack of the routed controller, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Wake-up time as wakeup_time, 4 mA into 1 nF | at most 2 | 1.5423 | us | slow_cold iload=4m | 0.9392 | 1.5423 | met on the schematic |
| Wake-up time as wakeup_time, no load | at most 2 |  | us |  |  |  | not measured (stretch) |
| Time until back within 25 mV and staying after a 0.2 to 4 mA step, 10 ns edges, 2 nF | at most 3 | 10.109 | us | slow_hot | 3.7074 | 10.109 | missed on the schematic (stretch) |
| Time until back within 25 mV and staying after a 4 to 0.2 mA step, 10 ns edges, 2 nF | at most 3 | 12.033 | us | slow_hot | 5.7287 | 12.033 | missed on the schematic (stretch) |

The drawn blocks on their own (SIGNOFF PASS): `lttc` is 287 um2 with no DRC
error and an LVS match, and `sa_latch` is 268 um2, clean, and makes no wrong
decision at any corner on its latch bench. The comparator offset with 300
samples is in `doc/blocks.rst` (4.54 mV sigma at typ, 5.04 mV at slow_cold,
extracted).

Margins. The ripple row has 2.1 mV (4%) to spare at fast_hot and 1.32 V, and
the comparator decision delay (22.9 ns at fast_hot on the extracted core) is
its lever. The wake-up rows have 33% (2 mA) and 23% (4 mA) to spare. The
quiescent window holds no kick of the array, so the long-run figure is about
1 uA higher (`doc/design_notes.rst`).

CI takes longer than its 30 minute aim, because signoff runs the rows in the
order of the locked file and the 24 minute quiescent run starts 9.5 minutes
in. Two more clean runs of the same benches took 38.3 and 40.7 minutes and up
to 222 CPU minutes, over the 200 CPU minute bound, with every bench slower by
10 to 35%. The costs are in `doc/design_notes.rst`.

![Wake-up at 2 mA into 1 nF at typ](doc/wakeup_typ.png)

![Load stairs into 1 nF at typ](doc/stairs_typ.png)

The load stairs step by up to 2 mA with 10 ns edges, far beyond the
specification's 0.5 mA step, and VOUT then dips to 0.42 V for about 2 us
while the code walks up one LSB per clock.

![Comparator core layout](doc/lttc_layout.png)

![Latch layout](doc/sa_latch_layout.png)


## Setting up and running

The machine needs ngspice 45 with d_cosim and vlnggen, Verilator, Yosys with
read_slang, the IHP SG13G2 kit under `$PDK_ROOT`, a Python with the klayout
module in `$PYTHON_EXE` (default /opt/eda/bin/python3), and `signoff`, the
project's sign-off command. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`.

On a fresh machine these two commands do all the set-up. The first runs the
regulator at typical (wake-up and regulation on transistors) and prints its
figures, and the second runs the unit tests and the whole sign-off of every
configuration in `signoff/`.

```
scripts/install && make typ
scripts/install && make test
```

`.ci/run` runs the second one.

## Contents

| Folder | Contents |
|---|---|
| `spice/` | the analog blocks as hand-written subcircuits and the top level `dldo` |
| `layout/` | klayout.db scripts that draw the comparator core and the latch from the kit's PCells, and their shared kit set-up |
| `rtl/` | the controller and its d_cosim wrapper |
| `benches/` | ngspice testbenches and the script that reads their waveforms |
| `model/` | the discrete-time loop model, the search for the controller values and the wake-up table of the design |
| `scripts/` | installation, the kit-cell netlist writer for the synthesised controller, and the writer of the quiescent bench's start state |
| `signoff/` | the locked limits, the three sign-off configurations and the pending list |
| `doc/` | controller description, block figures, design review, design notes and the plot and layout-picture scripts |
