current_design seq

create_clock -name clk2 -period 100 [get_ports CLK2]
set_clock_uncertainty 0.5 [get_clocks clk2]

# ctrl loads SYNC at every CLK rise, which is either edge of CLK2
set_input_delay -max 5 -clock clk2 [get_ports SYNC]
set_input_delay -max 5 -clock clk2 -clock_fall -add_delay [get_ports SYNC]
set_input_delay -min 0.5 -clock clk2 [get_ports SYNC]
set_input_delay -min 0.5 -clock clk2 -clock_fall -add_delay [get_ports SYNC]

# PD, RST_N and READY have no relation to CLK2, and the first step flip-flop synchronises PD
set_input_delay 0 -clock clk2 [get_ports {PD RST_N READY}]
set_false_path -from [get_ports {PD RST_N READY}]

# STOP goes to ctrl's synchroniser, sampled at the next CLK rise
set_output_delay -max 5 -clock clk2 -clock_fall [get_ports STOP]
set_output_delay -min 0 -clock clk2 -clock_fall [get_ports STOP]

# ISO and SLEEP are the next entry steps
set_output_delay -max 10 -clock clk2 [get_ports {ISO SLEEP}]
set_output_delay -min 0 -clock clk2 [get_ports {ISO SLEEP}]

# the host samples RDY at every CLK rise
set_output_delay -max 5 -clock clk2 [get_ports RDY]
set_output_delay -max 5 -clock clk2 -clock_fall -add_delay [get_ports RDY]
set_output_delay -min 0 -clock clk2 [get_ports RDY]
set_output_delay -min 0 -clock clk2 -clock_fall -add_delay [get_ports RDY]

set_load 0.05 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
