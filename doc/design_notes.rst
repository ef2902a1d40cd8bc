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

Floating PMOS rail at power-down
   The PMOS mirror units sat on ``vddb``, which a 20 um switch cut from vdda
   in sleep. As ``enb`` rose, the switch's channel charge and the rise of
   vbp to vdda through the units' gates lifted the floating rail 0.22 V above
   vdda at ff_hot, with 2.05 V from vddb to vtail (function, extracted
   macro). The switch is gone. XUB holds vbp at vdda in sleep, so
   every unit is off at 0.5 um, where it leaks about 4.5 pA/um at ff_hot.

vbp above vdda at a wake
   As ``en`` rose, the channel charge that XUB gave up and XSB drew lifted
   vbp, which holds only gates then, to vdda + 0.11 V at ff_hot (bias with its
   driver, schematic). XUB is now 0.42 um by 0.25 um and XSB 0.5 um wide,
   which leaves vbp within 0.03 V of vdda, and vtail still settles within 1 %
   17 to 21 ns after ``en`` over the corners.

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
   devices with dvdd across them. These four were hung from a 0.5 um header
   and footer that a slow sleep detector turns off about 1 us after the input
   falls, with small 0.5 um devices holding the gated rails in sleep. The
   sleep current was 4.12 nA at ff_hot (3.59 nA of it from dvdd), and 5.70 nA
   with the drivers drawn. The footer and the holds of the gated rails were
   taken out later (Gated rails pushed past the supply at a wake). The detector's weak pull-up draws about 1 uA a driver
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
   off, drifted the same way. The driver has no such node, and top, which
   rests at a leakage balance in sleep, has a keeper to dvdd and carries no
   current from dvdd as it settles.

Sleep detector sizing
   A 20 um weak NMOS in the detector made the operating point fail at
   ss_cold, and 10 um works. A weak pull-up gated by the driver input loaded
   the input and moved the ff_hot pedestal by 0.16 mV, so its gate is tied to
   vss at a cost of about 1 uA while the input is high. With 2 um detector
   devices the first close after a sleep came 4.8 ns late at ss_cold, and at
   6 um it comes 2.1 ns late, which adds about 2 ns to the wake.

Crowbar at sleep entry
   The header's gate was the detector's slow node, and the 0.5 um NMOS that
   held top at vss sat on the same gate. As sleep ramped through 1.0 to
   1.1 V, both conducted, and so did the footer with its hold on awake and
   the detector's own inverter. keastep drew 93 uA from dvdd at ff_hot, 463 ns
   after ``bias_en`` fell, and 20.5 pC a burst, extracted. The sleep node
   still ramps slowly, but nothing switches on it. top was then held by four
   0.42 x 10 um NMOS in series on the sleep gate, which pass at most 1.4 uA,
   and awake and bottom by similar limited paths. The peak fell to 5.8 uA at
   ff_hot, about 4 uA of it the leakage of the short output PMOS, about 1 uA
   a driver, which flows until the header is off. Those holds pulled their
   nodes past the rails at each wake and were taken out (Gated rails pushed
   past the supply at a wake). Nothing but the header now conducts from dvdd
   on the ramp, and the peak is 3.85 uA at ff_hot (supply, extracted macro).

Threshold stage with a snap
   A dynamic detector that tripped near 0.6 V, snapped sleep to dvdd through
   a PMOS and then raised a hold signal still drew 9 to 21 uA a driver at
   ff_hot (schematic, one driver). Once the header is off, a fast rise of
   sleep couples into top through the header's gate-drain capacitance, and
   that charge has no way back to dvdd. The hold signal also came up while
   the header still conducted. The ramp now stays slow through the header's
   turn-off.

Gate charge of long devices
   A weak device is also a large gate, and a PMOS gate that falls or an NMOS
   gate that rises draws its charge from dvdd. A 0.42 x 20 um PMOS hold on
   awake drew a 15 uA spike at tt as awake fell. The slow sleep node is slow
   only while it rises, and it falls within a nanosecond at every wake, so
   no long device has its gate on it now (Gated rails pushed past the supply
   at a wake).

Charge stored in a limiter
   Long limiters with their gates on a rail hold channel charge. An NMOS
   stack with its gates on dvdd, below a switch on top, dumped about 190 fC
   when the switch opened, 7 uA a driver at ff_hot. The limiters of bottom
   were put on the dvdd side, and the stack that held top had its gates on
   sleep, so that it was off in the burst with no charge to dump. Both were
   later taken out.

Floating node between two PMOS
   A pull-up of awake made of two PMOS in series, one on sleep and one on the
   hold signal, left their middle node floating in sleep. It sat at 2.0 V,
   above dvdd, and the current it drew decayed over microseconds. awake then
   had a single pull-up, and it went with the footer.

Long devices at the slow corners
   0.42 x 20 um devices stop the simulation at ss_cold and ss_hot, because
   the kit's model bin gives a negative Pclm there. The long devices are
   10 um at most and are stacked.

Gated rails pushed past the supply at a wake
   Every device of keastep is now held to the kit's range for its 1.8 V
   devices (at most 1.95 V between two terminals, and a source or drain
   junction forward biased by at most 0.3 V for NMOS and 0.1 V for PMOS) by
   the rows device_voltage and nmos_forward_bias and pmos_forward_bias, over
   the function run and the supply runs of both gains. Their first run, on the
   extracted macro at tt, gave 2.56 V across the first device of a hold
   stack and 172 devices past 1.95 V. At each wake ``sleep`` fell in about a
   nanosecond and dumped the channel charge of the four 0.42 x 10 um hold
   devices into their inner nodes, which only small junctions held, so the
   nodes went to -0.84 V and stayed below -0.25 V through the burst. The
   same edge pulled top to -0.72 V through the header's overlap before the
   header conducted, and awake rising through the footer lifted bottom, and
   inb behind it, 0.4 V above dvdd (driver bench, schematic, tt).

   - The stack's gates on a node that followed sleep through 300 kOhm still
     left the inner nodes at -0.45 V. A long channel that turns off slowly
     hands its charge to its inner nodes as well, because the stack conducts
     too little to carry it away, and top still fell to -0.62 V.
   - Any hold of top at a rail is pulled past that rail by the header's gate,
     which swings the whole supply at every wake and sleep entry. top now
     rests in sleep about 0.3 V below dvdd, where the leakage of the header
     and of a keeper diode to dvdd meets that of MPM and MPON, whose gates
     are then 0.3 V past their sources. The dip at a wake starts there and
     stays above 1.2 V (driver bench, extracted, every corner).
   - The footer went, with awake, the hold of bottom and its feed. MN0 and
     MNOB sit on vss and leak 0.45 nA a driver at ff_hot with dvdd across
     them. The power-down current is 11.7 nA at ff_hot (supply, extracted
     macro), and the first close after a sleep comes 0.3 to 0.45 ns after
     the input instead of 1.5 to 2.1 ns (driver bench, schematic).
   - With its decoupling, top relaxes to its rest over tens of microseconds,
     and until then MPM and MPON leak at nearly their full rate through the
     header. The sleep current at tt is 4.35 nA instead of 0.89 nA, and the
     later sleep window reads up to 6 % less than the earlier one.

   Every device now stays within 1.940 V, and no junction is forward biased
   by more than 0.071 V (sign-off run, extracted macro). The last 10 mV at
   ff_hot belong to ordinary edges: the middle inverter of a driver is kicked
   50 mV above dvdd as its input switches, and so is the phi2b pin as the
   kit buffer outside drives it.

   The driver bench runs one driver and one small driver alone, from a long
   sleep through eight phi1 pulses and a 3 us sleep entry, and prints the
   same figures as the rows.

   The burst bench starts out and x at a rail (``.ic``), where the sleep
   clamps never let them rest. As the clamps pull x from vdda to vcm, the
   OTA's inner nodes, which float in sleep, follow it to -0.36 V at ff_hot
   and are still at -0.26 V at the wake, 2.0 V from vcasn to vbp (burst,
   vin = 0.775 V, extracted macro). The gain-2 rows therefore read the supply
   bench in gain 2, which starts from a long sleep.

