* Keastep switch driver
.subckt keastep_driver in on onb dvdd vss

* The PMOS that close the switch (MPM and MPON) stay short and hang from a
* gated supply, top, so both edges keep the first cut's shape. In sleep the
* header is off and top rests about 0.3 V below dvdd, where the leakage of
* the header and the keeper XMPK meets that of MPM and MPON, which then have
* their gates 0.3 V past their sources. Nothing holds top at a rail, because
* the header's gate swings the whole supply at every wake and sleep entry and
* would pull a node held there past it.
* The NMOS sit on vss. MN0 and MNOB are off in sleep with dvdd across them,
* and together they leak 0.45 nA at ff_hot.

* Input inverter
XMN0 inb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
XMNOB onb middle vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XMPOB onb middle dvdd dvdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* Header, wide so that it barely slows the closing edges
XMPH top sleep dvdd dvdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=20 ad=21.75 as=23.92 pd=155.8 ps=171.4

* Keeper of top in sleep, a diode to dvdd
XMPK top top dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Decoupling of top, 250 fF
* As sleep rises past the header's threshold at a sleep entry, the rest of
* its swing couples into top through the header's overlap, and at ss_cold
* nothing leaks that charge away. The decoupling holds the rise above dvdd
* to about 0.05 V there, where it would otherwise reach 0.16 V.
XMCT vss top vss vss sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Sleep detector
* A high input pulls sleep low within nanoseconds. While the input is low the
* weak pull-up raises sleep by at most 150 mV in a sample's longest low phase
* (75 ns), so the header stays on through a burst, and close to dvdd within
* about 2 us in sleep. No threshold stage follows the ramp, and nothing that
* conducts against the header switches on it.
XMNS sleep in vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMPS sleep vss dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends keastep_driver
