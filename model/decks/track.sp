* Keastep model: tracking of the input plates

* Supplies
Vvdda vdda 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Six samples with the phases of the sequencer, each at its own input level
* The samples start at 100 ns and every 100 ns after it, each captured 90 ns
* in, and vin moves to the next level just after a capture. The reset and
* the hold of vcm on the plates run from the start. Gain 1 tracks from 5 to
* 30 ns of a sample, and gain 2 (gain2 = 1) from 0 to 30 ns, with its reset
* closed from -5 ns and its hold open from 95 ns. The levels lie between
* those that the model is compared on.
.param gain2=0
.param reach={0.25/(1 + gain2)}
.param lead={5n*gain2}
.options klu
Vvin vsource 0 pwl(0 {0.9 + -0.9*reach} 191n {0.9 + -0.9*reach} 192n {0.9 + -0.54*reach} 291n {0.9 + -0.54*reach} 292n {0.9 + -0.18*reach} 391n {0.9 + -0.18*reach} 392n {0.9 + 0.18*reach} 491n {0.9 + 0.18*reach} 492n {0.9 + 0.54*reach} 591n {0.9 + 0.54*reach} 592n {0.9 + 0.9*reach})
Rvin vsource vin 1k
Vvcm vcmsource 0 0.9
Rvcm vcmsource vcm 1k
Iref 0 iref 10u
Rref iref 0 5Meg
Cref iref 0 2p
Ven en 0 {dvdd}
Vphij phij 0 {(1 - gain2)*dvdd}
Vphi1 phi1 0 pwl(0 0 35.1n 0 {105n - lead} 0 {105.1n - lead} {dvdd} 135n {dvdd} 135.1n 0 r=35.1n)
Vphi1b phi1b 0 pwl(0 0 35.1n 0 {105n - lead} 0 {105.1n - lead} {gain2*dvdd} 135n {gain2*dvdd} 135.1n 0 r=35.1n)
Vphi1e phi1e 0 pwl(0 {dvdd} 130n {dvdd} 130.1n 0 {205n - 2*lead} 0 {205.1n - 2*lead} {dvdd} 230n {dvdd} 230.1n 0 r=130.1n)
Vphi2 phi2 0 pwl(0 {dvdd} {100n - lead} {dvdd} {100.1n - lead} 0 140n 0 140.1n {dvdd} {200n - lead} {dvdd} {200.1n - lead} 0 240n 0 r=140n)
Vphi2b phi2b 0 pwl(0 {gain2*dvdd} {100n - lead} {gain2*dvdd} {100.1n - lead} 0 140n 0 140.1n {gain2*dvdd} {200n - lead} {gain2*dvdd} {200.1n - lead} 0 240n 0 r=140n)
Vreach reach_v 0 {reach}
Xdut vin vcm iref en phi1 phi1e phi2 phi1b phi2b phij out vdda dvdd 0 keastep
Cload out 0 1p

.control
set num_threads=1
tran 0.1n 696n

* Print each sample's level and the output at its capture
let reach = v(reach_v)[0]
let fractions = vector(6)
let fractions[0] = -0.9
let fractions[1] = -0.54
let fractions[2] = -0.18
let fractions[3] = 0.18
let fractions[4] = 0.54
let fractions[5] = 0.9
let index = 0
repeat 6
  let capture = (190.05 + 100*index)*1e-9
  let level = 0.9 + fractions[index]*reach
  let number = index + 1
  meas tran held find v(out) at=$&capture
  echo "track_level_v$&number = $&level"
  echo "track_held_v$&number = $&held"
  let index = index + 1
end
.endc
.end