top above dvdd at a sleep entry
   With nothing to hold it, top rose 0.16 V above dvdd at ss_cold as sleep
   rose through the rest of its swing after the header turned off, and
   nothing leaked that charge away. A 250 fF NMOS capacitor from top to vss
   holds the rise to 0.05 V (driver bench, schematic).

Kicks in the small driver
   Once the drivers were mended, the rows found the small driver of phij:
   middle rose to 1.97 V at tt at the sleep entry and fell to -0.12 V at the
   wake (function, extracted macro). Its 4 um by 0.5 um middle pull-up, still
   conducting as inb rose, coupled that edge into middle through its gate, by
   an amount that grows as the square of its length.

   - Pull-ups of 0.25 um, which leak 9 pA/um at ff_hot against 4.5 pA/um at
     0.5 um and 82 nA/um at 0.15 um, with a weaker input inverter, left
     middle at 1.94 to 1.97 V at ff_hot on the extracted cell, because 2 fF
     of wiring join inb and middle. The weak input inverter also let phij's
     own edges push inb 85 mV below vss.
   - onb driven straight from the input removed middle, but phij_p then fell
     before phij_n rose at the wake, and through the channels of the vin2
     gates it pushed phij_n to -0.077 V at ff_hot just as phij_n's pull-down
     handed over to its pull-up.
   - onb now follows on (in, inb, on, onb), so each line moves only while the
     other stands at a rail. The small driver alone stays within 1.92 V at
     ff_hot (driver bench, extracted).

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

Gain of 2
---------

Figures in this section come from the schematic of ``keastep`` with its
leaf cells (``signoff sim signoff/keastep.toml BENCH --schematic``), run
while the gain-2 circuit was designed and before the macro was redrawn,
unless a note says otherwise.

Tracking of two input capacitors
   In gain 2, vin charges Cs and Cs2 from vcm through its 1 kOhm source in
   every sample, and the first sample after a wake tracked for 80 ns. With the
   phases of gain 1 (25 ns of tracking before phi1e opens), the first sample
   of a burst sat 1.87 mV above the later ones at ss_cold and vin = 1.025 V,
   and a sample kept up to 0.87 mV of the hold before it, so the wake could
   not read the first sample. The plates' approach (bench ``track``, vin
   stepped with phi1, phi1b and phi1e closed) gave a time constant of 4.49 ns
   at ss_cold with the phi1 and phi1b gates at 40/120 um. Three changes were
   tried against it:

   - Wider phi1 and phi1b gates (60/180 um) gave 4.41 ns. At 90/270 and
     120/360 um the first sample stood 2.17 and 2.75 mV off, worse than with
     40/120 um, because the larger junctions on vin and on the plates take
     more charge through the same source.
   - A reset gate of 60/180 um gave 4.52 ns, and twice the tail current gave
     4.30 ns.
   - With x held by an ideal source the plates track with 3.59 ns at ss_cold
     (60/180 um gates), so the 1 kOhm source into 2.25 pF (high capacitance)
     alone sets about 2.3 ns, and the reset loop adds about 0.8 ns.

   The 3.5 ns that the Keastep architecture (section Gain of 2) asks of wider
   gates is therefore out of reach, and the phi1 and phi1b gates stay at
   40/120 um, which keeps the junctions of p2 off x in gain 1. The residue is
   handled by the phases of gain 2 instead, which gain 1 does not share:

   - The hold opens at 95 ns, after the capture edge at 90 ns, and the plates
     track from 0 ns, 30 ns before the reset opens.
   - The reset closes at 95 ns too, as phi2 opens, so out returns to vcm
     before the plates meet vin. With the reset from 0 ns a sample kept
     0.50 mV of the last hold at ss_cold (schematic), and with it 0.08 mV.
   - In the wake, phi2 and phi2b hold the plates on vcm under the reset until
     30 ns before the first reset opens, so the first sample tracks as every
     later one does. Its difference from the later ones fell from 1.37 mV to
     0.17 mV at ss_cold (schematic).

   The residue of 30 ns of tracking then stays in every sample alike, as a
   gain error of about 0.3 % at ss_cold, which the model carries as its
   tracking term. The track bench now reads that term where a sample does:
   from the plates on vcm, over the 25 or 30 ns that each gain tracks.

Tail boost in gain 2, removed
   The Keastep architecture (section Gain of 2) expected the gain-2 hold
   loop, at beta near 0.26, to need about 52 ns at ss_cold and to buy that
   back with more tail current in gain 2 alone. Half a tail feed unit,
   switched in by the join gate's line, gave M0 about 250 uA in gain 2. On the
   drawn OTA and bias it cost 2.6 to 3.0 dB of DC gain (``ota_ac --at
   gain2=1``: 60.59 dB at 0.65 V at ff_hot and 60.63 dB at 1.15 V at ss_hot,
   0.6 dB above the row, where the crossings of gain 1 already read 1.2 dB
   lower), and about 47 uA of active current at tt (337 uA against 290 uA on
   the schematic). The gain-2 burst on the schematic, with the final feed of
   the phi1b gate and the final gain-2 wake, bought little with it: settling
   38.0 against 39.1 ns, held error 1.96 against 2.00 mV and memory of the last
   hold 0.50 against 0.62 mV, each the worst of the four corners. The hold
   settles within the 50 ns before the capture edge without it, so the boost
   was taken out, and gain 2 runs the OTA at the bias of gain 1.

Planted slip of the gain-2 path
   The first planted slip of gain 2 wired the join gate to the enable lines
   of the clamp beside it, so it closed in every burst. Gain 1 was unchanged,
   and in gain 2 the loop bench stopped on its operating-point check (out at
   0.84 V in hold, not at vcm) instead of printing a margin. signoff counts a
   fault as caught only where a row's figure goes from met to missed, so a
   bench that stops does not catch it. The planted slip is now Cs2's replica
   of Cxo left out, which the caps bench, a short one, reads as a gain-2
   ratio error of 0.19 % at tt, over the 0.15 % of its row, with gain 1
   unchanged.

kT/C term of the noise deck
   The noise deck took its sampling term after the two ``noise`` runs had
   made their own plots current. A vector defined in the operating point's
   plot is then not found, so the gain-2 term (kT on 2 pF, referred to out
   through Cf) failed with an invalid right-hand side. The term is now taken
   right after the operating point. ``kelvin`` had worked only because
   ngspice keeps a constant of that name.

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
   n-tap (rule LU.3). A second tap ran beside the switch inside its well,
   until the switch was taken out (Floating PMOS rail at power-down).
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

Macro
-----

Metal3 area at via stacks
   A via2 and a via3 stacked at one point leave a metal3 landing of
   0.4 by 0.4 um, under the 0.24 um² of rule met3.6. The first macro had
   six such errors, at the x stub over inn and at the vcm stack. The stack
   procedure now paints a 0.5 um metal3 pad wherever it passes metal3.

Tie ring corners
   The ring round the drivers first had its local interconnect 0.06 um
   beyond the contact strips, and the corners, where two strips meet, broke
   rule li.5 (0.08 um in one direction). The interconnect now reaches 0.08 um
   past every strip.

Replica over the strip of Cs
   The first replica of the x-to-out coupling ran its metal4 on x up to the
   right edge of Cs, where the bottom plate's contact strip is metal4 too.
   It joined x to p, and LVS found two MIM capacitors where the schematic has
   three. The replica now stops 0.5 um short of the strip.

Via2 beside a MIM
   The via2 that ties the last vcm capacitor's bottom plate to the bias's vss
   track sat within 0.1 um of the capacitor's capm (rule capm.8). It moved
   0.5 um out, between capm and the plate's contact strip.

Nets probed under a layout fault
   With the reset dummy's phases swapped in the macro's layout, LVS fails and
   the extraction names the nets that no label names by position, so the
   function bench stopped on "no such vector xdut.phi1_n" instead of giving
   a held error. The macro now labels every net that a bench probes (x, p,
   the six phase lines, bias_en, bias_enb, vtail, vcasn and vcasp), and the
   planted fault gives 8.21 mV at tt against the 3 mV of hold_accuracy_tt.

