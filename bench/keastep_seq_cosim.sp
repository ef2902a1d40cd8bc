* Keastep sequencer co-simulation

.subckt keastep_seq_cosim clk rst_n en gain2 bias_en phi1 phi1e phi2 phi1b phi2b phij ready dvdd vss

* Sense the inputs
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(gain2 vss)]
+ [clk_logic rst_n_logic en_logic gain2_logic] keastep_seq_sense
.model keastep_seq_sense adc_bridge in_low={dvdd/2} in_high={dvdd/2}
+ rise_delay=1p fall_delay=1p

* Run the sequencer
* Name the compiled file from $ROOT, because signoff runs each bench in a
* separate folder. It is built by make rtl. Icarus takes the vectors in the
* module's port order, inputs and outputs apart.
asequencer [clk_logic rst_n_logic en_logic gain2_logic]
+ [bias_en_logic phi1_logic phi1e_logic phi2_logic phi1b_logic phi2b_logic phij_logic ready_logic]
+ keastep_seq_icarus
.model keastep_seq_icarus d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/keastep_seq.vvp"] delay=1p

* Convert to analog levels
aoutputs [bias_en_logic phi1_logic phi1e_logic phi2_logic phi1b_logic phi2b_logic phij_logic ready_logic]
+ [bias_en_ramp phi1_ramp phi1e_ramp phi2_ramp phi1b_ramp phi2b_ramp phij_ramp ready_ramp] keastep_seq_levels
.model keastep_seq_levels dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=100p t_fall=100p

* Buffer through kit cells
xbias_en bias_en_ramp vss vss dvdd dvdd bias_en sky130_fd_sc_hd__buf_2
xphi1 phi1_ramp vss vss dvdd dvdd phi1 sky130_fd_sc_hd__buf_2
xphi1e phi1e_ramp vss vss dvdd dvdd phi1e sky130_fd_sc_hd__buf_2
xphi2 phi2_ramp vss vss dvdd dvdd phi2 sky130_fd_sc_hd__buf_2
xphi1b phi1b_ramp vss vss dvdd dvdd phi1b sky130_fd_sc_hd__buf_2
xphi2b phi2b_ramp vss vss dvdd dvdd phi2b sky130_fd_sc_hd__buf_2
xphij phij_ramp vss vss dvdd dvdd phij sky130_fd_sc_hd__buf_2
xready ready_ramp vss vss dvdd dvdd ready sky130_fd_sc_hd__buf_2

.ends keastep_seq_cosim
