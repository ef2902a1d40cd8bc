# Keastep

Keastep is a duty-cycled switched-capacitor sample-and-hold in SKY130 for an
on-die supply-droop monitor. It sleeps between bursts, wakes on `en`, and holds
a settled sample of `vin` within 300 ns, from 1.71 to 1.89 V and 0 to 100 C.
A single-stage telescopic cascode OTA with a low-voltage PMOS cascode mirror
and no Miller capacitor closes a non-flip-around network (Cs = Cf = 1 pF)
around a 0.9 V common mode. Because nothing has to recharge a compensation
capacitor, a wake is one short bias restart plus one sample. A SystemVerilog
sequencer enables the bias, times the phases on both edges of a 100 MHz clock
and strobes `ready` on each held sample.

```
                    +-------------+
  en -------------->|             |-- bias_en -----------> keastep_bias <---- iref 10 uA
  clk 100 MHz ----->| keastep_seq |-- phi1, phi1e, phi2 -> keastep_driver --> switch gates
  rst_n ----------->|             |-- ready                  |
                    +-------------+                  vtail, vcasn, vcasp
                                                             v
            phi1         p             x
  vin ------/-----+-----||-----+------(-)
                  |     Cs     |           keastep_ota -----+---- out --> 1 pF
  vcm ------/-----+            +---||-----------------------+
           phi2                |   Cf                       |
                               +------------/---------------+
                                          phi1e
  vcm --------------------------------(+)
```

## Results

Every figure below comes from `signoff run signoff/keastep.toml`, whose
table is in `build/signoff/keastep/spec/table.md` and ends in SIGNOFF PASS.
The same figures come from `signoff sim signoff/keastep.toml BENCH --corner
tt,ss_cold,ss_hot,ff_hot`, one bench at a time, on the circuits as
committed, and the Bench column names the run. The OTA, the bias, the
transmission gates and the switch drivers are simulated from their extracted
layout (capacitance only), the sequencer's buffers from the kit's extracted
layout, and the wiring between blocks in `keastep` from wire-load estimates.
The model row compares the real-number model with that circuit. The logic
and flow rows run once, with no SPICE corner, and are shown under tt.

| Row | Bench | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| dc_gain (dB), lowest of 0.65, 0.9 and 1.15 V | ota_ac | >= 60 | 67.6 | 67.7 | 63.6 | 62.7 |
| phase_margin (deg) | loop | >= 60 | 77.1 | 85.9 | 78.0 | 76.4 |
| reset_phase_margin (deg) | loop | >= 60 | 75.4 | 71.8 | 76.5 | 76.1 |
| settling (ns) | settle | <= 60 | 31.2 | 36.4 | 34.9 | 29.3 |
| offset_sigma (mV), 40 samples | offset | <= 3 | 1.51 | | | |
| wake (ns), vin 0.65 / 1.15 V | wake | <= 300 | 135.2 / 135.9 | 138.6 / 140.2 | 138.9 / 139.4 | 133.9 / 134.6 |
| wake_fast (ns), stretch | wake | <= 150 | met | met | met | met |
| hold_accuracy_tt (mV) | function | <= 3 | 0.33 | | | |
| hold_accuracy (mV) | function | <= 5 | 0.33 | 0.07 | 0.08 | 0.86 |
| active_current (uA), vdda and dvdd | supply | <= 400 | 297.1 | | | |
| powerdown_current (nA), vdda and dvdd | supply | <= 100 | | | | 5.70 |
| noise (uV), stretch estimate | noise | <= 150 | 279 | 270 | 306 | 320 |
| model_match (mV), model against extracted circuit | model | <= 1 | 0.062 | 0.085 | 0.101 | 0.089 |
| sequencer_bench, failures | logic | <= 0 | 0 | | | |
| sequencer_reset, unknown outputs | logic | <= 0 | 0 | | | |
| sequencer_setup_slack (ns), slow and fast, 5 % derate | flow | >= 0 | 0.384 | | | |
| sequencer_hold_slack (ns), slow and fast, 5 % derate | flow | >= 0 | 0.268 | | | |
| sequencer_route, violations | flow | <= 0 | 0 | | | |

The noise figure is an estimate from `.noise` of the hold and reset
configurations plus kT/Cs, because ngspice has no periodic noise analysis.
Its stretch row is missed at every corner. Three attempts to meet it are in
`doc/design_notes.rst`, and it stands in `signoff/pending` with its best
figure. `signoff run signoff/keastep_core.toml` judges the drawn cells alone:
zero DRC errors and an LVS match for each, and dc_gain on the extracted OTA
and bias. The user guide with plots is `doc/datasheet.md`.

## Layout

Every leaf cell of the IP is drawn by `layout/keastep_core.tcl` from the
kit's device generators. The OTA (24 by 122 um) stacks the tail, the input
pair in a common-centroid ABBA over BAAB pattern with dummies at both row
ends, the NMOS and PMOS cascodes as mirror pairs, and the mirror M7 and M8 as
interdigitated units on one centroid. inn runs far from out under grounded
metal3 and metal4. The bias (812 um²) keeps its PMOS and NMOS mirror units in
two rows with dummies. The switch gates, their dummy, the sleep clamps and the
drivers are drawn as their own cells. The top `keastep`, with Cs, Cf and the
vcm capacitors, is not drawn yet.

The sequencer is laid out by the stock OpenROAD flow from `flow/` on
sky130_fd_sc_hd (15 flops, 57 by 57 um). The flow repairs and times it at ss
1.60 V and -40 C and at ff 1.95 V and -40 C with a 5 % derate, and the bench
`flow` reruns it in each sign-off run, in about 75 s on two cores.

The two pictures below are generated from the GDS by `make layout-png`.

