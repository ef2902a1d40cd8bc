* Keastep model: OTA chord gain over the held range

* Supplies and enables
Vdda vdda 0 {vdd}
Ven en 0 {dvdd}
Venb enb 0 0
Vcm cm 0 0.9

* OTA and bias, held at each target by a DC-only loop
* inn settles where the OTA gives out = target + (inn - vcm), so the sweep
* reads the input that each output level needs.
Iref 0 iref 10u
Rref iref 0 5meg
Cref iref 0 2p
Xbias iref en enb vtail vcasn vcasp vdda 0 keastep_bias
Xota cm inn out vtail vcasn vcasp vdda 0 keastep_ota
Cload out 0 1p
Vtarget target 0 0.9
Eloop feedback cm out target 1
Rloop feedback inn 1g
Cloop inn 0 1

.control
set num_threads=1
dc Vtarget 0.6 1.2 0.005
set wr_singlescale
set wr_vecnames
wrdata gain.dat v(out) v(inn)
.endc
.end
