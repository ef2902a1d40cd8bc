Keastep sampled output noise estimate
.include keastep_probed.sp

* Gain-2 mode with --at gain2=1
.param gain2=0

* Supplies
Vvdda vdda 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Btemp temperature 0 v = temper
Vgain2_level gain2_level 0 {gain2}

* Hold: phi2 closed, x held at DC by a noiseless 1 Mohm bench path from out
Vhvin hvsource 0 0.9 ac 1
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
Vhphi1b hphi1b 0 0
Vhphi2b hphi2b 0 {gain2*dvdd}
Vhphij hphij 0 {(1 - gain2)*dvdd}
Xhold hvin hvcm href hen hphi1 hphi1e hphi2 hphi1b hphi2b hphij hout vdda dvdd 0 hx hx hout keastep_probed
Rhdc hout hx 1Meg noisy=0
Chload hout 0 1p

* Reset: phi1 and phi1e closed, the noise that x keeps when the reset opens
Vrvin rvsource 0 0.9 ac 1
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
Vrphi1b rphi1b 0 {gain2*dvdd}
Vrphi2b rphi2b 0 0
Vrphij rphij 0 {(1 - gain2)*dvdd}
Xreset rvin rvcm rref ren rphi1 rphi1e rphi2 rphi1b rphi2b rphij rout vdda dvdd 0 rx rx rout keastep_probed
Crload rout 0 1p

.control
op
let kelvin = v(temperature) + 273.15

* Take the kT/C of sampling onto Cs, at its nominal 1 pF, before the noise runs change the plot
* In gain 2 the charge sampled onto Cs and Cs2 (2 pF) reaches out through Cf,
* which gives sqrt(2) times the output noise of gain 1.
let sampling_v = sqrt(1.380649e-23 * kelvin * 1e12 * (1 + v(gain2_level)))
set sampling_noise = "$&sampling_v"
let hold_out = v(hout)
let reset_out = v(rout)
if abs(hold_out - 0.9) gt 0.05 | abs(reset_out - 0.9) gt 0.05
  echo "error: out sits at $&hold_out V in hold and $&reset_out V in reset, not at vcm"
  quit 1
end

* Integrate the output noise of both configurations
* The 1 after the hold sweep makes ngspice keep each device's integrated noise
* in the noise2 plot, which print writes to hold_devices.txt for the datasheet.
noise v(hout) vhvin dec 20 10k 10G 1
set hold_noise = "$&onoise_total"
print all > hold_devices.txt
noise v(rout) vrvin dec 20 10k 10G
set reset_noise = "$&onoise_total"
let hold_v = $hold_noise
let reset_v = $reset_noise

* Add the kT/C of sampling
let sampling_v = $sampling_noise
let total_v = sqrt(sampling_v^2 + hold_v^2 + reset_v^2)
let noise_uv = total_v * 1e6
let sampling_uv = sampling_v * 1e6
let hold_uv = hold_v * 1e6
let reset_uv = reset_v * 1e6
echo "sampling_uv = $&sampling_uv"
echo "hold_uv = $&hold_uv"
echo "reset_uv = $&reset_uv"
echo "noise_uv = $&noise_uv"
.endc
.end
