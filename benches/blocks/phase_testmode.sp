* awash_sequencer in d_cosim with phase_gate and phase_driver through entry and resume of both paths

.include $ROOT/spice/awash_sequencer_cosim.spice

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

* TESTER
* Reset starts inactive so that Icarus sees its falling edge.
vrst rst_src 0 pwl(0 {vdd} 5n {vdd} 5.15n 0 30n 0 30.15n {vdd})
vten ten_src 0 pwl(0 0 300n 0 300.15n {vdd} 900n {vdd} 900.15n 0 1300n 0 1300.15n {vdd} 1900n {vdd} 1900.15n 0)
vsel sel_src 0 pwl(0 0 1200n 0 1200.15n {vdd})
rrst rst_src rst_n 100
rten ten_src test_en 100
rsel sel_src path_sel 100

* SEQUENCER, GATE AND DRIVER
* The logic is delayed by 7.5 ns so that its outputs settle 8 ns after the
* phi_s edge, the latest that the slow corner allows.
xseq phi_s rst_n test_en path_sel phi1 run_s run1 run2 force1 force2 test_ready vdd vss awash_sequencer_cosim
+ logic_delay=7.5n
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

.save v(vdd) v(run_s) v(phi_sg) v(phi1g) v(phi2g) v(sa) v(sb) v(discharge) v(p1) v(p2) v(force1) v(force2) v(test_ready)

* TIMING OF THE LOGIC
.meas tran t_entry_a when v(force2)={vdd/2} rise=1
.meas tran t_resume_a when v(force2)={vdd/2} fall=1
.meas tran t_entry_b when v(force1)={vdd/2} rise=1
.meas tran t_resume_b when v(force1)={vdd/2} fall=1
.meas tran t_ready_a when v(test_ready)={vdd/2} rise=1
.meas tran t_ready_b when v(test_ready)={vdd/2} rise=2
.meas tran entry_a_ns param='t_entry_a*1e9'
.meas tran resume_a_ns param='t_resume_a*1e9'
.meas tran entry_b_ns param='t_entry_b*1e9'
.meas tran resume_b_ns param='t_resume_b*1e9'
.meas tran ready_a_ns param='(t_ready_a - t_entry_a)*1e9'
.meas tran ready_b_ns param='(t_ready_b - t_entry_b)*1e9'

* ENABLE SLACK TO THE PHI_S LATCH, WHICH CLOSES 11 NS AFTER THE EDGE
.meas tran t_run_s_1 when v(run_s)={vdd/2} fall=1
.meas tran t_run_s_2 when v(run_s)={vdd/2} rise=1 td=500n
.meas tran t_run_s_3 when v(run_s)={vdd/2} fall=2
.meas tran t_run_s_4 when v(run_s)={vdd/2} rise=2 td=500n
.meas tran run_s_settle_ns param='(max(max(t_run_s_1 - 445n, t_run_s_2 - 1045n), max(t_run_s_3 - 1495n, t_run_s_4 - 2095n)))*1e9'
.meas tran run_s_slack_ns param='11 - run_s_settle_ns'

* HELD PHASES STAY HIGH
.meas tran phi2g_min_frozen_a min v(phi2g) from=460n to=1095n
.meas tran phi1g_min_frozen_b min v(phi1g) from=1510n to=2145n

* SHARED DISCHARGE HOLDS EVERY BOOTSTRAPPED GATE LOW WHILE FROZEN
.meas tran discharge_min_frozen_a min v(discharge) from=460n to=1040n
.meas tran discharge_min_frozen_b min v(discharge) from=1510n to=2090n

* FIRST TRACKING PULSE AFTER RESUME
.meas tran t_sb_first trig v(sb) val={vdd/2} rise=1 td=1046n targ v(sb) val={vdd/2} fall=1 td=1046n
.meas tran t_sa_first trig v(sa) val={vdd/2} rise=1 td=2096n targ v(sa) val={vdd/2} fall=1 td=2096n
.meas tran sb_first_ns param='t_sb_first*1e9'
.meas tran sa_first_ns param='t_sa_first*1e9'

* RESUMED PATH STAYS IN ITS SAMPLING PHASE ACROSS THAT PULSE
.meas tran p2_min_first_b min v(p2) from=1050n to=1097n
.meas tran p1_min_first_a min v(p1) from=2100n to=2147n

.control
tran 0.2n 2300n

* PULSE COUNTS PER STRETCH
* run 100 to 445 ns, path a frozen to 1045 ns, run to 1495 ns, path b frozen
* to 2095 ns, run to 2300 ns
let threshold = 0.5 * v(vdd)
let points = length(time)
let later = time[1,points-1]
let step = time[1,points-1] - time[0,points-2]
let starts = vector(5)
let stops = vector(5)
let starts[0] = 100e-9
let stops[0] = 445e-9
let starts[1] = 445e-9
let stops[1] = 1045e-9
let starts[2] = 1045e-9
let stops[2] = 1495e-9
let starts[3] = 1495e-9
let stops[3] = 2095e-9
let starts[4] = 2095e-9
let stops[4] = 2300e-9
foreach signal phi_sg phi1g phi2g sa sb
  let high = v($signal) gt threshold
  let rising = high[1,points-1] gt high[0,points-2]
  let index = 0
  foreach stretch run frozen_a resume_a frozen_b resume_b
    let inside = (later gt starts[index]) and (later le stops[index])
    let pulses = mean(rising and inside) * length(inside)
    echo {$signal}_pulses_{$stretch} = $&pulses
    let index = index + 1
  end
end

* OVERLAP OF THE PATH PHASES, BOTH ABOVE 10 % OF VDD
let both = (v(p1) gt 0.1 * v(vdd)) and (v(p2) gt 0.1 * v(vdd)) and (time gt 100e-9)
let overlap = mean(both[0,points-2] * step) * length(step) * 1e9
echo overlap_ns = $&overlap
quit
.endc

.end
