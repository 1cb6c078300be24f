current_design sequencer

create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 [get_ports {clk rst_n test_key}]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {uv ov}]
set_load 0.01 [get_ports {test bleed en1 en4 en15 check}]

# the result pins go straight to the tester, whose probe is about 1 pF
set_load 1.0 [get_ports {test_done test_pass fail_step[*]}]

# tester inputs, launched on the falling edge
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports {rst_n test_key}]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports {rst_n test_key}]

# uv and ov come from the window comparator with no relation to clk, and a
# two-flop synchroniser in the RTL takes them. The hold check is cut, and a
# max delay keeps the wire to the first stage short so that the rest of the
# period is left for the synchroniser to resolve. The input delay only starts
# the path.
set_input_delay -clock clk 0.0 [get_ports {uv ov}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {uv ov}]
set_false_path -hold -from [get_ports {uv ov}]

# switch gates and tester strobe
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
