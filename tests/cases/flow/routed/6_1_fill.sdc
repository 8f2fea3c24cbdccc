###############################################################################
# Created by write_sdc
###############################################################################
current_design bearclk_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ref_clk -period 20.0000 [get_ports {ref_clk}]
set_clock_uncertainty -setup 0.1000 ref_clk
set_clock_uncertainty -hold 0.0500 ref_clk
set_propagated_clock [get_clocks {ref_clk}]
create_clock -name fb -period 5.0000 [get_ports {fb}]
set_clock_uncertainty -setup 0.1000 fb
set_clock_uncertainty -hold 0.0500 fb
set_propagated_clock [get_clocks {fb}]
set_input_delay 0.5000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {reg_addr[0]}]
set_input_delay 4.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {reg_addr[0]}]
set_input_delay 0.5000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {reg_addr[1]}]
set_input_delay 4.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {reg_addr[1]}]
set_input_delay 0.5000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {reg_addr[2]}]
set_input_delay 4.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {reg_addr[2]}]
set_input_delay 0.5000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {reg_addr[3]}]
set_input_delay 4.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {reg_addr[3]}]
set_input_delay 0.5000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {reg_addr[4]}]
set_input_delay 4.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {reg_addr[4]}]
set_input_delay 0.5000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {reg_wdata[0]}]
set_input_delay 4.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {reg_wdata[0]}]
set_input_delay 0.5000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {reg_wdata[1]}]
set_input_delay 4.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {reg_wdata[1]}]
set_input_delay 0.5000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {reg_wdata[2]}]
set_input_delay 4.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {reg_wdata[2]}]
set_input_delay 0.5000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {reg_wdata[3]}]
set_input_delay 4.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {reg_wdata[3]}]
set_input_delay 0.5000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {reg_wdata[4]}]
set_input_delay 4.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {reg_wdata[4]}]
set_input_delay 0.5000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {reg_wdata[5]}]
set_input_delay 4.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {reg_wdata[5]}]
set_input_delay 0.5000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {reg_wdata[6]}]
set_input_delay 4.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {reg_wdata[6]}]
set_input_delay 0.5000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {reg_wdata[7]}]
set_input_delay 4.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {reg_wdata[7]}]
set_input_delay 0.5000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {reg_write}]
set_input_delay 4.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {reg_write}]
set_input_delay 0.5000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {rst_n}]
set_input_delay 4.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {rst_n}]
set_input_delay 0.2000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {sample}]
set_input_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {sample}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {band[0]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {band[0]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {band[1]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {band[1]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {band[2]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {band[2]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {band[3]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {band[3]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {div_reset}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {div_reset}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {en}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {en}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {ii_code[0]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {ii_code[0]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {ii_code[1]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {ii_code[1]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {ii_code[2]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {ii_code[2]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {ii_code[3]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {ii_code[3]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {ip_code[0]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {ip_code[0]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {ip_code[1]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {ip_code[1]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {ip_code[2]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {ip_code[2]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {ip_code[3]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {ip_code[3]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {lock}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {lock}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {p[0]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {p[0]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {p[1]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {p[1]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {p[2]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {p[2]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {p[3]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {p[3]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {p[4]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {p[4]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {pfd_en}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {pfd_en}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {preset}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {preset}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {reg_rdata[0]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {reg_rdata[0]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {reg_rdata[1]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {reg_rdata[1]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {reg_rdata[2]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {reg_rdata[2]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {reg_rdata[3]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {reg_rdata[3]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {reg_rdata[4]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {reg_rdata[4]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {reg_rdata[5]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {reg_rdata[5]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {reg_rdata[6]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {reg_rdata[6]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {reg_rdata[7]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {reg_rdata[7]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {trial}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {trial}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {trim[0]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {trim[0]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {trim[1]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {trim[1]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {trim[2]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {trim[2]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {trim[3]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {trim[3]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {trim[4]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {trim[4]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {trim[5]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {trim[5]}]
set_output_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {trim[6]}]
set_output_delay 2.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {trim[6]}]
set_max_delay -ignore_clock_latency\
    -from [get_clocks {ref_clk}]\
    -to [get_clocks {fb}] 5.0000
set_max_delay -ignore_clock_latency\
    -from [get_clocks {fb}]\
    -to [get_clocks {ref_clk}] 5.0000
set_max_delay -ignore_clock_latency\
    -from [get_clocks {fb}]\
    -to [list [get_ports {band[0]}]\
           [get_ports {band[1]}]\
           [get_ports {band[2]}]\
           [get_ports {band[3]}]\
           [get_ports {div_reset}]\
           [get_ports {en}]\
           [get_ports {ii_code[0]}]\
           [get_ports {ii_code[1]}]\
           [get_ports {ii_code[2]}]\
           [get_ports {ii_code[3]}]\
           [get_ports {ip_code[0]}]\
           [get_ports {ip_code[1]}]\
           [get_ports {ip_code[2]}]\
           [get_ports {ip_code[3]}]\
           [get_ports {lock}]\
           [get_ports {p[0]}]\
           [get_ports {p[1]}]\
           [get_ports {p[2]}]\
           [get_ports {p[3]}]\
           [get_ports {p[4]}]\
           [get_ports {pfd_en}]\
           [get_ports {preset}]\
           [get_ports {reg_rdata[0]}]\
           [get_ports {reg_rdata[1]}]\
           [get_ports {reg_rdata[2]}]\
           [get_ports {reg_rdata[3]}]\
           [get_ports {reg_rdata[4]}]\
           [get_ports {reg_rdata[5]}]\
           [get_ports {reg_rdata[6]}]\
           [get_ports {reg_rdata[7]}]\
           [get_ports {trial}]\
           [get_ports {trim[0]}]\
           [get_ports {trim[1]}]\
           [get_ports {trim[2]}]\
           [get_ports {trim[3]}]\
           [get_ports {trim[4]}]\
           [get_ports {trim[5]}]\
           [get_ports {trim[6]}]] 10.0000
set_false_path -hold\
    -from [get_clocks {ref_clk}]\
    -to [get_clocks {fb}]
set_false_path -hold\
    -from [get_clocks {fb}]\
    -to [get_clocks {ref_clk}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0200 [get_ports {div_reset}]
set_load -pin_load 0.0200 [get_ports {en}]
set_load -pin_load 0.0200 [get_ports {lock}]
set_load -pin_load 0.0200 [get_ports {pfd_en}]
set_load -pin_load 0.0200 [get_ports {preset}]
set_load -pin_load 0.0200 [get_ports {trial}]
set_load -pin_load 0.0200 [get_ports {band[3]}]
set_load -pin_load 0.0200 [get_ports {band[2]}]
set_load -pin_load 0.0200 [get_ports {band[1]}]
set_load -pin_load 0.0200 [get_ports {band[0]}]
set_load -pin_load 0.0200 [get_ports {ii_code[3]}]
set_load -pin_load 0.0200 [get_ports {ii_code[2]}]
set_load -pin_load 0.0200 [get_ports {ii_code[1]}]
set_load -pin_load 0.0200 [get_ports {ii_code[0]}]
set_load -pin_load 0.0200 [get_ports {ip_code[3]}]
set_load -pin_load 0.0200 [get_ports {ip_code[2]}]
set_load -pin_load 0.0200 [get_ports {ip_code[1]}]
set_load -pin_load 0.0200 [get_ports {ip_code[0]}]
set_load -pin_load 0.0200 [get_ports {p[4]}]
set_load -pin_load 0.0200 [get_ports {p[3]}]
set_load -pin_load 0.0200 [get_ports {p[2]}]
set_load -pin_load 0.0200 [get_ports {p[1]}]
set_load -pin_load 0.0200 [get_ports {p[0]}]
set_load -pin_load 0.0200 [get_ports {reg_rdata[7]}]
set_load -pin_load 0.0200 [get_ports {reg_rdata[6]}]
set_load -pin_load 0.0200 [get_ports {reg_rdata[5]}]
set_load -pin_load 0.0200 [get_ports {reg_rdata[4]}]
set_load -pin_load 0.0200 [get_ports {reg_rdata[3]}]
set_load -pin_load 0.0200 [get_ports {reg_rdata[2]}]
set_load -pin_load 0.0200 [get_ports {reg_rdata[1]}]
set_load -pin_load 0.0200 [get_ports {reg_rdata[0]}]
set_load -pin_load 0.0200 [get_ports {trim[6]}]
set_load -pin_load 0.0200 [get_ports {trim[5]}]
set_load -pin_load 0.0200 [get_ports {trim[4]}]
set_load -pin_load 0.0200 [get_ports {trim[3]}]
set_load -pin_load 0.0200 [get_ports {trim[2]}]
set_load -pin_load 0.0200 [get_ports {trim[1]}]
set_load -pin_load 0.0200 [get_ports {trim[0]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {fb}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {ref_clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_write}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {sample}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_addr[4]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_addr[3]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_addr[2]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_addr[1]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_addr[0]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[7]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[6]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[5]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[4]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[3]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[2]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[1]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
set_max_transition 1.0000 [current_design]
