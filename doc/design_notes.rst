Design notes
============

Each note is a failure met while the design was built, with its cause and the
fix. Figures are from the schematic at the corner named, unless the note says
that they come from the extracted layout.

OTA and bias
------------

Headroom at ss_cold
   With M3 and M4 at 32 um and M7 and M8 at 24 um, M3 left saturation because
   the diode node sat at 0.446 V. M7 and M8 were widened to 48 um and M3 and M4
   to 96 um, which leaves 160 mV of headroom at ss_cold.

Cascode gates on the reference node
   The first bias hung the OTA's cascode gates on ``iref``. At wake the channel
   charge of M3 and M4, whose sources had fallen near 0 V in sleep, kicked the
   reference up by 310 mV, and it took 200 to 300 ns to settle. vcasn now has
   its own 30 uA feed into a long diode, and only mirror gates hang on
   ``iref``. vcasn is not held in sleep and recharges in about 30 ns.

vcasn over corners
   A moderate-inversion diode for vcasn sat higher at ss_cold than at ff_hot,
   the opposite of what the cascodes need. A long diode in strong inversion
   near its zero temperature coefficient holds 1.09 to 1.17 V at every corner.

Reference in strong inversion
   A 1.1 V reference diode gave its mirror sinks a Vdsat of 0.47 V, which did
   not fit under vbp and vcasp at ss_cold. The reference diode now runs in weak
   inversion.

Power-down switches in the feeds
   A drain switch in the vcasn feed dropped 0.17 to 0.77 V and starved the
   diode, and a source switch on one branch cost 30 % of its current. Every
   PMOS mirror unit now sits on one rail, ``vddb``, cut by a single switch.

Mirror and tail ratios
   One 4 um PMOS against a 2 um one gave an 11 % ratio error from the narrow
   width effect, so mirrors use repeated unit devices. DIBL between the tail
   diode and M0 at 0.5 um cost 11 % of the tail current, so the diode width is
   trimmed to 14 um.

Leakage of short PMOS
   A 0.15 um PMOS leaks about 82 nA/um at ff_hot. Every bias switch is 0.5 um
   long.

Gain at the ends of the swing
   Gain at 1.15 V at ss_hot was 59.8 dB with 42 mV of margin on M6, and at
   0.65 V at ff_hot 60.3 dB. Widening M5 and M6, then M3 and M4, gives 63.5 and
   62.7 dB. The full 0.60 to 1.30 V swing of the Keastep architecture
   (section Budgets) with 60 dB is not reached. At 1.30 V the gain falls to
   43 dB at ss_hot because M6 runs out of VDS.

Switch drivers
--------------

Sleep leakage on dvdd
   With dvdd counted, the drivers drew 2698 nA in sleep at ff_hot (5.4 nA at
   tt), against 0.5 nA from vdda. In sleep every driver input is low, and the
   four devices that close a switch (MN0, MPM, MPON and MNOB) were 0.15 um
   devices with dvdd across them. These four now hang from a 0.5 um header
   and footer that a slow sleep detector turns off about 1 us after the input
   falls, and small 0.5 um devices hold the gated rails in sleep. The sleep
   current is 4.12 nA at ff_hot (3.59 nA of it from dvdd), and 5.70 nA with
   the drivers drawn. The detector's weak pull-up draws about 1 uA a driver
   while the input is high, so the active current at tt is 297.1 uA with both
   pins counted. That is over the 280 uA budget line of the Keastep
   architecture (section Budgets), which left dvdd out, and under the
   specification's 400 uA.

Long output devices
   Making the closing devices 0.5 um long removed the leakage, but their
   channel charge kicked the gate line 180 mV above dvdd as the switch opened,
   and the reset pedestal moved from -0.04 to -1.71 mV at tt. The closing
   devices stay short behind the header and footer.

Stacked short devices
   Stacked 0.15 um PMOS pairs still leak about 1.2 nA/um at ff_hot. Stacked
   0.18 um pairs leak little, but their inner nodes settle over microseconds,
   so the two sleep windows drifted 7 % apart at tt and the pedestal moved by
   0.77 mV. A floating gated ground, pushed to -0.11 V as the footer turned
   off, drifted the same way. No node of the driver floats in sleep now.

Sleep detector sizing
   A 20 um weak NMOS in the detector made the operating point fail at
   ss_cold, and 10 um works. A weak pull-up gated by the driver input loaded
   the input and moved the ff_hot pedestal by 0.16 mV, so its gate is tied to
   vss at a cost of about 1 uA while the input is high. With 2 um detector
   devices the first close after a sleep came 4.8 ns late at ss_cold, and at
   6 um it comes 2.1 ns late, which adds about 2 ns to the wake.

