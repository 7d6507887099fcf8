# dac_cal at 5 MHz
source /opt/signoff/sdc.tcl

create_clock -name clk -period 200 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]
set level_shifted [get_ports {cal sel_b strobe trim_a[*] trim_b[*] busy fail}]

# Outputs into the level shifters
set_output_delay {*}$outside -max 10 $level_shifted
set_output_delay {*}$outside -min 0 $level_shifted

# The comparator's SR latch changes only after a strobe: within 120 ns of the clock edge that raised
# strobe (100 ns to decide, under 10 ns in each level shifter). The FSM samples cmp in SAMPLE, two edges
# after that one, so the path gets two cycles for setup and keeps its hold check at the launching edge.
set_input_delay {*}$outside -max 120 [get_ports cmp]
set_input_delay {*}$outside -min 0 [get_ports cmp]
set_multicycle_path -setup 2 -from [get_ports cmp]
set_multicycle_path -hold 1 -from [get_ports cmp]

# Asynchronous inputs
set_input_delay {*}$outside 0 [get_ports {cal_start en rst_n}]

# cal_start comes from another clock domain into start_sync, so its wire only gets a bound
set_max_delay 10 -ignore_clock_latency -from [get_ports cal_start]
set_false_path -hold -from [get_ports cal_start]

# en comes from the MCU clock domain into en_sync alike
set_max_delay 10 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# rst_n is released without a synchroniser. For at least WAKE_CYCLES clocks after reset the FSM stays
# in WAIT and only the two synchronisers and the wake count change; a spread of one clock in any of
# them shifts the first decision by one clock at most, so the reset tree only gets a bound.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
