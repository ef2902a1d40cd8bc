Keastep supply current in a burst and in sleep
.include $ROOT/bench/keastep_burst.sp

* Burst of five samples, then sleep for 6.4 us, because the sleep current keeps decaying for microseconds
Ven en 0 pwl(0 0 52.6n 0 52.7n {dvdd} 552.6n {dvdd} 552.7n 0)
Vvin vsource 0 pwl(0 0.65 192.7n 0.65 193.7n 1.15 292.7n 1.15 293.7n 0.9)

.control
save v(bias_en) v(phi2) i(vvdda) i(vdvdd_dut)
* Steps of at most 1 ns: the default limit of 0.1 ns made the run 2.6 times
* longer, and moved no figure at tt by more than 0.01 %
tran 0.1n 7100n 0 1n

* Take the current into each of keastep's supply pins
let ivdda = -i(vvdda)
let idvdd = -i(vdvdd_dut)
set wr_singlescale
set wr_vecnames
wrdata supply.dat ivdda idvdd v(bias_en) v(phi2)
.endc
.end
