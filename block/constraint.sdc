# The flow's timing is not a result: the kit's views are for 1.8 V, and the block's 0.5 V delay
# comes from the ngspice run of its extraction. A virtual clock far slower than any ripple at
# tt keeps repair from acting on our cells' paths; the slew limit is the tt Liberty's largest index.
create_clock -name vclk -period 10000
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_max_transition 1240 [current_design]
set_load 0.01 [all_outputs]
