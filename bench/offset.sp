* Keastep OTA input offset

* supplies and enables
Vdda vdda 0 {vdd}
Ven en 0 {dvdd}
Venb enb 0 0

* bias from the bench reference
Iref 0 iref 10u
Rref iref 0 5meg
Cref iref 0 2p
Xbias iref en enb vtail vcasn vcasp vdda 0 keastep_bias

* OTA in unity gain at vcm
Vin in 0 0.9
Rin in inp 1k
Xota inp out out vtail vcasn vcasp vdda 0 keastep_ota
Cload out 0 1p

.control
set num_threads=1
op

* check the operating point
let vos_mv = (v(out) - v(inp))*1000
if abs(vos_mv) > 50
  echo "error: out is $&vos_mv mV away from inp, so the OTA is not in linear feedback"
  quit 1
end
let m0 = abs(@m.xota.xm0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm0.msky130_fd_pr__nfet_01v8[vdsat])
let m1 = abs(@m.xota.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let m2 = abs(@m.xota.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let m3 = abs(@m.xota.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let m4 = abs(@m.xota.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm4.msky130_fd_pr__nfet_01v8[vdsat])
let m5 = abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let m6 = abs(@m.xota.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm6.msky130_fd_pr__pfet_01v8[vdsat])
let m7 = abs(@m.xota.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm7.msky130_fd_pr__pfet_01v8[vdsat])
let m8 = abs(@m.xota.xm8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm8.msky130_fd_pr__pfet_01v8[vdsat])
let margins = vector(9)
let margins[0] = m0
let margins[1] = m1
let margins[2] = m2
let margins[3] = m3
let margins[4] = m4
let margins[5] = m5
let margins[6] = m6
let margins[7] = m7
let margins[8] = m8
let sat_margin_mv = vecmin(margins)*1000
echo "sat_margin_mv = $&sat_margin_mv"
if sat_margin_mv <= 0
  echo "error: an OTA device is out of saturation, worst VDS - Vdsat is $&sat_margin_mv mV"
  quit 1
end

echo "vos_mv = $&vos_mv"
.endc
.end