Size of the replica
   Cs and Cf are drawn alike and face each other across x, so their own
   strips and overlaps couple x to p and to out alike (44.99 fF on p against
   45.52 fF on out, besides the reset gate's 11.43 fF). A replica of metal4 on
   x over a metal3 extension of p under Cs, 5.0 um tall, brought Cxp to
   55.46 fF against Cxo at 56.95 fF. At 5.75 um it is 56.98 fF, and the gain
   ratio is 1 within 0.0035 % at the typical, high and low capacitance
   corners (``make extract``).

Pin of a strap labelled at one end
   The first supply straps carried their port label on the last micron of
   the strap, at the right edge. Magic's LEF writer follows a pin's metal from
   its label only up to the first via, so the vdda pin, labelled over its own
   via stack, came out as a 1 by 5 um piece, and the rest of the strap went
   into the obstructions. Each strap's label now covers the whole strap.

Port class set through the box
   ``port class`` and ``port use`` without a port name act on a label under
   the box. On a test cell where an input's label lay inside a strap's box,
   the strap's pin came out of ``lef write`` without a DIRECTION or a USE.
   The dvdd strap's box covers the en and phase labels at the top edge, so
   the script names every port (``port dvdd class inout``).

Defaults of OpenDB
   OpenDB gives a pin with no USE the use SIGNAL, and a pin with no DIRECTION
   the direction INPUT. Read in OpenROAD alone, the macro's LEF from before
   the straps showed every pin, out and the supplies included, as an INPUT
   of use SIGNAL, with nothing missing. ``make lef-pins`` therefore reads the
   LEF text as well and compares both readings.

Shapes that OpenROAD drops
   ``read_lef`` drops a pin shape on a layer that the technology LEF does not
   have, with only a warning, and exits with status 0. ``make lef-pins``
   compares every pin's shapes in the LEF text with OpenDB's and fails on a
   difference.

Metal4 obstruction over the straps
   With ``lef write -hide``, Magic obstructs each layer over the bounding box
   of its shapes outside the pins. The metal4 pads of the straps' via stacks
   at both side edges widen the metal4 obstruction to the whole macro (x =
   0.21 to 173.79, y = 4.91 to 190.19 um), so a power grid can reach the
   straps only on metal5, at the side edges or along a strap.

MIM spacing across the rows
   The first gain-2 array had its two rows 1.0 um apart, so each capm stood
   1.2 um from the other row's bottom plate, under the 1.34 um of rule
   capm.11 (14 errors along the gap). The rows are now 1.2 um apart.

Spacing to a wide metal4 sheet
   The replica sheet on x and x's riser through the lower row stood 0.3 um
   from the strips of Cs and Cs2, the spacing of narrow metal4. A sheet wider
   than 3 um, and metal4 attached to it, needs 0.4 um (rules met4.5a and
   met4.5b). Both now keep 0.4 um, and the riser is 0.92 um wide.

Input risers of the small drivers
   In gain 2 at ff_hot, phi2b's falling edge pushed the phi1b pin 65 mV below
   vss through 0.5 um of metal3 along their risers, 1.955 V from dvdd across
   the small driver's input gates. Only the kit buffer outside holds the pin.
   The three risers now stand 2 um apart, and the worst device of that run
   sees 1.938 V (burst, extracted macro).

Bridge between the last vcm units
   A 2 um metal3 bridge across the row gap between the bottom plates of the
   last column left notches beside the large plates (rule met3.3c). The
   bridge now spans the plates' full width.

Lines between the switch row and the array
   The switch row is about 160 um wide, while the three signal columns span
   53 um, so the nets' lines must overlap in x. With every line on one metal,
   a net's drop to its plate would cross another net's line. p, p2 and out
   now run on metal2, x on metal4 above them, and every vertical on metal3,
   and the switches are grouped by net in the order of the plates below
   (out, x, p2, p). No line then crosses another, and x's riser passes no
   metal2 line.

vin reaches x through the phi1b gate in gain 1
   In gain 1 the join gate holds p2 on x for the whole burst, so the open
   phi1b gate's own coupling from vin to p2 (11.5 fF in the extracted macro,
   from the interleaved strips of keastep_tgate, like the reset gate's
   11.4 fF from x to out) couples vin to x. The function bench moves vin
   30 ns into each hold, and a step of 0.5 V then moves the held output by
   about 6.8 mV. The burst bench does not drive phi1b, phi2b and phij until
   the sequencer has them, so it was run once on a copy with phi1b and phi2b
   at vss and phij on bias_en, as in gain 1 (``signoff sim
   signoff/keastep_macro.toml function``, extracted macro): the held error
   was 5.29 to 6.77 mV over the four corners, against 0.42 mV on the
   schematic at ff_hot. With that one capacitor deleted from the extracted
   netlist, the same run gave 0.72 mV at ff_hot. The strips' coupling grows
   with the gate's width, so no layout of the gate removes it.

   The phi1b gate now takes its input from its own net vin2. Two gates in
   parallel pass vin to vin2 in a gain-2 burst and in sleep, and a clamp
   holds vin2 at vcm in a gain-1 burst, so the gate's coupling carries only
   the short kick that a step of vin leaves on vin2. The three cells stand
   in the empty column right of the bias, and vin2 and vin run below the
   switch row to the phi1b and phi1 gates without crossing each other, x, out
   or a p2 line. In the flat extraction (``make extract``) vin couples to
   neither p2 nor x above the extractor's floor of 1 aF, vin2 couples to p2
   by 12.14 fF (the gate's own 11.43 fF and 0.71 fF of wiring at the p2 riser)
   and to x by less than 1 aF, and every capacitance on x and out is as
   before. In one ngspice run of a copy of the function deck at tt with vin2
   saved, a step of vin of 0.5 V moved vin2 by 14 mV, and 16 ns later vin2
   was back within 0.02 mV of vcm. ``signoff run
   signoff/keastep_macro.toml`` (function, gain 1, extracted macro) then
   gives a held error of 0.58, 0.43, 0.42 and 0.66 mV at tt, ss_cold,
   ss_hot and ff_hot.

Gain-2 burst with the vin2 feed
   The burst bench steps vin 19.6 ns before the capture of sample 4, one of
   the three samples against which it reads the wake, and these must agree
   within 0.1 mV. On the extracted macro the coupling of vin onto p and of
   vin2 onto p2 has not died away at that capture. ``signoff sim
   signoff/keastep.toml burst --corner ss_cold --at gain2=1 --at vin=1.025``
   holds samples 2 to 4 at 1147.164, 1147.170 and 1147.063 mV on the macro
   with the vin2 feed, 0.107 mV apart, so the bench stops without figures.
   The same run on a copy with the previous schematic and macro held them
   0.087 mV apart. The feed also slows the tracking of p2 in gain 2, because
   the vin2 gates are in series with the phi1b gate. On the schematic
   (``--schematic``) the same run gives a held error of 1.96 mV and a first
   sample 1.37 mV away from the later ones, so the wake is read as the whole
   run (947.35 ns), against 1.23 mV, 0.63 mV and 146.6 ns with vin on the
   phi1b gate. Neither is addressed in the layout.

Couplings of p2 in gain 1
   In gain 1 the join gate holds p2 on x for the whole burst, so every
   coupling from p2 to a net that moves in the hold becomes a coupling from
   x. The flat extraction gave p2 5.64 fF to p and 1.33 fF to out, which
   add to Cs and Cf and raise the held gain of gain 1 by about 0.4 %, while
   the caps bench, which reads x alone, printed +0.0002 %. Four paths carried
   most of it: the p and p2 lines in the channel, 0.3 um apart over 32.5 um,
   the metal3 plates of Cs2 and of its neighbours across the 1.6 um gaps
   beside it (about 0.6 fF for each facing pair, p and out alike), p's
   metal1 join under the margin of the lower Cs2, and the facing edges of the
   two replica plates.

   The gaps beside Cs2 now have an 18.7 um pitch, so that a vss line 0.3 um
   wide on metal3 stands 1.34 um from both capm (rule capm.11). The left one
   continues down between the replica plates to x's stack, which moved
   1.3 um lower, and the right one rises to a vss line on metal2 between the
   p and p2 lines. p's join runs below the array, halfway up a vss floor on
   metal2 that reaches from p2's lower via down to x's stack, and vss metal4
   covers the ends of the plates' strips across the right gap. The array is
   2 um wider, and the macro keeps its 174 by 210.75 um. In ``make extract``
   p2 couples to p by 0.154 fF and to out by 0.0025 fF, to the phi1e lines by
   0.006 and 0.004 fF, and to vin and the phi1 and phi2 lines by less than
   1 aF. The shields add static capacitance: p2 to vss went from 23.5 to
   36.4 fF and x to vss from 25.2 to 32.9 fF, so x carries about 21 fF more
   in gain 1. Both replicas were retrimmed (14.615 and 5.445 um) to Cxp
   59.705 fF and Cxp2 59.706 fF against Cxo 59.705 fF, and the ratio error is
   +0.0001 % in both gains at the typical, high and low capacitance corners.

Fringe past a shield
   With the vss lines in place and a vss floor on metal2 only under the band
   of the lower Cs2, over p's join, the extracted coupling from p to p2 was
   still 0.47 fF. The extraction counts the fringe of an edge out to 8 um,
   and a shield on a plane between the two nets blocks it only where the
   shield lies, while a shield on the plane of either net does not block it
   at all. In a Magic extraction of the flat layout with the array's vias
   cut to split the nets, the p2 line kept 72 aF to the upper edge of the
   upper Cs whether the vss line beside it was 0.4 or 0.8 um wide. p's join
   now runs halfway up a floor 8.7 um tall, which gave 0.21 fF, and the
   metal4 pieces at the strips' ends and a floor down to the foot of the
   replica plates (10 um) gave 0.15 fF.

Spacing to the wide floor
   The floor, wider than 3 um, first stood 0.20 um from the pad of x's via
   and 0.24 um from p2's lower via, under the 0.28 um of rule met2.3b (two
   Magic DRC errors). Both now keep at least 0.3 um.

