sampling_skew: turn-off skew between the paths' bootstrap switches on the shared sampling edge
* Tight tolerance with gear: each skew is the difference of two edges 50 ns
* apart, and at reltol 1e-4 single edges moved by 10 to 60 ps with the step.
.options reltol=5e-5 method=gear

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* BENCH CLOCKS, 150 PS EDGES THROUGH 100 OHM
* The run starts 50 ns into a frame, so path a samples at 95, 195 and 295 ns
* and path b at 145, 245 and 345 ns. phi1 starts high for 0.5 ns so that the
* phase gate's latches of both paths start from a known state, and path b's
* first phase is not read.
vphis phi_s_source 0 pulse(0 {vdd} 5.925n 150p 150p 38.85n 50n)
vphi1 phi1_source 0 pwl(0 {vdd} 0.425n {vdd} 0.575n 0
+ 50.925n 0 51.075n {vdd} 97.925n {vdd} 98.075n 0
+ 150.925n 0 151.075n {vdd} 197.925n {vdd} 198.075n 0
+ 250.925n 0 251.075n {vdd} 297.925n {vdd} 298.075n 0)
vphi2 phi2_source 0 pulse(0 {vdd} 0.925n 150p 150p 46.85n 100n)
rphis phi_s_source phi_s 100
rphi1 phi1_source phi1 100
rphi2 phi2_source phi2 100

* ENABLES IN NORMAL OPERATION
vrun run_source 0 {vdd}
rruns run_source run_s 100
rrun1 run_source run1 100
rrun2 run_source run2 100
rforce1 force1 vss 100
rforce2 force2 vss 100

* INPUT
* Differential 0, +0.5 and -0.5 V for the three pairs of samples, stepped while
* path a tracks, 50 ohm per side from the driver
vinp_source inp_source 0 pwl(0 {vdd/2} 160n {vdd/2} 160.15n {vdd/2 + 0.25} 260n {vdd/2 + 0.25}
+ 260.15n {vdd/2 - 0.25} 400n {vdd/2 - 0.25})
vinn_source inn_source 0 pwl(0 {vdd/2} 160n {vdd/2} 160.15n {vdd/2 - 0.25} 260n {vdd/2 - 0.25}
+ 260.15n {vdd/2 + 0.25} 400n {vdd/2 + 0.25})
rinp inp_source vinp 50
rinn inn_source vinn 50

* GATES, DRIVER AND INPUT SWITCHES
xgate phi_s phi1 phi2 run_s run1 run2 force1 force2 phi_sg phi1g phi2g vdd vss phase_gate
xdriver phi_sg phi1g phi2g sa sab sb sbb p1 p1b p2 p2b discharge vdd vss phase_driver
xswitch_ap vinp tap sa sab discharge vdd vss bootstrap_switch
xswitch_an vinn tan sa sab discharge vdd vss bootstrap_switch
xswitch_bp vinp tbp sb sbb discharge vdd vss bootstrap_switch
xswitch_bn vinn tbn sb sbb discharge vdd vss bootstrap_switch

* SAMPLING CAPACITORS AND TOP-PLATE LOADS
* As in the top level. The far plates sit on the disabled output pull-ups
* while their path samples and float in its hold.
xcap_ap tap oan sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcap_an tan oap sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcap_bp tbp obn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcap_bn tbn obp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xhold_a tap tan gap gan p2 p2b vdd vss hold_switches
xhold_b tbp tbn gbp gbn p1 p1b vdd vss hold_switches
xpull_ap oap p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=36 nf=3
+ ad=6.96 as=6.96 pd=49.16 ps=49.16 nrd=0.0081 nrs=0.0081
xpull_an oan p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=36 nf=3
+ ad=6.96 as=6.96 pd=49.16 ps=49.16 nrd=0.0081 nrs=0.0081
xpull_bp obp p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=36 nf=3
+ ad=6.96 as=6.96 pd=49.16 ps=49.16 nrd=0.0081 nrs=0.0081
xpull_bn obn p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=36 nf=3
+ ad=6.96 as=6.96 pd=49.16 ps=49.16 nrd=0.0081 nrs=0.0081