![OTA layout](doc/keastep_ota_layout.png) ![Bias layout](doc/keastep_bias_layout.png)

## Sign-off

The project needs the `signoff` command, which judges every row of
`signoff/keastep.limits.toml` at every corner from the project's benches.
Only a run whose last line is SIGNOFF PASS is signed off. While rows are open
the verdict is SIGNOFF OPEN, which lists what failed against
`signoff/pending`.

## Getting started

You need ngspice 45 with XSPICE and its Icarus shim (`ivlng`), Icarus Verilog,
Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`), OpenROAD,
Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under
`$PDK_ROOT`, Python 3.11 and `signoff`. Two commands do most of the
work:

| Command | What it does |
|---|---|
| `make run` | Builds the sequencer and the layout, then runs the whole circuit with its sequencer at typical (function, wake and supply benches) and prints the results. `CORNER=ss_cold` picks another corner. |
| `make test` | Runs the measurement tests, and reruns the loop and settle benches on planted copies that must fail. |

`make signoff` runs every row at every corner, and `.ci/run` does what CI does
from a clean clone: installs what it needs, builds, tests, signs off both
configurations and prints `signoff/pending`. These targets run outside CI:

| Command | What it does |
|---|---|
| `make layout` | Draws the OTA, bias, transmission gates and drivers with Magic into `build/mag` and `build/gds` |
| `make extract` | Extracts the drawn cells and prints the coupling from inn to out in the OTA and from x to out in the reset gate, which both add to Cf. It then runs the caps bench at tt, ss_cold and ff_hot (typical, high and low capacitance) into `build/signoff/caps` and prints Cs, Cf, Cxp, Cxo and (Cs + Cxp)/(Cf + Cxo) at each |
| `make source-impedance` | Runs the function bench at the four corners with the input source at 1, 2 and 3 kOhm into `build/signoff/source_impedance` and prints the worst held error of each run. `SOURCE_IMPEDANCES` sets other values. |
| `make layout-png` | Renders the OTA and bias layouts into `doc/` |
| `make diagnostics` | Prints the OTA's Vdsat margins and gm on the schematic at the four corners |
| `make mismatch` | Runs the function and wake benches with 20 fixed-seed mismatch samples at tt and ss_cold |
| `make crossings` | Runs ota_ac, switch, loop and settle at the process, supply, temperature and passive crossings of `bench/crossings/keastep.toml` |
| `make model-params` | Runs the model bench at tt and copies its parameters to `model/keastep_tt.params` |
| `make logic` | Runs the sequencer's self-checking bench and reset test in Icarus into `build/logic` and prints their counts |
| `make logic-netlist` | Runs both on a Yosys netlist of sky130_fd_sc_hd cells (functional models) into `build/logic_netlist` |
| `make flow` | Runs the sequencer through the stock OpenROAD flow into `build/flow` and prints its worst setup and hold slack over the slow and fast corners and the routing violations |
| `make plots` | Runs the benches that the datasheet's plots read into `build/plots` where their figures are missing, reuses the runs of `make mismatch`, and draws the plots into `doc/` with `doc/plots.py`. Delete `build/plots` to draw from fresh runs. |

## Ports

| Port | Direction | Function |
|---|---|---|
| vin | in | Input, sampled during phi1 |
| vcm | in | 0.9 V common mode, decoupled by 3 pF inside |
| iref | in | 10 uA reference current into the pin, flowing in sleep too |
| en | in | Bias enable (bias_en of the sequencer) |
| phi1, phi1e, phi2 | in | Sampling, reset and hold phases from the sequencer |
| out | out | Held output, loaded by 1 pF |
| vdda | supply | Analog supply |
| dvdd | supply | Switch driver supply |
| vss | supply | Ground |

## Timing

Each sample lasts 100 ns. After `en`, a two-stage synchroniser raises
`bias_en` 10 to 20 ns later, and phi1 and phi1e close at the same edge so the
OTA restarts in unity gain while Cs tracks vin. `BIAS_CYCLES` clocks later
the first reset opens and samples repeat. `BIAS_CYCLES` is 8, set from the
measured bias restart (at most 41.4 ns, at ss_hot, on the extracted bias) plus
20 ns for the reset loop, with 18.6 ns to spare. `make rtl BIAS_CYCLES=N` builds another value.

| Signal | Rises (ns) | Falls (ns) |
|---|---|---|
| phi1 | 5 | 35 |
| phi1e | 5 | 30 |
| phi2 | 40 | 100 |
| ready | 80 | 90 |

Capture `out` on the rising clock edge that ends a `ready` strobe, 10 ns
before phi2 opens. The edge that opens phi2 kicks `out` within a nanosecond,
so it must never be used. Dropping `en` ends the burst after the current
sample, and `bias_en` falls one clock after that sample's phi2 falls. A drop in
the last 10 ns of a sample, after its capture edge, leaves one more sample. In sleep
every phase is low and small switches clamp x, p and out to vcm, so a wake
starts from a known state.

## Repository

| Folder | Holds |
|---|---|
| circuit/ | One SPICE subcircuit a block, and the top `keastep` |
| bench/ | ngspice benches, the sequencer's d_cosim harness, and the crossings configuration |
| rtl/ | The sequencer |
| model/ | The real-number model, its burst testbench, and the model bench that takes its parameters from block runs |
| tb/ | The sequencer's self-checking testbench and reset test |
| flow/ | The sequencer's OpenROAD flow: configuration, constraints and run script |
| layout/ | The Magic script that draws every leaf cell, and the script that renders the layout pictures |
| keastep/ | Python measurements that the benches call |
| tests/ | Tests, with cases/ (inputs written here) and faults/ (planted faults) |
| signoff/ | Configurations, the copies of the locked limits, and pending |
| doc/ | Datasheet, design review, design notes, plots and layout pictures |