p beside vtail
   Below the array p's join ran about 5 um from vtail, which crosses under
   x's stub on metal1, and p coupled to vtail by 0.29 fF against 0.08 fF
   before. A vss guard on metal1 between them, tied to the floor, brings it
   to 0.04 fF.

Held error without the coupling of p2
   The coupling of p2 to p had offset part of the loss to finite loop gain.
   On a copy of the macro before the shields, ``signoff sim
   signoff/keastep_macro.toml function`` gave 0.58, 0.43, 0.42 and 0.66 mV
   at tt, ss_cold, ss_hot and ff_hot, with the held gain about 0.16 % high
   (-0.38 mV at 0.65 V and +0.40 mV at 1.15 V at tt). ``signoff run
   signoff/keastep_macro.toml`` on the shielded macro gives 0.61, 0.91, 0.81
   and 0.67 mV, with the gain about 0.24 % low (+0.61 and -0.59 mV at tt),
   within the 5 mV of hold_accuracy. The model, whose capacitances hold no
   coupling of p2, now follows the macro more closely: ``signoff sim
   signoff/keastep.toml model --corner tt`` gives model_match 0.34 mV in
   gain 1 against 0.70 mV on the copy before the shields, and 0.36 against
   0.35 mV in gain 2.

Fault with Cs2's replica left out
   The Keastep architecture (section Gain of 2) expects a gain-2 ratio 2.7 %
   low without Cs2's replica, as if x coupled to p2 only through it. Each
   MIM unit's own strip and overlap, the gap fills and the join gate give
   Cs2 most of Cxo already, and the replica adds only 4.1 fF of its
   59.7 fF. On a copy with the replica left out (sheet stopped at x's riser,
   no extension of the lower Cs2 plate), ``signoff sim signoff/keastep.toml
   caps`` gives ratio_gain2_error_pct 0.1924 % at tt, 0.1716 % at ss_cold and
   0.2171 % at ff_hot, with Cxp2 at 55.608 fF, against the 0.15 % of
   gain_ratio_gain2, and the gain-1 error stays at 0.0001 %.

Area by block
-------------

The gain-2 mode adds Cs2, the phi1b and phi2b gates, a join gate, a clamp on
p2, the feed of the phi1b gate (two gates and a clamp on vin2) and three
drivers. A tail boost in the bias was planned and drawn, then taken out. The table gives each block's
drawn area in the gain-1 macro of 174 by 192.1 um, what gain 2 was planned
to add before the layout, and what the drawn macro of 174 by 210.75 um adds,
all from the cells' bounding boxes. Lines whose charge never reaches x
(phi1b, phi2b and phij) take the small driver. Cs, Cs2 and Cf become two
0.5 pF units each, and the vcm decoupling six units of the same size, so
that every capacitor sits in one array.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 14 30

   * - Block
     - Gain 1 (um²)
     - Gain 2 adds, planned (um²)
     - Gain 2 adds, drawn (um²)
     - Basis
   * - Drivers, 4 of 2,339
     - 9,356
     - 0
     - 0
     -
   * - Small drivers, 3
     - 0
     - 900
     - 752
     - 21.05 by 11.9 um each
   * - OTA
     - 2,927
     - 0
     - 0
     -
   * - Bias
     - 812
     - 160
     - 0
     - the tail boost taken out, 30.05 by 27.01 um
   * - Transmission gates, 339 each
     - 1,019
     - 679
     - 1,357
     - phi1b and phi2b gates, and the two vin2 gates
   * - Reset dummy and join gate, 266 each
     - 266
     - 266
     - 266
     - join gate
   * - Clamps, 99 each
     - 298
     - 99
     - 198
     - clamps on p2 and vin2
   * - MIM capacitors
     - 2,721
     - 671
     - 671
     - five of 544 become twelve of 283
   * - Wiring, channels, tie ring and straps
     - 16,026
     - 3,400
     - 1
     - six phase lines, p2, a second capacitor row, less the vin2 column
   * - Macro
     - 33,425
     - 6,175
     - 3,245
     -

The target for the redrawn macro was at most 40,000 um² at today's width of
174 um, so at most 230 um tall. That leaves 10,000 um² of the 0.05 mm² of
the Keastep architecture for the 5 MS/s mode, which adds one more small
driver and a slightly larger bias. The drawn macro needed 36,670 um². Since
the drivers were mended it needs 35,696 um², which ``make layout`` prints,
and leaves 14,304 um². Wiring grew far less than
planned, because the small drivers fit beside the drivers, where the phase
columns left room, and the bias still stands beside the capacitors, so that
only the array's second row and the six new phase lines add height. The
feed of the phi1b gate (777 um²) was added after the macro was drawn and
fills the empty column right of the bias, so the macro keeps its size. The
wiring line is the rest of the macro's area, so it falls by that much.

Sequencer and co-simulation
---------------------------

The mode input ``gain2`` passes two flops (``mode_meta``, ``mode_sync``) and
is latched into the mode register on the edge where bias_en rises, so every
burst runs one mode from its wake to its last hold. The mode is a packed
vector, so that a second mode bit can pass the same flops and be latched with
it. The design uses the level of gain2 at the rising edge before the one
that first sees en high. You must hold gain2 steady from three clocks before
en rises until bias_en falls. The new phases follow the mode of the burst:

.. list-table::
   :header-rows: 1

   * - Output
     - Gain 1
     - Gain 2
     - Sleep and reset
   * - phi1b
     - low
     - phi1
     - low
   * - phi2b
     - low
     - phi2
     - low
   * - phij
     - bias_en
     - low
     - low

The mode register changes on the same edge as bias_en and the first phi1, so
a phase gated by it could glitch there. phi2b and phij are flops of their
own, which take the next mode, and phi1b is made like phi1 from a
rising-edge and a falling-edge flop. A zero-delay simulation cannot show such
a glitch, so the RTL carries the argument.

The co-simulation harness passes gain2 in as the fourth bit of the input
vector and the new phases out through sky130_fd_sc_hd__buf_2 cells, unconnected
to the circuit for now. A deck of the harness alone, with gain2 high for the
first burst and low for the second, gave phi1b and phi2b on the edges of phi1
and phi2 and phij on the second rise of bias_en, so Icarus takes both vectors
in the module's port order. The run of ``signoff sim signoff/keastep.toml
function --corner tt`` on the extracted macro, with gain2 at its default of 0,
gave error_mv = 0.322, as before.

