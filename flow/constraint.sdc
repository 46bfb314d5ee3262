# CLOCK
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# LIMITS
# The slow Liberty allows 10 ns edges, and without this limit the reset reached its 31 loads at 4 ns.
set_max_transition 1.5 [current_design]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CODE AND RESET FROM THE SOC
# Both come from registers of the SoC on the same clock, the reset through its synchroniser.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock clk -max 10.0 [all_inputs -no_clocks]
set_input_delay -clock clk -min 0.2 [all_inputs -no_clocks]

# ENABLES TO THE SLICE NANDS
# The slices hold no register, so the enables need only settle within half a period.
# Each drives one NAND input at the far end of the array's wiring.
set_load 0.05 [all_outputs]
set_output_delay -clock clk -max 25.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
