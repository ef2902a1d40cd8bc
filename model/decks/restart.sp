* Keastep model: bias restart in reset

* Supplies
Vvdda vdda 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Reset configuration, enabled at 20 ns through a 100 ps edge, in gain 2 with gain2 = 1
.param gain2=0
Vvin vsource 0 0.9
Rvin vsource vin 1k
Vvcm vcmsource 0 0.9
Rvcm vcmsource vcm 1k
Iref 0 iref 10u
Rref iref 0 5Meg
Cref iref 0 2p
Ven en 0 pwl(0 0 20n 0 20.1n {dvdd})
Vphi1 phi1 0 {dvdd}
Vphi1e phi1e 0 {dvdd}
Vphi2 phi2 0 0
Vphi1b phi1b 0 {gain2*dvdd}
Vphi2b phi2b 0 0
Vphij phij 0 pwl(0 0 20n 0 20.1n {(1 - gain2)*dvdd})
Xdut vin vcm iref en phi1 phi1e phi2 phi1b phi2b phij out vdda dvdd 0 keastep
Cload out 0 1p

* Sense the tail current with a small copy of M0, as the wake bench does
Xtail_sense tail_sense xdut.vtail 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vtail_sense tail_sense 0 0.25

.options klu
.control
set num_threads=1
tran 0.05n 220n
let tail = -i(vtail_sense)
set wr_singlescale
set wr_vecnames
wrdata restart.dat v(en) tail v(xdut.vcasn) v(xdut.vcasp) v(out)
.endc
.end