Parameter override
   ``iverilog -P`` overrides only parameters of a root module. The Makefile
   sets ``-P keastep_seq.BIAS_CYCLES``, and the compiled file holds the
   sequencer alone, because the d_cosim shim binds the first top-level module.

Path of the compiled sequencer
   A relative ``sim_args`` path fails, because ngspice runs in the bench's own
   folder. The harness names ``$ROOT/build/rtl/keastep_seq.vvp``.

Mode synchroniser in reset
   With rst_n on both stages of the mode synchroniser, a burst that starts
   when rst_n is released with en high takes the stages' reset value (gain 1),
   because bias_en rises two edges after the release. On a copy with both
   stages reset, the sequencer bench counted 22 failures in the scenarios
   "reset in the restart in gain 2" and "gain2 set in reset with en held". The
   stages now have no reset and follow gain2 through a reset. The reset test
   clocks gain2 through x in reset, and no output reads unknown.

Real-number model
-----------------

The model bench ``model`` (``python3 -m model.calibrate``) takes the model's
parameters at each corner from block runs of the very netlist that signoff
simulates, then runs the whole circuit and the model on the same burst of
eight input levels and compares the held outputs. The run of ``signoff sim
signoff/keastep.toml model --corner tt,ss_cold,ss_hot,ff_hot`` gave these
parameters on the extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - Chord gain at 0.65 / 0.9 / 1.15 V
     - beta
     - GBW (MHz)
     - p2 (MHz)
     - Held offset (mV)
     - Restart (ns)
     - Model error (mV)
   * - tt
     - 2769 / 2895 / 2718
     - 0.350
     - 136.2
     - 203
     - 0.052
     - 35.3
     - 0.062
   * - ss_cold
     - 3207 / 3233 / 2911
     - 0.369
     - 133.9
     - 680
     - 0.005
     - 36.1
     - 0.085
   * - ss_hot
     - 2533 / 2769 / 2274
     - 0.373
     - 112.5
     - 193
     - 0.041
     - 40.6
     - 0.101
   * - ff_hot
     - 2081 / 2439 / 2337
     - 0.332
     - 136.0
     - 181
     - -0.171
     - 36.8
     - 0.089

Cxo is 11.43 fF at every corner, all of it in the reset gate. p2 is the pole
that, with one integrator, gives the hold loop's crossover and phase margin,
so it also carries the mirror zero and the switch doublet. At ss_cold the
margin is 85.9 degrees and the fitted pole moves out to 680 MHz.

The model also carries Cs2 and the gain-2 phases. The plate of Cs tracks
vin with the time constant tau_track while phi1 is closed, and both plates
track with tau_track_gain2 while phi1 and phi1b are closed together, because
vin then charges both capacitors through one source. While phij is closed,
Cs2 holds no charge and the model takes the gain-1 loop figures (beta, gbw,
p2, vos and the ``gain`` table), and while it is open the gain-2 ones. The
parameter file must hold every name. ``model/calibrate.py`` does not write the
new names yet, so the model bench stops on the first missing one until it
does. That bench has not been run with this model. Until then
``model/keastep_tt.params`` carries these estimates, not measured figures:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Estimate
   * - cs2
     - 1.057 pF
   * - beta_gain2
     - 0.28
   * - gbw_gain2
     - 175 MHz
   * - p2_gain2
     - 180 MHz
   * - vos_gain2
     - 2 uV
   * - tau_track
     - 2.5 ns
   * - tau_track_gain2
     - 3.2 ns
   * - gain_gain2
     - 0.84 times the gain-1 table

With these values a later sample, whose plates start from vcm after the
hold, falls short by about 11 uV at the ends of the range in gain 1 and by
about 0.1 mV at out in gain 2, after 25 ns of tracking.

Feedback factor
   The architecture's estimate of beta was 0.47. The hold loop gives 0.33 to
   0.37, because the input pair's gate and the switch junctions on x add about
   0.8 pF beside Cs and Cf. The finite-gain error at the ends of the range is
   about 0.26 mV at tt (0.25 V over A times beta), not 0.19 mV, and the model
   takes beta from the loop run, not from Cs and Cf.

Unopened sequencer
   The first model bench included ``bench/keastep_seq_cosim.sp`` as it
   stands, with ``$ROOT`` in its ``sim_args`` path, which only signoff
   expands. d_cosim could not open the file, warned of mismatched vector
   counts and let the run go on without a sequencer, and some runs then hung
   at the first time point. The bench now inlines every include, gives each
   deck its own folder with a copy of the compiled sequencer named
   ``./keastep_seq.vvp``, as signoff's own runs do, and fails on either
   message.

Sweep header
   ngspice names the first column of a DC sweep ``v-sweep``, not ``time``, so
   the waveform reader refused the gain sweep. The model bench reads DC sweeps
   with its own reader, which checks the header and every row.

String case in Icarus
   A ``case`` statement on a string matched only its first item in Icarus 13,
   so the parameter reader stored every value as cs and stopped on missing
   parameters. It is an if-else chain now.

Six digits of the capacitor deck
   The capacitor deck printed Cs and Cf with ``echo $&``, which gives six
   digits and rounds each to 0.01 fF. The gain ratio at ss_cold read 0.1389 %
   where it is 0.1381 %, and the model error at tt read 0.0623 mV where it
   is 0.0624 mV. The deck now prints each MIM capacitor with ``numdgt`` set
   to 12.

Planted circuit fault
   Three candidates for a fault that moves a figure of the model left every
   row met, so none of them could stand as a planted fault. The mirror at
   0.25 um (M7 and M8, schematic and layout) gave a worst gain of 61.2 dB
   (ss_hot), the NMOS cascodes at 0.5 um 62.2 dB (ff_hot), and the mirror at
   1 um a reset margin of 65.5 degrees (ss_cold). The gain sits 1.3 to
   1.8 dB lower with either change, so neither side's output resistance sets
   it alone. The planted fault wires one M7 unit as an M8 unit in the layout.
   At tt it moves the held offset from 0.05 to 34.1 mV, the chord gain at
   0.9 V from 2895 to 1709 and p2 from 203 to 171 MHz. The model follows it
   (0.050 mV against the transistors), because it is calibrated on the same
   circuit, and hold_accuracy_tt misses with 34.6 mV.

Sequencer flow
--------------

``make flow`` takes keastep_seq with BIAS_CYCLES = 8 through the stock
OpenROAD flow on sky130_fd_sc_hd into ``build/flow``, and the bench ``flow``
does the same inside each sign-off run. The flow repairs and times two
corners, ss at 1.60 V and -40 C and ff at 1.95 V and -40 C, with a 5 % early
and late derate at both. The outputs are budgeted 2 ns before the next rising
edge, counted from the mean clock arrival of the built tree. en, gain2 and
rst_n are asynchronous and carry a setup bound of 2 ns, 2 ns and 5 ns with no
hold check. gain2 gets the bound of en, so that the edge which samples it
sits where the setup rule assumes. The run of ``signoff sim
signoff/keastep.toml flow --corner tt`` on the sequencer with gain2 and the
new phases gave these figures on the routed layout in 96 s on two cores
(``make flow`` gave the same figures in 118 s, with a transistor run beside
it):

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow
     - 0.383
     - 0.614
   * - fast
     - 1.797
     - 0.142

Detailed routing ends with no violation. The synthesised sequencer has 22
flops (18 dfrtp, 2 dfrtn, and the 2 dfxtp of the mode synchroniser). The
tightest setup path is still the half-clock path from the falling-edge flop
``track_late`` through phi1e to its port, on which the port buffer that the
flow chose (``sky130_fd_sc_hd__clkdlybuf4s15_1``) takes 0.47 ns. The
tightest hold path is now ``mode_meta`` to ``mode_sync``, which has no cell
between the two flops. One OpenSTA session on the final layout gave 1.28 ns
of slack on the bound of gain2 at the slow corner, 0.73 ns of setup slack on
phi1b, and clock-to-output delays within 0.01 ns of each other on phi2,
phi2b and phij (1.92 ns at the slow corner). The 100 C
libraries gave more slack than the -40 C ones on the layout before gain2
(0.627 ns setup at ss and 0.286 ns hold at ff), and have not been read on
this one.

