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

A second 1 pF input capacitor, Cs2, gives a held gain of 2 around vcm, for
droops of tens of millivolts: out = vcm + 2(vin - vcm) over an input range
of 0.775 to 1.025 V. The sequencer's `gain2` input selects it at each wake.
In gain 1 a join gate holds Cs2's plate p2 on the summing node x for the
whole burst, so Cs2 holds no charge, and the IP works as it did before
Cs2 was added.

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
committed, and the Bench column names the run. Every whole-circuit bench
(loop, settle, wake, function, supply, noise, model, caps) simulates one flat
extraction of the drawn macro `keastep` (capacitance only), with its
capacitors, wiring and leaf cells, and the sequencer's buffers from the kit's
extracted layout. ota_ac and offset run on the extracted OTA and bias. The
model row compares the real-number model with the extracted macro. The logic
and flow rows run once, with no SPICE corner, and are shown under tt. The
last six rows are the project's own. The run's other own rows (the device
rows over the sleep entry, the settling before the capture edge and every
row of gain 2) are in the datasheet's Results, with the same figures.

| Row | Bench | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| dc_gain (dB), lowest of 0.65, 0.9 and 1.15 V | ota_ac | >= 60 | 67.6 | 67.7 | 63.7 | 62.7 |
| phase_margin (deg) | loop | >= 60 | 73.4 | 77.8 | 74.2 | 74.2 |
| reset_phase_margin (deg) | loop | >= 60 | 76.6 | 71.9 | 77.5 | 77.5 |
| settling (ns) | settle | <= 60 | 34.8 | 41.3 | 38.9 | 33.6 |
| offset_sigma (mV), 40 samples | offset | <= 3 | 1.31 | | | |
| wake (ns), vin 0.65 / 1.15 V | wake | <= 300 | 138.4 / 138.9 | 141.7 / 143.4 | 142.3 / 142.6 | 137.5 / 138.0 |
| wake_fast (ns), stretch | wake | <= 150 | met | met | met | met |
| hold_accuracy_tt (mV) | function | <= 3 | 0.61 | | | |
| hold_accuracy (mV) | function | <= 5 | 0.61 | 0.90 | 0.81 | 0.68 |
| active_current (uA), vdda and dvdd | supply | <= 400 | 299.4 | | | |
| powerdown_current (nA), vdda and dvdd | supply | <= 100 | | | | 11.7 |
| noise (uV), stretch estimate | noise | <= 150 | 277 | 271 | 304 | 318 |
| model_match (mV), model against the extracted macro | model | <= 1 | 0.280 | 0.619 | 0.432 | 0.250 |
| sequencer_bench, failures | logic | <= 0 | 0 | | | |
| sequencer_reset, unknown outputs | logic | <= 0 | 0 | | | |
| sequencer_setup_slack (ns), slow and fast, 5 % derate | flow | >= 0 | 0.226 | | | |
| sequencer_hold_slack (ns), slow and fast, 5 % derate | flow | >= 0 | 0.143 | | | |
| sequencer_route, violations | flow | <= 0 | 0 | | | |
| gain_ratio (%), (Cs + Cxp)/(Cf + Cxo) from 1 | caps | <= 0.15 | 0.0001 | 0.0001 | 0.0001 | 0.0001 |
| sleep_entry_peak (uA), dvdd | supply | <= 10 | 0.75 | 0.58 | 0.54 | 3.85 |
| wake_reentry (ns), vin 0.65 / 1.15 V | wake_reentry | <= 300 | 138.4 / 138.8 | 141.7 / 143.3 | 142.3 / 142.5 | 137.5 / 137.9 |
| device_voltage (V), any two terminals of any device | function | <= 1.95 | 1.861 | 1.780 | 1.767 | 1.940 |
| nmos_forward_bias (V), NMOS source or drain junction | function | <= 0.3 | 0.041 | 0.059 | 0.040 | 0.035 |
| pmos_forward_bias (V), PMOS source or drain junction | function | <= 0.1 | 0.061 | 0.070 | 0.055 | 0.050 |

