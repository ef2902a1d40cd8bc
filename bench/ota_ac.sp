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

* check VDS of M0 to M8 at 0.9 V from labelled nets
* A device under the floor is in its linear region whatever its inversion
* level. Margins to Vdsat need instance reads, so they are in ota_op, which
* runs on the schematic only.
let vds_floor = 0.05
let vds = vector(9)
let vds[0] = v(xota_mid.tail)
let vds[1] = v(xota_mid.d1) - v(xota_mid.tail)
let vds[2] = v(xota_mid.d2) - v(xota_mid.tail)
let vds[3] = v(xota_mid.d5) - v(xota_mid.d1)
let vds[4] = v(out_mid) - v(xota_mid.d2)
let vds[5] = v(xota_mid.s5) - v(xota_mid.d5)
let vds[6] = v(xota_mid.s6) - v(out_mid)
let vds[7] = v(vdda) - v(xota_mid.s5)
let vds[8] = v(vdda) - v(xota_mid.s6)
let vds_least_mv = vecmin(vds)*1000
echo "vds_least_mv = $&vds_least_mv"
if vecmin(vds) < vds_floor
  echo "error: an OTA device has $&vds_least_mv mV across it at 0.9 V, so it is out of saturation"
  quit 1
end

* read the gain at 1 Hz and 10 Hz, far below the dominant pole
ac dec 1 1 10
let gain_mid_all = db(v(out_mid)/v(in_mid))
let gain_low_all = db(v(out_low)/v(in_low))
let gain_high_all = db(v(out_high)/v(in_high))
let gain_mid_db = gain_mid_all[0]
let gain_low_db = gain_low_all[0]
let gain_high_db = gain_high_all[0]

* fail when the DC loop still acts at 1 Hz
let droop = vecmax(abs(gain_mid_all - gain_mid_db)) + vecmax(abs(gain_low_all - gain_low_db)) + vecmax(abs(gain_high_all - gain_high_db))
if droop > 0.05
  echo "error: the gain changes by $&droop dB between 1 Hz and 10 Hz, so the DC loop is not open"
  quit 1
end

* take the lowest gain over the held range
let gain_db = gain_mid_db
if gain_low_db < gain_db
  let gain_db = gain_low_db
end
if gain_high_db < gain_db
  let gain_db = gain_high_db
end
echo "gain_mid_db = $&gain_mid_db"
echo "gain_low_db = $&gain_low_db"
echo "gain_high_db = $&gain_high_db"
echo "gain_db = $&gain_db"
.endc
.end
