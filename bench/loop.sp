Keastep loop gain in hold and reset
.include keastep_probed.sp

* Gain-2 mode with --at gain2=1
.param gain2=0

* Supplies
Vvdda vdda 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Source impedance of every vcm feed, 1 kOhm unless a run sets rvcm (--at rvcm=5k)
.param rvcm=1k

* Two breaks of each loop
* The rows read each loop broken at the input-pair gates on x, where the Keastep
* architecture places the break. In hold, out also reaches the OTA's inp through
* Cf, Cs, the phi2 gate and vcm, a path that the gate break leaves closed, so each
* loop is also read broken at the OTA's output cascodes, which every path passes.

* Hold broken at the gates: phi2 closed, x held at DC by a 1 Mohm bench path from out
* The path makes beta 1 below about 10 kHz and leaves the capacitive beta from
* about 1 MHz on, so the low-frequency check reads the loop at 10 Hz, where
* beta is 1 and A is flat. A capacitive beta with A still flat (a 1 Gohm path
* read at 5 kHz) puts the broken loop about 2 dB under A times beta, because d2
* follows out at low frequency and closes a local loop through the input
* pair's Cgd that no break at the gates opens.
Vhvin hvsource 0 0.9
Rhvin hvsource hvin 1k
Vhvcm hcsource 0 0.9
Rhvcm hcsource hvcm {rvcm}
Ihref 0 href 10u
Rhref href 0 5Meg
Chref href 0 2p
Vhen hen 0 {dvdd}
Vhphi1 hphi1 0 0
Vhphi1e hphi1e 0 0
Vhphi2 hphi2 0 {dvdd}
Vhphi1b hphi1b 0 0
Vhphi2b hphi2b 0 {gain2*dvdd}
Vhphij hphij 0 {(1 - gain2)*dvdd}
Xhold hvin hvcm href hen hphi1 hphi1e hphi2 hphi1b hphi2b hphij hout vdda dvdd 0 hx hxg hxo keastep_probed
Vhtie hout hxo 0
Rhdc hout hx 1Meg
Chload hout 0 1p
Vhprobe hxg hx dc 0 ac 0
Ihprobe 0 hx dc 0 ac 0
Ihbeta 0 hout dc 0 ac 0

* Reset broken at the gates: phi1 and phi1e closed, the unity-gain loop through the real reset gate
Vrvin rvsource 0 0.9
Rrvin rvsource rvin 1k
Vrvcm rcsource 0 0.9
Rrvcm rcsource rvcm {rvcm}
Irref 0 rref 10u
Rrref rref 0 5Meg
Crref rref 0 2p
Vren ren 0 {dvdd}
Vrphi1 rphi1 0 {dvdd}
Vrphi1e rphi1e 0 {dvdd}
Vrphi2 rphi2 0 0
Vrphi1b rphi1b 0 {gain2*dvdd}
Vrphi2b rphi2b 0 0
Vrphij rphij 0 {(1 - gain2)*dvdd}
Xreset rvin rvcm rref ren rphi1 rphi1e rphi2 rphi1b rphi2b rphij rout vdda dvdd 0 rx rxg rxo keastep_probed
Vrtie rout rxo 0
Crload rout 0 1p
Vrprobe rxg rx dc 0 ac 0
Irprobe 0 rx dc 0 ac 0

* Hold broken at the output cascodes, with the gates on x
Vhovin hovsource 0 0.9
Rhovin hovsource hovin 1k
Vhovcm hocsource 0 0.9
Rhovcm hocsource hovcm {rvcm}
Ihoref 0 horef 10u
Rhoref horef 0 5Meg
Choref horef 0 2p
Vhoen hoen 0 {dvdd}
Vhophi1 hophi1 0 0
Vhophi1e hophi1e 0 0
Vhophi2 hophi2 0 {dvdd}
Vhophi1b hophi1b 0 0
Vhophi2b hophi2b 0 {gain2*dvdd}
Vhophij hophij 0 {(1 - gain2)*dvdd}
Xholdout hovin hovcm horef hoen hophi1 hophi1e hophi2 hophi1b hophi2b hophij hoout vdda dvdd 0 hox hox hoxo keastep_probed
Rhodc hoout hox 1Meg
Choload hoout 0 1p
Vhoprobe hoout hoxo dc 0 ac 0
Ihoprobe 0 hoxo dc 0 ac 0

* Reset broken at the output cascodes
Vrovin rovsource 0 0.9
Rrovin rovsource rovin 1k
Vrovcm rocsource 0 0.9
Rrovcm rocsource rovcm {rvcm}
Iroref 0 roref 10u
Rroref roref 0 5Meg
Croref roref 0 2p
Vroen roen 0 {dvdd}
Vrophi1 rophi1 0 {dvdd}
Vrophi1e rophi1e 0 {dvdd}
Vrophi2 rophi2 0 0
Vrophi1b rophi1b 0 {gain2*dvdd}
Vrophi2b rophi2b 0 0
Vrophij rophij 0 {(1 - gain2)*dvdd}
Xresetout rovin rovcm roref roen rophi1 rophi1e rophi2 rophi1b rophi2b rophij roout vdda dvdd 0 rox rox roxo keastep_probed
Croload roout 0 1p
Vroprobe roout roxo dc 0 ac 0
Iroprobe 0 roxo dc 0 ac 0

.control
op

* Check the operating point of every loop
let hold_out = v(hout)
let reset_out = v(rout)
let hold_x = v(hx)
let hold_output_out = v(hoout)
let reset_output_out = v(roout)
let hold_output_x = v(hox)
echo "hold_out_v = $&hold_out"
echo "reset_out_v = $&reset_out"
if abs(hold_out - 0.9) gt 0.05
  echo "error: out sits at $&hold_out V in hold, not at vcm, so the loop is not biased"
  quit 1
