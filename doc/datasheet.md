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

    out = vcm + Vos + Cs/(Cf + Cxo) · (vin − vcm) · (1 − 1/(A·β))

where Cxo is the capacitance from x to out in the layout, A the OTA's gain and
β the hold loop's feedback factor (0.33 to 0.37). Cf is drawn 11.4 fF smaller
than Cs to make up for the 11.4 fF that the reset switch couples from x to
out, so Cs/(Cf + Cxo) is 1 within 0.02 % at tt, and the finite loop gain
leaves the held gain about 0.09 % below 1.

## Ports

| Port | Block | Direction | Function |
|---|---|---|---|
| vin | keastep | in | Input, 0.65 to 1.15 V, tracked while phi1 is high and sampled when phi1e opens |
| vcm | keastep | in | 0.9 V common mode, decoupled by 3 pF inside |
| iref | keastep | in | 10 uA reference current into the pin, also in sleep |
| en | keastep | in | Bias enable, driven by the sequencer's `bias_en` |
| phi1, phi1e, phi2 | keastep | in | Sampling, reset and hold phases from the sequencer |
| out | keastep | out | Held output, for a load of 1 pF |
| vdda | keastep | supply | Analog supply, 1.71 to 1.89 V |
| dvdd | keastep | supply | Switch-driver supply, 1.71 to 1.89 V |
| vss | keastep | supply | Ground |
| clk | keastep_seq | in | 100 MHz clock, both edges used |
| rst_n | keastep_seq | in | Asynchronous reset, active low |
| en | keastep_seq | in | Burst enable, asynchronous |
| bias_en, phi1, phi1e, phi2 | keastep_seq | out | To keastep's en and phases, through sky130_fd_sc_hd buffers |
| ready | keastep_seq | out | High from 80 to 90 ns of each held sample |

## Operating conditions

| Quantity | Value |
|---|---|
| vdda, dvdd | 1.71 to 1.89 V |
| Temperature | 0 to 100 C |
| Input range | 0.65 to 1.15 V, from a source of 1 kOhm |
| vcm | 0.9 V from a source of 1 kOhm |
| iref | 10 uA from a source of 5 MOhm with 2 pF |
| Load on out | 1 pF |
| Clock | 100 MHz |
| Devices | nfet_01v8, pfet_01v8 and cap_mim_m3_1 only |

## Timing

Each sample lasts 100 ns, in slots of 5 ns made on both clock edges. Times are
from the start of the sample.

| Signal | Rises (ns) | Falls (ns) | Switch |
|---|---|---|---|
| phi1 | 5 | 35 | vin to Cs |
| phi1e | 5 | 30 | reset, x to out |
| phi2 | 40 | 100 | Cs to vcm |
| ready | 80 | 90 | |

Capture `out` on the rising clock edge that ends a `ready` strobe, 10 ns
before phi2 opens. Never use the edge at 100 ns, which opens phi2 and kicks
`out` within a nanosecond.

After `en` rises, a two-stage synchroniser raises `bias_en` 10 to 20 ns later.
phi1 and phi1e close at the same edge, so the OTA restarts in unity gain while
Cs tracks `vin`. Eight clocks later (`BIAS_CYCLES`) the first reset opens, and
`ready` strobes in the first hold. The bias restart takes at most 41.4 ns
(ss_hot), which leaves 18.6 ns of the 80 ns for the reset loop beyond its
20 ns. When `en` falls, the burst ends after the current sample, and
`bias_en` falls one clock after that sample's phi2 falls, so the last sample
is captured with the bias on. A drop in the last 10 ns of a sample, after its
capture edge, leaves one more sample. In sleep every phase, `bias_en` and `ready` are
low, and small switches clamp x, p and out to vcm.

## Results

The table is copied from `build/signoff/keastep/spec/table.md` of a run of
`signoff run signoff/keastep.toml`, which ended in SIGNOFF PASS, with a
column added for the bench and the view that each figure comes from. Every
SPICE figure is the worst of the corners tt (1.8 V, 27 C), ss_cold (1.71 V,
0 C), ss_hot (1.71 V, 100 C) and ff_hot (1.89 V, 100 C), unless a row names
fewer. "Extracted layout" means that the OTA, the bias, the transmission gates
and the switch drivers are simulated from their extracted layout (capacitance
only), the sequencer's output buffers from the kit's extracted cells, and the
wiring between blocks and the capacitors of the top from wire-load estimates
and the kit's capacitor model, because the top is not drawn.

