current_design germ_seq

create_clock -name tck -period 2.0 [get_ports tck]
set_clock_uncertainty -setup 0.05 [get_clocks tck]
set_clock_uncertainty -hold 0.02 [get_clocks tck]

# on-chip variation on cells and wires
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock tck -max 0.4 [get_ports {tdi g[*]}]
set_input_delay -clock tck -min 0.1 [get_ports {tdi g[*]}]

# en clears the synchroniser at once. It keeps an input delay so that its
# release is timed as recovery and removal at the two synchroniser stages.
set_input_delay -clock tck -max 0.4 [get_ports en]
set_input_delay -clock tck -min 0.1 [get_ports en]

# outputs
# code and sel drive switch gates inside the macro. The 80 fF load covers the
# 32 um wide MSB switch of the DAC and its route, and the 0.4 ns output delay
# keeps a fifth of the period for the switches after the outputs settle.
set_load 0.08 [all_outputs]
set_output_delay -clock tck -max 0.4 [all_outputs]
set_output_delay -clock tck -min 0.0 [all_outputs]