Switches
--------

Reset pedestal without a dummy
   A plain reset gate sized for ss_cold carries tens of fC of channel charge,
   and its NMOS and PMOS shares move differently with corner. The held output
   sat 2.3 mV low at tt and 11.4 mV low at ff_hot. A width ratio of 3.3 did not
   cancel it either (+1.8 mV at tt and +5.9 mV at ff_hot on the 2 pF node),
   because the channel charge in weak and moderate inversion tracks each
   device's own threshold. A half-size dummy on x, closed in antiphase, brings
   the pedestal to within 0.1 mV at every corner. The gates keep a 3:1 ratio,
   which holds Ron flat from 0.85 to 1.0 V at ss_cold.

Pedestal tolerance
   At reltol 1e-4 the pedestal moved by about 15 uV between two runs of the
   same circuit. The switch bench sets reltol 1e-5 before its transient.

Oxide voltage at wake
   With out and x left at vdda by a long sleep, the wake kicks a floating node
   past the rails. Closing phi1 at the ``bias_en`` edge lifts x and out to
   2.02 V at ff_hot, across the reset gate's PMOS with its gate at 0 V.
   Holding phi1 open for the first 40 ns of the wake, so the OTA holds x and out
   first, made it worse: p floated and was pulled to -0.39 V as x fell, which
   put 2.28 V across the phi1 and phi2 gates. That change was reverted. Small
   transmission gates now clamp x, p and out to vcm in sleep, driven by the
   bias enable. Off, the clamp on x sits at vcm at both ends and leaks next to
   nothing. The wake bench still starts out and x at a rail, and no switch
   device now sees more than dvdd (1.89 V at ff_hot, 1.71 V at ss_hot).

Layout
------

Generator placement
   ``magic::gencell`` places a device at the box's lower left corner, and a
   ``box`` command with two coordinates does not move the box. The first bias
   layout had its devices piled at the origin and 245 DRC errors. Each device
   is now placed after ``box values`` on a single point.

Stale cells on disk
   Magic's ``load`` reads an old ``.mag`` of the same name, so a rerun drew on
   top of the previous layout. The script deletes every ``.mag`` in
   ``build/mag`` before it draws, and drops Magic's empty start-up cell, which
   ``writeall force`` otherwise tries to save.

Bias switch latch-up distance
   The far end of the 20 um supply switch was more than 15 um from its only
   n-tap (rule LU.3). A second tap now runs beside the switch inside its well.
   A 0.125 um metal1 notch beside the en via stack (rule met1.2) was filled.

Finger pitch of short devices
   At L = 0.15 um the kit's finger pitch is 0.48 um, not L + 0.29 um as at
   0.5 um and above, and the gate contacts alternate between the ends of the
   fingers. The transmission gate procedure has its own pitch and joins the
   gate contacts at both ends.

Coupling from x to out in the reset gate
   Extracted, the reset gate's full metal1 strips coupled x to out by 26.8 fF,
   which adds to Cf and put the held output 7.0 mV off at tt. Metal1 now
   covers only the end of each strip, with x on one end and out on the other,
   and the two risers are 2 um apart, which leaves 11.4 fF in the local
   interconnect. That still gave 3.22 mV at tt against the 3 mV of
   hold_accuracy_tt, because the error grows with the distance from vcm. Cf is
   now drawn 11.4 fF short (w = l = 22.08 um), which brings the function bench
   back to 0.36 mV at tt on the extracted gates. The trim must follow the
   reset gate's layout, and ``make extract`` prints the coupling.

Local interconnect in the reset gate
   With metal1 cut back, current runs along about 8 um of local interconnect
   in each strip. The extraction is capacitance only, so that resistance
   (estimated at 30 to 50 Ohm on the reset gate, not simulated) is missing
   from every figure. The extracted reset gate reads 1180 Ohm at ss_cold
   against 1159 Ohm on the schematic. The cause of that difference has not
   been found.

Junctions of single-finger units
   The input pair and the mirror are drawn as single-finger units, so both
   source and drain of each unit sit at a diffusion edge. The extracted OTA
   carries more junction area on d1, d2, tail, s5 and s6 than the schematic
   (18.6 um² a side for M1 against 9.28 and 13.92 um²). At tt, with the OTA
   and bias extracted and the switches still schematic, the gain at 0.9 V
   stayed at 69.2 dB and the hold and reset phase margins went from 77.6 and
   76.6 degrees (schematic with wire-load estimates) to 77.0 and 75.6 degrees.

