* The same top drawn and extracted flat, with the schematic's net names
.subckt keastep vcm out vtail vcasn vcasp on onb vdda vss
X0 xota_tail vtail vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.5
X1 xota_tail x xota_d2 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X2 xota_d1 vcm xota_tail vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X3 xota_d2 x xota_tail vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X4 xota_tail vcm xota_d1 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X5 xota_tail x xota_d2 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X6 xota_d2 x xota_tail vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X7 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=0 ps=0 w=16 l=1
X8 xota_s5 xota_d5 vdda vdda sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.5
X9 xota_s6 xota_d5 vdda vdda sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.5
X10 out vcasn xota_d2 vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=1
X11 x onb out vdda sky130_fd_pr__pfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X12 out on x vss sky130_fd_pr__nfet_01v8 ad=3.1 pd=20.62 as=1.65 ps=10.33 w=10 l=0.15
X13 x out sky130_fd_pr__cap_mim_m3_1 w=22.08 l=22.08
X14 xota_d2 vcasn out vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=1
X15 xota_d5 vcasn xota_d1 vss sky130_fd_pr__nfet_01v8 ad=13.92 pd=97.16 as=13.92 ps=97.16 w=96 l=1
X16 out vcasp xota_s6 vdda sky130_fd_pr__pfet_01v8 ad=2.03 pd=14.29 as=2.03 ps=14.29 w=14 l=0.5
X17 xota_s6 vcasp out vdda sky130_fd_pr__pfet_01v8 ad=2.03 pd=14.29 as=2.03 ps=14.29 w=14 l=0.5
X18 xota_d5 vcasp xota_s5 vdda sky130_fd_pr__pfet_01v8 ad=8.12 pd=57.16 as=8.12 ps=57.16 w=56 l=0.5
X19 out vcasn xota_d2 vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=1
X20 xota_d2 vcasn out vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=1
X21 out vcasp xota_s6 vdda sky130_fd_pr__pfet_01v8 ad=2.03 pd=14.29 as=2.03 ps=14.29 w=14 l=0.5
X22 xota_s6 vcasp out vdda sky130_fd_pr__pfet_01v8 ad=2.03 pd=14.29 as=2.03 ps=14.29 w=14 l=0.5
C0 xota_d2 x 4.22001e-15
C1 x xota_tail 4.75046e-15
C2 x vss 1.07528e-14
C3 xota_d1 out 8.77e-18
C4 x out 1.14307e-14
C5 x onb 1.76803e-15
C6 x vss 10f
.ends keastep
