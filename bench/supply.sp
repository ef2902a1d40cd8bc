Keastep supply current in a burst and in sleep
.include $ROOT/bench/keastep_burst.sp

* Burst of five samples, then sleep for 6.4 us, because the sleep current keeps decaying for microseconds
* In gain 2 (--at gain2=1) the input steps over the gain-2 range, and the run
* ends after the burst, because only the active current is read there.
.param reach={0.25/(1 + gain2)}
.param supply_stop={gain2 ? 700n : 7100n}
Ven en 0 pwl(0 0 52.6n 0 52.7n {dvdd} 552.6n {dvdd} 552.7n 0)
Vvin vsource 0 pwl(0 {0.9 - reach} 192.7n {0.9 - reach} 193.7n {0.9 + reach} 292.7n {0.9 + reach} 293.7n 0.9)

* Steps of at most 1 ns: the default limit of 0.1 ns made the run 2.6 times
* longer, and moved no figure at tt by more than 0.01 %
.tran 0.1n {supply_stop} 0 1n

.control
save v(bias_en) v(phi2) i(vvdda) i(vdvdd_dut)
* Save every net of keastep, which the measurement lists from the netlist that is simulated
setcs keastep_nets = ( `env PYTHONPATH=$ROOT python3 -m keastep.device_range --nets` )
save $keastep_nets
run

* Take the current into each of keastep's supply pins
let ivdda = -i(vvdda)
let idvdd = -i(vdvdd_dut)
set wr_singlescale
set wr_vecnames
wrdata supply.dat ivdda idvdd v(bias_en) v(phi2)

* Write the nets of keastep, for the voltage range of each device
wrdata supply_nodes.dat $keastep_nets
.endc
.end
