* Keastep with its sequencer

.include circuit/keastep.sp
.include $ROOT/bench/keastep_seq_cosim.sp

* Solve with KLU, which gives these transients the same figures in three quarters of the time
* .noise cannot use it, so it stays out of the shared options.
.options klu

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
* A bench may hold the clock high after its first clock_pulses rising edges for
* clock_pause more and then let it run on, which holds the sequencer and
* every phase meanwhile. With clock_pulses at 0 it runs freely.
.param clock_pulses=0 clock_pause=0
Vclk clk clk_held pulse(0 {dvdd} 2.5n 100p 100p 4.9n 10n {clock_pulses})
Vclk_held clk_held clk_resumed pulse(0 {dvdd} {clock_pulses > 0 ? clock_pulses*10n - 2.5n : 1} 100p 100p {max(clock_pause - 100p, 1n)} 1 1)
Vclk_resumed clk_resumed 0 pulse(0 {dvdd} {clock_pulses > 0 ? clock_pulses*10n + 2.5n + clock_pause : 1} 100p 100p 4.9n 10n)
Vrst rst_n 0 pwl(0 0 5n 0 5.1n {dvdd})

* Sequencer, circuit and load
* gain2 is 0 unless a run sets it (--at gain2=1)
.param gain2=0
Vgain2 gain2 0 {gain2*dvdd}
Xseq clk rst_n en gain2 bias_en phi1 phi1e phi2 phi1b phi2b phij ready dvdd 0 keastep_seq_cosim
Xdut vin vcm iref bias_en phi1 phi1e phi2 phi1b phi2b phij out vdda dvdd_dut 0 keastep
Cload out 0 1p