| Row | Limit | Worst | Unit | Where | Status | Bench, view |
|---|---|---|---|---|---|---|
| OTA open-loop DC gain, lowest of 0.65, 0.9 and 1.15 V | at least 60 | 62.684 | dB | ff_hot | met | ota_ac, extracted layout |
| Phase margin of the hold-phase loop with a 1 pF load | at least 60 | 76.365 | deg | ff_hot | met | loop, extracted layout |
| Phase margin of the unity-gain reset loop | at least 60 | 71.762 | deg | ss_cold | met | loop, extracted layout |
| Hold-phase settling to 0.1 % for a 0.5 V output step | at most 60 | 36.405 | ns | ss_cold | met | settle, extracted layout |
| OTA input-referred offset sigma, untrimmed, 40 samples | at most 3 | 1.5063 | mV | tt | met | offset, extracted layout |
| Wake-up from enable to within 1 mV of the final held output | at most 300 | 140.16 | ns | ss_cold, vin = 1.15 V | met | wake, extracted layout |
| Wake-up within 150 ns (stretch) | at most 150 | 140.16 | ns | ss_cold, vin = 1.15 V | met | wake, extracted layout |
| Held output against the sampled input, typical | at most 3 | 0.33229 | mV | tt | met | function, extracted layout |
| Held output against the sampled input | at most 5 | 0.85926 | mV | ff_hot | met | function, extracted layout |
| Active supply current, vdda and dvdd, bench reference excluded | at most 400 | 297.07 | uA | tt | met | supply, extracted layout |
| Power-down supply current, vdda and dvdd, bench reference and logic excluded | at most 100 | 5.7041 | nA | ff_hot | met | supply, extracted layout |
| Sampled output noise, rms, an estimate (stretch) | at most 150 | 319.52 | uV | ff_hot | missed (stretch) | noise, extracted layout |
| Real-number model against the transistors' settled hold output | at most 1 | 0.1009 | mV | ss_hot | met | model, model against extracted layout |
| Self-checking sequencer bench failures | at most 0 | 0 | | no corner | met | logic, RTL with the model |
| Sequencer outputs unknown after reset | at most 0 | 0 | | no corner | met | logic, RTL |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 | 0.384 | ns | slow | met | flow, routed sequencer |
| Worst hold slack, slow and fast corners, 5 % derate | at least 0 | 0.268 | ns | fast | met | flow, routed sequencer |
| Violations after detailed routing | at most 0 | 0 | | | met | flow, routed sequencer |
| Reset gate on-resistance at 0.9 V | at most 1500 | 1180.2 | Ohm | ss_cold | met | switch, extracted layout |
| Worst on-resistance of the phi1 and phi2 gates, 0.65 to 1.15 V | at most 2000 | 1422.4 | Ohm | ss_cold | met | switch, extracted layout |
| Switch gate-to-channel voltage beyond dvdd plus 50 mV, burst | at most 0 | 0 | mV | every corner | met | function, extracted layout |
| Switch gate-to-channel voltage beyond dvdd plus 50 mV, wake from the far rail | at most 0 | 0 | mV | every corner | met | wake, extracted layout |

The locked rows name the supply currents "analog supply current". Both
figures count keastep's vdda and dvdd pins, because the switch drivers sit on
dvdd. `signoff run signoff/keastep_core.toml` judges the drawn cells alone
and ended in SIGNOFF PASS: zero DRC errors and an LVS match for the OTA, the
bias, the three transmission gates and the driver, and the DC gain on the
extracted OTA and bias.

### Supply currents

Active current is the average over a burst, and sleep current the larger of
two 1 us windows 5.0 and 5.4 us after `bias_en` falls. The tt and ff_hot
figures come from the sign-off run above, and those at ss_cold and ss_hot
from `signoff sim signoff/keastep.toml supply --corner
tt,ss_cold,ss_hot,ff_hot`, all on the extracted layout.

| Corner | Active vdda (uA) | Active dvdd (uA) | Active total (uA) | Sleep vdda (nA) | Sleep dvdd (nA) | Sleep total (nA) |
|---|---|---|---|---|---|---|
| tt | 274.4 | 22.7 | 297.1 | 0.39 | 0.49 | 0.89 |
| ss_cold | 263.1 | 19.9 | 283.1 | 0.36 | 0.38 | 0.74 |
| ss_hot | 278.2 | 20.7 | 298.8 | 0.67 | 3.19 | 3.86 |
| ff_hot | 290.7 | 30.7 | 321.4 | 0.69 | 5.01 | 5.70 |

In sleep, most of the current at the hot corners flows from dvdd, as leakage
of the switch drivers.

### Noise

ngspice has no periodic noise analysis, so the noise figure is an estimate:
the kT/C of sampling onto Cs, the hold-phase output noise from `.noise` of the
hold configuration, and the noise that x keeps when the reset opens, from
`.noise` of the reset configuration, added in power. The estimate comes from
`signoff run signoff/keastep.toml` (bench noise, extracted layout).

| Corner | kT/C of sampling (uV) | Hold phase (uV) | Reset (uV) | Total (uV) |
|---|---|---|---|---|
| tt | 64.4 | 228.0 | 147.1 | 278.9 |
| ss_cold | 61.4 | 203.6 | 165.8 | 269.6 |
| ss_hot | 71.8 | 248.2 | 164.3 | 306.2 |
| ff_hot | 71.8 | 267.1 | 160.0 | 319.5 |

