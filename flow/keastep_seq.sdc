# Keastep sequencer constraints

source /opt/signoff/sdc.tcl

# Clock
# Both edges are used. track_late and track_gain2_late sample on the falling
# edge, so the paths into them, and from them through phi1, phi1e and phi1b,
# get half a clock.
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set inputs [get_ports {clk en gain2 rst_n}]
set outputs [get_ports {bias_en phi1 phi1e phi2 phi1b phi2b phij ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

# Budget the outputs against the mean clock arrival
# The switch drivers and the capture of out need every output settled 2 ns
# before the next rising edge.
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# Bound the asynchronous inputs
# en only passes the synchroniser (enable_meta, then the state flops), and
# 2 ns keeps the wake latency near 10 to 20 ns. gain2 only reaches mode_meta
# and gets the same 2 ns, so that the edge which samples it lies where the
# setup rule assumes, one clock before the edge that first sees en. In the
# first clock after rst_n is released only enable_meta can leave its reset
# value, so the release only has to reach every flop within one clock. The
# zero input delay starts these paths, the bounds time them (recovery for
# rst_n), and the hold and removal checks are dropped.
set asynchronous [get_ports {en gain2 rst_n}]
set_input_delay 0.0 -clock clk $asynchronous
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {en gain2}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from $asynchronous
