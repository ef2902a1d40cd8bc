Keastep wake from enable to a settled held sample
.include $ROOT/bench/keastep_burst.sp

* Enable 0.1 ns after a rising clock edge
Ven en 0 pwl(0 0 52.6n 0 52.7n {dvdd})
Vvin vsource 0 {vin}

* Start out and x at the rail farther from vin, which the sleep clamps must undo
.param far_rail = {vin < 0.9 ? vdd : 0}
.ic v(out)={far_rail} v(xdut.x)={far_rail}

.control
save v(en) v(bias_en) v(phi1e) v(phi2) v(ready) v(out) v(xdut.vtail) v(xdut.vcasn) v(xdut.vcasp)
save v(xdut.phi1_n) v(xdut.phi1_p) v(xdut.phi1e_n) v(xdut.phi1e_p) v(xdut.phi2_n) v(xdut.phi2_p) v(xdut.p) v(xdut.x) v(vin) v(vcm)
tran 0.1n 940n
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(en) v(bias_en) v(phi1e) v(phi2) v(ready) v(out) v(xdut.vtail) v(xdut.vcasn) v(xdut.vcasp)
+ v(xdut.phi1_n) v(xdut.phi1_p) v(xdut.phi1e_n) v(xdut.phi1e_p) v(xdut.phi2_n) v(xdut.phi2_p) v(xdut.p) v(xdut.x) v(vin) v(vcm)
.endc
.end
