Keastep switch drivers from a long sleep through a burst and back to sleep

* Supplies
Vvdda vdda 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Input from a kit buffer through 20 fF of wire, low from the operating point
* Eight pulses of 30 ns in 100 ns, as phi1 is driven, then a sleep entry that lasts 3 us.
Vdrive drive 0 pulse(0 {dvdd} 20n 100p 100p 30n 100n 8)
Xbuffer drive 0 0 dvdd dvdd in sky130_fd_sc_hd__buf_2
Cwire in 0 20f

* Driver and the phase gate that it closes in keastep
Xdut in on onb dvdd 0 keastep_driver
Xswitch p vin on onb vdda 0 keastep_tgate
Rvin vsource vin 1k
Vvin vsource 0 0.65
Cp p 0 1p

* Small driver on the same input, with the gates that phij drives in keastep
Xsmall in small_n small_p dvdd 0 keastep_driver_small
Xjoin x p2 small_n small_p vdda 0 keastep_tgate_dummy
Xvin2_1 vin vin2 small_p small_n vdda 0 keastep_tgate
Xvin2_2 vin vin2 small_p small_n vdda 0 keastep_tgate
Xclamp_vin2 vin2 vcm small_n small_p vdda 0 keastep_tgate_clamp
Vx x 0 0.9
Vvcm vcm 0 0.9
Cp2 p2 0 1p
Cvin2 vin2 0 0.2p

.control
* Save the nets of both drivers, which the measurement lists from the netlist that is simulated
setcs driver_nets = ( `env PYTHONPATH=$ROOT python3 -m keastep.device_range --nets --instance xdut` )
setcs small_nets = ( `env PYTHONPATH=$ROOT python3 -m keastep.device_range --nets --instance xsmall` )
save $driver_nets $small_nets
tran 0.05n 3800n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata driver.dat $driver_nets $small_nets
.endc
.end
