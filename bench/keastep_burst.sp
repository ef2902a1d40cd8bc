* Keastep with its sequencer

.include circuit/keastep.sp
.include $ROOT/bench/keastep_seq_cosim.sp

* Supplies
* Feed keastep's dvdd pin from its own source, so that the supply bench can
* tell it from the sequencer's standard cells, which keep dvdd.
Vvdda vdda 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vdvdd_dut dvdd_dut 0 {dvdd}

* Input, common mode and reference through their source impedances
* Each source is 1 kOhm unless a run sets rsource or rvcm (--at rsource=2k)
.param rsource=1k
.param rvcm=1k
Rvin vsource vin {rsource}
Vvcm vcmsource 0 0.9
Rvcm vcmsource vcm {rvcm}
Iref 0 iref 10u
Rref iref 0 5Meg
Cref iref 0 2p

* Clock with rising edges at 2.55 ns plus whole periods, and reset
Vclk clk 0 pulse(0 {dvdd} 2.5n 100p 100p 4.9n 10n)
Vrst rst_n 0 pwl(0 0 5n 0 5.1n {dvdd})

* Sequencer, circuit and load
Xseq clk rst_n en bias_en phi1 phi1e phi2 ready dvdd 0 keastep_seq_cosim
Xdut vin vcm iref bias_en phi1 phi1e phi2 out vdda dvdd_dut 0 keastep
Cload out 0 1p
