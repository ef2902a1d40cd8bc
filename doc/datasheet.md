# Keastep sample-and-hold

Keastep samples an analog voltage in SKY130 for an on-die supply-droop
monitor. It sleeps between bursts with every supply path cut, wakes on `en`,
and gives you a settled held sample within 300 ns. A single-stage telescopic
cascode OTA with a low-voltage PMOS cascode mirror closes a non-flip-around
switched-capacitor network (Cs = Cf = 1 pF) around a 0.9 V common mode. The
OTA has no Miller capacitor and its reference node stays biased in sleep, so a
wake is one bias restart of about 40 ns and one sample. A SystemVerilog
sequencer enables the bias, makes the switch phases on both edges of a
100 MHz clock and strobes `ready` on each held sample, at 10 MS/s.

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

In the sampling phase (phi1) Cs tracks `vin` while the reset switch (phi1e)
closes the OTA in unity gain. phi1e opens 5 ns before phi1, so the sample is
taken on the input plate and the reset switch's charge does not depend on the
input. In the hold phase (phi2) the input plate goes to vcm and the charge
moves onto Cf, so

    out = vcm + Vos + (Cs + Cxp)/(Cf + Cxo) · (vin − vcm) · (1 − 1/(A·β))

where Cxo is the capacitance from x to out in the layout, Cxp that from x to
the input plate p, A the OTA's gain and β the hold loop's feedback factor
(0.335 to 0.361 on the extracted macro, from the loop bench). Cs and Cf are equal
MIM capacitors of the kit's generator, drawn side by side. The reset gate and
the wiring couple 59.70 fF from x to out, which does not follow the MIM, so a
replica of that coupling under Cs adds 59.71 fF from x to p, and the ratio
stays 1 within 0.0001 % at the typical, high and low capacitance corners
(caps bench of the sign-off run named under Results, extracted macro). The
finite loop gain leaves the held gain about 0.1 % below 1.

A second 1 pF input capacitor, Cs2, with its own plate p2 and its own
sampling and hold gates (phi1b, phi2b), gives a held gain of 2 around vcm for
droops of tens of millivolts, over an input range of 0.775 to 1.025 V:

    out = vcm + Vos + (Cs + Cxp + Cs2 + Cxp2)/(Cf + Cxo) · (vin − vcm) · (1 − 1/(A·β))

with Cxp2 (59.71 fF) the replica under Cs2, so that the ratio stays 2 within
0.0001 % at the same corners, and β 0.274 to 0.285. The sequencer's `gain2`
input selects the gain at each wake. In gain 1 a join gate (phij) holds p2
on x for the whole burst, so Cs2 holds no charge and the equation above
holds.

## Ports

| Port | Block | Direction | Function |
|---|---|---|---|
| vin | keastep | in | Input, 0.65 to 1.15 V in gain 1 and 0.775 to 1.025 V in gain 2, tracked while phi1 (and phi1b in gain 2) is high and sampled when phi1e opens |
| vcm | keastep | in | 0.9 V common mode, decoupled by 3 pF inside |
| iref | keastep | in | 10 uA reference current into the pin, also in sleep |
| en | keastep | in | Bias enable, driven by the sequencer's `bias_en` |
| phi1, phi1e, phi2 | keastep | in | Sampling, reset and hold phases from the sequencer |
| phi1b, phi2b | keastep | in | Sampling and hold phases of Cs2, gain 2 only |
| phij | keastep | in | Join gate, p2 held on x through a gain-1 burst |
| out | keastep | out | Held output, for a load of 1 pF |
| vdda | keastep | supply | Analog supply, 1.71 to 1.89 V |
| dvdd | keastep | supply | Switch-driver supply, 1.71 to 1.89 V |
| vss | keastep | supply | Ground |
| clk | keastep_seq | in | 100 MHz clock, both edges used |
| rst_n | keastep_seq | in | Asynchronous reset, active low |
| en | keastep_seq | in | Burst enable, asynchronous |
| gain2 | keastep_seq | in | High for gain 2, taken at each wake (see Timing) |
| bias_en, phi1, phi1e, phi2, phi1b, phi2b, phij | keastep_seq | out | To keastep's en and phases, through sky130_fd_sc_hd buffers |
| ready | keastep_seq | out | High from 80 to 90 ns of each held sample |

### Macro pins

