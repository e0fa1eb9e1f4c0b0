current_design fantail_ctrl

# virtual clock
# EN, RANGE and KEY come from the host and nothing here is clocked. The virtual clock only
# gives every input-to-output path a budget, so that slack is reported at both libraries.
set clk_period 10.0
create_clock -name host_clock -period $clk_period

set_input_delay -max [expr {0.2 * $clk_period}] -clock host_clock [all_inputs]
set_input_delay -min 0 -clock host_clock [all_inputs]
set_output_delay -max [expr {0.2 * $clk_period}] -clock host_clock [all_outputs]
set_output_delay -min 0 -clock host_clock [all_outputs]

# pins driven by the host through 1 kohm
# 1 kohm into about 20 fF of pin and wire behind a 100 ps host edge
set_input_transition 0.2 [all_inputs]

# loads in pF
# ENO: tail and bank enables, both buffer footers and pull-ups, 8 fF of wire
# ENB: buffer NOR gates and keeper header, 8 fF of wire
# BANK_ON: 30 um bank switch and its pull-downs, with wire
set_load 0.040 [get_ports ENO]
set_load 0.020 [get_ports ENB]
set_load 0.060 [get_ports BANK_ON]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
