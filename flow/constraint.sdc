# Sequencer constraints

current_design sequencer

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Leave the asynchronous inputs untimed
# rst_n only clears the reset synchronizer, and ps_p enters through its two-flop synchronizer.
set_false_path -from [get_ports {rst_n ps_p}]

# Give pwm_en a fifth of the period to the ramp
set_output_delay 20 -clock clk [get_ports pwm_en]