The macro `keastep` is 174 by 205.15 um. `make layout` writes its GDS to
`build/gds/keastep.gds` and its LEF to `build/lef/keastep.lef`, in which
every pin has the direction and use below (as `make lef-pins` prints them
after reading the LEF in OpenROAD). Signal pins sit at the cell's edge. The
supplies are metal5 straps 5 um wide that run across the whole width of the
macro along its top edge, over the switch drivers.

| Pin | Layer | Direction | Use | Place (um) |
|---|---|---|---|---|
| vin | met4 | INPUT | ANALOG | right edge, y = 103.82 |
| vcm | met2 | INPUT | ANALOG | bottom edge, x = 12.95 |
| iref | met4 | INPUT | ANALOG | right edge, y = 76.28 |
| en | met3 | INPUT | SIGNAL | top edge, x = 3.8 |
| phi1 | met3 | INPUT | SIGNAL | top edge, x = 4.8 |
| phi1e | met3 | INPUT | SIGNAL | top edge, x = 6.8 |
| phi2 | met3 | INPUT | SIGNAL | top edge, x = 5.8 |
| phi1b | met3 | INPUT | SIGNAL | top edge, x = 166.36 |
| phi2b | met3 | INPUT | SIGNAL | top edge, x = 168.36 |
| phij | met3 | INPUT | SIGNAL | top edge, x = 170.36 |
| out | met2 | OUTPUT | ANALOG | bottom edge, x = 110.32 |
| vdda | met5 | INOUT | POWER | strap from x = 0 to 174, y = 186.15 to 191.15 |
| vss | met5 | INOUT | GROUND | strap from x = 0 to 174, y = 193.15 to 198.15 |
| dvdd | met5 | INOUT | POWER | strap from x = 0 to 174, y = 200.15 to 205.15 |

Connect the power grid to the straps on metal5, at the left or right edge or
with a metal5 stripe laid along a strap of the same net. The LEF obstructs
metal1 to metal4 over the whole macro, but metal5 only over the vcm lines in
the lower part (x = 12.15 to 166.74, y = 4.7 to 102.62). Keep every other
metal5 off the macro below the straps, because the switch row, the vin line
and the phase lines lie under the part that the LEF leaves open. Keep routing that carries clocks or
digital signals off the macro, and route `vin` and `vcm` as analog nets.

## Operating conditions

| Quantity | Value |
|---|---|
| vdda, dvdd | 1.71 to 1.89 V |
| Temperature | 0 to 100 C |
| Input range | 0.65 to 1.15 V in gain 1 and 0.775 to 1.025 V in gain 2, from a source of 1 kOhm |
| vcm | 0.9 V from a source of 1 kOhm |
| iref | 10 uA from a source of 5 MOhm with 2 pF |
| Load on out | 1 pF |
| en and phase pins | each from one sky130_fd_sc_hd__buf_2 on dvdd, the only driver tested. At ff_hot its edges kick a pin 48 mV past the rail, which leaves the input gates 12 mV inside 1.95 V, so a stronger driver or lines run side by side outside the macro need their own check |
| Clock | 100 MHz |
| Devices | nfet_01v8, pfet_01v8 and cap_mim_m3_1 only |

### Source impedance

The rows are judged with `vin` and `vcm` each driven from a source of
1 kOhm, in both gains. That is the largest source impedance that this
datasheet states: no value between 1 and 3 kOhm was run on the macro as
built, and 3 kOhm on either input was seen to fail the 5 mV row at the slow
corners.

- `vin`: in gain 1 the phi1 gate tracks for 85 ns in the first sample after
  a wake but for only 25 ns in every later one, starting from vcm. In gain 2
  `vin` charges Cs and Cs2 together, 2 pF, for 30 ns in every sample. What a
  slow source leaves of the step stays in the held sample.
