* Keastep sample-and-hold
.subckt keastep vin vcm iref en phi1 phi1e phi2 phi1b phi2b phij out vdda dvdd vss

* Amplifier and bias
Xota vcm x out vtail vcasn vcasp vdda vss keastep_ota
Xbias iref bias_en bias_enb vtail vcasn vcasp vdda vss keastep_bias

* Gate phases, one driver each
Xdrive_enable en bias_en bias_enb dvdd vss keastep_driver
Xdrive_phi1 phi1 phi1_n phi1_p dvdd vss keastep_driver
Xdrive_phi1e phi1e phi1e_n phi1e_p dvdd vss keastep_driver
Xdrive_phi2 phi2 phi2_n phi2_p dvdd vss keastep_driver

* Gain-2 phases and the join gate, whose charge never reaches the held output
Xdrive_phi1b phi1b phi1b_n phi1b_p dvdd vss keastep_driver_small
Xdrive_phi2b phi2b phi2b_n phi2b_p dvdd vss keastep_driver_small
Xdrive_phij phij phij_n phij_p dvdd vss keastep_driver_small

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

* Gain-2 plate p2: sampled with p in gain 2, joined to x for a whole gain-1 burst
* In gain 1 both plates of Cs2 then sit on x, so it holds no charge and adds
* only p2's parasitics to x. The join gate has the reset dummy's size.
Xswitch_phi1b p2 vin2 phi1b_n phi1b_p vdda vss keastep_tgate

* Feed of the phi1b gate, cut from vin and clamped to vcm in a gain-1 burst
* In gain 1 p2 sits on x, and the 11.5 fF that the open phi1b gate couples
* from its input to p2 carried every move of vin in the hold into the held
* output (5 to 7 mV for a 0.5 V step). The clamp holds vin2 still instead.
* The two gates in parallel are closed for a whole gain-2 burst and in sleep.
Xswitch_vin2_1 vin vin2 phij_p phij_n vdda vss keastep_tgate
Xswitch_vin2_2 vin vin2 phij_p phij_n vdda vss keastep_tgate
Xclamp_vin2 vin2 vcm phij_n phij_p vdda vss keastep_tgate_clamp
Xswitch_phi2b p2 vcm phi2b_n phi2b_p vdda vss keastep_tgate
Xswitch_join x p2 phij_n phij_p vdda vss keastep_tgate_dummy
Xclamp_p2 p2 vcm bias_enb bias_en vdda vss keastep_tgate_clamp

* Cs, Cs2 and Cf, 1 pF each as two 0.5 pF units, top plates on x to keep the bottom-plate parasitic off the summing node
* The six units share one centroid, and the reset gate's and the wiring's
* coupling from x to out, which adds to Cf, is copied by replicas from x to p
* and from x to p2, so both held gains hold at every capacitance corner.
* make extract prints them.
XCs_a x p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCs_b x p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCs2_a x p2 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCs2_b x p2 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCf_a x out sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCf_b x out sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* vcm decoupling, 3 pF so that it stays above 2 pF at the low capacitance corner
* Units of the same size, so that they can stand as the array's edge dummies
XCvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCvcm3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCvcm4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCvcm5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCvcm6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
.ends keastep