The noise figure is an estimate from `.noise` of the hold and reset
configurations plus kT/Cs, because ngspice has no periodic noise analysis.
Its stretch row is missed at every corner. Three attempts to meet it are in
the design notes ("Noise stretch row, three attempts"), and it stands in
`signoff/pending` with its best figure. The last three rows hold every transistor and MIM capacitor of
`keastep` to the range of the kit's 1.8 V devices from a long sleep through a
wake and a full-scale burst. The same rows over the supply bench's sleep
entry in gain 1 and its burst in gain 2 reach at most 1.940 V, 0.059 V and
0.071 V. At ff_hot the worst device is the middle inverter of a switch
driver, kicked 50 mV above dvdd as its input switches. `signoff run
signoff/keastep_core.toml` judges the drawn leaf cells alone: zero DRC errors
and an LVS match for each, and dc_gain on the extracted OTA and bias. `signoff
run signoff/keastep_macro.toml` judges the drawn macro: zero DRC errors, an
LVS match and an extraction of `keastep`, its LEF, and hold_accuracy on the
extracted macro at every corner (0.61 to 0.90 mV, gain 1). Both end in
SIGNOFF PASS.
What is still estimated: the extraction holds no resistance, the MIM
capacitors are the kit's device model, and the noise is the estimate above.
The user guide with plots is the datasheet, "Keastep sample-and-hold", in
`doc/`.

## Layout

Every cell of the IP is drawn by `layout/keastep_core.tcl` from the kit's
device generators, and the macro `keastep` by `layout/keastep_macro.tcl`,
which the first script sources. The OTA (24 by 122 um) stacks the tail, the
input pair in a common-centroid ABBA over BAAB pattern with dummies at both
row ends, the NMOS and PMOS cascodes as mirror pairs, and the mirror M7 and
M8 as interdigitated units on one centroid. inn runs far from out under
grounded metal3 and metal4. The bias (789 um²) keeps its PMOS and NMOS mirror
units in two rows with dummies. The switch gates, their dummy, the
sleep clamps, the drivers (91 by 18 um) and the small drivers (17 by 11 um,
6 devices and no gated rails) are drawn as their own cells.

The macro is 174 by 205.15 um (35,696 um², within the 0.05 mm² of the
Keastep architecture with room for the 5 MS/s mode). The OTA lies on its side
at the bottom. Above it an array of twelve 0.5 pF MIM units of the kit's
generator stands in two rows of six. The middle three columns hold the
signal units, Cf, Cs2 and Cs over Cs, Cs2 and Cf, so that the three
capacitors share one centroid, and the vcm decoupling units fill the first
and the last two columns as dummy edges. Each unit is turned so that its
bottom plate's strip lies on the array's outer edge. x joins the six top
plates on metal4 in the gap between the rows and in the gaps on both sides
of Cs2, which cover the same edges of Cs and Cf. It leaves through the gap
left of Cs2, down to inn and up to the reset gate, its dummy, the clamp on x
and the join gate, and no phase line crosses it. Below the array, metal4 on
x over metal3 extensions of the lower Cs and Cs2 plates forms a replica of
the x-to-out coupling for each input capacitor, so that Cs + Cxp and
Cs2 + Cxp2 both equal Cf + Cxo.

In gain 1 the join gate holds p2 on x for the whole burst, so a coupling
from p2 to p or out, which move in the hold, adds to Cs or Cf. p2 is
therefore shielded from both. The gaps on both sides of Cs2 are 1 um wider
than the others (18.7 um pitch against 17.7 um), and each carries a vss line
on metal3 between Cs2's plates and those of Cs and Cf, 1.34 um from both
capm. The left one runs on down between the replica plates. Pieces of vss
metal4 close the ends of the plates' strips across the gap right of Cs2,
where no riser of x passes. The two plates of Cs2 are joined on metal2 under
their own plates. p joins the two plates of Cs on metal1 below the array,
halfway up a vss floor on metal2 that covers Cs2's replica plate, with a vss
guard on metal1 between it and vtail. In `make extract` p2 couples to p by
0.15 fF and to out by 0.003 fF, and to no other net that moves in a gain-1
hold (vin and the phi1, phi1e and phi2 lines) above 0.01 fF.

