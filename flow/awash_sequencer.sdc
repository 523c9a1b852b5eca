current_design awash_sequencer

# CLOCK
# phi_s is high from 6 to 45 ns and from 56 to 95 ns of each 100 ns frame,
# and every register takes its falling edge.
create_clock -name phi_s -period 50 -waveform {6 45} [get_ports clk]
set_input_transition 0.15 [all_inputs]

# OUTPUTS
# Each enable must settle within 8 ns of the phi_s fall that launched it.
set_output_delay 42 -clock phi_s -clock_fall [all_outputs]
set_output_delay -min 0 -clock phi_s -clock_fall [all_outputs]
set_load 0.01 [all_outputs]

# INPUTS
# The ungated phi1 changes 3 ns after one phi_s fall (at 48 ns) and 6 ns
# after the other (at 101 ns).
set_input_delay -max 6 -clock phi_s -clock_fall [get_ports phi1_in]
set_input_delay -min 3 -clock phi_s -clock_fall [get_ports phi1_in]

# ASYNCHRONOUS INPUTS
# rst_n and test_en reach the logic only through their two-flop
# synchronisers. path_sel is set before test_en rises and is read only in
# the step that the synchronised request enables, two edges later.
set_false_path -from [get_ports {rst_n test_en path_sel}]

# DERATES
# The slow view is characterised at 1.28 V and -40 C, so its late delays
# are stretched further by the delay ratio of a kit cell chain at 1.14 V and
# 0 C against that condition (AWASH_SLOW_RATIO, from the flow script). The
# flow repairs with this late derate at both corners, and
# flow/corner_timing.tcl reports each corner with its own.
set derate $::env(AWASH_DERATE)
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {(1.0 + $derate) * $::env(AWASH_SLOW_RATIO)}]
