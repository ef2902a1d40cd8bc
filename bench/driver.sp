Keastep switch driver from a long sleep through a burst and back to sleep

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

.control
save all
tran 0.05n 3800n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata driver.dat allv
.endc
.end