The switch row above the array holds, from the left, the out, x, p2 and p
groups over the plates they meet: the clamp on out and the reset gate, the
reset dummy and the clamp on x, the join gate, the clamp on p2 and the phi2b
and phi1b gates, then the phi1 and phi2 gates and the clamp on p. Between
row and array p, p2 and out run on metal2 and x on metal4, and none of these
lines crosses another. A vss line on metal2 runs between the p and p2 lines
from the gap right of Cs2 past the phi1b gate, and it takes vss from the
row's rail. Gate sides face gate sides, and the phase lines come
down only in the gaps between them. The 14 phase lines run on metal4 in one
channel above the switches, with a metal4 strip on vdda between them and the
row, from the four drivers stacked at the top edge and the three small
drivers (phi1b, phi2b and phij) beside them on the right. A p-tap ring on vss
surrounds all seven drivers, so dvdd stays apart from vdda and the input
pair. The bias stands right of the array, and bias_en, bias_enb and phij_n
run down the right side to it. out leaves the OTA at the bottom edge and
runs along the bottom, up the left edge to the switches, and round the OTA's
far end to the lower Cf. Every signal port is a labelled pin at the cell's
edge: en and the phases on the top edge (phi1b, phi2b and phij at its right
end), out and vcm at the bottom, and vin and iref on the right. The supplies
are metal5 straps 5 um wide across the whole width along the top edge, over
the drivers and far from x, p, p2, out and the phase lines: dvdd at the
edge, then vss and vdda, 2 um apart. Each strap joins its metal3 bus (vss and
dvdd on the left edge, vdda on the right) through a via stack, and each bus
runs up to the top edge.

The phi1b gate takes its input from vin2. Two gates in parallel pass vin to
vin2 in a gain-2 burst and in sleep, and a clamp holds vin2 at vcm in a
gain-1 burst, when p2 sits on x. The three cells stand in a column right of
the bias, below its iref and enable lines: the two gates one above the other,
and the clamp directly below the clamp on p, whose vcm terminal drops
straight to it. phij_n and phij_p come down the right side to them. Below the
switch row vin2 runs on metal4 from the phi1b gate to the column, and vin
from the phi1 gate, vin2 below vin, so the two never cross and neither comes
near x or out. vin2 crosses only the riser from the p2 line to the phi1b
gate, and vin meets no p2 wiring.

The script gives every port its LEF direction and use from one table,
`keastep_ports`, in the schematic's port order, and it stops on a port that is
drawn but not listed or listed but not drawn, so a new port is one more line
there. The straps come from the list `keastep_straps` (net and width, from
the top edge down) and the macro's top and right edges. A redrawn macro
therefore moves its straps with its top edge and stretches them to its width,
and the script stops if a strap would reach below the drivers. Magic writes
`build/gds/keastep.gds` and `build/lef/keastep.lef` (nothing of it is
committed), and `make lef-pins` reads the LEF in OpenROAD.

The sequencer is laid out by the stock OpenROAD flow from `flow/` on
sky130_fd_sc_hd (15 flops, 57 by 57 um). The flow repairs and times it at ss
1.60 V and -40 C and at ff 1.95 V and -40 C with a 5 % derate, and the bench
`flow` reruns it in each sign-off run, in about 75 s on two cores.

The pictures below are generated from the GDS by `make layout-png`: the
macro, then the OTA and the bias.

