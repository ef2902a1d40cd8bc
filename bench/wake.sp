Keastep wake from enable to a settled held sample
.include $ROOT/bench/keastep_burst.sp

* Enable 0.1 ns after a rising clock edge
Ven en 0 pwl(0 0 52.6n 0 52.7n {dvdd})
Vvin vsource 0 {vin}

* Start out and x at the rail farther from vin, which the sleep clamps must undo
.param far_rail = {vin < 0.9 ? vdd : 0}
.ic v(out)={far_rail} v(xdut.x)={far_rail}

* Tail current sense, a small copy of M0 on vtail with its drain held near the tail node
* It loads vtail with 2.5 % of the gate of M0 and gives the restart band as a current.
Xtail_sense tail_sense xdut.vtail 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vtail_sense tail_sense 0 0.25

.control
save v(clk) v(en) v(bias_en) v(phi1e) v(phi2) v(ready) v(out) i(vtail_sense) v(xdut.vcasn) v(xdut.vcasp)
save v(xdut.phi1_n) v(xdut.phi1_p) v(xdut.phi1e_n) v(xdut.phi1e_p) v(xdut.phi2_n) v(xdut.phi2_p)
+ v(xdut.phi1b_n) v(xdut.phi1b_p) v(xdut.phi2b_n) v(xdut.phi2b_p) v(xdut.p) v(xdut.p2) v(xdut.x) v(vin) v(vcm)
* Steps of at most 0.2 ns: at tt the wake and the bias restart moved by at
* most 0.01 % against the default limit of 0.1 ns, in 80 % of the time
tran 0.1n 940n 0 0.2n
set wr_singlescale
set wr_vecnames
let tail_sense = -i(vtail_sense)
wrdata wake.dat v(clk) v(en) v(bias_en) v(phi1e) v(phi2) v(ready) v(out) tail_sense v(xdut.vcasn) v(xdut.vcasp)
+ v(xdut.phi1_n) v(xdut.phi1_p) v(xdut.phi1e_n) v(xdut.phi1e_p) v(xdut.phi2_n) v(xdut.phi2_p)
+ v(xdut.phi1b_n) v(xdut.phi1b_p) v(xdut.phi2b_n) v(xdut.phi2b_p) v(xdut.p) v(xdut.p2) v(xdut.x) v(vin) v(vcm)
.endc
.end
