Keastep burst with every held sample scored
.include $ROOT/bench/keastep_burst.sp

* Enable 0.1 ns after a rising clock edge
Ven en 0 pwl(0 0 52.6n 0 52.7n {dvdd})

* Full-scale input sequence, each level changed 30 ns into a hold phase
Vvin vsource 0 pwl(0 0.65 212.7n 0.65 213.7n 1.15 312.7n 1.15 313.7n 0.65 412.7n 0.65 413.7n 0.8
+ 512.7n 0.8 513.7n 0.95 612.7n 0.95 613.7n 1.0 712.7n 1.0 713.7n 1.15 812.7n 1.15 813.7n 0.9)

.control
save v(vsource) v(out) v(phi1) v(phi2) v(ready)
save v(xdut.phi1_n) v(xdut.phi1_p) v(xdut.phi1e_n) v(xdut.phi1e_p) v(xdut.phi2_n) v(xdut.phi2_p) v(xdut.p) v(xdut.x) v(vin) v(vcm)
tran 0.1n 960n
set wr_singlescale
set wr_vecnames
wrdata function.dat v(vsource) v(out) v(phi1) v(phi2) v(ready)
+ v(xdut.phi1_n) v(xdut.phi1_p) v(xdut.phi1e_n) v(xdut.phi1e_p) v(xdut.phi2_n) v(xdut.phi2_p) v(xdut.p) v(xdut.x) v(vin) v(vcm)
.endc
.end
