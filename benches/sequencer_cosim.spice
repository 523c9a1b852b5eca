* Test-mode sequencer in d_cosim, for the benches that read no power

.include $ROOT/spice/awash_sequencer_cosim.spice

xsequencer phi_s rst_n test_en path_sel phi1 run_s run1 run2 force1 force2 test_ready vdd vss
+ awash_sequencer_cosim