- `vcm`: at every phi2 edge the input plate of Cs (and of Cs2 in gain 2)
  moves from vin to vcm, and its charge, with that of the parasitics on the
  plate, kicks `vcm`. The kick decays through the source's resistance and the
  3 pF on `vcm` inside, and what is left at the capture edge 50 ns later
  reaches out. Each hold moves up to 0.37 pC into or out of `vcm` in gain 1
  and 0.39 pC in gain 2 (0.369 and 0.394 pC at ss_hot, at full scale), with
  the sign of vcm minus vin, scaling with that difference. The `vcm`
  driver must absorb it within those 50 ns. The function bench prints the
  charge of every sample (`sampleN_vcm_hold_pc` in each run's `post.log`),
  and the function and burst benches print the worst as `vcm_charge_pc`.
  The figures here are from the sign-off run named under Results.

Runs of the function bench (gain 1, extracted macro, `signoff sim
signoff/keastep.toml function`) with one source raised to 3 kOhm:

| Source | Run | Worst held error (mV) | Limit (mV) |
|---|---|---|---|
| `vin` from 3 kOhm | `--corner ss_cold --at rsource=3k` | 6.87 (sample 7, vin 1.15 V) | 5 |
| `vcm` from 3 kOhm | `--corner ss_hot --at rvcm=3k` | 5.42 (sample 3, vin 0.65 V) | 5 |
| both from 1 kOhm | the sign-off run, at ss_cold | 0.90 | 5 |

Mismatch adds up to about 3.5 mV to the 1 kOhm figures (the worst of 20
samples is 4.36 mV at ss_cold, see Linearity and mismatch), so a source
above 1 kOhm needs its own run. `make source-impedance` and `make
vcm-impedance` run the function bench and the gain-2 burst bench at the four
corners with the chosen sources, and print the worst held error of each.

## Timing

Each sample lasts 100 ns, in slots of 5 ns made on both clock edges. Times are
from the start of the sample.

| Signal | Gain 1, rises (ns) | Gain 1, falls (ns) | Gain 2, rises (ns) | Gain 2, falls (ns) | Switch |
|---|---|---|---|---|---|
| phi1 (and phi1b in gain 2) | 5 | 35 | 0 | 35 | vin to Cs (and Cs2) |
| phi1e | 5 | 30 | -5 | 30 | reset, x to out |
| phi2 (and phi2b in gain 2) | 40 | 100 | 40 | 95 | Cs (and Cs2) to vcm |
| ready | 80 | 90 | 80 | 90 | |
| phij | with `bias_en` | with `bias_en` | low | low | p2 to x |

Gain 2 tracks 5 ns longer, because `vin` charges 2 pF through its source,
and its reset closes as phi2 opens, so that out is back at vcm before the
plates meet `vin`. Capture `out` on the rising clock edge that ends a `ready`
strobe, 10 ns before phi2 opens in gain 1 and 5 ns before in gain 2. Never
use the edge that opens phi2, which kicks `out` within a nanosecond.

`gain2` passes two flops and is latched on the clock where a burst starts.
Hold it steady from three clocks before `en` rises until `bias_en` falls. A
change inside that window gives one whole burst in one gain, and a change
during a burst, also during a low pulse of `en` too short to end it, takes
effect at the next wake.

After `en` rises, a two-stage synchroniser raises `bias_en` 10 to 20 ns later.
phi1 and phi1e close at the same edge, so the OTA restarts in unity gain while
Cs tracks `vin`. In a gain-2 wake phi2 and phi2b hold both plates on vcm
until 30 ns before the first reset opens, so the first sample tracks as every
later one does. Eight clocks later (`BIAS_CYCLES`) the first reset opens, and
`ready` strobes in the first hold. The bias restart takes at most 38.3 ns
(ss_hot, wake bench, extracted macro), which leaves 21.7 ns of the 80 ns for
the reset loop beyond its 20 ns. When `en` falls, the burst ends after the current sample, and
`bias_en` falls one clock after that sample's phi2 falls, so the last sample
is captured with the bias on. A drop in the last 10 ns of a sample, after its
capture edge, leaves one more sample. In sleep every phase, `bias_en` and `ready` are
low, and small switches clamp x, p, p2 and out to vcm.

`en` is sampled on rising clock edges only. A high pulse of at least 11 ns
(one clock period plus 1 ns) always contains a rising edge that the first
synchroniser flop samples cleanly, so it always starts a burst. The 1 ns
covers the flop's setup-plus-hold window, which is under 0.5 ns over the
whole table of sky130_fd_sc_hd__dfrtp_1 in the slow Liberty (ss, 1.60 V,
-40 C), read from the kit's file. A
shorter pulse starts one only when it spans a rising edge by that flop's
setup and hold, and a pulse between two rising edges is ignored. A burst that
starts always runs its full restart and whole samples, at least one, and
never ends inside a sample. The sequencer bench (`signoff sim
signoff/keastep.toml logic`, RTL) runs these cases: pulses of 6.5 ns after a
rising edge and of 5 ns across a falling edge give no burst, and pulses of
7 ns and 1 ns across a rising edge each give one whole burst of one sample
with a full restart.

## Results

Every figure in this section, unless it names another run, comes from one
run of `signoff run signoff/keastep.toml` on the design as committed, which
ended in SIGNOFF PASS (the sign-off run). `.ci/run` makes the same run on a
clean clone. The table below is its `build/signoff/keastep/spec/table.md`
in the same order, without the Least and Greatest columns, with a tie of
every corner written as such, the flow's Liberty corner named, and a column
added for the bench and the view that each figure comes from. Every SPICE
figure is the worst of the corners tt (1.8 V, 27 C), ss_cold (1.71 V, 0 C),
ss_hot (1.71 V, 100 C) and ff_hot (1.89 V, 100 C), unless a row names fewer.
"Extracted macro" means that the whole of `keastep` is simulated as one flat
extraction of its layout (capacitance only): the OTA, the bias, the
switches, the drivers, Cs, Cs2, Cf, the vcm capacitors and every wire
between them, with the MIM capacitors as the kit's device at the corner.
The sequencer's output buffers come from the kit's extracted cells. The
OTA's gain, offset and switch rows are judged on the extracted leaf cells
alone, as their benches take them. The first 18 rows are the
specification's; the rest are the project's own. Rows that name no gain are
run in gain 1.

| Row | Limit | Worst | Unit | Where | Status | Bench, view |
|---|---|---|---|---|---|---|
| OTA open-loop DC gain on transistors | at least 60 | 62.699 | dB | ff_hot | met | ota_ac, extracted OTA and bias |
| Phase margin of the hold-phase loop with a 1 pF load, on the extracted core | at least 60 | 73.383 | deg | tt | met | loop, extracted macro |
| Phase margin of the unity-gain reset loop of the sampling phase | at least 60 | 71.861 | deg | ss_cold | met | loop, extracted macro |
| Hold-phase settling to 0.1% for a 0.5 V output step, on the extracted core | at most 60 | 41.334 | ns | ss_cold | met | settle, extracted macro |
| OTA input-referred offset sigma, untrimmed, from mismatch | at most 3 | 1.306 | mV | tt, sigma of 40 samples | met | offset, extracted OTA and bias |
| Wake-up from enable to within 1 mV of the final held output, whole circuit | at most 300 | 143.37 | ns | ss_cold, vin = 1.15 V | met | wake, extracted macro |
| Wake-up within 150 ns (stretch) | at most 150 | 143.37 | ns | ss_cold, vin = 1.15 V | met (stretch) | wake, extracted macro |
| Held output against the sampled input over 0.65 to 1.15 V, whole circuit, typical | at most 3 | 0.60971 | mV | tt | met | function, extracted macro |
| Held output against the sampled input over 0.65 to 1.15 V, whole circuit | at most 5 | 0.90497 | mV | ss_cold | met | function, extracted macro |
| Active analog supply current, bench reference excluded | at most 400 | 299.44 | uA | tt | met | supply, extracted macro |
| Power-down analog supply current, bench reference and logic excluded | at most 100 | 11.748 | nA | ff_hot | met | supply, extracted macro |
| Sampled output noise, rms: an estimate from .noise plus kT/C (stretch) | at most 150 | 317.95 | uV | ff_hot | missed (stretch) | noise, extracted macro |
| Real-number model against the transistors' settled hold output | at most 1 | 0.619 | mV | ss_cold | met | model, model against extracted macro |
| Self-checking sequencer bench failures | at most 0 | 0 |  | no corner | met | logic, RTL with the model |
| Sequencer outputs unknown after reset | at most 0 | 0 |  | no corner | met | logic, RTL |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 0.226 | ns | slow | met | flow, routed sequencer |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.143 | ns | fast | met | flow, routed sequencer |
| Violations after detailed routing | at most 0 | 0 |  | no corner | met | flow, routed sequencer |
| Reset gate on-resistance at 0.9 V | at most 1500 | 1180.2 | ohm | ss_cold | met | switch, extracted gate |
| Worst on-resistance of the phi1 and phi2 gates over 0.65 to 1.15 V | at most 2000 | 1422.4 | ohm | ss_cold | met | switch, extracted gate |
| Switch gate-to-channel voltage beyond dvdd plus 50 mV, full-scale burst | at most 0 | 0 | mV | every corner | met | function, extracted macro |
| Switch gate-to-channel voltage beyond dvdd plus 50 mV, wake with out and x starting at the far rail | at most 0 | 0 | mV | every corner, vin = 0.65 and 1.15 V | met | wake, extracted macro |
| Deviation of (Cs + Cxp)/(Cf + Cxo) from 1, MIM capacitors simulated at the corner, couplings from the netlist | at most 0.15 | 0.0001 | % | every corner | met | caps, extracted macro |
| Largest voltage between two terminals of any device of keastep, wake and full-scale burst | at most 1.95 | 1.9399 | V | ff_hot | met | function, extracted macro |
| Largest forward bias of an NMOS source or drain junction in keastep, wake and full-scale burst | at most 0.3 | 0.05893 | V | ss_cold | met | function, extracted macro |
| Largest forward bias of a PMOS source or drain junction in keastep, wake and full-scale burst | at most 0.1 | 0.070012 | V | ss_cold | met | function, extracted macro |
| Largest voltage between two terminals of any device of keastep, burst, sleep entry and sleep | at most 1.95 | 1.9397 | V | ff_hot | met | supply, extracted macro |
| Largest forward bias of an NMOS source or drain junction in keastep, burst, sleep entry and sleep | at most 0.3 | 0.05893 | V | ss_cold | met | supply, extracted macro |
| Largest forward bias of a PMOS source or drain junction in keastep, burst, sleep entry and sleep | at most 0.1 | 0.070098 | V | ss_cold | met | supply, extracted macro |
| Peak dvdd current from one clock after bias_en falls to the first sleep window | at most 10 | 3.8455 | uA | ff_hot | met | supply, extracted macro |
| Wake-up from an enable that returns while the drivers enter sleep, whole circuit | at most 300 | 143.32 | ns | ss_cold, vin = 1.15 V | met | wake_reentry, extracted macro |
| Hold-phase settling to 0.1 % for a 0.5 V output step before the capture edge, gain 1 | at most 50 | 41.334 | ns | ss_cold | met | settle, extracted macro |
| Held output against vcm + 2(vin - vcm) over 0.775 to 1.025 V in gain 2, every sample at its capture edge | at most 5 | 2.6121 | mV | ss_cold, gain 2, vin = 0.775 V | met | burst, extracted macro |
| Settling of the burst's full-scale output step to 0.1 % from phi2 in gain 2 | at most 50 | 43.303 | ns | ss_cold, gain 2, vin = 0.775 V | met | burst, extracted macro |
| Wake-up from enable to within 1 mV of the final held output in gain 2 | at most 300 | 145.43 | ns | ss_hot, gain 2, vin = 1.025 V | met | burst, extracted macro |
| Switch gate-to-channel voltage beyond dvdd plus 50 mV in the gain-2 burst | at most 0 | 0 | mV | every corner, gain 2 | met | burst, extracted macro |
| Largest voltage between two terminals of any device of keastep, wake and burst in gain 2 | at most 1.95 | 1.9385 | V | ff_hot, gain 2 | met | supply, extracted macro |
| Largest forward bias of an NMOS source or drain junction in keastep, wake and burst in gain 2 | at most 0.3 | 0.05429 | V | ss_cold, gain 2 | met | supply, extracted macro |
| Largest forward bias of a PMOS source or drain junction in keastep, wake and burst in gain 2 | at most 0.1 | 0.070733 | V | ss_cold, gain 2 | met | supply, extracted macro |
| Share of the last hold that a gain-2 sample keeps: a sample after a full-scale hold against one after a hold at its own level | at most 0.2 | 0.1648 | mV | ss_cold, gain 2, vin = 1.025 V | met | burst, extracted macro |
| Phase margin of the hold-phase loop in gain 2, at the gain-2 bias | at least 60 | 72.931 | deg | tt, gain 2 | met | loop, extracted macro |
| Phase margin of the reset loop in gain 2, at the gain-2 bias | at least 60 | 76.018 | deg | ss_cold, gain 2 | met | loop, extracted macro |
| Active current into vdda and dvdd in a gain-2 burst | at most 400 | 305.86 | uA | tt, gain 2 | met | supply, extracted macro |
| Real-number model against the transistors' held output in gain 2 | at most 1 | 0.3502 | mV | ss_cold | met | model, model against extracted macro |
| Deviation of (Cs + Cxp + Cs2 + Cxp2)/(Cf + Cxo) from 2, MIM capacitors simulated at the corner, couplings from the netlist | at most 0.15 | 0.0001 | % | every corner | met | caps, extracted macro |


The locked rows name the supply currents "analog supply current". Both
figures count keastep's vdda and dvdd pins, because the switch drivers sit on
dvdd. `signoff run signoff/keastep_core.toml` judges the drawn leaf cells
alone and ended in SIGNOFF PASS: zero DRC errors and an LVS match for the
OTA, the bias, the three transmission gates and both drivers, and the DC
gain on the extracted OTA and bias. `signoff run signoff/keastep_macro.toml`
judges the drawn macro and ended in SIGNOFF PASS: zero DRC errors, an LVS
match and an extraction of `keastep` with its seven leaf cells, its LEF, and
the held error on the extracted macro in gain 1 at every corner (0.61 to
0.90 mV against 5 mV), with its planted layout fault caught.

The macro measures 174 by 205.15 um, 35,696 um², with both gains drawn,
under the 0.05 mm² of the Keastep architecture. Its layout is pictured under Plots.

### Loop

The loop bench breaks the hold and reset loops at the gates of the input
pair's units on x in the flat extraction, which the Keastep architecture
sets, and also at the OTA's output cascodes. The low-frequency loop gain at
the gate break equals A·β from ota_ac and the netlist within 0.01 dB at every
corner, so the probe sits where it must. The gate break keeps closed one
path, out through Cf, x, Cs, p and the phi2 gate to vcm and the OTA's inp,
and reads the lower hold margin. Each margin is read from the loop gain at
its first falling 0 dB crossing and reduced by whole turns into -180 to 180
degrees, so a loop that lags by more than 180 degrees there reads negative.
Figures from the sign-off run, in gain 1:

| Corner | β | Hold margin, gate break (deg) | Hold margin, output break (deg) | Reset margin, gate break (deg) | Hold crossover (MHz) |
|---|---|---|---|---|---|
| tt | 0.348 | 73.4 | 78.1 | 76.6 | 47.1 |
| ss_cold | 0.361 | 77.8 | 85.5 | 71.9 | 49.5 |
| ss_hot | 0.357 | 74.2 | 78.9 | 77.5 | 41.6 |
| ff_hot | 0.335 | 74.2 | 77.5 | 77.5 | 43.6 |

In gain 2, with Cs2 on x and the gain-2 bias, from the same run:

| Corner | β | Hold margin, gate break (deg) | Hold margin, output break (deg) | Reset margin, gate break (deg) | Hold crossover (MHz) |
|---|---|---|---|---|---|
| tt | 0.279 | 72.9 | 79.6 | 81.4 | 42.3 |
| ss_cold | 0.285 | 77.3 | 87.7 | 76.0 | 43.4 |
| ss_hot | 0.284 | 74.0 | 80.5 | 82.8 | 36.9 |
| ff_hot | 0.274 | 74.2 | 78.9 | 82.2 | 39.7 |

### Supply currents

Active current is the average over a burst, and sleep current the larger of
two 1 us windows 5.0 and 5.4 us after `bias_en` falls. The sleep entry is
keastep's dvdd current from `bias_en` falling to the first window: its peak
from 10 ns after the fall, and its charge from the fall. Every figure comes
from the sign-off run, on the extracted macro. The sleep figures are those of
gain 1.

| Corner | Active vdda (uA) | Active dvdd (uA) | Active total (uA) | Active total, gain 2 (uA) | Sleep vdda (nA) | Sleep dvdd (nA) | Sleep total (nA) | Sleep entry peak (uA) | Sleep entry charge (pC) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 274.1 | 25.3 | 299.4 | 305.9 | 0.52 | 3.84 | 4.35 | 0.75 | 1.12 |
| ss_cold | 263.0 | 22.4 | 285.5 | 291.0 | 0.46 | 0.15 | 0.61 | 0.58 | 1.02 |
| ss_hot | 277.2 | 23.2 | 300.4 | 306.2 | 1.28 | 6.14 | 7.41 | 0.54 | 1.12 |
| ff_hot | 290.2 | 33.8 | 324.0 | 331.5 | 1.36 | 10.39 | 11.75 | 3.85 | 3.09 |

In sleep, most of the current at tt and the hot corners flows from dvdd, as
leakage of the switch drivers. As a driver goes to sleep, its sleep node
rises slowly and turns off the header of its closing PMOS, and nothing else
conducts from dvdd on that ramp. The peak is the leakage of those short PMOS
until the header is off, 3.85 uA at ff_hot. Their gated rail then relaxes
from dvdd to its rest about 0.3 V lower over tens of microseconds, and each
driver draws up to about 1 nA from dvdd meanwhile, so the later sleep window
reads 3 to 6 % less than the earlier one. A wake that arrives during the
sleep entry gives a settled first sample in 137.5 to 143.3 ns (row
wake_reentry).

### Noise

ngspice has no periodic noise analysis, so the noise figure is an estimate:
the kT/C of sampling onto Cs, the hold-phase output noise from `.noise` of the
hold configuration, and the noise that x keeps when the reset opens, from
`.noise` of the reset configuration, added in power, in gain 1. The figures
come from the noise bench of the sign-off run (extracted macro), and the
noise runs of `make plots` gave the same.

| Corner | kT/C of sampling (uV) | Hold phase (uV) | Reset (uV) | Total (uV) |
|---|---|---|---|---|
| tt | 64.4 | 233.0 | 135.3 | 277.0 |
| ss_cold | 61.4 | 208.5 | 161.5 | 270.8 |
| ss_hot | 71.8 | 253.6 | 151.5 | 304.0 |
| ff_hot | 71.8 | 273.8 | 144.9 | 317.9 |

In the hold phase at tt, each device's integrated share (from the noise
bench's `hold_devices.txt` in the same run, extracted macro, each flat unit matched to its
schematic device by its nets) is 129 uV from M2 and 125 uV from M1 of the
input pair, 70 and 69 uV from the mirror M8 and M7, 52 uV each from the
bias's PMOS-line mirror XMB and its tail diode, 42 uV from the cascode M4,
and 41 uV from the bench's 1 kOhm source on vcm. The output sees the input pair's noise times
1/β, about 2.5. The estimate overstates the flicker part, because the reset
takes back noise slower than a sample and `.noise` applies 1/β at every
frequency.

