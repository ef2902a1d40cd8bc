* Keastep model: tracking of the input plates

* Supplies
Vvdda vdda 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Reset configuration with the sampling gates closed, vin stepped full scale at 100 ns
* In gain 2 (gain2 = 1) vin charges Cs and Cs2 together through phi1 and phi1b.
.param gain2=0
.param reach={0.25/(1 + gain2)}
Vvin vsource 0 pwl(0 {0.9 - reach} 100n {0.9 - reach} 100.1n {0.9 + reach})
Rvin vsource vin 1k
Vvcm vcmsource 0 0.9
Rvcm vcmsource vcm 1k
Iref 0 iref 10u
Rref iref 0 5Meg
Cref iref 0 2p
Ven en 0 {dvdd}
Vphi1 phi1 0 {dvdd}
Vphi1e phi1e 0 {dvdd}
Vphi2 phi2 0 0
Vphi1b phi1b 0 {gain2*dvdd}
Vphi2b phi2b 0 0
Vphij phij 0 {(1 - gain2)*dvdd}
Xdut vin vcm iref en phi1 phi1e phi2 phi1b phi2b phij out vdda dvdd 0 keastep
Cload out 0 1p

.control
set num_threads=1
tran 0.02n 160n

* Fit the plate's last approach, 10 to 20 ns after the step
meas tran plate_early find v(xdut.p) at=110n
meas tran plate_late find v(xdut.p) at=120n
meas tran plate_end find v(xdut.p) at=159n
meas tran target find v(vsource) at=159n
let early = target - plate_early
let late = target - plate_late
if abs(target - plate_end) gt 1e-4 | late le 0 | early le late
  echo "error: the plate does not settle on vin, so no tracking time constant can be fitted"
  quit 1
end
let tau = 10/ln(early/late)
echo "tau_track_ns = $&tau"
.endc
.end
