current_design storvga_seq

set period 50.0

# clk arrives gated by the macro's kit and2
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_1 -pin X [get_ports clk]

# rst_n and en come from the macro pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n en}]

# outputs drive the macro's kit buffers (buf_4 on bias_en, buf_2 on the others) and their wire
set outputs [get_ports {bias_en fast[*] mute ready}]
set_load 0.01 $outputs
set_output_delay -clock clk -max 10.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# rst_n and en clear every flop at once and are not timed to clk. The release passes the
# two-flop synchroniser, so the clear need only reach every flop within a fifth of the period,
# and it has no hold check. The zero input delay gives the ports a clock, for check_setup
set_input_delay -clock clk 0.0 [get_ports {rst_n en}]
set_max_delay -ignore_clock_latency 10.0 -from [get_ports {rst_n en}]
set_false_path -hold -from [get_ports {rst_n en}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