### Linearity and mismatch

The held output's linearity over a fine sweep is run on the model, because a
record of 101 samples is too long for the transistors in CI. Over 0.65 to
1.15 V the model's held error spans 0.58 mV and lies within 27.4 uV of a
straight line, so the error is a gain error of about -0.11 % and an offset.
The transistors' eight function points at tt (extracted macro, bench
function) lie within 0.34 mV of the model's curve, and the first two samples of
the burst, at the ends of the range, are the farthest.

With mismatch, `make mismatch` ran 20 fixed-seed samples of the function
bench and of the wake bench at tt and ss_cold, in gain 1, on the extracted
macro. The
mean held error of a sample has a mean of -0.19 mV and a sigma of 1.46 mV at
tt (-0.25 and 1.46 mV at ss_cold), and the worst sample's error is 4.03 mV at
tt and 4.36 mV at ss_cold. It follows the OTA offset (offset_sigma 1.31 mV
over 40 samples), which the reset does not remove. The accuracy rows are
judged on nominal devices; with mismatch, the worst of these 20 samples lies
over the 3 mV of the typical row and under the 5 mV of the row over all
corners. The wake stays within 1.1 ns of its nominal figure (at most
143.9 ns, ss_cold, vin = 1.15 V). No mismatch sample was run in gain 2. A
part whose offset matters should calibrate it at vin = vcm.