Unconstrained synchroniser input
   The first run bounded en and rst_n with ``set_max_delay`` alone.
   ``check_setup`` then reported both ports without an input delay and the D
   pin of ``enable_meta`` as an unconstrained endpoint, although
   ``report_checks`` timed the bound. Both ports now get an input delay of
   zero on clk, which starts their paths, and ``check_setup`` is clean. The
   bound leaves 1.27 ns of slack on en and 4.53 ns on rst_n at the slow
   corner.

Sequencer bench
---------------

``tb/keastep_seq_tb.sv`` runs keastep_seq around keastep_model with the
typical parameters in ``model/keastep_tt.params``, on the clock of the
transistor benches (rising edges at 2.55 ns plus whole periods). It logs
every output edge and every change of gain2, and compares each sample with
the phase table of the Keastep timing (the sample starts 30 ns before phi1e
falls), each restart with BIAS_CYCLES clocks, each close with one clock after
the last phi2 fall, and every rising edge with the synchroniser (bias_en
follows en as sampled one edge earlier). In gain 2, phi1b and phi2b must
have the edges of phi1 and phi2, and in gain 1 none. phij must rise and fall
with bias_en in gain 1, and never move in gain 2. Outside those windows the
bench holds the levels that apply at every instant:

* no unknown output,
* no phi2 with phi1 or phi1e, no phi2b with phi1b,
* phi1e and phi1b only inside phi1, phi2b and ready only inside phi2,
* phij only in a burst in gain 1,
* phi1b = phi1, phi2b = phi2 and phij low in a burst in gain 2, and phi1b and
  phi2b low with phij high in a burst in gain 1,
* nothing high in sleep or reset.

The bench gives each burst the gain that the design takes (gain2 at the
rising edge two clocks before bias_en rises) and checks it against the
phases at the wake. A burst whose gain2 kept the setup rule must run the
gain that gain2 gives, which the bench checks from the later of the en rise
and the release of rst_n. At each capture edge the model's out must be
known, within 1 mV of its value at the end of the hold, and within 3 mV of
vcm + G(vin - vcm), with G the gain of the burst. vin steps through seven
held levels from 0.65 to 1.15 V, reached through the gain of the burst, so
that gain 2 stays inside 0.775 to 1.025 V. The bench prints one line for each
failure and ends with ``failures = N``.

The scenarios are rows of one table in the bench, each a name and a list of
steps (drive en or gain2, wait for an edge, a sample or a time, assert or
release rst_n, expect a burst of N samples in a gain, expect quiet), and one
task runs the rows in order. A row that cannot be read counts as a failure.

``tb/keastep_seq_reset_tb.sv`` starts with the clock, en, gain2, rst_n and
every register unknown, asserts rst_n, clocks en and gain2 through 0, 1 and x
in reset, and releases rst_n with en low and gain2 unknown for 10 clocks.
It then sets gain2 and wakes a burst of 30 clocks. It reads every output at
each of its changes and 1 ps after each clock edge, and ends with
``unknown_outputs = N``, the number of outputs found unknown or floating.

You run both with ``make logic`` (into ``build/logic``), or inside sign-off
as the bench ``logic``. ``make logic-netlist`` maps the sequencer onto
sky130_fd_sc_hd with Yosys and runs both benches on the cells' functional
models (``-DFUNCTIONAL``, zero delay). The scenarios, and what each burst
must hold, are these:

.. list-table::
   :header-rows: 1

   * - Scenario
     - Samples and gain
   * - en 0.1 ns after a rising edge, as in the wake bench, dropped in the
       hold of the eighth sample, in each gain
     - 8
   * - en dropped 0.3 ns before the third capture edge (gain 2)
     - 3
   * - en dropped 4.2 ns after the second capture edge
     - 3
   * - en dropped in the track of the second sample
     - 2
   * - en raised again in the closing clock, and after the last capture edge
     - 2, then a full restart
   * - Pulses of 6.5 and 5 ns between two rising edges
     - none, no output moves
   * - Pulses of 7 and 1 ns across a rising edge (gain 2)
     - 1
   * - en 0.1 ns before a rising edge, the shortest latency (gain 2)
     - 4
   * - A 5 ns low pulse of en inside a hold
     - burst goes on
   * - A low pulse of en across a capture edge, en high again before the
       sample ends
     - 2, then a full restart
   * - rst_n asserted in a track, in a hold (gain 2) and in the restart
       (gain 2)
     - every output low 1 ps later, then a clean wake
   * - gain2 cleared 1 ns before en, en 0.1 ns after a rising edge
     - 2 in gain 1, the new gain
   * - gain2 set 1 ns before en, en 5 ns after a rising edge, then a wake
       with gain2 steady
     - 2 in gain 1, the old gain, then 1 in gain 2
   * - gain2 cleared 1 ns after en, en 0.1 ns after a rising edge
     - 2 in gain 2, the old gain
   * - gain2 set 1 ns after en, en 9.5 ns after a rising edge
     - 2 in gain 1, the old gain
   * - gain2 set exactly three clocks before en
     - 1 in gain 2
   * - gain2 cleared mid-burst, then a new wake
     - 4 in gain 2, then 1 in gain 1
   * - gain2 set in a 5 ns low pulse of en, then a new wake
     - 3 in gain 1, then 1 in gain 2
   * - gain2 cleared mid-burst, en raised again in the closing clock
     - 2 in gain 2, then 1 in gain 1
   * - gain2 set in reset with en held high
     - 1 in gain 2 after the release
   * - A burst of twelve samples, in each gain
     - 12

A change of gain2 inside the setup window gives one whole burst in one gain.
The design gives the new gain only where the rising edge before the one that
first sees en comes after the change: a change 1 ns before en counts when en
rises within 1 ns after a rising edge, and a change after en never counts.

The run of ``signoff sim signoff/keastep.toml logic --corner tt`` gave
these figures in 26 s:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - failures (36 bursts, 20 in gain 1 and 16 in gain 2, 98 samples
       checked, 2 cut by reset)
     - 0
   * - Bursts that kept the setup rule, and bursts with gain2 changed in its
       window
     - 32 and 4
   * - unknown_outputs
     - 0
   * - First ready after bias_en
     - 130.0 ns
   * - First ready after en, least and largest
     - 140.1 and 149.9 ns
   * - out's move after the capture edge, largest
     - below 0.1 uV
   * - Held error against vcm + G(vin - vcm), largest, gain 1 and gain 2
     - 0.24 and 0.47 mV

The held errors are the model's, with the gain-2 estimates above.
``make logic-netlist`` gave the same counts on 78 cells of sky130_fd_sc_hd
(18 dfrtp, 2 dfrtn and 2 dfxtp). The flow's routed netlist has not been
simulated.

The planted fault ``tests/faults/logic_strobe_early.patch`` moves the strobe
one clock early. On a copy with it applied, the bench counted 346 failures:
three in each of the 98 samples (both ready edges, and no capture edge at
90 ns), and 52 from the first strobes of 34 bursts, which came before the
wake figure. On the bench before gain2, ten other changes of the RTL, each
run once on a copy (slot constants, BIAS_CYCLES = 6, a burst that never
closes, phi1 or phi1e without one of their terms, a register left out of the
reset), gave 2 to 1289 failures each. Nine changes of the mode logic, each run once on a
copy, gave 15 to 454 failures each: the mode latched from the first stage or
from a third one, latched on every clock, inverted, or taken from gain2
directly into phi2b, phij high in both gains, phi1b without its rising-edge
flop or without the mode, and both synchroniser stages reset. Four copies
that left one new flop out of the reset each gave unknown_outputs = 1.

Reset from time zero
   The first bench held rst_n low from time zero. The asynchronous reset saw
   no falling edge, so the falling-edge flop ``track_late`` stayed unknown
   until the first falling clock edge, and phi1 read x from the release at
   5.05 ns to 7.55 ns. The bench now asserts rst_n by an edge at 1 ns. The
   model's burst bench still holds rst_n low from time zero and shows the
   same 2.5 ns of unknown phi1, which the model ignores because it acts only
   on a phase that is exactly 1.

$isunknown of a concatenation
   Icarus 13 returns 1 for ``$isunknown({a, b, c})`` when every bit is 0, so
   the first bench reported an unknown output at every check. Each output is
   now compared with 0 and 1 by ``===``.

