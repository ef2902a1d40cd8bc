* Keastep reset dummy
.subckt keastep_tgate_dummy a b on onb vdda vss

* Use even finger counts. Terminal a then sits on the inner diffusion strips and carries the smaller junction.

* Half the reset gate, because the reset gate leaves about half its channel charge on x
XMN a on b vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
* Same 1 to 3 ratio as the reset gate, so that both charges cancel together
XMP a onb b vdda sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6
+ ad=8.7 as=11.6 pd=61.74 ps=82.32
.ends keastep_tgate_dummy
