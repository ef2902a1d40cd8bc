* The cells of bench caps, extracted
.subckt keastep_tgate a b on onb vdda vss
X0 a on b vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X1 b onb a vdda sky130_fd_pr__pfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
Cw0 a b 11.4f
Cw1 a on 0.7f
.ends keastep_tgate

* Inner nets named x and out stay inside the cell
.subckt keastep_ota inp inn out vtail vcasn vcasp vdda vss
X0 tail inn d2 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
C0 inn out 0.2f
C1 inp out 7f
C2 x out 50f
C3 inn x 40f
.ends keastep_ota

.subckt keastep_tgate_dummy a b on onb vdda vss
C0 a b 3f
.ends keastep_tgate_dummy

* Two levels: a gate of its own inside
.subckt keastep_replica a b on onb vdda vss
Xgate a b on onb vdda vss keastep_tgate
C0 a b 0.1f
.ends keastep_replica