First ready against the wake figure
   With en 0.1 ns before a rising edge, bias_en follows 10.1 ns later and
   ready rises 140.1 ns after en, under the 140.2 ns of the worst wake run.
   That run raised en 0.1 ns after an edge (19.9 ns of latency), and every
   event after bias_en is locked to the clock, so the output settles 9.8 ns
   earlier as well. The bench therefore requires the first ready at least
   120.3 ns after bias_en in every burst, and at least 140.2 ns after en only
   where en sits as in the wake bench. The model's check at each capture edge
   covers the settling itself.

en dropped after a capture edge
   The burst ends after the first sample whose capture edge sees en low,
   because the sample's last edge decides from the first synchroniser stage,
   which took en at the capture edge. A drop in the last 10 ns of a sample
   gives one more full sample, and a low pulse of en across a capture edge
   ends the burst although en is high again before the sample ends. bias_en
   then stays low for exactly one clock and a full restart follows. The RTL
   was left as it is, because a later decision would need en unsynchronised.

Short pulses of en
   A pulse that contains no rising edge never reaches the synchroniser and is
   missed. A pulse across a rising edge, even of 1 ns, wakes a whole burst
   of one sample with a full restart.

Scenario that never ends
   A changed sequencer that never closed a burst left the bench waiting for
   bias_en to fall. The bench now stops with a failure after 20 us of
   simulated time.

Unit-delay cell models
   With ``-DUNIT_DELAY=#0.1`` the reset test read all five outputs as x 1 ps
   after rst_n fell, because the cells take two gate delays to pass the reset
   on. The netlist run uses zero-delay functional models, on which the 1 ps
   reads hold.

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
   the bench's 1 kOhm source resistor on vcm 36 uV. The input pair dominates,
   because the output sees its noise times 1/beta, about 2.9.

Noise stretch row, three attempts
   The stretch row asks for 150 uV. Each attempt below ran the noise bench
   with ``--schematic`` at tt and ff_hot on a copy of the design, and none
   was kept. The committed design stays at 270 to 320 uV (extracted).

   1. Input pair twice as wide (M1 and M2 at 128 um): 289 and 334 uV, worse,
      because the larger gate lowers beta from the x node and the flicker
      saving is lost in the noise gain. Hold margin at ss_cold 83.6 degrees.
   2. Input pair twice as long (2 um): 312 and 365 uV, worse for the same
      reason and a lower gm.
   3. 1 pF more at out (a fourth MIM capacitor): 221 and 258 uV, and
      settling at ss_cold moved from 36 to 41 ns. Thermal noise of a
      single-stage loop goes as the square root of kT over beta times the
      load, whatever the gm, so 150 uV needs about 6 pF of effective load
      against 1.65 pF now. Even with the settling margin used up (36 of
      60 ns at ss_cold), that load needs about 2.2 times the input pair's gm,
      or some 440 uA of tail current alone, over the 400 uA limit on active
      current.

   The row stays unmet and is listed in ``signoff/pending`` with its best
   committed figure. The estimate also overstates the flicker part, because
   the reset takes back noise slower than a sample period and ``.noise``
   multiplies it by 1/beta at every frequency. No figure here relies on that.

Mismatch samples of the wake bench
   Mismatch samples take no value from a row's ``at`` list, so every sample
   of the wake bench stopped on the undefined ``vin`` of its ``.ic`` line. The
   ``mismatch`` target names ``--at vin=0.65,1.15`` for the wake bench.

Wake time
   With BIAS_CYCLES at its placeholder of 10, the wake took 152 to 157 ns and
   missed the 150 ns stretch row. The bias restarts in at most 37 ns, so
   BIAS_CYCLES is now 8, which leaves 23 ns beyond the restart and the 20 ns
   of reset settling. The wake takes 132 to 137 ns.

Loop break at the input-pair gates
   Broken at the gates of the input pair on x, the hold loop of the extracted
   macro reads 4.6 to 9.3 degrees less margin than broken at the OTA's output
   cascodes (70.9 against 77.0 degrees at tt, 76.6 against 86.0 at ss_cold).
   The gate break leaves closed the path from out through Cf, x, Cs, p and
   the phi2 gate to vcm and the OTA's inp. With 1 uF added on the bench's vcm
   node the two breaks agree within 0.4 degree, and the reset loop, which has
   no such path, agrees within 0.7 degree. The loop bench reads both breaks.
   The rows stay on the gate break, which the Keastep architecture sets, and
   the output-break figures are printed beside them.

Tolerances of the capacitance tests
   ``pytest.approx`` adds an absolute tolerance of 1e-12 by default, so every
   femtofarad comparison in the capacitance and coupling tests passed for any
   value under 1 pF, zero included. These comparisons now set ``abs=0``, and
   they pass with the readers as they stand.

Planted capacitor case after the macro was drawn
   The first planted case of the caps bench moved Cs from p to vin in
   ``circuit/keastep.sp``. Once the macro was drawn, its patch no longer
   applied, and applied by hand it changed nothing, because the bench reads
   the extraction and never the schematic top. The case is now planted in the
   layout: the replica's metal4 on x runs on over the strip of Cs, which joins
   x to p. The caps bench stops on it, at the resistor that Magic writes
   between the two labels of the joined net.

Run time of the long transients
   On the flat extraction of the macro, a sign-off run of
   ``signoff/keastep.toml`` took 23 minutes on eight cores, which left CI
   with no margin under 30 minutes. The supply run (7.1 us) and the re-entry
   run (2.4 us) took the most, because a transient step of 0.1 ns, given
   without a step limit, also caps every step at 0.1 ns through microseconds
   of sleep. Both benches now allow steps of up to 1 ns, and the edges and
   breakpoints still set the small steps. At tt the supply run went from 5.8
   to 2.2 minutes with every figure within 0.01 %, and the re-entry run from
   3.0 to 1.7 minutes with the wake 0.05 ns shorter. The re-entry bench also
   starts from a burst of one sample instead of five, because only the sleep
   entry after the burst bears on it. ``.ci/run`` on a clean clone with an
   empty HOME then took 20 minutes, 13 of them in the spec check of
   ``signoff/keastep.toml``. Once the function and supply runs saved every
   net of ``keastep`` for the device rows (25 to 45 MB of waveform each), it
   took 20.3 minutes, 18.5 of them in that spec check.

Phase margin past a whole turn
   With vcm fed from 5 kOhm, the hold loop broken at the input-pair gates
   printed a margin of 427 to 434 degrees at the four corners and at ss_cold
   with low capacitance, and the phase_margin row passed on it. The margin
   was read from ngspice's continuous phase (cph). From 5 kOhm the path from
   out through Cf, x, Cs, p and the phi2 gate to vcm and the OTA's inp has
   gain of its own, so the phase of the gate-broken loop leads from a few
   kilohertz on, passes +180 degrees at 5.6 MHz with 20.9 dB of loop gain
   (tt) and reaches +247 degrees at the crossover. The loop deck now writes
   the dB and wrapped phase of all four loops, and ``keastep.loop`` reads
   each margin from the loop gain at its first falling 0 dB crossing,
   reduced by whole turns into -180 to 180 degrees. A loop that lags by more
   than 180 degrees there reads negative. A margin outside that range, a
   loop with no crossover and a loop that is not negative feedback at 10 Hz
   stop the bench. From 1 kOhm every figure is unchanged (70.94 and 76.26
   degrees at tt), and from 5 kOhm the gate break reads 67.1 degrees at tt
   (runs under Runs outside CI). The figures join the deck's log, so the
   model bench reads the same margin. Every vcm source of the loop deck is
   the parameter ``rvcm``.

Parameters of a command bench's decks
   signoff writes a parameter of ``--at`` into the run's header, which a
   command bench includes ahead of its own deck. ngspice keeps the last
   ``.param`` of a name, so the deck's own ``.param rvcm=1k`` won, and a loop
   run with ``--at rvcm=5k`` ran at 1 kOhm without a word. ``keastep.decks``
   now comments out a deck's ``.param`` line for every name that the header
   sets.

Runs outside CI
---------------

