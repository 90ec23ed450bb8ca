current_design navdet_seq

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ok is OK18 from the level shifter, asynchronous to clk. It clears every flop and gates rst_n
# directly, and the two-flop synchroniser takes its release, so no path from it is timed.
set_false_path -from [get_ports ok]

# rst_n is released by done on a clock edge and goes to flops on the same clock as an
# asynchronous reset. We leave a fifth of the period for the wire and their recovery time.
set_output_delay -max 20 -clock clk [get_ports rst_n]
set_output_delay -min 0 -clock clk [get_ports rst_n]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
