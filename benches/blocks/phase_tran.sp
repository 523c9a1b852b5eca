* phase_gate and phase_driver in normal operation

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* BENCH CLOCKS, 150 PS EDGES THROUGH 100 OHM
vphis phi_s_src 0 pulse(0 {vdd} 5.925n 150p 150p 38.85n 50n)
vphi1 phi1_src 0 pulse(0 {vdd} 0.925n 150p 150p 46.85n 100n)
vphi2 phi2_src 0 pulse(0 {vdd} 50.925n 150p 150p 46.85n 100n)
rphis phi_s_src phi_s 100
rphi1 phi1_src phi1 100
rphi2 phi2_src phi2 100

* ENABLES IN NORMAL OPERATION
vrun run_src 0 {vdd}
rruns run_src run_s 100
rrun1 run_src run1 100
rrun2 run_src run2 100
rforce1 force1 vss 100
rforce2 force2 vss 100

* DEVICES UNDER TEST
xgate phi_s phi1 phi2 run_s run1 run2 force1 force2 phi_sg phi1g phi2g vdd vss phase_gate
xdrv phi_sg phi1g phi2g sa sab sb sbb p1 p1b p2 p2b discharge vdd vss phase_driver

* LOADS
* 50 fF per path clock for two bootstrap switches and the CMFB reset, 75 fF on
* the shared discharge for four switches and its route, 400 fF per path phase
xcsa sa vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xcsab sab vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xcsb sb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xcsbb sbb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xcdischarge discharge vss sky130_fd_pr__cap_mim_m3_1 w=6.12 l=6.12 mult=1
xcp1 p1 vss sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14 mult=1
xcp1b p1b vss sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14 mult=1
xcp2 p2 vss sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14 mult=1
xcp2b p2b vss sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14 mult=1

.save v(sa) v(sab) v(sb) v(sbb) v(discharge) v(p1) v(p1b) v(p2) v(p2b) i(vsup)
.tran 0.2n 310n

* SAMPLING EDGE LEAD, THIRD FRAME
.meas tran t_edge_a when v(discharge)={vdd/2} rise=1 td=240n
.meas tran t_p1_fall when v(p1)={vdd/2} fall=1 td=240n
.meas tran t_edge_b when v(discharge)={vdd/2} rise=1 td=290n
.meas tran t_p2_fall when v(p2)={vdd/2} fall=1 td=290n
.meas tran lead_a_ns param='(t_p1_fall - t_edge_a)*1e9'
.meas tran lead_b_ns param='(t_p2_fall - t_edge_b)*1e9'
.meas tran lead_ns param='min(lead_a_ns, lead_b_ns)'

* PATH CLOCKS AROUND THE SHARED EDGE
* clk falls before the shared edge, and clkb rises only with the path phase.
.meas tran t_sa_fall when v(sa)={vdd/2} fall=1 td=240n
.meas tran t_sb_fall when v(sb)={vdd/2} fall=1 td=290n
.meas tran t_sab_up when v(sab)={vdd/2} rise=1 td=240n
.meas tran t_sbb_up when v(sbb)={vdd/2} rise=1 td=290n
.meas tran clk_before_edge_ns param='min(t_edge_a - t_sa_fall, t_edge_b - t_sb_fall)*1e9'
.meas tran clkb_after_edge_ns param='min(t_sab_up - t_edge_a, t_sbb_up - t_edge_b)*1e9'

* NON-OVERLAP, BOTH PHASES BELOW 10 % OF VDD
.meas tran t_p1_off when v(p1)={0.1*vdd} fall=1 td=240n
.meas tran t_p2_on when v(p2)={0.1*vdd} rise=1 td=240n
.meas tran t_p2_off when v(p2)={0.1*vdd} fall=1 td=290n
.meas tran t_p1_on when v(p1)={0.1*vdd} rise=1 td=290n
.meas tran gap_12_ns param='(t_p2_on - t_p1_off)*1e9'
.meas tran gap_21_ns param='(t_p1_on - t_p2_off)*1e9'
.meas tran gap_ns param='min(gap_12_ns, gap_21_ns)'

* EDGE TIMES, 10 TO 90 %
.meas tran t_p1_rise trig v(p1) val={0.1*vdd} rise=1 td=195n targ v(p1) val={0.9*vdd} rise=1 td=195n
.meas tran t_p1_fall_edge trig v(p1) val={0.9*vdd} fall=1 td=240n targ v(p1) val={0.1*vdd} fall=1 td=240n
.meas tran t_p2_rise trig v(p2) val={0.1*vdd} rise=1 td=240n targ v(p2) val={0.9*vdd} rise=1 td=240n
.meas tran t_p2_fall_edge trig v(p2) val={0.9*vdd} fall=1 td=290n targ v(p2) val={0.1*vdd} fall=1 td=290n
.meas tran t_p1b_rise trig v(p1b) val={0.1*vdd} rise=1 td=240n targ v(p1b) val={0.9*vdd} rise=1 td=240n
.meas tran t_p1b_fall trig v(p1b) val={0.9*vdd} fall=1 td=195n targ v(p1b) val={0.1*vdd} fall=1 td=195n
.meas tran t_p2b_rise trig v(p2b) val={0.1*vdd} rise=1 td=290n targ v(p2b) val={0.9*vdd} rise=1 td=290n
.meas tran t_p2b_fall trig v(p2b) val={0.9*vdd} fall=1 td=240n targ v(p2b) val={0.1*vdd} fall=1 td=240n
.meas tran t_sa_fall_edge trig v(sa) val={0.9*vdd} fall=1 td=240n targ v(sa) val={0.1*vdd} fall=1 td=240n
.meas tran t_sb_fall_edge trig v(sb) val={0.9*vdd} fall=1 td=290n targ v(sb) val={0.1*vdd} fall=1 td=290n
.meas tran t_sab_rise trig v(sab) val={0.1*vdd} rise=1 td=240n targ v(sab) val={0.9*vdd} rise=1 td=240n
.meas tran p1_rise_ns param='t_p1_rise*1e9'
.meas tran p1_fall_ns param='t_p1_fall_edge*1e9'
.meas tran p2_rise_ns param='t_p2_rise*1e9'
.meas tran p2_fall_ns param='t_p2_fall_edge*1e9'
.meas tran p1b_rise_ns param='t_p1b_rise*1e9'
.meas tran p1b_fall_ns param='t_p1b_fall*1e9'
.meas tran p2b_rise_ns param='t_p2b_rise*1e9'
.meas tran p2b_fall_ns param='t_p2b_fall*1e9'
.meas tran sa_fall_ns param='t_sa_fall_edge*1e9'
.meas tran sb_fall_ns param='t_sb_fall_edge*1e9'
.meas tran sab_rise_ns param='t_sab_rise*1e9'
.meas tran edge_true_ns param='max(max(p1_rise_ns, p1_fall_ns), max(p2_rise_ns, p2_fall_ns))'
.meas tran edge_complement_ns param='max(max(p1b_rise_ns, p1b_fall_ns), max(p2b_rise_ns, p2b_fall_ns))'
.meas tran edge_max_ns param='max(edge_true_ns, edge_complement_ns)'

* SUPPLY CURRENT, ONE FRAME
.meas tran i_frame avg i(vsup) from=200n to=300n
.meas tran idd_ua param='-i_frame*1e6'
.meas tran power_uw param='-i_frame*vdd*1e6'

.end
