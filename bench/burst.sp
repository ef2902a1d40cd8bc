Keastep burst with the wake, every held sample and the settling of the last
.include $ROOT/bench/keastep_burst.sp

* Samples 1 to 4 at vin, one end of the mode's range, and 5 to 7 stepping full scale
* The row sets vin, and --at gain2=1 runs the gain-2 mode, whose range is
* 0.775 to 1.025 V. Sample 5 holds through a full-scale step of vin 30 ns
* into its hold. The other steps come just after a capture edge, so that the
* samples that the wake is read against (2 to 4), and samples 4 and 6, whose
* difference is the memory of the last hold, see none.
.param vin=0.775
.param far={1.8 - vin}
Vvin vsource 0 pwl(0 {vin} 513.7n {vin} 514.7n {far} 592.7n {far} 593.7n {vin} 713.7n {vin} 714.7n {far})

* Enable 0.1 ns after a rising clock edge, dropped in the hold of the seventh sample
Ven en 0 pwl(0 0 52.6n 0 52.7n {dvdd} 777.6n {dvdd} 777.7n 0)

* Start out and x at the rail farther from vin, which the sleep clamps must undo
.param far_rail = {vin < 0.9 ? vdd : 0}
.ic v(out)={far_rail} v(xdut.x)={far_rail}

* Hold the clock high after the capture edge of the seventh sample, so that its hold lasts 150 ns more
* The settling of its step is read against the output at the end of that hold.
.param clock_pulses=82 clock_pause=150n

* Resistance of the vcm source, for the charge that it delivers
.csparam vcm_ohm={rvcm}

.control
save v(vsource) v(vcmsource) v(out) v(clk) v(en) v(bias_en) v(phi1) v(phi1e) v(phi2) v(ready)
save v(xdut.phi1_n) v(xdut.phi1_p) v(xdut.phi1e_n) v(xdut.phi1e_p) v(xdut.phi2_n) v(xdut.phi2_p)
save v(xdut.phi1b_n) v(xdut.phi1b_p) v(xdut.phi2b_n) v(xdut.phi2b_p) v(xdut.p) v(xdut.p2) v(xdut.x) v(vin) v(vcm)
tran 0.1n 1000n

* Write the resistance as a column beside the waveforms
let rvcm = vcm_ohm + 0*time
set wr_singlescale
set wr_vecnames
wrdata burst.dat v(vsource) v(vcmsource) v(out) v(clk) v(en) v(bias_en) v(phi1) v(phi1e) v(phi2) v(ready)
+ v(xdut.phi1_n) v(xdut.phi1_p) v(xdut.phi1e_n) v(xdut.phi1e_p) v(xdut.phi2_n) v(xdut.phi2_p)
+ v(xdut.phi1b_n) v(xdut.phi1b_p) v(xdut.phi2b_n) v(xdut.phi2b_p) v(xdut.p) v(xdut.p2) v(xdut.x) v(vin) v(vcm) rvcm
.endc
.end
