Keastep wake when en returns during the sleep entry
.include $ROOT/bench/keastep_burst.sp

* Burst of one sample, after which bias_en falls at 232.8 ns
* en returns 0.1 ns after a rising clock edge, reentry after that fall. The
* drivers' hold stacks meet their headers 520 ns after the fall at ff_hot,
* 840 ns at tt, 1070 ns at ss_cold and 1220 ns at ss_hot, extracted. Of wakes
* from 300 ns to 1.6 us after the fall, the latest were the slowest by about
* 1 ns, so the bench keeps the ss_hot crossing, which also lands inside the
* entry at every other corner.
.param reentry = 1220n
.param second = {232.6n + reentry}
Ven en 0 pwl(0 0 52.6n 0 52.7n {dvdd} 152.6n {dvdd} 152.7n 0 {second} 0 {second + 0.1n} {dvdd})

* Sample the far side of vcm in the first burst, then vin
.param far = {vin < 0.9 ? 1.15 : 0.65}
Vvin vsource 0 pwl(0 {far} 240n {far} 241n {vin})

* Tail current sense, as in the wake bench
Xtail_sense tail_sense xdut.vtail 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vtail_sense tail_sense 0 0.25

* Steps of at most 1 ns: the default limit of 0.1 ns made the run 1.8 times
* longer, and moved the wake at tt by 0.05 ns
* The second burst runs to the capture of its fourth sample, because the wake
* is read against samples 2 to 4, as in the burst bench.
.tran 0.1n {second + 480n} 0 1n

.control
save v(clk) v(en) v(bias_en) v(phi1e) v(phi2) v(ready) v(out) i(vtail_sense) v(xdut.vcasn) v(xdut.vcasp)
save v(xdut.phi1_n) v(xdut.phi1_p) v(xdut.phi1e_n) v(xdut.phi1e_p) v(xdut.phi2_n) v(xdut.phi2_p)
+ v(xdut.phi1b_n) v(xdut.phi1b_p) v(xdut.phi2b_n) v(xdut.phi2b_p) v(xdut.p) v(xdut.p2) v(xdut.x) v(vin) v(vcm)
save v(xdut.xdrive_enable.sleep) v(xdut.xdrive_enable.top) v(xdut.xdrive_phi2.sleep) v(xdut.xdrive_phi2.top)
run
set wr_singlescale
set wr_vecnames
let tail_sense = -i(vtail_sense)
wrdata wake_reentry.dat v(clk) v(en) v(bias_en) v(phi1e) v(phi2) v(ready) v(out) tail_sense v(xdut.vcasn) v(xdut.vcasp)
+ v(xdut.phi1_n) v(xdut.phi1_p) v(xdut.phi1e_n) v(xdut.phi1e_p) v(xdut.phi2_n) v(xdut.phi2_p)
+ v(xdut.phi1b_n) v(xdut.phi1b_p) v(xdut.phi2b_n) v(xdut.phi2b_p) v(xdut.p) v(xdut.p2) v(xdut.x) v(vin) v(vcm)
+ v(xdut.xdrive_enable.sleep) v(xdut.xdrive_enable.top) v(xdut.xdrive_phi2.sleep) v(xdut.xdrive_phi2.top)
.endc
.end
