Design review
=============

The plan of Keastep was reviewed with only the specification and the plan
at hand, by working concrete cases through it. This table keeps each fault
that the review showed, how the design answers it, and the test or run that
covers it. A second reading of the plan added the cases S1 to S3, and a
reading of the first cut added R12 to R17. Figures in R1 to R11 and S1 to S3
are from the first cut's schematic, run with ``signoff sim
signoff/keastep.toml BENCH --corner CORNER`` one bench and one corner at a
time, unless the row says otherwise. Figures in R12 to R17, and the model
figures in R7 and R16, come from ``signoff sim signoff/keastep.toml BENCH
--corner tt,ss_cold,ss_hot,ff_hot``, one bench at a time, with the OTA,
bias, transmission gates and drivers simulated from their extracted layout.
The logic figures in R6, R15 and R21 come from ``signoff sim
signoff/keastep.toml logic --corner tt``, which runs in Icarus with no SPICE
corner. A review of the signed-off design added R18 to R21 and R26, the
drawn macro's loop bench added S4, a review of the drawn macro added R28
to R30, the review of the plans for both modes added R31 and R33, and the
rows of device voltage added S5.
Their SPICE figures come from the whole
macro extracted flat (every device, capacitor and wire of ``keastep``,
capacitance only), in the runs that each row names, on the design of the
row's time. Rows R18, R20, R26, R28, S4 and R30 give the figures of the
design as committed: those of one ``signoff run`` of each configuration
(the sign-off run, for ``signoff/keastep.toml``), or of the single runs
that they name.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 30

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, with its figures
   * - R1
     - critical
     - At ss_cold both devices of a switch at 0.9 V sit in weak inversion. A
       small reset gate is 7 to 15 kOhm and leaves tens of millivolts of the
       last sample in the next one.
     - Plain transmission gates, Wn = 40 um and Wp = 120 um at 0.15 um, for all
       three switches. A half-size dummy on x, closed in antiphase, takes back
       the reset gate's charge, because a width ratio alone did not cancel it
       across corners. No clock-boosted gate was needed.
     - ``switch`` at every corner (rows switch_reset_ron and
       switch_sample_ron): reset gate 1159 Ohm and sampling gates 1399 Ohm at
       ss_cold, against 1.5 and 2 kOhm. Pedestal on the held output -0.040 mV
       at tt, -0.023 to +0.097 mV over the corners. ``function`` at ss_cold
       scores every sample of the full-scale burst: worst error 0.37 mV.
   * - R2
     - critical
     - With every device at 0.5 um the gain is 54 to 59 dB, under the 60 dB
       row.
     - M1 to M4 at L = 1 um, M5 to M8 at 0.5 um and wide.
     - ``ota_ac`` at every corner: 67.8 to 70.1 dB at 0.9 V, 62.7 to 69.3 dB
       at 0.65 V and 63.5 to 67.7 dB at 1.15 V.
   * - R3
     - major
     - The reset loop crosses over at twice the hold loop's frequency, and the
       diode node squeezes M1 and M3 at ss_cold.
     - Mirror pole kept at 7 to 9 times the reset crossover (M7 and M8 at
       0.5 um), diode node headroom at least 50 mV at ss_cold.
     - ``loop`` at every corner with the real reset gate and Cs through the
       1 kOhm source: reset margin 73.4 to 77.7 deg, hold margin 76.7 to
       86.7 deg. ``ota_ac`` operating-point check at ss_cold: VDS - Vdsat of
       M0 to M8 at least 78 mV, diode node headroom 160 mV.
   * - R4
     - major
     - In hold, x has no DC path, so the operating point rails the OTA and a
       bench reads a false margin or a false settling time.
     - ``loop`` holds x by a 1 MOhm bench path from out (its loop gain below
       160 kHz only) and checks that out and x sit at vcm. ``settle`` sets x
       by a real reset before each step and checks that out reaches both ends
       of the step.
     - Both benches rerun on a copy without the DC path
       (``tests/cases/loop_without_dc_path.patch``,
       ``tests/cases/settle_without_reset.patch``, run by the test suite):
       each stops with an error and prints no figure.
   * - R5
     - major
     - The wake figure could compare a sample with itself, read the reset
       level, fall inside reltol, depend on the synchroniser phase, or start
       from a uic state with the iref pin at 0 V.
     - ``keastep.wake`` takes the final value from samples 6 to 8 (within
       0.1 mV), reads out 1 ns before phi2 falls, and measures in the first
       sample that ready flags. ``en`` rises 0.1 ns after a clock edge. No
       uic. A sample outside the band gives the run length as the figure.
     - Measurement tests on synthetic waveforms: overshoot, a first sample
       2 mV off, a missing strobe, a truncated file, disagreeing finals.
       ``wake`` at ss_cold with reltol 1e-4 and 1e-5 (a copy of the
       configuration): 135.39 and 136.72 ns (vin 0.65 and 1.15 V) with
       either tolerance.
   * - R6
     - major
     - A short BIAS_CYCLES lets ready rise on a bad first sample.
     - BIAS_CYCLES is 8: the measured restart of at most 41.4 ns (R17, on the
       extracted bias) plus 20 ns of reset settling, with 18.6 ns to spare.
       No power-down switch closes a large gate onto iref. The model keeps
       out unknown until its bias is within 1 % after ``en``, with the wake
       time constant of the restart run at the same corner.
     - ``wake`` prints bias_restart_ns at every corner, with out and x
       starting at the rail farther from vin: wake 133.9 to 140.2 ns. With
       BIAS_CYCLES = 7 the first flagged sample was still settled at ss_cold
       and ss_hot (125.4 to 126.7 ns, first cut). ``logic`` (the
       sequencer's bench around the model, ``signoff sim
       signoff/keastep.toml logic --corner tt``): 0 failures over 20 bursts.
       It checks a restart of at least 41.4 + 20 ns, the first ready at least
       120.3 ns after bias_en (140.2 ns after en as the wake bench places
       it), and a known model output within 1 mV of its settled value at
       every capture edge. The first ready came 130.0 ns after bias_en.
   * - R7
     - major
     - The model's offset from the OTA alone misses the reset pedestal.
     - The model bench takes the held offset from a burst of the whole
       circuit at vin = vcm at the same corner, and the gain, feedback
       factor, crossover and mirror pole from block runs of the OTA, its bias
       and the hold loop.
     - ``model`` at every corner: held offset 0.052 mV at tt, 0.005 mV at
       ss_cold, 0.041 mV at ss_hot and -0.171 mV at ff_hot, with the OTA's
       own offset included. Model against transistors on eight other input
       levels: 0.062, 0.085, 0.101 and 0.089 mV at most, against 1 mV.
   * - R8
     - minor
     - Stepping the input plate of Cs directly skips the phi2 gate and the
       kick on the vcm node.
     - ``settle`` samples through the real phi1 gate and closes the real phi2
       gate onto the real vcm node with its 1 kOhm source.
     - ``settle``: 33.2 ns at ss_cold, 31.9 ns at ss_hot (28.7 at tt, 27.2 at
       ff_hot).
   * - R9
     - minor
     - The function bench never lands where neither phi1 device is strongly
       on, and never steps full scale.
     - The burst scores 0.65, 1.15, 0.65, 0.8, 0.95, 1.0, 1.15 and 0.9 V.
     - ``function`` at ss_cold 0.37 mV and ff_hot 0.45 mV.
   * - R10
     - minor
     - A sleep window that opens at the ``en`` edge measures the recharge of
       vcasp.
     - Two 1 us windows, 5.0 and 5.4 us after bias_en falls, must agree
       within 10 %, and the larger is reported. Windows 200 and 400 ns after
       the edge did not agree, because floating nodes leak down slowly.
     - ``supply`` at ff_hot: 0.48 and 0.47 nA. Tests on synthetic waveforms
       check that a decaying window is refused.
   * - R11
     - minor
     - The noise estimate at 100 C, with the reset term, exceeds the 150 uV
       stretch row.
     - No limit changes. The estimate is printed per corner with its three
       terms.
     - ``noise`` at every corner: 270 to 321 uV, so the stretch row is unmet
       everywhere (see the design notes).
   * - S1
     - major
     - ``ready`` that rises at the end of the first hold and stays high lets a
       consumer on the next edge read the reset level, and flags no later
       sample.
     - ``ready`` is a strobe from 50 ns into each hold to the end of the hold,
       so a consumer captures out on the edge that closes the hold. wake_ns is
       measured in the first sample that ready flags.
     - ``function`` and ``wake`` read every sample through the strobe, and
       ``keastep.function`` refuses a strobe outside a hold phase.
   * - S2
     - major
     - A boosted gate at vcm + dvdd puts up to 2.79 V across the oxide of a
       1.8 V device.
     - No gate is boosted. ``function`` and ``wake`` print the largest
       gate-to-channel voltage of every switch device. The plain gates still
       saw 2.02 V at ff_hot when a wake found out and x at vdda, because the
       floating nodes were kicked past the rail. x, p and out are now clamped
       to vcm in sleep.
     - Rows switch_oxide_function and switch_oxide_wake at every corner:
       at most dvdd (1.89 V at ff_hot) in the wake from either rail, and
       1.19 to 1.28 V in the burst.
   * - S3
     - major
     - A settle figure read against the value at the end of a 60 ns hold can
       pass a loop that needs 83 ns to settle to 0.1 %.
     - ``settle`` holds phi2 closed for 250 ns and takes the final value at
       its end. ``keastep.settle`` refuses a hold shorter than 200 ns.
     - Measurement test ``test_settle_refuses_short_hold``.
   * - R12
     - major
     - The supply bench read vdda alone. With keastep's dvdd pin fed apart
       from the sequencer's buffers, the IP drew 2698 nA from dvdd in sleep at
       ff_hot, 27 times the power-down limit.
     - The supply bench feeds keastep's dvdd from its own source, and both
       supply figures are the sum of the two pins, with each part printed.
       The short PMOS that close a switch hang from a 0.5 um header that a
       slow sleep detector turns off in sleep, and their gated rail then
       rests about 0.3 V below dvdd (S5). The NMOS sit on vss.
     - ``supply`` at every corner, in the sign-off run of ``.ci/run``
       (extracted macro): powerdown_current 11.75 nA at ff_hot (1.36 nA vdda,
       10.39 nA dvdd), 4.35 nA at tt. active_current 299.4 uA at tt
       (274.1 uA vdda, 25.3 uA dvdd), 324.0 uA at ff_hot. Measurement tests
       in ``tests/test_supply.py`` check each pin's part and its order.
   * - R13
     - minor
     - gain_db was read at out = 0.9 V only, which hid the lower gain at the
       ends of the held range.
     - gain_db is the lowest of the gains at 0.65, 0.9 and 1.15 V, and all
       three are printed.
     - ``ota_ac`` at every corner: gain_db 62.7 dB at ff_hot (0.65 V), 63.6 dB
       at ss_hot (1.15 V), 67.6 and 67.7 dB at tt and ss_cold. At the crossings the
       lowest is 61.5 dB (sf_hot, 0.65 V).
   * - R14
     - major
     - ``ota_ac`` and ``offset`` read device operating points by schematic
       instance names, which void on an extracted netlist.
     - The rows' benches check VDS of M0 to M8 from the labelled nets tail,
       d1, d2, d5, s5 and s6 against a 50 mV floor. Vdsat margins, gm and the
       diode-node headroom moved to ``ota_op``, which ``make diagnostics``
       runs with ``--schematic``.
     - ``ota_ac`` and ``offset`` on the extracted OTA and bias at every
       corner (least VDS 155 mV at ss_cold). ``make diagnostics``: least
       VDS - Vdsat 66.7 mV (M8, ff_hot), diode-node headroom 160 mV at
       ss_cold.
   * - R15
     - major
     - The capture edge was the edge that opens phi2, and ``bias_en`` fell
       on it after the last sample, so the sleep clamps pulled out by up to
       78 mV while it was captured.
     - ``ready`` is high from 80 to 90 ns of each sample and out is captured
       on the edge that ends it. ``bias_en`` falls one clock after the last
       phi2 falls. The function and wake measurements read out at that edge.
     - ``function`` drops ``en`` in the hold of the eighth sample and scores
       that sample, and refuses a run where ready flags another count or
       ``bias_en`` is low at a capture edge: 0.33 mV at tt, 0.07 mV at
       ss_cold, 0.08 mV at ss_hot and 0.86 mV at ff_hot. Measurement tests move out just
       after the capture edge. ``logic`` checks the strobe at 80 to 90 ns,
       only in hold and once a sample, and bias_en falling one clock after
       the last phi2 fall with nothing high after it, with en dropped in a
       hold, in a track, just before and after a capture edge and in the
       closing clock: 0 failures. The planted fault that strobes one clock
       early (``tests/faults/logic_strobe_early.patch``) gives 191.
   * - R16
     - major, once drawn
     - Any capacitance from inn to out in the drawn OTA adds to Cf and moves
       the held output's gain.
     - The inn route runs far from out under grounded metal3 and metal4.
       The reset gate couples x to out too, so Cf was drawn 11.4 fF short to
       make up for it (see the design notes), until the drawn macro replaced
       the trim by a replica under Cs with Cs = Cf (R26). The model takes Cs and Cf from
       the top netlist at the corner, and Cxo from every capacitor between x
       and out in the top and the simulated cells, so its gain follows the
       layout. Its chord gain is read over nine levels from 0.65 to 1.15 V.
     - ``make extract``: inn to out 0 fF in the extracted OTA (no capacitor
       between the two nets), x to out 11.4 fF in the extracted reset gate.
       ``model`` at every corner reads Cxo = 11.43 fF and compares on
       0.65, 1.15, 0.7, 1.1, 0.8, 1.0, 0.85 and 0.95 V, none of them its
       calibration point: worst difference 0.101 mV (ss_hot, 0.65 V).
       Tests in ``tests/test_model.py`` hold the model to its charge
       equation with a finite gain and an x-to-out coupling.
   * - R17
     - minor
     - The restart search stopped at the first phi1e fall and printed the
       window's length for a slower bias, and the vtail band allowed an 8 %
       tail current error.
     - A bias figure still outside its band at the phi1e fall gives the run
       length. The tail is judged by the current of a small copy of M0 on
       vtail in the bench, within 1 % of its final value.
     - ``wake`` at every corner prints bias_restart_ns and each part. At
       ss_hot the restart is 41.1 and 41.4 ns (vin 0.65 and 1.15 V), set by
       vcasn, and at most 37.7 ns at the other corners. Measurement tests
       of a restart past the reset (run length) and just inside it.
   * - R18
     - major
     - After a burst every driver's sleep node ramps slowly, and near 1.0 to
       1.1 V the header and the 0.5 um device that held top at vss conducted
       together, with the footer and its hold on awake. keastep drew 93 uA
       peak from dvdd about 460 ns after ``bias_en`` fell at ff_hot, 20.5 pC a
       burst.
     - Nothing switches on the slow sleep node, and nothing but the header
       conducts from dvdd on its ramp: the footer and the holds of the gated
       rails, once current-limited stacks that overlapped the header below
       1 uA, went with S5. A threshold stage with a snap, the literal break
       before make, was tried first and drew 9 to 21 uA a driver at ff_hot
       (schematic, one driver), because the fast edge coupled into top
       through the header (design notes). The header still stays on through
       a burst's longest low phase (75 ns): sleep rises by at most 150 mV in
       it.
     - ``supply`` at every corner, in the sign-off run of ``.ci/run``
       (extracted macro; own row sleep_entry_peak, at most 10 uA, peak from
       10 ns after ``bias_en`` falls to the first sleep window): peak
       0.75 uA at tt, 0.58 uA at ss_cold, 0.54 uA at ss_hot and 3.85 uA at
       ff_hot, against 93 uA at ff_hot before, and charge from the fall to
       the first sleep window 1.12, 1.02, 1.12 and 3.09 pC, against 20.5 pC.
       The peak at ff_hot is leakage of the short output PMOS until the
       header is off. Sleep current 11.75 nA at ff_hot and active current
       299.4 uA at tt stay within their rows. Own row wake_reentry:
       ``bench/wake_reentry.sp`` drops ``en`` after a five-sample burst and
       raises it again 1220 ns after ``bias_en`` falls, inside the sleep
       entry at every corner, and scores the second burst as the wake bench
       does: 137.5 to 143.3 ns over the four corners (143.3 ns at ss_cold,
       vin = 1.15 V), against 137.5 to 143.4 ns for the wake from a cold
       start.
   * - R19
     - minor
     - On a fresh clone ``make test`` stopped with "No module named pytest",
       because only ``.ci/run`` made the virtual environment.
     - Every make target that imports a package (``test``, ``plots``) depends
       on ``build/venv/requirements.txt``, which makes ``build/venv`` from
       ``requirements.txt``. ``.ci/run`` calls the same targets and makes no
       environment of its own.
     - ``make test`` and ``make run`` on a fresh clone with an empty
       HOME, and ``.ci/run`` on a clean clone, each with no other step
   * - R20
     - minor
     - The largest source impedance was stated nowhere. The phi1 gate tracks
       for only 25 ns after a hold, so a slow source leaves part of the step
       from vcm in every sample after the first.
     - The datasheet states 1 kOhm, the source of every row, as the largest
       source impedance that it gives, says that 3 kOhm failed the 5 mV row
       at ss_cold, and says that no value between them was run on the macro
       as built.
     - ``signoff sim signoff/keastep.toml function --corner ss_cold --at
       rsource=3k`` (extracted macro): 6.87 mV at sample 7, vin = 1.15 V,
       against 0.90 mV from 1 kOhm in the sign-off run.
   * - R21
     - minor
     - A 4 ns ``en`` pulse is ignored when it falls between rising edges and
       gives a whole burst when it spans one, and neither was documented.
     - The datasheet states that a high pulse of at least 11 ns (one clock
       period plus 1 ns for the first flop's setup and hold) always starts a
       burst, that a shorter one starts one only across a rising edge, and
       that a burst always completes whole samples with a full restart.
     - ``logic``: pulses of 6.5 ns after a rising edge and 5 ns across a
       falling edge give no burst, and pulses of 7 ns and 1 ns across a
       rising edge each give one burst of one whole sample: 0 failures (``signoff sim signoff/keastep.toml logic``,
       the run inside ``signoff run signoff/keastep.toml``).
   * - R26
     - minor
     - Cxo (11.4 fF of wiring in the reset gate) does not follow the MIM, so
       trimming Cf by it holds Cs/(Cf + Cxo) at 1 only at one capacitance
       corner: +0.02 % at tt, +0.14 % at high and -0.13 % at low capacitance.
     - Cs = Cf, and a replica of the x-to-out coupling under Cs (metal4 on x
       over metal3 on p) adds as much wiring capacitance from x to p as the
       reset gate and the routing add from x to out. Own row gain_ratio
       holds (Cs + Cxp)/(Cf + Cxo) within 0.15 % of 1 at each capacitance
       corner.
     - caps and function in the sign-off run (extracted macro): Cxp
       59.705 fF, Cxo 59.705 fF, ratio error +0.0001 % at every corner
       (typical, high and low capacitance); held error 0.61 mV at tt,
       0.90 mV at ss_cold, 0.81 mV at ss_hot and 0.68 mV at ff_hot.
   * - S4
     - minor
     - Broken at the input-pair gates on x, the hold loop of the extracted
       macro keeps closed one path: out through Cf, x, Cs, p and the phi2
       gate to vcm and the OTA's inp. The gate break reads 4.6 to 9.3 degrees
       less margin than a break at the OTA's output cascodes, so the claim
       that every loop path passes through the probe does not hold.
     - The rows stay on the gate break, which the Keastep architecture sets
       and which gives the lower, safer margin. The loop bench prints the
       output-cascode break beside it, and checks that its low-frequency loop
       gain equals A times beta from ota_ac and the netlist within 1 dB. With
       1 uF added on the bench's vcm node the two breaks agree within 0.4
       degree.
     - ``loop`` at every corner in the sign-off run: hold margin at the gate
       break 73.4, 77.8, 74.2 and 74.2 degrees (tt, ss_cold, ss_hot,
       ff_hot), at the output break 78.1, 85.5, 78.9 and 77.5 degrees; reset
       margin 76.6, 71.9, 77.5 and 77.5 degrees at the gate break.
       Low-frequency loop gain within 0.01 dB of A times beta at every
       corner, beta 0.335 to 0.361. The 1 uF case was run on an earlier
       layout and not since.
   * - R30
     - minor
     - The macro's LEF gave no pin a direction or a use, and vdda, dvdd and
       vss were 1 um wide metal3 stubs of 8 to 20 um at the edge, so a digital
       flow took the supplies for signals and its power grid could not reach
       them. Read in OpenROAD, every pin showed as an INPUT of use SIGNAL,
       because OpenDB fills in both where the LEF says nothing.
     - Every port takes its LEF direction and use from one table in the
       macro's layout script: en and the phases are signal inputs, vin, vcm
       and iref analog inputs, out an analog output, vdda and dvdd power and
       vss ground. The supplies are metal5 straps 5 um wide across the whole
       width along the top edge, over the drivers, placed from the macro's
       top edge and a list of rails and joined to their metal3 buses through
       via stacks. ``make lef-pins`` reads the LEF in OpenROAD with the kit's
       technology LEF, reads the LEF text as well, and fails on a pin without
       a direction or a use, or a supply without a strap on metal4 or metal5
       across the macro.
     - ``make lef-pins``: 14 pins, each with its direction and use, and the
       vdda, vss and dvdd straps on met5 from x = 0 to 174 um (y = 186.15 to
       191.15, 193.15 to 198.15 and 200.15 to 205.15 um). Its tests fail a LEF
       without the USE of vss, one without the DIRECTION of en, a supply
       stub, a strap 1 um short of the edge and the macro's LEF from before
       the straps. ``signoff run signoff/keastep_macro.toml``: SIGNOFF
       PASS, with the LEF, DRC, LVS and PEX of the macro, held error 0.61 to
       0.90 mV at the four corners, and the planted layout fault caught by
       LVS.
   * - R28
     - major
     - Each hold moves the charge of Cs (and Cs2) and of the parasitics on
       their plates, up to 0.37 pC in gain 1 and 0.39 pC in gain 2, into
       ``vcm`` at the phi2 edge, and the kick decays through the vcm source's
       resistance. The datasheet gave 1 kOhm as the bench's condition and no
       largest value, and from 5 kOhm the held error is 16.6 mV at tt.
     - The datasheet states 1 kOhm, the vcm source of every row, as the
       largest that it gives, says that 3 kOhm failed the 5 mV row at ss_hot,
       and gives the charge per hold that the vcm driver must absorb within
       the 50 ns to the capture edge. The function bench prints that charge
       for every sample, and the function and burst benches its worst as
       vcm_charge_pc.
     - function and burst in the sign-off run (extracted macro): largest
       charge 0.369 pC in gain 1 and 0.394 pC in gain 2, both at ss_hot.
       ``signoff sim signoff/keastep.toml function --corner ss_hot --at
       rvcm=3k``: 5.42 mV at sample 3, vin = 0.65 V. ``--corner tt --at
       rvcm=5k``: 16.62 mV.
   * - R29
     - minor
     - With vcm from 5 kOhm the hold margin at the gate break printed 427 to
       434 degrees, and the row of at least 60 degrees passed on it. It was
       read from the continuous phase, which leads through +180 degrees at
       5.6 MHz with 20.9 dB of loop gain (tt) and reaches +247 degrees at the
       crossover.
     - ``keastep.loop`` reads every margin from the loop gain at its first
       falling 0 dB crossing, reduced by whole turns into -180 to 180
       degrees, from the dB and wrapped phase that the deck writes. A loop
       that lags by more than 180 degrees there reads negative. A margin
       outside that range, a loop with no crossover, one that is not negative
       feedback at 10 Hz, and a missing or garbled file stop the bench.
     - ``tests/test_loop.py``: a two-pole loop with a whole turn added before
       or at its crossover reads its exact 72.40 degrees within 0.02, three
       equal poles read -52.7 degrees, margins above 180 degrees and garbled
       files fail, and the loop bench's own 5 kOhm data read 67.13 degrees.
       ``loop`` at the four corners: unchanged from 1 kOhm (hold 70.9, 76.6,
       71.8 and 71.6, reset 76.3, 72.5, 77.2 and 77.0 degrees), and from
       5 kOhm 67.1, 73.9, 67.7 and 67.1 degrees at the gate break and 80.0,
       88.9, 80.8 and 79.2 at the output break (tt, ss_cold, ss_hot, ff_hot).
   * - R31
     - major
     - Gain 2 built as planned (Cs2, two gates, a clamp, a join gate and
       three drivers of 2,339 um² each) adds about 8,400 um²: 41,900 um²
       packed tight and about 49,600 um² at the gain-1 macro's density, over
       the 0.04 mm² of gain 1.
     - An area table by block came before the layout (design notes, section
       Area by block), with a target of 40,000 um². The phi1b, phi2b and
       phij lines take a small driver of 8 devices without gated rails
       (250.5 um²), placed beside the drivers where the phase columns left
       room, and Cs, Cs2, Cf and the vcm decoupling become one array of
       twelve 0.5 pF units. The budget is 0.05 mm² with both modes. The
       phi1b gate is fed from vin2, which two gates pass from vin in gain 2
       and a clamp holds at vcm in gain 1, and the three cells fill the
       empty column right of the bias, so the macro keeps its size.
     - ``make layout``: the macro is 174 by 210.75 um, 36,670 um² against
       33,425 um² in gain 1 and 39,600 um² planned, which leaves 13,330 um²
       for the 5 MS/s mode. ``signoff run signoff/keastep_core.toml``:
       SIGNOFF PASS, with DRC, LVS and PEX of the small driver and the
       redrawn bias. ``signoff run signoff/keastep_macro.toml``: DRC, LVS,
       PEX, LEF and the planted layout fault pass on the macro. Its function
       bench fails, because the burst bench does not drive phi1b, phi2b and
       phij yet, and on a copy that drives them as in gain 1 the held error
       is 5.29 to 6.77 mV, from vin coupling onto x through the phi1b gate
       (design notes, section Macro). With the feed through vin2 drawn,
       ``make extract`` gives no coupling from vin to p2 or x and none from
       vin2 to x above 1 aF, and 12.14 fF from vin2 to p2, and both
       ``signoff run signoff/keastep_core.toml`` and ``signoff run
       signoff/keastep_macro.toml`` end in SIGNOFF PASS, the latter with a
       held error of 0.58, 0.43, 0.42 and 0.66 mV in gain 1 (tt, ss_cold,
       ss_hot, ff_hot).
   * - R33
     - major
     - With Cs, Cs2 and Cf equal and only Cs's replica of Cxo, the gain-2
       ratio is (2·1003.5 + 57)/(1003.5 + 57) = 1.946, -2.7 % or 6.7 mV at
       the ends of the range. Trimming Cs2's MIM instead drifts by ±0.3 % over
       the MIM corners.
     - Cs, Cs2 and Cf are two units each on one centroid, Cf, Cs2 and Cs over
       Cs, Cs2 and Cf, between vcm units as dummy edges, and every unit's strip
       lies on the array's outer edge. Cs2 has its own replica of Cxo from x
       to p2, drawn like Cs's: metal4 on x over a metal3 extension of the
       lower Cs2 plate. In gain 1 it has both ends on x.
     - ``make extract`` (caps at tt, ss_cold and ff_hot, extracted macro): Cxo
       59.880 fF, Cxp 59.882 fF and Cxp2 59.886 fF; ratio error +0.0002 % in
       gain 1 at all three, and +0.0004, +0.0004 and +0.0005 % in gain 2 at
       typical, high and low capacitance. ``signoff sim signoff/keastep.toml
       settle --corner ss_cold --at gain2=0,1``: 40.65 and 42.55 ns. ``signoff
       sim signoff/keastep.toml loop --corner tt --at gain2=0,1``: beta_hold
       0.350 and 0.279, hold margin 73.1 and 71.7 degrees, reset margin 77.1
       and 82.9 degrees. Once p2 was shielded from p and out (design notes,
       section Macro), ``make extract`` gives p2 to p 0.154 fF and p2 to out
       0.0025 fF against 5.64 and 1.33 fF, and x to p, p2 and out 59.705,
       59.706 and 59.705 fF against 59.882, 59.886 and 59.880 fF with both
       replicas retrimmed, for a ratio error of +0.0001 % in both gains at all
       three corners. The planted layout fault that leaves out Cs2's replica
       gives ratio_gain2_error_pct 0.1924 % at tt in ``signoff sim
       signoff/keastep.toml caps``, because Cs2's own units and the join gate
       give it most of Cxo and the replica carries only 4.1 fF.
   * - S5
     - major
     - Each wake pulled the drivers' hold stacks and gated rails past the
       supplies, 2.56 V across one device.
     - Gated rails rest between the supplies, held at no rail.
     - device_voltage and forward-bias rows (function, supply, burst).
