* Keastep small switch driver
.subckt keastep_driver_small in on onb dvdd vss

* For lines whose charge never reaches x (phi1b, phi2b and phij), so the
* edges need not match and no gated rails are needed. In sleep the input is
* low, and XMPON, then off with dvdd across it, is 0.25 um long, which leaks
* about 9 pA/um at ff_hot, as little as 0.5 um.
* onb follows on, so that each line moves only while the other stands at a
* rail, held by its output stage. The two lines meet through the channels of
* the gates that they drive, and a line that moved while the other changed
* hands between its pull-up and pull-down pushed it past the rails.

* Input inverter
XMN0 inb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP0 inb in dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS-side output
XMNON on inb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPON on inb dvdd dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* PMOS-side output, from the NMOS-side line
XMNOB onb on vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPOB onb on dvdd dvdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
.ends keastep_driver_small
