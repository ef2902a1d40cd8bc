* Keastep model: tracking of the input plates

* Supplies
Vvdda vdda 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* One sample's tracking, from the plates on vcm to vin at the end of the range
* The reset runs first with the plates on vcm, then holds nothing until phi2
* opens at 95 ns. phi1 closes at 100 ns and the plates track vin for as long
* as a sample tracks: 25 ns in gain 1, and in gain 2 (gain2 = 1) 30 ns, into
* Cs and Cs2 together. phi1e closes with phi1 in gain 1 and with the opening
* of phi2 in gain 2, as the sequencer closes them.
.param gain2=0
.param reach={0.25/(1 + gain2)}
.param window={25n + 5n*gain2}
Vvin vsource 0 {0.9 + reach}
Rvin vsource vin 1k
Vvcm vcmsource 0 0.9
Rvcm vcmsource vcm 1k
Iref 0 iref 10u
Rref iref 0 5Meg
Cref iref 0 2p
Ven en 0 {dvdd}
Vphi1 phi1 0 pwl(0 0 100n 0 100.1n {dvdd})
.param reset_close={100n - 5n*gain2}
Vphi1e phi1e 0 pwl(0 {dvdd} 50n {dvdd} 50.1n 0 {reset_close} 0 {reset_close + 0.1n} {dvdd})
Vphi2 phi2 0 pwl(0 {dvdd} 95n {dvdd} 95.1n 0)
Vphi1b phi1b 0 pwl(0 0 100n 0 100.1n {gain2*dvdd})
Vphi2b phi2b 0 pwl(0 {gain2*dvdd} 95n {gain2*dvdd} 95.1n 0)
Vphij phij 0 {(1 - gain2)*dvdd}
Vwindow window_ns 0 {window*1e9}
Xdut vin vcm iref en phi1 phi1e phi2 phi1b phi2b phij out vdda dvdd 0 keastep
Cload out 0 1p

.options klu
.control
set num_threads=1
tran 0.02n 180n

* Read the plate's residue where the reset opens, and the constant that leaves it
let tracking = v(window_ns)[0]
let opening = (100.05 + tracking)*1e-9
meas tran plate_start find v(xdut.p) at=99n
meas tran plate_open find v(xdut.p) at=opening
meas tran plate_end find v(xdut.p) at=179n
meas tran target find v(vsource) at=179n
* phi2 opening kicks the floating plate by up to about 20 mV before phi1
* closes, and a residue under 1 uV (or an overshoot) is taken as 1 uV, which
* the model then carries as a bound.
let start = target - plate_start
let residue = target - plate_open
if abs(target - plate_end) gt 1e-4 | start le 1e-6 | abs(plate_start - 0.9) gt 0.05
  echo "error: the plate does not start near vcm and settle on vin, so no tracking time constant can be read"
  quit 1
end
let bounded = residue
if residue lt 1e-6
  let bounded = 1e-6
end
let tau = tracking/ln(start/bounded)
let residue_mv = residue*1000
echo "plate_residue_mv = $&residue_mv"
echo "tau_track_ns = $&tau"
.endc
.end
