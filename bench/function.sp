Keastep burst with every held sample scored
.include $ROOT/bench/keastep_burst.sp

* Enable 0.1 ns after a rising clock edge, dropped in the hold of the eighth sample
* The burst must end after that sample, so its strobe is the last one scored.
Ven en 0 pwl(0 0 52.6n 0 52.7n {dvdd} 877.6n {dvdd} 877.7n 0)

* Full-scale input sequence, each level changed 30 ns into a hold phase
Vvin vsource 0 pwl(0 0.65 192.7n 0.65 193.7n 1.15 292.7n 1.15 293.7n 0.65 392.7n 0.65 393.7n 0.8
+ 492.7n 0.8 493.7n 0.95 592.7n 0.95 593.7n 1.0 692.7n 1.0 693.7n 1.15 792.7n 1.15 793.7n 0.9)

* Resistance of the vcm source, for the charge that it delivers
.csparam vcm_ohm={rvcm}

.control
save v(vsource) v(out) v(clk) v(bias_en) v(phi1) v(phi2) v(ready) v(vcmsource)
save v(xdut.phi1_n) v(xdut.phi1_p) v(xdut.phi1e_n) v(xdut.phi1e_p) v(xdut.phi2_n) v(xdut.phi2_p)
+ v(xdut.phi1b_n) v(xdut.phi1b_p) v(xdut.phi2b_n) v(xdut.phi2b_p) v(xdut.p) v(xdut.p2) v(xdut.x) v(vin) v(vcm)
* Save every net of keastep, which the measurement lists from the netlist that is simulated
setcs keastep_nets = ( `env PYTHONPATH=$ROOT python3 -m keastep.device_range --nets` )
save $keastep_nets
tran 0.1n 960n

* Write the resistance as a column beside the waveforms
let rvcm = vcm_ohm + 0*time
set wr_singlescale
set wr_vecnames
wrdata function.dat v(vsource) v(out) v(clk) v(bias_en) v(phi1) v(phi2) v(ready)
+ v(xdut.phi1_n) v(xdut.phi1_p) v(xdut.phi1e_n) v(xdut.phi1e_p) v(xdut.phi2_n) v(xdut.phi2_p)
+ v(xdut.phi1b_n) v(xdut.phi1b_p) v(xdut.phi2b_n) v(xdut.phi2b_p) v(xdut.p) v(xdut.p2) v(xdut.x) v(vin) v(vcm)
+ v(vcmsource) rvcm

* Write the nets of keastep, for the voltage range of each device
wrdata function_nodes.dat $keastep_nets
.endc
.end
