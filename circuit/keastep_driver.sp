* Keastep switch driver
.subckt keastep_driver in on onb dvdd vss

* Input inverter, small to load the logic lightly
XMN0 inb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP0 inb in dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Pass gate held on, matching the delay of the middle inverter
XMND inb dvdd delayed vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD inb vss delayed dvdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Middle inverter, sized to drive the larger PMOS-side output stage
XMNM middle inb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPM middle inb dvdd dvdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* NMOS-side output, about 150 ps edges into a 40 um NMOS gate plus a 60 um dummy PMOS gate
XMNON on delayed vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMPON on delayed dvdd dvdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* PMOS-side output, about 150 ps edges into a 120 um PMOS gate plus a 20 um dummy NMOS gate
XMNOB onb middle vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XMPOB onb middle dvdd dvdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
.ends keastep_driver
