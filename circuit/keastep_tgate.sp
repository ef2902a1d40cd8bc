* Keastep transmission gate
.subckt keastep_tgate a b on onb vdda vss

* Use even finger counts. Terminal a then sits on the inner diffusion strips and carries the smaller junction.

* Minimum length and 10 um fingers reach 1.2 kOhm at 0.9 V at ss_cold
XMN a on b vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
* Three times the NMOS width keeps Ron flat from 0.85 to 1.0 V at ss_cold
XMP a onb b vdda sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=12
+ ad=17.4 as=20.3 pd=123.48 ps=144.06
.ends keastep_tgate