## Plots

Each plot is generated by `doc/plots.py` (`make plots`) and names its run and
view in its caption. "Extracted macro" means one flat extraction of
`keastep` (capacitance only).

The wake at tt with vin = 0.65 V (bench wake, extracted macro). `bias_en`
follows `en` after the synchroniser, the tail current restarts within about
35 ns, and out settles within 1 mV in the first hold, 138.4 ns after `en`.

![Wake](plot_wake.png)

A settling step of 0.5 V each way at ss_cold, the slowest corner (bench
settle, extracted macro): 41.3 ns rising and 39.1 ns falling to 0.5 mV.

![Settling](plot_settling.png)

The hold and reset loop gains at tt and ss_cold, broken at the input-pair
gates on x (bench loop, extracted macro): hold margin 73.4 and 77.8 degrees,
reset margin 76.6 and 71.9 degrees.

![Loop gains](plot_loop_gain.png)

The held error against input at the four corners (bench function, extracted
macro), with the limits of the accuracy rows: worst 0.90 mV, at ss_cold.

![Held error](plot_held_error.png)

The held output's linearity over 101 levels on the model at tt, with the
transistors' function points at tt (extracted macro).

![Linearity](plot_linearity.png)

The held output in both gains over 101 levels each on the model at tt, with
its error against vcm + G(vin − vcm), where G is 1 or 2 (model parameters
from the model bench on the extracted macro at tt): slope 0.9989 in gain 1
and 1.992 in gain 2. The transistors' gain-2 figures are those of the burst
bench under Results.

