* Top with two extracted leaf cells, as the netlist holds them before the top is drawn
.subckt keastep_ota inp inn out vtail vcasn vcasp vdda vss
X0 tail vtail vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.5
X1 tail inn d2 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X2 d1 inp tail vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X3 d2 inn tail vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X4 tail inp d1 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X5 tail inn d2 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X6 d2 inn tail vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X7 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=0 ps=0 w=16 l=1
X8 s5 d5 vdda vdda sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.5
X9 s6 d5 vdda vdda sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.5
X10 out vcasn d2 vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=1
X11 d2 vcasn out vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=1
X12 d5 vcasn d1 vss sky130_fd_pr__nfet_01v8 ad=13.92 pd=97.16 as=13.92 ps=97.16 w=96 l=1
X13 out vcasp s6 vdda sky130_fd_pr__pfet_01v8 ad=2.03 pd=14.29 as=2.03 ps=14.29 w=14 l=0.5
X14 s6 vcasp out vdda sky130_fd_pr__pfet_01v8 ad=2.03 pd=14.29 as=2.03 ps=14.29 w=14 l=0.5
X15 d5 vcasp s5 vdda sky130_fd_pr__pfet_01v8 ad=8.12 pd=57.16 as=8.12 ps=57.16 w=56 l=0.5
X16 out vcasn d2 vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=1
X17 d2 vcasn out vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=1
X18 out vcasp s6 vdda sky130_fd_pr__pfet_01v8 ad=2.03 pd=14.29 as=2.03 ps=14.29 w=14 l=0.5
X19 s6 vcasp out vdda sky130_fd_pr__pfet_01v8 ad=2.03 pd=14.29 as=2.03 ps=14.29 w=14 l=0.5
Cw0 d2 inn 4.22001e-15
Cw1 inn tail 4.75046e-15
Cw2 inn vss 1.07528e-14
Cw3 d1 out 8.77e-18
.ends
* keastep_tgate, extracted by Magic
.subckt keastep_tgate a b on onb vdda vss
X0 a onb b vdda sky130_fd_pr__pfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X1 b on a vss sky130_fd_pr__nfet_01v8 ad=3.1 pd=20.62 as=1.65 ps=10.33 w=10 l=0.15
Cw0 a b 1.14307e-14
Cw1 a onb 1.76803e-15
.ends keastep_tgate
.subckt keastep vcm out vtail vcasn vcasp on onb vdda vss
Xota vcm x out vtail vcasn vcasp vdda vss keastep_ota
Xreset x out on onb vdda vss keastep_tgate
XCf x out sky130_fd_pr__cap_mim_m3_1 w=22.08 l=22.08
Cw_x x vss 10f
.ends keastep
