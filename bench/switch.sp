Keastep switch bench

* Supplies
Vvdda vdda 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vclosed closed 0 {dvdd}

* Gates at the sizes placed in keastep, each closed by its own driver
Xdrive_sample closed sample_n sample_p dvdd 0 keastep_driver
Xdrive_hold closed hold_n hold_p dvdd 0 keastep_driver
Xdrive_reset closed reset_n reset_p dvdd 0 keastep_driver
Xsample level sample_b sample_n sample_p vdda 0 keastep_tgate
Xhold level hold_b hold_n hold_p vdda 0 keastep_tgate
Xreset level reset_b reset_n reset_p vdda 0 keastep_tgate
Xreset_dummy level level reset_p reset_n vdda 0 keastep_tgate_dummy

* Sweep level, 1 mV across each gate
Vlevel level 0 0.9
Vprobe_sample sample_b level 1m
Vprobe_hold hold_b level 1m
Vprobe_reset reset_b level 1m

* Reset gate and its dummy opening onto the 2 pF that x sees, out held at 0.9 V
Vphase phase 0 dc {dvdd} pulse({dvdd} 0 5n 100p 100p 20n 40n)
Rphase phase phase_in 1k
Xdrive_pedestal phase_in pedestal_n pedestal_p dvdd 0 keastep_driver
Xpedestal x out pedestal_n pedestal_p vdda 0 keastep_tgate
Xpedestal_dummy x x pedestal_p pedestal_n vdda 0 keastep_tgate_dummy
Cx x 0 2p
Vout out 0 0.9

* Phase line wire loads as in keastep
Cw_sample_n sample_n 0 15f
Cw_sample_p sample_p 0 15f
Cw_hold_n hold_n 0 15f
Cw_hold_p hold_p 0 15f
Cw_reset_n reset_n 0 15f
Cw_reset_p reset_p 0 15f
Cw_pedestal_n pedestal_n 0 15f
Cw_pedestal_p pedestal_p 0 15f

.control
echo "switch: sweeping Ron from 0.6 to 1.2 V"
dc Vlevel 0.6 1.2 0.005

* Check that every driver holds its gate fully closed
let rail = v(dvdd)[0]
let gate_n_low = minimum(v(sample_n)) lt 0.98*rail or minimum(v(hold_n)) lt 0.98*rail or minimum(v(reset_n)) lt 0.98*rail
let gate_p_high = maximum(v(sample_p)) gt 0.02*rail or maximum(v(hold_p)) gt 0.02*rail or maximum(v(reset_p)) gt 0.02*rail
if gate_n_low or gate_p_high
  echo "error: a driver does not reach its rails, so the gates are not fully closed"
  quit 1
end

* Take Ron at 0.9 V (point 60) and the worst from 0.65 to 1.15 V (points 10 to 110)
let ron_sample = 1m/abs(i(Vprobe_sample))
let ron_hold = 1m/abs(i(Vprobe_hold))
let ron_reset = 1m/abs(i(Vprobe_reset))
let reset_ohm = ron_reset[60]
let sample_ohm = maximum(ron_sample[10,110])
if maximum(ron_hold[10,110]) gt sample_ohm
  let sample_ohm = maximum(ron_hold[10,110])
end
set ron_reset_value = $&reset_ohm
set ron_sample_value = $&sample_ohm

echo "switch: opening the reset gate onto 2 pF"

* Tighten reltol for the transient, because 1e-4 leaves about 10 uV of error on a pedestal of tens of uV
option reltol=1e-5
tran 2p 10n
linearize v(x)
let x_closed = v(x)[2450]
let x_open = v(x)[4750]

* Refer the charge on the 2 pF of x to the held output through Cf = 1 pF
let pedestal = 1000*(x_open - x_closed)*2

echo "ron_reset_ohm = $ron_reset_value"
echo "ron_sample_ohm = $ron_sample_value"
echo "pedestal_mv = $&pedestal"
.endc
.end
