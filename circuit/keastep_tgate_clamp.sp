* Keastep sleep clamp
.subckt keastep_tgate_clamp a b on onb vdda vss

* Use even finger counts. Terminal a then sits on the inner diffusion strips and carries the smaller junction.

* About 12 kOhm at ss_cold, enough to hold a node in sleep
XMN a on b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
XMP a onb b vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4
+ ad=1.74 as=2.61 pd=13.16 ps=19.74
.ends keastep_tgate_clamp
