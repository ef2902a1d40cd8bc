Keastep loop gain in hold and reset
.include keastep_probed.sp

* Supplies
Vvdda vdda 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Hold: phi2 closed, x held at DC by a 1 Mohm bench path from out
* The path makes beta 1 below about 10 kHz and leaves the capacitive beta from
* about 1 MHz on, so the low-frequency check reads the loop at 10 Hz, where
* beta is 1 and A is flat. A capacitive beta with A still flat (a 1 Gohm path
* read at 5 kHz) puts the broken loop about 2 dB under A times beta, because d2
* follows out at low frequency and closes a local loop through the input
* pair's Cgd that no break at the gates opens.
Vhvin hvsource 0 0.9
Rhvin hvsource hvin 1k
Vhvcm hcsource 0 0.9
Rhvcm hcsource hvcm 1k
Ihref 0 href 10u
Rhref href 0 5Meg
Chref href 0 2p
Vhen hen 0 {dvdd}
Vhphi1 hphi1 0 0
Vhphi1e hphi1e 0 0
Vhphi2 hphi2 0 {dvdd}
Xhold hvin hvcm href hen hphi1 hphi1e hphi2 hout vdda dvdd 0 hx hxg keastep_probed
Rhdc hout hx 1Meg
Chload hout 0 1p
Vhprobe hxg hx dc 0 ac 0
Ihprobe 0 hx dc 0 ac 0
Ihbeta 0 hout dc 0 ac 0

* Reset: phi1 and phi1e closed, the unity-gain loop through the real reset gate
Vrvin rvsource 0 0.9
Rrvin rvsource rvin 1k
Vrvcm rcsource 0 0.9
Rrvcm rcsource rvcm 1k
Irref 0 rref 10u
Rrref rref 0 5Meg
Crref rref 0 2p
Vren ren 0 {dvdd}
Vrphi1 rphi1 0 {dvdd}
Vrphi1e rphi1e 0 {dvdd}
Vrphi2 rphi2 0 0
Xreset rvin rvcm rref ren rphi1 rphi1e rphi2 rout vdda dvdd 0 rx rxg keastep_probed
Crload rout 0 1p
Vrprobe rxg rx dc 0 ac 0
Irprobe 0 rx dc 0 ac 0

.control
op

* Check the operating point of both loops
let hold_out = v(hout)
let reset_out = v(rout)
let hold_x = v(hx)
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

* Inject a voltage, then a current, between x and the input-pair gates
alter vhprobe ac = 1
alter vrprobe ac = 1
ac dec 40 10 10G
let hold_tv = -v(hx)/v(hxg)
let reset_tv = -v(rx)/v(rxg)
alter vhprobe ac = 0
alter vrprobe ac = 0
alter ihprobe ac = 1
alter irprobe ac = 1
ac dec 40 10 10G
let hold_ti = -(1 + i(vhprobe))/i(vhprobe)
let reset_ti = -(1 + i(vrprobe))/i(vrprobe)

* Drive out with the probe shorted, so x/out is the feedback factor with the gates on x
alter ihprobe ac = 0
alter irprobe ac = 0
alter ihbeta ac = 1
ac dec 40 10 10G
let hold_feedback = mag(v(hx)/v(hout))

* Combine both injections into the loop gain
setplot ac1
let hold_t = (hold_tv*ac2.hold_ti - 1)/(hold_tv + ac2.hold_ti + 2)
let reset_t = (reset_tv*ac2.reset_ti - 1)/(reset_tv + ac2.reset_ti + 2)
let hold_db = db(hold_t)
let reset_db = db(reset_t)
let hold_phase = 180/pi*cph(hold_t)
let reset_phase = 180/pi*cph(reset_t)

* Check that both loops are negative feedback with gain at low frequency
let hold_lf_db = hold_db[0]
let reset_lf_db = reset_db[0]
let hold_lf_phase = hold_phase[0]
let reset_lf_phase = reset_phase[0]
echo "hold_lf_gain_db = $&hold_lf_db"
echo "reset_lf_gain_db = $&reset_lf_db"
if hold_lf_db lt 40 | abs(hold_lf_phase) gt 30
  echo "error: the hold loop has $&hold_lf_db dB at $&hold_lf_phase deg at low frequency"
  quit 1
end
if reset_lf_db lt 40 | abs(reset_lf_phase) gt 30
  echo "error: the reset loop has $&reset_lf_db dB at $&reset_lf_phase deg at low frequency"
  quit 1
end

* Read the crossover and its phase
meas ac hold_fc when hold_db=0 fall=1
meas ac reset_fc when reset_db=0 fall=1
meas ac hold_cross find hold_phase at=hold_fc
meas ac reset_cross find reset_phase at=reset_fc
let pm_hold = 180 + hold_cross
let pm_reset = 180 + reset_cross
let fc_hold = hold_fc/1e6
let fc_reset = reset_fc/1e6
echo "pm_hold_deg = $&pm_hold"
echo "pm_reset_deg = $&pm_reset"
echo "fc_hold_mhz = $&fc_hold"
echo "fc_reset_mhz = $&fc_reset"

* Read the hold feedback factor at low frequency, and between the DC path and the crossover
setplot ac3
let beta_lf = hold_feedback[0]
meas ac beta_hold find hold_feedback at=3e6
echo "beta_lf = $&beta_lf"
echo "beta_hold = $&beta_hold"

* Write both loop gains for the datasheet plots
setplot ac1
set wr_singlescale
set wr_vecnames
wrdata loop.dat hold_db hold_phase reset_db reset_phase
.endc
.end
