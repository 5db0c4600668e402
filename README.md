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
                          +--> PD, BLEED --> pulldown (VOUT to VSS)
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
on a clean clone of commit 53a2732 (42 minutes on 8 cores), which ended
SIGNOFF OPEN. Every figure is from the schematic, with the blocks as kit
transistors and estimated wire loads, and the controller through d_cosim,
except the quiescent and power-down benches, which run it as kit standard
cells. Rows that say "not measured" are on the pending list with their reason
(`signoff/pending`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Regulated output error at 1 mA into 1 nF, typical corner | at most 25 | 2.434 | mV | typ | 2.434 | 2.434 | met on the schematic |
| Regulated output error at 1 mA into 1 nF | at most 25 | 2.434 | mV | typ | 0.377 | 2.434 | met on the schematic |
| Wake-up time, enable to within 20 mV of 0.9 V held 500 ns, 2 mA into 1 nF | at most 2 | 1.8925 | us | fast_cold | 0.8884 | 1.8925 | met on the schematic |
| Wake-up time, stretch goal | at most 1 | 1.8925 | us | fast_cold | 0.8884 | 1.8925 | missed on the schematic (stretch) |
| Worst mean output error, 0.2 to 4 mA, 1.08 to 1.32 V | at most 25 | 7.268 | mV | slow_cold vdd=1.32 | 0.028 | 7.268 | met on the schematic |
| Worst steady-state peak-to-peak ripple, 0.2 to 4 mA, 1.08 to 1.32 V | at most 50 | 47.56 | mV | fast_hot vdd=1.32 | 4.873 | 47.56 | met on the schematic |
| Undershoot for a 0.5 to 1.0 mA step, 10 ns edges, 2 nF | at most 150 | 84.778 | mV | slow_cold | 41.373 | 84.778 | met on the schematic |
| Time until the output is back and stays within 25 mV of 0.9 V after the step | at most 3 | 1.5989 | us | slow_cold | 0.4963 | 1.5989 | met on the schematic |
| Comparator input-referred offset, sigma of 30 fixed-seed samples, untrimmed | at most 8 | 4.445 | mV | typ, sigma of 30 samples | 4.445 | 4.445 | met on the schematic |
| Quiescent current, no load, supply and reference pins together | at most 30 | 25.783 | uA | typ | 25.783 | 25.783 | met on the schematic |
| Power-down current at 27 C, supply and reference pins together | at most 1 | 0.89142 | uA | fast_cold temp=27 | 0.20584 | 0.89142 | met on the schematic (stretch) |
| Smallest output step between neighbouring forced codes into 450 ohm | at least 0 | 0.1675 | mV | fast_cold | 0.1675 | 0.3212 | met on the schematic |
| Forced codes with a wrong decision pin, output 0.45 V to supply and over 30 mV from the reference | at most 0 | 0 | codes | typ | 0 | 0 | met on the schematic |
| Model against transistors on wake-up time | at most 15 |  | % |  |  |  | not measured |
| Failed checks of the self-checking controller bench | at most 0 |  | checks |  |  |  | not measured |
| Controller outputs unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| Routing and design-rule violations of the routed controller | at most 0 |  | violations |  |  |  | not measured |
| Worst setup or hold slack of the routed controller, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack of the routed controller, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |

Of the quiescent current, 13.46 uA are the analog blocks (quiescent_analog
bench, signoff sim at typ), so about 12.3 uA are the standard-cell controller.

![Wake-up at 2 mA into 1 nF at typ](doc/wakeup_typ.png)

![Load stairs into 1 nF at typ](doc/stairs_typ.png)

The load stairs step by up to 2 mA with 10 ns edges, far beyond the
specification's 0.5 mA step, and VOUT then dips to 0.45 V for about 2 us
while the code walks up one LSB per clock.


## Setting up and running

The machine needs ngspice 45 with d_cosim and vlnggen, Verilator, Yosys with
read_slang, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's
sign-off command. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`.

On a fresh machine these two commands do all the set-up. The first runs the
regulator at typical (wake-up and regulation on transistors) and prints its
figures, and the second runs the unit tests and the whole sign-off.

```
scripts/install && make typ
scripts/install && make test
```

`.ci/run` runs the second one.

## Contents

| Folder | Contents |
|---|---|
| `spice/` | the analog blocks as hand-written subcircuits and the top level `dldo` |
| `rtl/` | the controller and its d_cosim wrapper |
| `benches/` | ngspice testbenches and the script that reads their waveforms |
| `model/` | the discrete-time loop model and the search for the controller values |
| `scripts/` | installation and the kit-cell netlist writer for the synthesised controller |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `doc/` | controller description, design review and design notes |
