###############################################################################
# Created by write_sdc
###############################################################################
current_design keastep_seq
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -add_delay [get_ports {en}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -add_delay [get_ports {rst_n}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {wake_count[0]$_DFFE_PN0P_/CLK}] [get_ports {bias_en}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {wake_count[0]$_DFFE_PN0P_/CLK}] [get_ports {bias_en}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {wake_count[0]$_DFFE_PN0P_/CLK}] [get_ports {phi1}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {wake_count[0]$_DFFE_PN0P_/CLK}] [get_ports {phi1}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {wake_count[0]$_DFFE_PN0P_/CLK}] [get_ports {phi1e}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {wake_count[0]$_DFFE_PN0P_/CLK}] [get_ports {phi1e}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {wake_count[0]$_DFFE_PN0P_/CLK}] [get_ports {phi2}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {wake_count[0]$_DFFE_PN0P_/CLK}] [get_ports {phi2}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {wake_count[0]$_DFFE_PN0P_/CLK}] [get_ports {ready}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {wake_count[0]$_DFFE_PN0P_/CLK}] [get_ports {ready}]
set_max_delay -ignore_clock_latency\
    -from [get_ports {en}] 2.0000
set_max_delay -ignore_clock_latency\
    -from [get_ports {rst_n}] 5.0000
set_false_path -hold\
    -from [list [get_ports {en}]\
           [get_ports {rst_n}]]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {bias_en}]
set_load -pin_load 0.0100 [get_ports {phi1}]
set_load -pin_load 0.0100 [get_ports {phi1e}]
set_load -pin_load 0.0100 [get_ports {phi2}]
set_load -pin_load 0.0100 [get_ports {ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_timing_derate -early 0.9700
set_timing_derate -late 1.0300
###############################################################################
# Design Rules
###############################################################################