![Both gains](plot_gains.png)

The offset over 40 mismatch samples at tt (bench offset, extracted OTA and
bias): sigma 1.31 mV.

![Offset](plot_offset.png)

The held error of 20 mismatch samples at tt and ss_cold (bench function,
extracted macro): worst 4.03 and 4.36 mV.

![Held error with mismatch](plot_mismatch.png)

The noise estimate by phase at the four corners, and by device in the hold
phase at tt (bench noise, extracted macro).

![Noise](plot_noise.png)

The supply currents of both pins, active and in sleep, at the four corners
(bench supply, extracted macro).

![Supply](plot_supply.png)

The drawn macro, then the OTA and the bias, rendered from the GDS by `make
layout-png`. In the macro the OTA lies on its side at the bottom, the twelve
MIM units in two rows above it, the switch row and the phase-line channel
above them, and the four drivers and three small drivers in their tie ring
at the top under the three supply straps, with the bias at the right.

![Macro layout](keastep_layout.png)

![OTA layout](keastep_ota_layout.png) ![Bias layout](keastep_bias_layout.png)

## Real-number model

`model/keastep_model.sv` stands in for `keastep` in a system simulation. It
has the ports vin, vcm and out as `real`, and en, phi1, phi1e, phi2, phi1b,
phi2b and phij as logic, and follows the charge equations above with the
chord gain of the OTA at the held level, the hold loop's crossover and mirror
pole, the held offset, the plates' tracking and the bias restart, with one
set of loop figures for each gain. `out` is NaN (the real-valued X) from `en` until the
bias is within 1 % of its final value, and stays NaN for a sample whose reset
ended earlier. Pass the parameters of a corner with
`+keastep_params=FILE`. `model/keastep_tt.params` holds those of the typical
corner, copied from a run of the model bench by `make model-params`. The
model's header says what it leaves out: noise, the pedestal's input
dependence, slew, the reset level, the tracking's shape (one exponential at
each level), supply and temperature except through the parameters, mismatch
and sleep leakage.

