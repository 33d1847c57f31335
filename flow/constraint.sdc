# ldo_seq: CLK at 1 MHz, CMP decided on its falling edge, EN asynchronous
current_design ldo_seq

set period 1000.0
create_clock -name clk -period $period [get_ports {in[0]}]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# kit inverters drive CLK and EN, the comparator's minimum inverter CMP; each output drives a kit
# buf_2 (1.6 fF) and its wire
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {in[0] in[1]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {in[2]}]
set_load 0.005 [all_outputs]

# CMP: the comparator decides after the falling edge and holds its decision for a whole period.
# Its SR latch switched 39 ns after the edge in the wake-up bench at ss_cold, 5 mA, with this
# netlist's cells on transistors; 100 ns bounds it.
set_input_delay -clock clk -clock_fall -max 100.0 [get_ports {in[2]}]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {in[2]}]

# EN: asynchronous reset, released through the two-flop synchroniser, so it has no clock.
# Every register's D equals its reset value at release but en_meta's, so only a bound on the reset
# tree is kept.
set_false_path -hold -from [get_ports {in[1]}]
set_max_delay -ignore_clock_latency 20.0 -from [get_ports {in[1]}]

# outputs: SC_RUN is latched by ldo_clkgen while CLK is high and CMP_EN arms the comparator, which
# evaluates after the falling edge, so every output settles before that edge. 20 ns covers the kit
# buffer and the latch's setup at the slow corner.
set_output_delay -clock clk -clock_fall -max 20.0 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]

# 5% on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05