In the hold phase at tt, each device's integrated share (from the noise
bench's `hold_devices.txt`, extracted layout) is 124 uV from M2 and 119 uV
from M1 of the input pair, 68 and 67 uV from the mirror M8 and M7, 57 and
51 uV from the bias's tail diode and reference mirror, and 36 uV from the
bench's 1 kOhm source on vcm. The output sees the input pair's noise times
1/β, about 2.9. The estimate overstates the flicker part, because the reset
takes back noise slower than a sample and `.noise` applies 1/β at every
frequency.

### Linearity and mismatch

The held output's linearity over a fine sweep is run on the model, because a
record of 101 samples is too long for the transistors in CI. Over 0.65 to
1.15 V the model's held error spans 0.44 mV and lies within 7 uV of a
straight line, so the error is a gain error of about -0.09 % and an offset,
and the transistors' eight function points at tt lie within about 0.06 mV
of the model's line.

With mismatch, `make mismatch` ran 20 fixed-seed samples of the function
bench at tt and ss_cold on the extracted layout. The held error of a sample
has a mean of -0.04 mV and a sigma of 1.01 mV at tt (-0.10 and 1.01 mV at
ss_cold), and the worst sample's error is 2.24 mV at tt and 2.04 mV at
ss_cold, under the 3 mV of the typical accuracy row. It follows the OTA offset
(offset_sigma 1.51 mV over 40 samples).

## Plots

Each plot is generated by `doc/plots.py` (`make plots`) and names its run and
view in its caption.

The wake at tt with vin = 0.65 V (bench wake, extracted layout). `bias_en`
follows `en` after the synchroniser, the tail current restarts within about
40 ns, and out settles within 1 mV in the first hold, 135.2 ns after `en`.

![Wake](plot_wake.png)

A settling step of 0.5 V each way at ss_cold, the slowest corner (bench
settle, extracted layout): 36.4 ns rising and 31.9 ns falling to 0.5 mV.

![Settling](plot_settling.png)

The hold and reset loop gains at tt and ss_cold (bench loop, extracted
layout).

![Loop gains](plot_loop_gain.png)

The held error against input at the four corners (bench function, extracted
layout), with the limits of the accuracy rows.

![Held error](plot_held_error.png)

The held output's linearity over 101 levels on the model at tt, with the
transistors' function points at tt.

![Linearity](plot_linearity.png)

The offset over 40 mismatch samples at tt (bench offset, extracted layout).

![Offset](plot_offset.png)

The held error of 20 mismatch samples at tt and ss_cold (bench function,
extracted layout).

![Held error with mismatch](plot_mismatch.png)

The noise estimate by phase at the four corners, and by device in the hold
phase at tt (bench noise, extracted layout).

![Noise](plot_noise.png)

The supply currents of both pins, active and in sleep, at the four corners
(bench supply, extracted layout).

![Supply](plot_supply.png)

The drawn OTA and bias, rendered from the GDS by `make layout-png`.

![OTA layout](keastep_ota_layout.png) ![Bias layout](keastep_bias_layout.png)

## Real-number model

`model/keastep_model.sv` stands in for `keastep` in a system simulation. It
has the ports vin, vcm and out as `real`, and en, phi1, phi1e and phi2 as
logic, and follows the charge equation above with the chord gain of the OTA
at the held level, the hold loop's crossover and mirror pole, the held offset
and the bias restart. `out` is NaN (the real-valued X) from `en` until the
bias is within 1 % of its final value, and stays NaN for a sample whose reset
ended earlier. Pass the parameters of a corner with
`+keastep_params=FILE`. `model/keastep_tt.params` holds those of the typical
corner, copied from a run of the model bench by `make model-params`. The
model's header says what it leaves out: noise, the pedestal's input
dependence, slew, the reset level, the input switch's tracking, supply and
temperature except through the parameters, mismatch and sleep leakage.

## What is not met or not run

- The noise stretch row (150 uV) is missed at every corner: 270 to 320 uV,
  an estimate. Three attempts (a wider input pair, a longer one, and 1 pF
  more at out) are recorded in the design notes. The noise of a single-stage
  loop falls only with its load, and a load large enough for 150 uV would need
  more current than the active limit allows to settle in 60 ns. The row gates
  nothing and stands in `signoff/pending`.
- The top `keastep` (Cs, Cf, the vcm capacitors and the wiring between the
  blocks) is not drawn. Its capacitors come from the kit's model and its
  wiring from wire-load estimates.
- The extraction is capacitance only. The resistance of the local
  interconnect in the reset gate (estimated 30 to 50 Ohm) is in no figure.
- Supply and temperature inside the ranges but away from the four corners
  were run only for the shortest benches (`make crossings`: ota_ac, switch,
  loop and settle), outside CI. The whole circuit ran at the four corners
  only.
- The mismatch runs of the whole circuit (`make mismatch`) and the plots run
  outside CI, once, on the committed design.
- The sequencer's routed netlist from the flow was not simulated. Its bench
  ran on the RTL and on a Yosys netlist of the kit's cells with their
  functional models (`make logic-netlist`), outside CI.
- The model leaves out noise, the pedestal's input dependence, slew, the
  reset level, the input switch's tracking and mismatch, as its header says.
