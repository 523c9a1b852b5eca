.subckt awash_sequencer_cosim clk rst_n test_en path_sel phi1_in run_s run1 run2 force1 force2 test_ready vdd vss
+ logic_delay=1n

abridge_in [clk rst_n test_en path_sel phi1_in] [clk_d rst_n_d test_en_d path_sel_d phi1_d] sequencer_adc
alogic [clk_d rst_n_d test_en_d path_sel_d phi1_d] [run_s_d run1_d run2_d force1_d force2_d ready_d] sequencer_logic
abridge_out [run_s_d run1_d run2_d force1_d force2_d ready_d] [run_s_a run1_a run2_a force1_a force2_a ready_a] sequencer_dac

* OUTPUT BUFFERS
xbuf_s run_s_a vss vss vdd vdd run_s sky130_fd_sc_hd__buf_2
xbuf_1 run1_a vss vss vdd vdd run1 sky130_fd_sc_hd__buf_2
xbuf_2 run2_a vss vss vdd vdd run2 sky130_fd_sc_hd__buf_2
xbuf_f1 force1_a vss vss vdd vdd force1 sky130_fd_sc_hd__buf_2
xbuf_f2 force2_a vss vss vdd vdd force2 sky130_fd_sc_hd__buf_2
xbuf_r ready_a vss vss vdd vdd test_ready sky130_fd_sc_hd__buf_2

* Both thresholds sit at vdd/2. A band between them passes through x in Icarus,
* and 1 to x to 0 is two falling edges of clk.
.model sequencer_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/awash_sequencer.vvp"] delay={logic_delay}
.model sequencer_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=300p t_fall=300p)

.ends awash_sequencer_cosim
