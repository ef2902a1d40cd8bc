* Keastep OTA operating point, schematic only

* supplies and enables
Vdda vdda 0 {vdd}
Ven en 0 {dvdd}
Venb enb 0 0
Vcm cm 0 0.9
Vtarget_mid target_mid 0 0.9

* OTA held at 0.9 V
Iref_mid 0 iref_mid 10u
Rref_mid iref_mid 0 5meg
Cref_mid iref_mid 0 2p
Xbias_mid iref_mid en enb vtail_mid vcasn_mid vcasp_mid vdda 0 keastep_bias
Vin_mid in_mid 0 0.9
Rin_mid in_mid inp_mid 1k
Xota_mid inp_mid inn_mid out_mid vtail_mid vcasn_mid vcasp_mid vdda 0 keastep_ota
Cload_mid out_mid 0 1p
Eloop_mid fb_mid cm out_mid target_mid 1
Rloop_mid fb_mid inn_mid 1g
Cloop_mid inn_mid 0 1

.control
set num_threads=1
op
if abs(v(out_mid) - 0.9) > 0.003
  echo "error: out_mid is not at 900 mV"
  quit 1
end

* collect VDS - Vdsat of M0 to M8
let m0 = abs(@m.xota_mid.xm0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_mid.xm0.msky130_fd_pr__nfet_01v8[vdsat])
let m1 = abs(@m.xota_mid.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_mid.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let m2 = abs(@m.xota_mid.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_mid.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let m3 = abs(@m.xota_mid.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_mid.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let m4 = abs(@m.xota_mid.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_mid.xm4.msky130_fd_pr__nfet_01v8[vdsat])
let m5 = abs(@m.xota_mid.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota_mid.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let m6 = abs(@m.xota_mid.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota_mid.xm6.msky130_fd_pr__pfet_01v8[vdsat])
let m7 = abs(@m.xota_mid.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota_mid.xm7.msky130_fd_pr__pfet_01v8[vdsat])
let m8 = abs(@m.xota_mid.xm8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota_mid.xm8.msky130_fd_pr__pfet_01v8[vdsat])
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
let m0_margin_mv = m0*1000
let m1_margin_mv = m1*1000
let m2_margin_mv = m2*1000
let m3_margin_mv = m3*1000
let m4_margin_mv = m4*1000
let m5_margin_mv = m5*1000
let m6_margin_mv = m6*1000
let m7_margin_mv = m7*1000
let m8_margin_mv = m8*1000
echo "m0_margin_mv = $&m0_margin_mv"
echo "m1_margin_mv = $&m1_margin_mv"
echo "m2_margin_mv = $&m2_margin_mv"
echo "m3_margin_mv = $&m3_margin_mv"
echo "m4_margin_mv = $&m4_margin_mv"
echo "m5_margin_mv = $&m5_margin_mv"
echo "m6_margin_mv = $&m6_margin_mv"
echo "m7_margin_mv = $&m7_margin_mv"
echo "m8_margin_mv = $&m8_margin_mv"
echo "sat_margin_mv = $&sat_margin_mv"
if sat_margin_mv <= 0
  echo "error: an OTA device is out of saturation at 0.9 V, worst VDS - Vdsat is $&sat_margin_mv mV"
  quit 1
end

* operating figures
let gm1_ms = @m.xota_mid.xm1.msky130_fd_pr__nfet_01v8[gm]*1000
let gm7_ms = @m.xota_mid.xm7.msky130_fd_pr__pfet_01v8[gm]*1000
let itail_ua = abs(@m.xota_mid.xm0.msky130_fd_pr__nfet_01v8[id])*1e6
let d5_headroom_mv = (v(xota_mid.d5) - v(xota_mid.tail) - abs(@m.xota_mid.xm1.msky130_fd_pr__nfet_01v8[vdsat]) - abs(@m.xota_mid.xm3.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "gm1_ms = $&gm1_ms"
echo "gm7_ms = $&gm7_ms"
echo "itail_ua = $&itail_ua"
echo "d5_headroom_mv = $&d5_headroom_mv"

.endc
.end