* OPAMP INPUT DEVICES AS THE GATE LOAD
* The opamp's 300 um^2 pfet_01v8_lvt inputs with tail and folding nodes held
* at their hold levels
vtail tail 0 0.9
vfold fold 0 0.2
xinput_ap fold gap tail tail sky130_fd_pr__pfet_01v8_lvt l=1 w=300 nf=20
+ ad=43.5 as=47.85 pd=305.8 ps=336.38 nrd=0.00097 nrs=0.00097
xinput_an fold gan tail tail sky130_fd_pr__pfet_01v8_lvt l=1 w=300 nf=20
+ ad=43.5 as=47.85 pd=305.8 ps=336.38 nrd=0.00097 nrs=0.00097
xinput_bp fold gbp tail tail sky130_fd_pr__pfet_01v8_lvt l=1 w=300 nf=20
+ ad=43.5 as=47.85 pd=305.8 ps=336.38 nrd=0.00097 nrs=0.00097
xinput_bn fold gbn tail tail sky130_fd_pr__pfet_01v8_lvt l=1 w=300 nf=20
+ ad=43.5 as=47.85 pd=305.8 ps=336.38 nrd=0.00097 nrs=0.00097

* REST OF THE PATH-PHASE LOAD
* Opamp and CMFB, 400 fF per path phase
xcp1 p1 vss sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
xcp1b p1b vss sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
xcp2 p2 vss sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
xcp2b p2b vss sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14

* WIRE LOAD ESTIMATES OF THE TOP LEVEL
cw_tap tap vss 3f
cw_tan tan vss 3f
cw_tbp tbp vss 3f
cw_tbn tbn vss 3f
cw_oap oap vss 60f
cw_oan oan vss 60f
cw_obp obp vss 60f
cw_obn obn vss 60f
cw_p1 p1 vss 30f
cw_p2 p2 vss 30f
cw_p1b p1b vss 30f
cw_p2b p2b vss 30f
cw_sa sa vss 15f
cw_sb sb vss 15f
cw_sab sab vss 15f
cw_sbb sbb vss 15f
cw_discharge discharge vss 30f

.tran 0.1n 355n 0 2n

.control
save v(vdd) v(vinp) v(vinn) v(phi1) v(phi2) v(sa) v(sb) v(sab) v(sbb) v(p1) v(p2) v(discharge)
save v(xswitch_ap.gate) v(xswitch_an.gate) v(xswitch_bp.gate) v(xswitch_bn.gate)
run
let supply = v(vdd)
let half = supply[0] / 2

* TURN-OFF OF EACH SWITCH
* Its gate falls through its input plus 0.5 V.
let gap_ap = v(xswitch_ap.gate) - v(vinp)
let gap_an = v(xswitch_an.gate) - v(vinn)
let gap_bp = v(xswitch_bp.gate) - v(vinp)
let gap_bn = v(xswitch_bn.gate) - v(vinn)
meas tran off_ap1 when gap_ap=0.5 fall=1 td=80n
meas tran off_an1 when gap_an=0.5 fall=1 td=80n
meas tran off_bp1 when gap_bp=0.5 fall=1 td=130n
meas tran off_bn1 when gap_bn=0.5 fall=1 td=130n
meas tran off_ap2 when gap_ap=0.5 fall=1 td=180n
meas tran off_an2 when gap_an=0.5 fall=1 td=180n
meas tran off_bp2 when gap_bp=0.5 fall=1 td=230n
meas tran off_bn2 when gap_bn=0.5 fall=1 td=230n
meas tran off_ap3 when gap_ap=0.5 fall=1 td=280n
meas tran off_an3 when gap_an=0.5 fall=1 td=280n
meas tran off_bp3 when gap_bp=0.5 fall=1 td=330n
meas tran off_bn3 when gap_bn=0.5 fall=1 td=330n

* SKEW PER SIDE AND LEVEL
* Path b's turn-off after its own edge less path a's after its own
let skew = vector(6)
let skew[0] = (off_bp1 - off_ap1 - 50e-9) * 1e12
let skew[1] = (off_bp2 - off_ap2 - 50e-9) * 1e12
let skew[2] = (off_bp3 - off_ap3 - 50e-9) * 1e12
let skew[3] = (off_bn1 - off_an1 - 50e-9) * 1e12
let skew[4] = (off_bn2 - off_an2 - 50e-9) * 1e12
let skew[5] = (off_bn3 - off_an3 - 50e-9) * 1e12
let value = skew[0]
echo "skew_p_mid_ps = $&value"
let value = skew[1]
echo "skew_p_high_ps = $&value"
let value = skew[2]
echo "skew_p_low_ps = $&value"
let value = skew[3]
echo "skew_n_mid_ps = $&value"
let value = skew[4]
echo "skew_n_low_ps = $&value"
let value = skew[5]
echo "skew_n_high_ps = $&value"

