* Keastep OTA open-loop gain

* supplies and enables
Vdda vdda 0 {vdd}
Ven en 0 {dvdd}
Venb enb 0 0
Vcm cm 0 0.9

* output targets
Vtarget_mid target_mid 0 0.9
Vtarget_low target_low 0 0.65
Vtarget_high target_high 0 1.15

* OTA held at 0.9 V
Iref_mid 0 iref_mid 10u
Rref_mid iref_mid 0 5meg
Cref_mid iref_mid 0 2p
Xbias_mid iref_mid en enb vtail_mid vcasn_mid vcasp_mid vdda 0 keastep_bias
Vin_mid in_mid 0 0.9 ac 1
Rin_mid in_mid inp_mid 1k
Xota_mid inp_mid inn_mid out_mid vtail_mid vcasn_mid vcasp_mid vdda 0 keastep_ota
Cload_mid out_mid 0 1p
Eloop_mid fb_mid cm out_mid target_mid 1
Rloop_mid fb_mid inn_mid 1g
Cloop_mid inn_mid 0 1

* OTA held at 0.65 V
Iref_low 0 iref_low 10u
Rref_low iref_low 0 5meg
Cref_low iref_low 0 2p
Xbias_low iref_low en enb vtail_low vcasn_low vcasp_low vdda 0 keastep_bias
Vin_low in_low 0 0.9 ac 1
Rin_low in_low inp_low 1k
Xota_low inp_low inn_low out_low vtail_low vcasn_low vcasp_low vdda 0 keastep_ota
Cload_low out_low 0 1p
Eloop_low fb_low cm out_low target_low 1
Rloop_low fb_low inn_low 1g
Cloop_low inn_low 0 1

* OTA held at 1.15 V
Iref_high 0 iref_high 10u
Rref_high iref_high 0 5meg
Cref_high iref_high 0 2p
Xbias_high iref_high en enb vtail_high vcasn_high vcasp_high vdda 0 keastep_bias
Vin_high in_high 0 0.9 ac 1
Rin_high in_high inp_high 1k
Xota_high inp_high inn_high out_high vtail_high vcasn_high vcasp_high vdda 0 keastep_ota
Cload_high out_high 0 1p
Eloop_high fb_high cm out_high target_high 1
Rloop_high fb_high inn_high 1g
Cloop_high inn_high 0 1

.control
set num_threads=1
op

* check that each output sits at its level
let out_mid_mv = v(out_mid)*1000
let out_low_mv = v(out_low)*1000
let out_high_mv = v(out_high)*1000
echo "out_mid_mv = $&out_mid_mv"
echo "out_low_mv = $&out_low_mv"
echo "out_high_mv = $&out_high_mv"
if abs(v(out_mid) - 0.9) > 0.003
  echo "error: out_mid is $&out_mid_mv mV, not 900 mV"
  quit 1
end
if abs(v(out_low) - 0.65) > 0.003
  echo "error: out_low is $&out_low_mv mV, not 650 mV"
  quit 1
end
if abs(v(out_high) - 1.15) > 0.003
  echo "error: out_high is $&out_high_mv mV, not 1150 mV"
  quit 1
end

* collect VDS - Vdsat of M0 to M8 at 0.9 V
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

* operating figures at 0.9 V
let gm1_ms = @m.xota_mid.xm1.msky130_fd_pr__nfet_01v8[gm]*1000
let gm7_ms = @m.xota_mid.xm7.msky130_fd_pr__pfet_01v8[gm]*1000
let itail_ua = abs(@m.xota_mid.xm0.msky130_fd_pr__nfet_01v8[id])*1e6
let d5_headroom_mv = (v(xota_mid.d5) - v(xota_mid.tail) - abs(@m.xota_mid.xm1.msky130_fd_pr__nfet_01v8[vdsat]) - abs(@m.xota_mid.xm3.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "gm1_ms = $&gm1_ms"
echo "gm7_ms = $&gm7_ms"
echo "itail_ua = $&itail_ua"
echo "d5_headroom_mv = $&d5_headroom_mv"

* read the gain at 1 Hz and 10 Hz, far below the dominant pole
ac dec 1 1 10
let gain_all = db(v(out_mid)/v(in_mid))
let gain_low_all = db(v(out_low)/v(in_low))
let gain_high_all = db(v(out_high)/v(in_high))
let gain_db = gain_all[0]
let gain_low_db = gain_low_all[0]
let gain_high_db = gain_high_all[0]

* fail when the DC loop still acts at 1 Hz
let droop = vecmax(abs(gain_all - gain_db)) + vecmax(abs(gain_low_all - gain_low_db)) + vecmax(abs(gain_high_all - gain_high_db))
if droop > 0.05
  echo "error: the gain changes by $&droop dB between 1 Hz and 10 Hz, so the DC loop is not open"
  quit 1
end
echo "gain_db = $&gain_db"
echo "gain_low_db = $&gain_low_db"
echo "gain_high_db = $&gain_high_db"
.endc
.end
