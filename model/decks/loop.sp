* Keastep model: hold loop crossover, phase margin and feedback factor

* Supplies
Vvdda vdda 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Hold configuration with x held at DC by 1 Mohm from out
Vvin vsource 0 0.9
Rvin vsource vin 1k
Vvcm vcmsource 0 0.9
Rvcm vcmsource vcm 1k
Iref 0 iref 10u
Rref iref 0 5Meg
Cref iref 0 2p
Ven en 0 {dvdd}
Vphi1 phi1 0 0
Vphi1e phi1e 0 0
Vphi2 phi2 0 {dvdd}
Xhold vin vcm iref en phi1 phi1e phi2 out vdda dvdd 0 ota x keastep_probed
Rdc out x 1Meg
Cload out 0 1p
Vprobe out ota dc 0 ac 0
Iprobe 0 ota dc 0 ac 0

.control
set num_threads=1
op
let out_v = v(out)
echo "hold_out_v = $&out_v"
if abs(out_v - 0.9) gt 0.05
  echo "error: out sits at $&out_v V in hold, so the loop is not biased"
  quit 1
end

* Inject a voltage, then a current, at the OTA output
alter vprobe ac = 1
ac dec 40 10 10G
let tv = -v(ota)/v(out)
let feedback = mag(v(x)/v(out))
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 10G
let ti = -(1 + i(vprobe))/i(vprobe)
setplot ac1
let loop = (tv*ac2.ti - 1)/(tv + ac2.ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)

* Read the crossover, its phase and the feedback factor
meas ac crossover when loop_db=0 fall=1
meas ac cross_phase find loop_phase at=crossover
meas ac beta find feedback at=3e6
let margin = 180 + cross_phase
echo "crossover_hz = $&crossover"
echo "margin_deg = $&margin"
echo "beta = $&beta"
.endc
.end
