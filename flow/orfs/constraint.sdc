# taphase_cal constraints

# Clocks
create_clock -name clk_ref -period 1000 [get_ports clk_ref]
create_clock -name clk_osc -period 25 [get_ports clk_osc]
set_clock_uncertainty 0.1 [all_clocks]

# The synchronisers between the two clocks are false paths by these groups, as the clocks are unrelated.
set_clock_groups -asynchronous -group clk_ref -group clk_osc

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set inputs [get_ports {rst_n start}]
set outputs [get_ports {code[*] en done err}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $inputs [get_ports {clk_ref clk_osc}]]
set_load 0.01 $outputs
set_input_delay -clock clk_ref -max 200 $inputs
set_input_delay -clock clk_ref -min 0 $inputs
set_output_delay -clock clk_ref -max 200 $outputs
set_output_delay -clock clk_ref -min 0 $outputs
