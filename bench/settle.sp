Keastep hold-phase settling for a 0.5 V output step
.include circuit/keastep.sp

* Supplies
Vvdda vdda 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Input, common mode and reference
* Each step samples vin, opens the reset, then moves vin by 0.25 V with phi1
* still closed, so out starts 0.25 V on the far side of vcm and steps 0.5 V.
* In gain 2 (--at gain2=1) the input moves by half as much for the same step at out.
.param gain2=0
.param reach={0.25/(1 + gain2)}
Vvin vsource 0 pwl(0 {0.9 + reach} 210n {0.9 + reach} 211n {0.9 + 2*reach} 560n {0.9 + 2*reach}
+ 561n {0.9 - reach} 710n {0.9 - reach} 711n {0.9 - 2*reach})
Rvin vsource vin 1k
Vvcm vcmsource 0 0.9
Rvcm vcmsource vcm 1k
Iref 0 iref 10u
Rref iref 0 5Meg
Cref iref 0 2p

* Phases through kit buffers, reset closed from the start, each hold 250 ns long
Vphi1 phi1_drive 0 pwl(0 {dvdd} 300n {dvdd} 300.1n 0 560n 0 560.1n {dvdd} 800n {dvdd} 800.1n 0)
Vphi1e phi1e_drive 0 pwl(0 {dvdd} 200n {dvdd} 200.1n 0 560n 0 560.1n {dvdd} 700n {dvdd} 700.1n 0)
Vphi2 phi2_drive 0 pwl(0 0 305n 0 305.1n {dvdd} 555n {dvdd} 555.1n 0 805n 0 805.1n {dvdd} 1055n {dvdd} 1055.1n 0)
Xbphi1 phi1_drive 0 0 dvdd dvdd phi1 sky130_fd_sc_hd__buf_2
Xbphi1e phi1e_drive 0 0 dvdd dvdd phi1e sky130_fd_sc_hd__buf_2
Xbphi2 phi2_drive 0 0 dvdd dvdd phi2 sky130_fd_sc_hd__buf_2

* Gain-2 phases follow phi1 and phi2, and the join gate stays closed in gain 1
Vphi1b phi1b_drive 0 pwl(0 {gain2*dvdd} 300n {gain2*dvdd} 300.1n 0 560n 0 560.1n {gain2*dvdd} 800n {gain2*dvdd} 800.1n 0)
Vphi2b phi2b_drive 0 pwl(0 0 305n 0 305.1n {gain2*dvdd} 555n {gain2*dvdd} 555.1n 0 805n 0 805.1n {gain2*dvdd} 1055n {gain2*dvdd} 1055.1n 0)
Vphij phij_drive 0 {(1 - gain2)*dvdd}
Xbphi1b phi1b_drive 0 0 dvdd dvdd phi1b sky130_fd_sc_hd__buf_2
Xbphi2b phi2b_drive 0 0 dvdd dvdd phi2b sky130_fd_sc_hd__buf_2
Xbphij phij_drive 0 0 dvdd dvdd phij sky130_fd_sc_hd__buf_2
Ven en 0 {dvdd}

* Circuit and load
Xdut vin vcm iref en phi1 phi1e phi2 phi1b phi2b phij out vdda dvdd 0 keastep
Cload out 0 1p

.options klu
.control
save v(phi2) v(out)
* Steps of at most 0.1 ns, with KLU: at tt the settling moved by 0.006 %
* against the default limit of 0.05 ns, in two thirds of the time
tran 0.05n 1065n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(phi2) v(out)
.endc
.end
