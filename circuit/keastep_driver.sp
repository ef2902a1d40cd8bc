* Keastep switch driver
.subckt keastep_driver in on onb dvdd vss

* The devices that close the switch (MN0, MPM, MPON and MNOB) are off in sleep.
* They stay short and hang from a gated supply (top) and a gated ground
* (bottom), so both edges keep the first cut's shape. Top is held at vss and
* bottom at dvdd in sleep, so every device with dvdd across it is 0.5 um long
* or stacked.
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

* Sleep detector
* A high input pulls sleep low within nanoseconds. While the input is low the
* weak pull-up raises sleep by at most 150 mV in a sample's longest low phase
* (75 ns), so the header and footer stay on through a burst, and close to dvdd
* within about 2 us in sleep. No threshold stage follows the ramp. The header
* turns off along it, and the holds below are too weak to draw more than 1 uA
* against it.
XMNS sleep in vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMPS sleep vss dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Footer gate
* XMPA raises awake at wake. In sleep XMNA joins awake to top, so the footer
* turns off only as top falls, after the header is off. XMNA is small because
* it only passes the footer's gate charge into the hold stack.
XMPA awake sleep dvdd dvdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMNA awake sleep top vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold top at vss in sleep
* Four 10 um devices in series on the sleep gate carry about 1.4 uA at most.
* Where their current meets the header's on the ramp (near 1.3 V at ff_hot)
* both are under 1 uA, and top, with awake behind it, then falls at that
* current. A single 0.5 um device here drew about 23 uA from dvdd per driver
* at ff_hot.
XMNT1 top sleep hold1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT2 hold1 sleep hold2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT3 hold2 sleep hold3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT4 hold3 sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold bottom at dvdd in sleep
* Three 10 um devices with their gates on vss limit the charge into bottom to
* about 0.5 uA. Their channels stay at dvdd while the switch XMPB is open, so
* opening it draws nothing at once. XMPB is small because its gate on awake
* draws from dvdd as awake falls.
XMPL1 feed1 vss dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL2 feed2 vss feed1 dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL3 feed3 vss feed2 dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB bottom awake feed3 dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends keastep_driver
