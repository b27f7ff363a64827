# rx_seq timing constraints

current_design rx_seq

create_clock -name clk_seq -period 5.0 [get_ports clk]

set_input_transition 0.15 [all_inputs]
set_load 0.02 [all_outputs]

# Leave 1 ns for the wires to the gmc clamps, the tap switches and the macro pin, which are not clocked
set_output_delay -clock clk_seq -max 1.0 [all_outputs]
set_output_delay -clock clk_seq -min 0.0 [all_outputs]

# en is an asynchronous reset whose release moves only count[0] and the first synchroniser stage, so a recovery miss delays the sequence by one edge at most
set_input_delay -clock clk_seq 0.0 [get_ports en]
set_false_path -from [get_ports en]

# The gain pins are asynchronous and reach only the first synchroniser stage
set_input_delay -clock clk_seq 0.0 [get_ports {gain1 gain0}]
set_false_path -from [get_ports {gain1 gain0}]
