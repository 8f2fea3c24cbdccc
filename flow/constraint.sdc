# bearclk control logic constraints

set ref_period 20.0
set fb_period 5.0

# Clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb -period $fb_period [get_ports fb]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# On-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.0 [current_design]

# Register port and reset from the SoC on REF_CLK
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write rst_n}]
set_input_delay -clock ref_clk -max [expr 0.2 * $ref_period] $bus_inputs
set_input_delay -clock ref_clk -min 0.5 $bus_inputs

# The sampler settles a few hundred ps after the later rising edge and is taken on the falling edge.
set_input_delay -clock ref_clk -max 2.0 [get_ports sample]
set_input_delay -clock ref_clk -min 0.2 [get_ports sample]

# The lock detector's flag settles up to 5 ns after REF_CLK rises, for a 5 ns late fb, and is taken on the falling edge.
set_input_delay -clock ref_clk -max 6.0 [get_ports phase_flag]
set_input_delay -clock ref_clk -min 0.2 [get_ports phase_flag]

# Outputs to the analog blocks and the register port
set_output_delay -clock ref_clk -max 2.0 [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# REF_CLK and fb are asynchronous, and every crossing goes through a two-flop synchroniser
# or a handshake that holds the data. Bound each crossing by one fb period and drop its hold check.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb]
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]

# The watchdog clears LOCK and sets preset through their flops' asynchronous pins, because REF_CLK may be gone.
# Bound those outputs by half a REF_CLK period instead of one fb period.
set_max_delay [expr $ref_period / 2] -ignore_clock_latency -from [get_clocks fb] -to [all_outputs]
