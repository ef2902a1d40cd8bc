* Keastep switch driver
.subckt keastep_driver in on onb dvdd vss

* The devices that close the switch (MN0, MPM, MPON and MNOB) are off in sleep.
* They stay short and hang from a gated supply (top) and a gated ground
* (bottom), so both edges keep the first cut's shape. Top is held at vss and
* bottom at dvdd in sleep, so every device with dvdd across it is 0.5 um long
* (the header, the footer, XMNS and XMPA).
* Long output devices were tried first: their channel charge kicked the on line
* to 180 mV above dvdd as the switch opened and moved the reset pedestal by
* 1.7 mV at tt.

* Input inverter
XMN0 inb in bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP0 inb in dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Pass gate held on, matching the delay of the middle inverter
XMND inb dvdd delayed vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD inb vss delayed dvdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Middle inverter, sized to drive the larger PMOS-side output stage
XMNM middle inb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPM middle inb top dvdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* NMOS-side output, about 150 ps edges into a 40 um NMOS gate plus a 60 um dummy PMOS gate
* The pull-up is 12 um rather than 10 um to make up for the header
XMNON on delayed vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMPON on delayed top dvdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* PMOS-side output, about 150 ps edges into a 120 um PMOS gate plus a 20 um dummy NMOS gate
XMNOB onb middle bottom vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XMPOB onb middle dvdd dvdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* Header and footer, wide so that they barely slow the closing edges
XMPH top sleep dvdd dvdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=20 ad=21.75 as=23.92 pd=155.8 ps=171.4
XMNF bottom awake vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48

* Hold top and bottom in sleep, so that no node floats and the sleep current settles
XMNT top sleep vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPB bottom awake dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Sleep detector
* A high input pulls sleep low within nanoseconds. While the input is low the
* weak pull-up raises sleep by at most 150 mV in a sample's longest low phase
* (75 ns), so the header and footer stay on through a burst, and to dvdd within
* 1.5 us in sleep. It draws about 1 uA while the input is high. Keep the weak
* devices at 10 um or shorter: a 20 um NMOS made the operating point fail at
* ss_cold.
XMNS sleep in vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMPS sleep vss dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA awake sleep dvdd dvdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMNA awake sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends keastep_driver
