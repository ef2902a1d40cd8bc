* Keastep sample-and-hold
.subckt keastep vin vcm iref en phi1 phi1e phi2 out vdda dvdd vss

* Amplifier and bias
Xota vcm x out vtail vcasn vcasp vdda vss keastep_ota
Xbias iref bias_en bias_enb vtail vcasn vcasp vdda vss keastep_bias

* Gate phases, one driver each
Xdrive_enable en bias_en bias_enb dvdd vss keastep_driver
Xdrive_phi1 phi1 phi1_n phi1_p dvdd vss keastep_driver
Xdrive_phi1e phi1e phi1e_n phi1e_p dvdd vss keastep_driver
Xdrive_phi2 phi2 phi2_n phi2_p dvdd vss keastep_driver

* Sampling, hold and reset switches, 1.2 kOhm at 0.9 V at ss_cold
Xswitch_phi1 p vin phi1_n phi1_p vdda vss keastep_tgate
Xswitch_phi2 p vcm phi2_n phi2_p vdda vss keastep_tgate
Xswitch_reset x out phi1e_n phi1e_p vdda vss keastep_tgate

* Half-size dummy on x, closed in antiphase, takes back the charge that the reset gate leaves on x.
* Without it the held output carries about -2 mV at tt and -11 mV at ff_hot.
Xswitch_dummy x x phi1e_p phi1e_n vdda vss keastep_tgate_dummy

* Sleep clamps to vcm, about 12 kOhm at ss_cold
* x, p and out would otherwise float in sleep, and a wake from a rail kicks them
* past the supply across the switch oxides. Off, the clamp on x sits at vcm at
* both ends, so it leaks next to nothing onto the summing node.
Xclamp_x x vcm bias_enb bias_en vdda vss keastep_tgate_clamp
Xclamp_p p vcm bias_enb bias_en vdda vss keastep_tgate_clamp
Xclamp_out out vcm bias_enb bias_en vdda vss keastep_tgate_clamp

* Cs and Cf, 1 pF each, top plates on x to keep the bottom-plate parasitic off the summing node
* Both are drawn alike. The reset gate and the wiring couple x to out, which
* adds to Cf, so the layout couples x to p by as much, which adds to Cs, and
* the ratio then holds at every capacitance corner. make extract prints it.
XCs x p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf x out sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* vcm decoupling, 3 pF so that it stays above 2 pF at the low capacitance corner
XCvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCvcm3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends keastep
