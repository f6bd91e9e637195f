current_design wake_sequencer

set period 20.0

# CLOCK
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks CLK]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]
set_output_delay [expr {0.2 * $period}] -clock CLK [get_ports HOLD]

# PD and RAIL_OK are asynchronous and pass through the reset synchroniser, and
# WAKE_COUNT is held static while the count runs. They get one period as a
# bound and no hold check.
set quiet_inputs [get_ports {PD RAIL_OK WAKE_COUNT[*]}]
set_max_delay $period -ignore_clock_latency -from $quiet_inputs
set_false_path -hold -from $quiet_inputs

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
