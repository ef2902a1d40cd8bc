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
out, so the held gain is 1.

## Ports

| Port | Block | Direction | Function |
|---|---|---|---|
| vin | keastep | in | Input, 0.65 to 1.15 V, sampled while phi1 is high |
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
is captured with the bias on. In sleep every phase, `bias_en` and `ready` are
low, and small switches clamp x, p and out to vcm.

RESULTS

PLOTS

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

NOTMET