## What is not met or not run

- The noise stretch row (150 uV) is missed at every corner: 271 to 318 uV,
  an estimate on the extracted macro. Three attempts (a wider input pair, a longer one, and 1 pF
  more at out) are recorded in the design notes. The noise of a single-stage
  loop falls only with its load, and a load large enough for 150 uV would need
  more current than the active limit allows to settle in 60 ns. The row gates
  nothing and stands in `signoff/pending`.
- The extraction is capacitance only. No wire or via resistance is in any
  figure: neither the local interconnect in the reset gate (estimated 30 to
  50 Ohm) nor the long metal4 lines of x, p, out and the phases in the macro.
  The MIM capacitors are the kit's device model at each corner, with the
  coupling of their plates to the wiring around them taken from Magic's
  extraction.
- The noise figure is an estimate (see Noise), and the stretch row that it
  serves stands unmet.
- The macro's GDS and LEF are written under `build/` and not committed. The
  sign-off's DRC runs no antenna rule, and runs density rules only on cells
  marked for them, which no cell here is, so neither was checked: metal
  fill and density are left to the chip that places the macro.
- No power grid was connected to the macro's supply straps in a flow.
  `make lef-pins` checks the pins of the LEF as OpenROAD reads them, and
  nothing of the chip that places the macro.
- Supply and temperature inside the ranges but away from the four corners
  were run only for the shortest benches (`make crossings`: ota_ac, switch,
  loop and settle), outside CI. The whole circuit ran at the four corners
  only.
- The mismatch runs of the whole circuit (`make mismatch`, gain 1 only) and
  the plots run outside CI, once, on the committed design.
- The device voltage and forward-bias rows ran at the four corners only, on
  nominal devices. At ff_hot the worst device is 10 mV inside 1.95 V.
- A source above 1 kOhm on `vin` or `vcm` was run only at 3 kOhm, in gain 1,
  at ss_cold and ss_hot (see Source impedance), where it failed the 5 mV
  row. No value between 1 and 3 kOhm, and no raised source in gain 2, was
  run on the macro as built.
- The sequencer's routed netlist from the flow was not simulated. Its bench
  ran on the RTL and on a Yosys netlist of the kit's cells with their
  functional models (`make logic-netlist`), outside CI.
- The model leaves out noise, the pedestal's input dependence, slew, the
  reset level, the tracking's shape and mismatch, as its header says.