These runs were made on the committed design unless an entry names an
earlier one, with the drawn macro simulated as one flat extraction wherever
a bench takes the whole circuit. They gate nothing.

Mismatch
   ``make mismatch`` ran 20 fixed-seed samples of the function bench and of
   the wake bench (at vin = 0.65 and 1.15 V) at tt and ss_cold, in gain 1,
   on the extracted macro (the function half through ``make plots``, which
   runs the same command). No wake sample failed a row. One function sample
   at tt and two at ss_cold held an error over the 3 mV of
   hold_accuracy_tt, a row that the specification judges on nominal
   devices, and none reached the 5 mV of hold_accuracy.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
      * - Worst held error of a sample, least, median and largest (mV)
        - 0.61, 1.71, 4.03
        - 0.95, 1.88, 4.36
      * - Mean held error of a sample, mean and sigma (mV)
        - -0.19, 1.46
        - -0.25, 1.46
      * - Wake at vin = 0.65 V, least to largest (ns)
        - 137.5 to 139.3
        - 141.2 to 142.1
      * - Wake at vin = 1.15 V, least to largest (ns)
        - 137.8 to 139.9
        - 142.7 to 143.9
      * - Bias restart, largest (ns)
        - 35.9
        - 37.7

   The held error spreads like the OTA offset (offset_sigma 1.31 mV over 40
   samples), which the reset leaves in the held output. The wake moves by
   at most 1.1 ns from its nominal figure, because BIAS_CYCLES, not the
   bias, sets it. No sample
   was run in gain 2.

Crossings
   ``make crossings`` ran ota_ac, switch, loop and settle at the corners of
   ``bench/crossings/keastep.toml``: sf and fs at 0 and 100 C (1.71 V, high
   passives), ff at 100 C and 1.71 V, ff at 0 C and 1.89 V, ss at 0 C and
   1.89 V, ss at 0 C with low passives, and ff at 100 C with high passives.
   loop and settle ran on the extracted macro, loop in both gains, ota_ac on
   the extracted OTA and bias, and switch on the extracted gates. Every
   block works and every row that these benches print is met there. The
   tightest cases are the gain at 0.65 V at sf_hot (61.5 dB, against
   62.7 dB at ff_hot), the hold margin at ss at 0 C and 1.89 V (72.4 degrees
   in gain 1 and 71.7 in gain 2, against 73.4 and 72.9 at tt), the reset
   margin at ss with low passives (67.7 degrees in gain 1 and 71.3 in gain 2,
   against 71.9 and 76.0 at ss_cold) and the settling at sf_cold (38.5 ns,
   against 41.3 ns at ss_cold). The switches stay at or under their ss_cold
   resistance (1180 and 1422 Ohm) at every crossing, and the pedestal stays
   within -0.59 to +0.08 mV. No case needed mending, so no row was added.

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
        - Wake 138.4 ns
      * - plot_settling.png
        - settle at ss_cold
        - 41.3 ns up, 39.1 ns down
      * - plot_loop_gain.png
        - loop at tt and ss_cold
        - Hold margin 73.4 and 77.8 deg, reset margin 76.6 and 71.9 deg
      * - plot_held_error.png
        - function at the four corners
        - Worst 0.90 mV, at ss_cold
      * - plot_linearity.png
        - Model at tt, 101 levels, and function at tt
        - Model within 27.4 uV of a straight line
      * - plot_gains.png
        - Model at tt, 101 levels in each gain
        - Slope 0.9989 in gain 1 and 1.992 in gain 2
      * - plot_offset.png
        - offset at tt, 40 samples
        - Sigma 1.31 mV
      * - plot_mismatch.png
        - function at tt and ss_cold, 20 samples
        - Worst 4.03 mV at tt and 4.36 mV at ss_cold
      * - plot_noise.png
        - noise at the four corners
        - 277 uV at tt, 318 uV at ff_hot
      * - plot_supply.png
        - supply at the four corners
        - 299.4 uA active at tt, 11.75 nA in sleep at ff_hot

   Every whole-circuit run above simulates the extracted macro; offset runs
   on the extracted OTA and bias. ``make plots`` took 37 minutes with four
   jobs, most of it in the 42 mismatch runs. The plots were drawn again from
   fresh runs once the switch drivers and the bias's sleep switches were
   redrawn. The offset sigma over the same 40 seeds then moved from 1.51 to
   1.31 mV with the OTA unchanged, and the worst mismatch sample from 3.60 to
   4.03 mV at tt, which suggests that the seeds draw differently now that the
   bias and the drivers hold fewer devices. No mismatch run was made to tell
   the two apart.

Figures of the plots
   ``spec/values.csv`` holds only the rows' figures, so the per-sample and
   per-pin figures were missing there. The script reads them from each run's
   ``post.log`` or ``run.log``. ``signoff sim --samples 20`` also runs the
   nominal corners (42 folders for 40 samples), so sample folders are picked
   by name.

Noise by device
   The extracted devices are renumbered, so the hold-phase shares could not
   be named by instance. The noise command now ends in a summary point of 1,
   which gives each device's integrated noise in the noise2 plot, and each
   extracted unit is matched to its schematic device by model, gate and
   channel nets. The shares must add up to the total within 1 %.

Aspect of the layout pictures
   ``layout/png.py`` raised a short side below 200 pixels to 200 without
   scaling the other, so the OTA (24 by 122 um) was drawn 13 % too wide. The
   scale now takes the larger of 900 pixels on the long side and 200 on the
   short side, and both sides follow it.

Source impedance
   The datasheet had stated 3 kOhm on vin and on vcm as the largest source
   that keeps the held error within 5 mV at every corner, from sweeps of
   ``make source-impedance`` and ``make vcm-impedance`` (1, 2 and 3 kOhm,
   gain 1) on the macro before Cs2, the shields of p2 and the redrawn
   drivers. Nothing ran them again after those changes. On the macro as
   built, the function bench (extracted macro) fails the 5 mV row with 3 kOhm on either
   input (the datasheet, section Source impedance, gives the two runs), and
   ``signoff sim signoff/keastep.toml function --corner tt --at rvcm=5k``
   holds 16.62 mV (sample 3, vin 0.65 V).

   Cause: the figures were carried over from runs of an earlier layout, and
   the 1 kOhm figures they rested on have since risen from 0.32 to 0.51 mV to
   0.61 to 0.90 mV. Fix: the datasheet states 1 kOhm on each, the source of
   every row, and 3 kOhm as seen to fail, and gives the charge per hold from
   the sign-off run (0.369 pC in gain 1 and 0.394 pC in gain 2, at ss_hot).
   No value between 1 and 3 kOhm was run on the macro as built.

Loop with vcm from 5 kOhm
   On the gain-1 macro before Cs2 was added,
   ``signoff sim signoff/keastep.toml loop --corner tt,ss_cold,ss_hot,ff_hot
   --at rvcm=1k,5k -j 1`` and ``signoff sim bench/crossings/keastep.toml loop
   --corner ss_cold_caplow --at rvcm=5k`` ran on the extracted macro, after
   the margins were read at the crossover. Margins in degrees:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Hold, gate break, 1 / 5 kOhm
        - Hold, output break, 1 / 5 kOhm
        - Reset, gate break, 1 / 5 kOhm
      * - tt
        - 70.9 / 67.1
        - 77.0 / 80.0
        - 76.3 / 77.0
      * - ss_cold
        - 76.6 / 73.9
        - 86.0 / 88.9
        - 72.5 / 73.2
      * - ss_hot
        - 71.8 / 67.7
        - 77.9 / 80.8
        - 77.2 / 77.9
      * - ff_hot
        - 71.6 / 67.1
        - 76.2 / 79.2
        - 77.0 / 77.8
      * - ss_cold, low capacitance
        - not run / 71.8
        - not run / 85.9
        - not run / 68.9

   Read from the continuous phase, the same 5 kOhm runs give 427.1, 433.9,
   427.7, 427.1 and 431.8 degrees at the gate break. Note that from 5 kOhm
   the gate-broken loop crosses the negative real axis at 5.6 MHz with 20.9
   dB of gain (tt), so it is not a minimum-phase loop and its margin alone
   does not describe the circuit's stability there. The output break opens the
   vcm path and reads 79.2 to 88.9 degrees.
