* keastep schematic over extracted cells
.subckt keastep vin vcm iref en phi1 phi1e phi2 phi1b phi2b phij out vdda dvdd vss
Xota vcm x out vtail vcasn vcasp vdda vss keastep_ota
Xswitch_phi1 p vin phi1_n phi1_p vdda vss keastep_tgate
Xswitch_reset x out phi1e_n phi1e_p vdda vss keastep_tgate
Xswitch_dummy x x phi1e_p phi1e_n vdda vss keastep_tgate_dummy
Xreplica p x phi1e_n phi1e_p vdda vss keastep_replica
XCs x p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCf x out sky130_fd_pr__cap_mim_m3_1 w=22.08 l=22.08
XCs2 x p2 sky130_fd_pr__cap_mim_m3_1 w=22.15 l=22.15
Cw_p2 p2 x 11f
Cw_x x vss 10f
Cw_direct out x 0.5f
.ends keastep
