* keastep, extracted flat with the schematic's net names
.subckt keastep vin vcm iref en phi1 phi1e phi2 phi1b phi2b phij out vdda dvdd vss
X0 xota_d2 x xota_tail vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X1 x phi1e_n out vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X2 x p sky130_fd_pr__cap_mim_m3_1 l=15.7 w=15.7
X3 p x sky130_fd_pr__cap_mim_m3_1 l=15.7 w=15.7
X4 out x sky130_fd_pr__cap_mim_m3_1 l=22.08 w=22.08
X6 x p2 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X5 vcm vss sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
C0 x out 1.14307e-14
C1 out x 0.35fF
C2 x p 0.2f
C3 p x
+ 9.5e-16
C4 x vss 27.4f
C5 x xota_d2 4.22f
C6 out xota_d5 0.21f
C7 p2 x 1.3f
C8 x p2 0.05f
.ends keastep