end
if abs(reset_out - 0.9) gt 0.05
  echo "error: out sits at $&reset_out V in reset, not at vcm, so the loop is not biased"
  quit 1
end
if abs(hold_x - 0.9) gt 0.05
  echo "error: x sits at $&hold_x V in hold, so the OTA input is not at vcm"
  quit 1
end
if abs(hold_output_out - 0.9) gt 0.05 | abs(hold_output_x - 0.9) gt 0.05
  echo "error: out and x sit at $&hold_output_out and $&hold_output_x V in hold with the output break, not at vcm"
  quit 1
end
if abs(reset_output_out - 0.9) gt 0.05
  echo "error: out sits at $&reset_output_out V in reset with the output break, not at vcm"
  quit 1
end

* Inject a voltage, then a current, at both breaks
* The gate break sits between x and the input-pair gates, and the output break
* between the cascodes and out.
alter vhprobe ac = 1
alter vrprobe ac = 1
alter vhoprobe ac = 1
alter vroprobe ac = 1
ac dec 40 10 10G
let hold_tv = -v(hx)/v(hxg)
let reset_tv = -v(rx)/v(rxg)
let hold_output_tv = -v(hoxo)/v(hoout)
let reset_output_tv = -v(roxo)/v(roout)
alter vhprobe ac = 0
alter vrprobe ac = 0
alter vhoprobe ac = 0
alter vroprobe ac = 0
alter ihprobe ac = 1
alter irprobe ac = 1
alter ihoprobe ac = 1
alter iroprobe ac = 1
ac dec 40 10 10G
let hold_ti = -(1 + i(vhprobe))/i(vhprobe)
let reset_ti = -(1 + i(vrprobe))/i(vrprobe)
let hold_output_ti = -(1 + i(vhoprobe))/i(vhoprobe)
let reset_output_ti = -(1 + i(vroprobe))/i(vroprobe)

* Drive out with the probes shorted, so x/out is the feedback factor with the gates on x
alter ihprobe ac = 0
alter irprobe ac = 0
alter ihoprobe ac = 0
alter iroprobe ac = 0
alter ihbeta ac = 1
ac dec 40 10 10G
let hold_feedback = mag(v(hx)/v(hout))

* Combine both injections into the loop gain
setplot ac1
let hold_t = (hold_tv*ac2.hold_ti - 1)/(hold_tv + ac2.hold_ti + 2)
let reset_t = (reset_tv*ac2.reset_ti - 1)/(reset_tv + ac2.reset_ti + 2)
let hold_db = db(hold_t)
let reset_db = db(reset_t)
let hold_phase = 180/pi*ph(hold_t)
let reset_phase = 180/pi*ph(reset_t)
let hold_output_t = (hold_output_tv*ac2.hold_output_ti - 1)/(hold_output_tv + ac2.hold_output_ti + 2)
let reset_output_t = (reset_output_tv*ac2.reset_output_ti - 1)/(reset_output_tv + ac2.reset_output_ti + 2)
let hold_output_db = db(hold_output_t)
let reset_output_db = db(reset_output_t)
let hold_output_phase = 180/pi*ph(hold_output_t)
let reset_output_phase = 180/pi*ph(reset_output_t)

* Check that every loop is negative feedback with gain at low frequency
let hold_lf_db = hold_db[0]
let reset_lf_db = reset_db[0]
let hold_lf_phase = hold_phase[0]
let reset_lf_phase = reset_phase[0]
let hold_output_lf_db = hold_output_db[0]
let reset_output_lf_db = reset_output_db[0]
let hold_output_lf_phase = hold_output_phase[0]
let reset_output_lf_phase = reset_output_phase[0]
echo "hold_lf_gain_db = $&hold_lf_db"
echo "reset_lf_gain_db = $&reset_lf_db"
echo "hold_output_lf_gain_db = $&hold_output_lf_db"
echo "reset_output_lf_gain_db = $&reset_output_lf_db"
if hold_lf_db lt 40 | abs(hold_lf_phase) gt 30
  echo "error: the hold loop has $&hold_lf_db dB at $&hold_lf_phase deg at low frequency"
  quit 1
end
if reset_lf_db lt 40 | abs(reset_lf_phase) gt 30
  echo "error: the reset loop has $&reset_lf_db dB at $&reset_lf_phase deg at low frequency"
  quit 1
end
if hold_output_lf_db lt 40 | abs(hold_output_lf_phase) gt 30
  echo "error: the hold loop broken at the output has $&hold_output_lf_db dB at $&hold_output_lf_phase deg at low frequency"
  quit 1
end
if reset_output_lf_db lt 40 | abs(reset_output_lf_phase) gt 30
  echo "error: the reset loop broken at the output has $&reset_output_lf_db dB at $&reset_output_lf_phase deg at low frequency"
  quit 1
end

* Read the hold feedback factor at low frequency, and between the DC path and the crossover
setplot ac3
let beta_lf = hold_feedback[0]
meas ac beta_hold find hold_feedback at=3e6
echo "beta_lf = $&beta_lf"
echo "beta_hold = $&beta_hold"

* Write every loop gain for the margins and the datasheet plots
* The phases are wrapped, and keastep.loop reads each margin from this file
* after the run, because the continuous phase (cph) can step by a whole turn
* at the notch that the vcm path makes.
setplot ac1
set wr_singlescale
set wr_vecnames
wrdata loop.dat hold_db hold_phase reset_db reset_phase hold_output_db hold_output_phase reset_output_db reset_output_phase
.endc
.end
