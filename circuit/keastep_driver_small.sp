* Keastep small switch driver
.subckt keastep_driver_small in on onb dvdd vss

* For lines whose charge never reaches x (phi1b, phi2b and phij), so the
* edges need not match and no gated rails are needed. In sleep the input is
* low, and the two PMOS that are then off with dvdd across them are 0.5 um
* long so that they do not leak.

* Input inverter
XMN0 inb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP0 inb in dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Middle inverter
XMNM middle inb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM middle inb dvdd dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS-side output
XMNON on inb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPON on inb dvdd dvdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* PMOS-side output
XMNOB onb middle vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPOB onb middle dvdd dvdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
.ends keastep_driver_small
