Keastep loop gain in hold and reset
.include build/bench/keastep_probed.sp

* Supplies
Vvdda vdda 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Hold: phi2 closed, x held at DC by a 1 Mohm bench path from out, which leaves the loop below 160 kHz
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
Xhold hvin hvcm href hen hphi1 hphi1e hphi2 hout vdda dvdd 0 hota hx keastep_probed
Rhdc hout hx 1Meg
Chload hout 0 1p
Vhprobe hout hota dc 0 ac 0
Ihprobe 0 hota dc 0 ac 0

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
Xreset rvin rvcm rref ren rphi1 rphi1e rphi2 rout vdda dvdd 0 rota rx keastep_probed
Crload rout 0 1p
Vrprobe rout rota dc 0 ac 0
Irprobe 0 rota dc 0 ac 0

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

* Inject a voltage, then a current, at the OTA output
alter vhprobe ac = 1
alter vrprobe ac = 1
ac dec 40 10 10G
let hold_tv = -v(hota)/v(hout)
let reset_tv = -v(rota)/v(rout)
let hold_feedback = mag(v(hx)/v(hout))
alter vhprobe ac = 0
alter vrprobe ac = 0
alter ihprobe ac = 1
alter irprobe ac = 1
ac dec 40 10 10G
let hold_ti = -(1 + i(vhprobe))/i(vhprobe)
let reset_ti = -(1 + i(vrprobe))/i(vrprobe)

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

* Read the hold loop's feedback factor, between the 1 Mohm corner and the crossover
meas ac beta_hold find hold_feedback at=3e6
echo "beta_hold = $&beta_hold"

* Write both loop gains for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata loop.dat hold_db hold_phase reset_db reset_phase
.endc
.end