Sequencer and co-simulation
---------------------------

Parameter override
   ``iverilog -P`` overrides only parameters of a root module. The Makefile
   sets ``-P keastep_seq.BIAS_CYCLES``, and the compiled file holds the
   sequencer alone, because the d_cosim shim binds the first top-level module.

Path of the compiled sequencer
   A relative ``sim_args`` path fails, because ngspice runs in the bench's own
   folder. The harness names ``$ROOT/build/rtl/keastep_seq.vvp``.

Sequencer flow
--------------

``make flow`` takes keastep_seq with BIAS_CYCLES = 8 through the stock
OpenROAD flow on sky130_fd_sc_hd into ``build/flow``, and the bench ``flow``
does the same inside each sign-off run. The flow repairs and times two
corners, ss at 1.60 V and -40 C and ff at 1.95 V and -40 C, with a 5 % early
and late derate at both. The outputs are budgeted 2 ns before the next rising
edge, counted from the mean clock arrival of the built tree. en and rst_n are
asynchronous and carry a setup bound of 2 ns and 5 ns with no hold check. The
run of ``signoff sim signoff/keastep.toml flow --corner tt`` gave these
figures on the routed layout in 75 s on two cores:

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow
     - 0.384
     - 1.011
   * - fast
     - 1.811
     - 0.268

Detailed routing ends with no violation. The synthesised sequencer has 15
flops. The tightest setup path is the half-clock path from the falling-edge
flop ``track_late`` through phi1e to its port, on which the port buffer that
the flow chose (``sky130_fd_sc_hd__clkdlybuf4s15_1``, at every port) takes
0.47 ns. The 100 C libraries give more slack on the same layout (0.627 ns
setup at ss and 0.286 ns hold at ff, from one OpenSTA session), so the -40 C
libraries bound the range.

Unconstrained synchroniser input
   The first run bounded en and rst_n with ``set_max_delay`` alone.
   ``check_setup`` then reported both ports without an input delay and the D
   pin of ``enable_meta`` as an unconstrained endpoint, although
   ``report_checks`` timed the bound. Both ports now get an input delay of
   zero on clk, which starts their paths, and ``check_setup`` is clean. The
   bound leaves 1.27 ns of slack on en and 4.53 ns on rst_n at the slow
   corner.

Benches
-------

Hold-loop DC path
   A 1 TOhm path from out to x let the switches' leakage move x by volts at the
   hot corners, and the loop bench stopped on its own check. The path is now
   1 MOhm, whose corner at 160 kHz is far below the crossover.

Start of the settling step
   The phi1 gate opening 5 ns before phi2 closes kicks out by 45 mV, so the
   step started outside the 20 mV window of its end level. The start is
   checked within 0.1 V and the final value within 20 mV.

Direction of the settling step
   Sampling at vin = 0.65 V and then moving vin to 0.4 V with phi1 closed puts
   out at 1.15 V, not 0.65 V, because out moves opposite to the input plate.
   The bench samples 1.15 V and moves vin to 1.4 V for the rising step, and
   samples 0.65 V and moves vin to 0.4 V for the falling one.

Bias restart
   Every switch edge after the first reset kicks vcasp by up to 7 %, so a
   search over the whole run reported the first hold as the restart. The
   restart is searched from ``bias_en`` to the first fall of phi1e.

Sleep window
   Windows 200 and 400 ns after ``bias_en`` falls gave 3.8 and 2.5 nA at
   ff_hot, because the sleep current keeps decaying for microseconds after a
   burst. It still does with x, p and out clamped (6.8 nA at 0.2 us, 0.86 nA
   at 2 us), so the node that leaks down is inside the OTA or the bias and has
   not been found. Windows 5.0 and 5.4 us after the edge agree within 4 %.

Noise estimate
   The estimate is 280 uV at tt and 321 uV at ff_hot, about twice the 135 uV
   of the Keastep architecture (section Budgets). The hold-phase term alone is
   228 uV at tt, with an output density near 21 nV/rtHz up to the loop
   bandwidth. The noise bench also writes each device's integrated share of
   the hold-phase noise into ``hold_devices.txt`` in its run folder. On the
   extracted layout at tt the hold term is 228 uV, of which the input pair
   gives 119 uV (M1) and 124 uV (M2), the mirror 67 uV (M7) and 68 uV (M8),
   the bias's tail diode and reference mirror 57 uV (NT) and 51 uV (MB), and
   the bench's 1 kOhm source resistor on vcm 36 uV.

