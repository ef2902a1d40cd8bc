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

Every figure below comes from the schematic (no layout is drawn yet) and was
made by `signoff sim signoff/keastep.toml BENCH --corner CORNER`, one bench
and one corner at a time, on the circuits as committed. The Bench column names
the run. CI reruns all of them with `signoff run`, whose table is in
`build/signoff/keastep/spec/table.md`.

| Row | Bench | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| dc_gain (dB) | ota_ac | >= 60 | 69.2 | 70.1 | 68.8 | 67.8 |
| phase_margin (deg) | loop | >= 60 | 77.6 | 86.7 | 78.5 | 76.7 |
| reset_phase_margin (deg) | loop | >= 60 | 76.6 | 73.4 | 77.7 | 77.1 |
| settling (ns) | settle | <= 60 | 28.7 | 33.2 | 31.9 | 27.2 |
| offset_sigma (mV), 40 samples | offset | <= 3 | 1.20 | | | |
| wake (ns), vin 0.65 / 1.15 V | wake | <= 300 | 132.7 / 133.2 | 135.4 / 136.7 | 135.7 / 136.0 | 131.7 / 132.3 |
| wake_fast (ns), stretch | wake | <= 150 | met | met | met | met |
| hold_accuracy_tt (mV) | function | <= 3 | 0.36 | | | |
| hold_accuracy (mV) | function | <= 5 | 0.36 | 0.37 | 0.36 | 0.45 |
| active_current (uA) | supply | <= 400 | 274 | | | |
| powerdown_current (nA) | supply | <= 100 | | | | 0.48 |
| noise (uV), stretch estimate | noise | <= 150 | 280 | 270 | 308 | 321 |

The noise figure is an estimate from `.noise` of the hold and reset
configurations plus kT/Cs, because ngspice has no periodic noise analysis.
The model, the sequencer's own bench and its flow are not built yet, so their
rows are open. Everything that is not met stands in `signoff/pending`, with
its reason and best figure.

## Sign-off

The project needs the `signoff` command, which judges every row of
`signoff/keastep.limits.toml` at every corner from the project's benches.
Only a run whose last line is SIGNOFF PASS is signed off. While rows are open
the verdict is SIGNOFF OPEN, which lists what failed against
`signoff/pending`.

## Getting started

You need ngspice 45 with XSPICE and its Icarus shim (`ivlng`), Icarus Verilog,
the SKY130 kit under `$PDK_ROOT`, Python 3.11 and `signoff`. Two commands do
all the work:

| Command | What it does |
|---|---|
| `make run` | Builds the sequencer and the generated netlists, then runs the whole circuit with its sequencer at typical (function, wake and supply benches) and prints the results. `CORNER=ss_cold` picks another corner. |
| `make test` | Runs the measurement tests, and reruns the loop and settle benches on planted copies that must fail. |

`make signoff` runs every row at every corner, and `.ci/run` does what CI does
from a clean clone: installs what it needs, builds, tests, signs off and prints
`signoff/pending`.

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
measured bias restart (at most 37 ns, at ss_hot) plus 20 ns for the reset
loop, with 23 ns to spare. `make rtl BIAS_CYCLES=N` builds another value.

| Signal | Rises (ns) | Falls (ns) |
|---|---|---|
| phi1 | 5 | 35 |
| phi1e | 5 | 30 |
| phi2 | 40 | 100 |
| ready | 80 | 90 |

Capture `out` on the rising clock edge that ends a `ready` strobe, 10 ns
before phi2 opens. The edge that opens phi2 kicks `out` within a nanosecond,
so it must never be used. Dropping `en` ends the burst after the current
sample, and `bias_en` falls one clock after that sample's phi2 falls. In sleep
every phase is low and small switches clamp x, p and out to vcm, so a wake
starts from a known state.

## Repository

| Folder | Holds |
|---|---|
| circuit/ | One SPICE subcircuit a block, and the top `keastep` |
| bench/ | ngspice benches, and the sequencer's d_cosim harness |
| rtl/ | The sequencer |
| keastep/ | Python measurements that the benches call |
| tests/ | Tests, with cases/ (inputs written here) |
| signoff/ | Configuration, the copy of the locked limits, and pending |
| doc/ | Design review and design notes |