![Macro layout](doc/keastep_layout.png)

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
| `make run` | Builds the sequencer and the layout, then runs the whole circuit (the extracted macro) with its sequencer at typical (function, wake and supply benches) and prints the results. `CORNER=ss_cold` picks another corner. It took 14.4 minutes on a fresh clone with an empty HOME. |
| `make test` | Makes `build/venv` from `requirements.txt` if it is missing or older, runs the measurement tests, and reruns the loop, settle and caps benches on planted copies that must fail. |

Both work on a fresh clone with no other step: each target that needs a
Python package makes the virtual environment itself. `make signoff` runs
every row at every corner, and `.ci/run` does what CI does from a clean
clone: installs what it needs, builds, checks the macro's LEF pins, extracts,
tests, signs off the three configurations (`keastep`, `keastep_core` and
`keastep_macro`) and prints `signoff/pending`. The targets below do single
steps. CI runs `make layout` (through `make all`), `make lef-pins` and `make
extract`, and none of the others:

| Command | What it does |
|---|---|
| `make layout` | Draws the OTA, bias, transmission gates, drivers and the macro `keastep` with Magic into `build/mag` and `build/gds`, and the macro's LEF into `build/lef`, and prints the macro's size. It draws again only when a script under `layout/` has changed, so `make all` followed by `make extract` draws once |
| `make lef-pins` | Reads `build/lef/keastep.lef` in OpenROAD with the kit's technology LEF, prints each pin's layer, direction and use and each supply strap's layer and extent, and fails when a pin lacks a direction or a use in the LEF text (OpenDB would fill in INPUT and SIGNAL) or a supply has no strap on metal4 or metal5 across the macro |
| `make extract` | Extracts the drawn cells and prints the coupling from inn to out in the OTA and from x to out in the reset gate, which both add to Cf. It then runs the caps bench at tt, ss_cold and ff_hot (typical, high and low capacitance) into `build/signoff/caps` and prints Cs, Cs2, Cf, Cxp, Cxp2, Cxo and both held gains, (Cs + Cxp)/(Cf + Cxo) and (Cs + Cxp + Cs2 + Cxp2)/(Cf + Cxo), at each |
| `make source-impedance` | Runs the function bench (gain 1) and the burst bench in gain 2 at both of its vin starts, at the four corners with the input source at 1, 2 and 3 kOhm, into `build/signoff/source_impedance/gainN`, and prints the worst held error of each. `SOURCE_IMPEDANCES` sets other values, `GAINS` the gains and `SWEEP_JOBS` the parallel runs (2). |
| `make vcm-impedance` | Runs the same benches with the vcm source at 1, 2 and 3 kOhm into `build/signoff/vcm_impedance/gainN` and prints the worst held error and the largest charge from vcm of each. `VCM_IMPEDANCES` sets other values. |
| `make layout-png` | Renders the macro, OTA and bias layouts into `doc/` |
| `make diagnostics` | Prints the OTA's Vdsat margins and gm on the schematic at the four corners |
| `make mismatch` | Runs the function and wake benches with 20 fixed-seed mismatch samples at tt and ss_cold |
| `make crossings` | Runs ota_ac, switch, loop and settle at the process, supply, temperature and passive crossings of `bench/crossings/keastep.toml` |
| `make model-params` | Runs the model bench at tt and copies its parameters to `model/keastep_tt.params` |
| `make logic` | Runs the sequencer's self-checking bench and reset test in Icarus into `build/logic` and prints their counts |
| `make logic-netlist` | Runs both on a Yosys netlist of sky130_fd_sc_hd cells (functional models) into `build/logic_netlist` |
| `make flow` | Runs the sequencer through the stock OpenROAD flow into `build/flow` and prints its worst setup and hold slack over the slow and fast corners and the routing violations |
| `make plots` | Runs the benches that the datasheet's plots read into `build/plots` where their figures are missing, reuses the runs of `make mismatch`, and draws the plots into `doc/` with `doc/plots.py`. Delete `build/plots` to draw from fresh runs. |

## Ports

The macro `keastep`:

| Port | Direction | Function |
|---|---|---|
| vin | in | Input, sampled during phi1 (and phi1b in gain 2) |
| vcm | in | 0.9 V common mode, decoupled by 3 pF inside |
| iref | in | 10 uA reference current into the pin, flowing in sleep too |
| en | in | Bias enable (bias_en of the sequencer) |
| phi1, phi1e, phi2 | in | Sampling, reset and hold phases from the sequencer |
| phi1b, phi2b | in | Sampling and hold phases of Cs2, gain 2 only |
| phij | in | Join gate, p2 held on x through a gain-1 burst |
| out | out | Held output, loaded by 1 pF |
| vdda | supply | Analog supply |
| dvdd | supply | Switch driver supply |
| vss | supply | Ground |

The sequencer `keastep_seq` takes `clk`, `rst_n`, `en` and `gain2`, and
drives `bias_en`, the six phases and `ready`.

## Timing

Each sample lasts 100 ns. After `en`, a two-stage synchroniser raises
`bias_en` 10 to 20 ns later, and the reset closes at the same edge, so the
OTA restarts in unity gain. `BIAS_CYCLES` clocks later the first reset opens
and samples repeat. `BIAS_CYCLES` is 8, set from the measured bias restart
(at most 38.3 ns, at ss_hot, on the extracted macro) plus 20 ns for the
reset loop, with 21.7 ns to spare. `make rtl BIAS_CYCLES=N` builds another value.

| Signal | Gain 1, rises (ns) | Gain 1, falls (ns) | Gain 2, rises (ns) | Gain 2, falls (ns) |
|---|---|---|---|---|
| phi1 (and phi1b in gain 2) | 5 | 35 | 0 | 35 |
| phi1e | 5 | 30 | -5 | 30 |
| phi2 (and phi2b in gain 2) | 40 | 100 | 40 | 95 |
| ready | 80 | 90 | 80 | 90 |
| phij | with `bias_en` | with `bias_en` | low | low |

Gain 2 tracks 5 ns longer, because vin charges 2 pF through its source, and
its reset closes as phi2 opens, so that out is back at vcm before the plates
meet vin. In a gain-1 wake phi1 closes with the reset and Cs tracks vin
through the wake. In a gain-2 wake phi2 and phi2b hold both plates on vcm
until 30 ns before the first reset opens, so the first sample tracks as every
later one does.

Capture `out` on the rising clock edge that ends a `ready` strobe, 10 ns
before phi2 opens in gain 1 and 5 ns before in gain 2. The edge that opens
phi2 kicks `out` within a nanosecond, so it must never be used. Dropping `en`
ends the burst after the current sample, and `bias_en` falls one clock after
that sample's phi2 falls. A drop in the last 10 ns of a sample, after its
capture edge, leaves one more sample. In sleep every phase is low and small
switches clamp x, p, p2 and out to vcm, so a wake starts from a known state.

`gain2` passes two flops and is latched on the clock where a burst starts.
It must be steady from three clocks before `en` rises until `bias_en` falls.
A change inside that window gives one whole burst in one gain, and a change
during a burst, also during a low pulse of `en` too short to end it, takes
effect at the next wake.

## Repository

| Folder | Holds |
|---|---|
| circuit/ | One SPICE subcircuit a block, and the top `keastep` |
| bench/ | ngspice benches, the sequencer's d_cosim harness, and the crossings configuration |
| rtl/ | The sequencer |
| model/ | The real-number model, its burst testbench, and the model bench that takes its parameters from block runs |
| tb/ | The sequencer's self-checking testbench and reset test |
| flow/ | The sequencer's OpenROAD flow: configuration, constraints and run script |
| layout/ | The Magic scripts that draw every leaf cell and the macro, and the script that renders the layout pictures |
| keastep/ | Python measurements that the benches call |
| tests/ | Tests, with cases/ (inputs written here) and faults/ (planted faults) |
| signoff/ | Configurations, the copies of the locked limits, and pending |
| doc/ | Datasheet, design review, design notes, plots and layout pictures |