Mismatch samples of the wake bench
   Mismatch samples take no value from a row's ``at`` list, so every sample
   of the wake bench stopped on the undefined ``vin`` of its ``.ic`` line. The
   ``mismatch`` target names ``--at vin=0.65,1.15`` for the wake bench.

Wake time
   With BIAS_CYCLES at its placeholder of 10, the wake took 152 to 157 ns and
   missed the 150 ns stretch row. The bias restarts in at most 37 ns, so
   BIAS_CYCLES is now 8, which leaves 23 ns beyond the restart and the 20 ns
   of reset settling. The wake takes 132 to 137 ns.

Runs outside CI
---------------

These runs were made once on the committed design, with the OTA, bias,
transmission gates and drivers simulated from their extracted layout. They
gate nothing.

Mismatch
   ``make mismatch`` ran 20 fixed-seed samples of the function bench and of
   the wake bench (at vin = 0.65 and 1.15 V) at tt and ss_cold. No sample
   failed a row.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
      * - Worst held error of a sample, least, median and largest (mV)
        - 0.32, 0.88, 2.24
        - 0.17, 0.67, 2.04
      * - Mean held error of a sample, mean and sigma (mV)
        - -0.04, 1.01
        - -0.10, 1.01
      * - Wake at vin = 0.65 V, least to largest (ns)
        - 134.5 to 135.7
        - 138.0 to 139.0
      * - Wake at vin = 1.15 V, least to largest (ns)
        - 135.1 to 136.5
        - 139.6 to 140.6
      * - Bias restart, largest (ns)
        - 38.1
        - 38.9

   The held error spreads like the OTA offset (offset_sigma 1.51 mV over 40
   samples), and its largest value stays under the 3 mV of hold_accuracy_tt.
   The wake moves by less than 1.5 ns, because BIAS_CYCLES, not the bias,
   sets it.

Crossings
   ``make crossings`` ran ota_ac, switch, loop and settle at the corners of
   ``bench/crossings/keastep.toml``: sf and fs at 0 and 100 C (1.71 V, high
   passives), ff at 100 C and 1.71 V, ff at 0 C and 1.89 V, ss at 0 C and
   1.89 V, ss at 0 C with low passives, and ff at 100 C with high passives.
   Every block works and every row that these benches print is met there.
   The tightest cases are the gain at 0.65 V at sf_hot (61.5 dB, against
   62.7 dB at ff_hot), the reset-loop phase margin at ss with low passives
   (67.0 degrees, against 71.8 degrees at ss_cold) and the settling at sf_cold
   (35.1 ns). The switches stay at or under their ss_cold resistance (1180 and
   1422 Ohm) at every crossing, and the pedestal stays within -0.48 to
   +0.22 mV. No case needed mending, so no row
   was added.

Datasheet plots
   ``make plots`` runs the benches that the plots read into ``build/plots``,
   each only when its ``spec/values.csv`` is missing, and takes the mismatch
   runs from ``build/signoff/mismatch_function`` when ``make mismatch`` has
   left them there. It then runs the real-number model over 101 input levels
   in Icarus and draws the plots into ``doc`` with ``doc/plots.py``. Delete
   ``build/plots`` to draw them from fresh runs. Each plot names its run and
   netlist in its caption, and every figure below agrees with the Results
   table.

   .. list-table::
      :header-rows: 1

      * - Plot
        - Run
        - Main figure
      * - plot_wake.png
        - wake at tt, vin = 0.65 V
        - Wake 135.2 ns
      * - plot_settling.png
        - settle at ss_cold
        - 36.4 ns up, 31.9 ns down
      * - plot_loop_gain.png
        - loop at tt and ss_cold
        - Hold margin 77.1 and 85.9 deg, reset margin 75.4 and 71.8 deg
      * - plot_held_error.png
        - function at the four corners
        - Worst 0.86 mV, at ff_hot
      * - plot_linearity.png
        - Model at tt, 101 levels, and function at tt
        - Model within 7.0 uV of a straight line
      * - plot_offset.png
        - offset at tt, 40 samples
        - Sigma 1.51 mV
      * - plot_mismatch.png
        - function at tt and ss_cold, 20 samples
        - Worst 2.24 mV at tt and 2.04 mV at ss_cold
      * - plot_noise.png
        - noise at the four corners
        - 279 uV at tt, 320 uV at ff_hot
      * - plot_supply.png
        - supply at the four corners
        - 297.1 uA active at tt, 5.70 nA in sleep at ff_hot