* WORST BY MAGNITUDE, WITH ITS SIGN
let highest = vecmax(skew)
let lowest = vecmin(skew)
let worst = highest - (highest - lowest) * (-lowest gt highest)
echo "skew_ps = $&worst"

* LEAD OF THE SAMPLING EDGE OVER THE FALLING PATH PHASES
meas tran edge_a when v(discharge)=$&half rise=1 td=280n
meas tran edge_b when v(discharge)=$&half rise=1 td=330n
meas tran phase_a when v(p1)=$&half fall=1 td=280n
meas tran phase_b when v(p2)=$&half fall=1 td=330n
let lead_a = (phase_a - edge_a) * 1e9
let lead_b = (phase_b - edge_b) * 1e9
echo "lead_a_ns = $&lead_a"
echo "lead_b_ns = $&lead_b"
let lead = lead_a - (lead_a - lead_b) * (lead_a gt lead_b)
echo "lead_ns = $&lead"

* DEADLINE
* The next stage grounds the far plates of a path's output pair as the other
* raw path phase rises, so each turn-off must come before that edge.
meas tran next_a1 when v(phi2)=$&half rise=1 td=80n
meas tran next_a2 when v(phi2)=$&half rise=1 td=180n
meas tran next_a3 when v(phi2)=$&half rise=1 td=280n
meas tran next_b1 when v(phi1)=$&half rise=1 td=130n
meas tran next_b2 when v(phi1)=$&half rise=1 td=230n
let deadline = vector(10)
let deadline[0] = (next_a1 - off_ap1) * 1e9
let deadline[1] = (next_a1 - off_an1) * 1e9
let deadline[2] = (next_a2 - off_ap2) * 1e9
let deadline[3] = (next_a2 - off_an2) * 1e9
let deadline[4] = (next_a3 - off_ap3) * 1e9
let deadline[5] = (next_a3 - off_an3) * 1e9
let deadline[6] = (next_b1 - off_bp1) * 1e9
let deadline[7] = (next_b1 - off_bn1) * 1e9
let deadline[8] = (next_b2 - off_bp2) * 1e9
let deadline[9] = (next_b2 - off_bn2) * 1e9
let value = vecmin(deadline)
echo "deadline_ns = $&value"

* ORDER OF THE PATH CLOCKS AROUND THE SHARED EDGE
* clk falls before the shared edge rises and rises after it falls; clkb rises
* after the gate has fallen.
meas tran clk_off_a when v(sa)=$&half fall=1 td=280n
meas tran clk_off_b when v(sb)=$&half fall=1 td=330n
meas tran release_a when v(discharge)=$&half fall=1 td=250n
meas tran clk_on_a when v(sa)=$&half rise=1 td=250n
meas tran release_b when v(discharge)=$&half fall=1 td=300n
meas tran clk_on_b when v(sb)=$&half rise=1 td=300n
meas tran reset_a when v(sab)=$&half rise=1 td=280n
meas tran reset_b when v(sbb)=$&half rise=1 td=330n
let before_a = (edge_a - clk_off_a) * 1e9
let before_b = (edge_b - clk_off_b) * 1e9
let after_a = (clk_on_a - release_a) * 1e9
let after_b = (clk_on_b - release_b) * 1e9
let reset_after_a = (reset_a - off_ap3) * 1e9
let reset_after_b = (reset_b - off_bp3) * 1e9
let before = before_a - (before_a - before_b) * (before_a gt before_b)
let after = after_a - (after_a - after_b) * (after_a gt after_b)
let reset = reset_after_a - (reset_after_a - reset_after_b) * (reset_after_a gt reset_after_b)
echo "clk_before_edge_ns = $&before"
echo "clk_after_release_ns = $&after"
echo "clkb_after_off_ns = $&reset"
quit
.endc

.end
