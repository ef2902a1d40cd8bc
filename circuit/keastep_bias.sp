* Keastep bias generator
.subckt keastep_bias iref en enb vtail vcasn vcasp vdda vss

* reference diode, in weak inversion for a fast iref node
* Only gates hang on iref and the reference current keeps flowing in sleep, so the pin is never recharged at wake.
* Every branch mirrors iref, so there is no self-biased loop and no start-up path is needed.
XMR iref iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS line, 10 uA into one short unit so vbp settles within a few ns
XMB nb iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail gate, 20 uA from two units into a diode trimmed for 200 uA in M0
XPT1 vtail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPT2 vtail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58

* NMOS cascode gate, 30 uA from three units into a long narrow diode
* The diode runs in strong inversion near its zero temperature coefficient, which keeps vcasn between 1.09 and 1.17 V at every corner.
* vcasn has no feed in sleep and falls towards vss, and the 30 uA recharges the cascode gates in about 30 ns.
XPN1 vcasn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPN2 vcasn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPN3 vcasn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=2.9 l=3.5 ad=0.841 as=0.841 pd=6.38 ps=6.38

* PMOS cascode gate, 20 uA into a narrow diode that leaves M7 and M8 about 70 mV above Vdsat
XPC vcasp vcasp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=0.5 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
XNP1 nc iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNP2 nc iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sleep switches, at 0.25 um or more like every PMOS here because 0.15 um PMOS leaks near 80 nA/um at ff_hot
* In sleep XUB holds vbp at vdda, so every PMOS mirror unit is off with no
* switch in its source. XSB and XUB are small, because vbp holds only gates
* as en rises, and the channel charge that the two move then lifts it above vdda.
XSB vbp en nb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUB vbp en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDT vtail enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUC vcasp en vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC vcasp en nc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends keastep_bias
