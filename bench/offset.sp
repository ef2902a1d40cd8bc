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

* check VDS of M0 to M8 from labelled nets, as in ota_ac
let vds_floor = 0.05
let vds = vector(9)
let vds[0] = v(xota.tail)
let vds[1] = v(xota.d1) - v(xota.tail)
let vds[2] = v(xota.d2) - v(xota.tail)
let vds[3] = v(xota.d5) - v(xota.d1)
let vds[4] = v(out) - v(xota.d2)
let vds[5] = v(xota.s5) - v(xota.d5)
let vds[6] = v(xota.s6) - v(out)
let vds[7] = v(vdda) - v(xota.s5)
let vds[8] = v(vdda) - v(xota.s6)
let vds_least_mv = vecmin(vds)*1000
echo "vds_least_mv = $&vds_least_mv"
if vecmin(vds) < vds_floor
  echo "error: an OTA device has $&vds_least_mv mV across it, so it is out of saturation"
  quit 1
end

echo "vos_mv = $&vos_mv"
.endc
.end
