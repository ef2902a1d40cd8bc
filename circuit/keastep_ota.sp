* Keastep telescopic OTA
.subckt keastep_ota inp inn out vtail vcasn vcasp vdda vss

* tail, wide at half a micron so Vdsat stays near 70 mV under the 0.16 V drain of ss_cold
XM0 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9

* input pair, long and wide for gm/Id near 15 and a low VGS
* M1 takes inp and drives the mirror diode, so out rises with inp.
XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XM2 d2 inn tail vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74

* NMOS cascodes, long for gain and wide for a low Vdsat at the bottom of the swing
XM3 d5 vcasn d1 vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74
XM4 out vcasn d2 vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74

* PMOS cascodes, wide for a low Vdsat at the top of the swing
XM5 d5 vcasp s5 vdda sky130_fd_pr__pfet_01v8 w=56 l=0.5 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74
XM6 out vcasp s6 vdda sky130_fd_pr__pfet_01v8 w=56 l=0.5 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74

* PMOS mirror, short for a fast diode node and sized for the d5 headroom at ss_cold
XM7 s5 d5 vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XM8 s6 d5 vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
.ends keastep_ota
