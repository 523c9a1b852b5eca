* opamp_beta_loop: differential and CMFB loop gain of the opamp in each hold, closed by capacitive feedback of factor beta

.param hold_path=0
.param beta=0.3

* hold_loop.spice brings the clocked copy that gives the hold levels. Its own
* AC copy, with the S/H's sampling network, is solved alongside and not read.
.include $ROOT/benches/hold_loop.spice

* FEEDBACK NETWORK
* Per side a feedback capacitor from the crossed output to the top plate and a
* shunt capacitor from the top plate to vss. The summing node adds 1.05 pF of
* its own at low frequency (input device, hold switch), as measured at tt. A
* capacitor network cannot reach beta 1, so beta above 0.99 is built as 0.99,
* with a 105 pF feedback capacitor and the smallest shunt one.
.param summing_cap=1.05p
.param shunt_min=10f
.param beta_built={min(beta, 0.99)}
.param feedback_cap={max(1p, (summing_cap + shunt_min) * beta_built / (1 - beta_built))}
.param shunt_cap={max(feedback_cap / beta_built - feedback_cap - summing_cap, shunt_min)}

* Side of a square cap_mim_m3_1 from its area (2 fF/um^2) and edge (0.19 fF/um) terms
.param feedback_side={(sqrt(0.5776 + 8 * feedback_cap / 1e-15) - 0.76) / 4}
.param shunt_side={(sqrt(0.5776 + 8 * shunt_cap / 1e-15) - 0.76) / 4}

.subckt stage tp tn gp gn op on hold reset vdd vss
xfeedback_p tp on sky130_fd_pr__cap_mim_m3_1 w={feedback_side} l={feedback_side}
xfeedback_n tn op sky130_fd_pr__cap_mim_m3_1 w={feedback_side} l={feedback_side}
xshunt_p tp vss sky130_fd_pr__cap_mim_m3_1 w={shunt_side} l={shunt_side}
xshunt_n tn vss sky130_fd_pr__cap_mim_m3_1 w={shunt_side} l={shunt_side}
xhold tp tn gp gn hold reset vdd vss hold_switches
xnext_p op hold vss next_stage
xnext_n on hold vss next_stage
.ends stage

* FEEDBACK COPY, phases frozen in the hold of the chosen path
ifeedback ref f_ibias dc 10u
vfp1 f_p1 0 {vdd*hold_path}
vfp1b f_p1b 0 {vdd*(1-hold_path)}
vfp2 f_p2 0 {vdd*(1-hold_path)}
vfp2b f_p2b 0 {vdd*hold_path}
vfsa f_sa 0 0
vfsb f_sb 0 0
xfbias f_ibias f_vbp f_vbpc f_vbnc f_vbn f_vcm vdd vss bias
xfamp f_inap f_inan f_inbp f_inbn f_oap f_oan f_obp f_obn f_cmfb f_p1 f_p1b f_p2 f_p2b f_vbp f_vbpc f_vbnc f_vbn f_vcm vdd vss opamp
xfcm f_oapx f_oanx f_obpx f_obnx f_vcm f_cmfb f_p1 f_p1b f_p2 f_p2b f_sa f_sb f_vbp f_vbpc f_vbnc f_vbn vdd vss cmfb
xfstage_a f_tap f_tan f_inap f_inan f_oapx f_oanx f_p2 f_p2b vdd vss stage
xfstage_b f_tbp f_tbn f_inbp f_inbn f_obpx f_obnx f_p1 f_p1b vdd vss stage

* Tian probe between each opamp output (y) and its loads (x)
vfiap f_oapx f_oap dc 0 ac {wa*(kvd+kvc)}
vfian f_oanx f_oan dc 0 ac {wa*(kvc-kvd)}
vfibp f_obpx f_obp dc 0 ac {wb*(kvd+kvc)}
vfibn f_obnx f_obn dc 0 ac {wb*(kvc-kvd)}
ifiap 0 f_oapx dc 0 ac {wa*(kid+kic)}
ifian 0 f_oanx dc 0 ac {wa*(kic-kid)}
ifibp 0 f_obpx dc 0 ac {wb*(kid+kic)}
ifibn 0 f_obnx dc 0 ac {wb*(kic-kid)}

* DC PATHS TO THE HOLD LEVELS
* The top plates return through 10 GH rather than 100 Mohm, because the static
* error is read from the loop gain at 100 Hz. A resistor would pull the
* feedback factor towards 1 up to a few kHz, where the opamp's first pole lies
* at ss_cold. The inductors resonate with the summing node below 1 Hz.
bftap f_tapdc 0 v=v(f_oanx)+off_ap
bftan f_tandc 0 v=v(f_oapx)+off_an
bftbp f_tbpdc 0 v=v(f_obnx)+off_bp
bftbn f_tbndc 0 v=v(f_obpx)+off_bn
bfsa f_sadc 0 v=(v(f_oapx)+v(f_oanx))/2+off_sa
bfsb f_sbdc 0 v=(v(f_obpx)+v(f_obnx))/2+off_sb
lftap f_tapdc f_tap 1e10
lftan f_tandc f_tan 1e10
lftbp f_tbpdc f_tbp 1e10
lftbn f_tbndc f_tbn 1e10
rfsa f_sadc xfcm.sa 1e7
rfsb f_sbdc xfcm.sb 1e7

.options klu
.tran 0.1n 450n 0 0.1n

.control
run

* HOLD LEVELS FROM THE TRANSIENT, path a at 397 ns and path b at 447 ns
meas tran tap find v(t_tap) at=397n
meas tran tan find v(t_tan) at=397n
meas tran oap find v(t_oap) at=397n
meas tran oan find v(t_oan) at=397n
meas tran sa find v(xtcm.sa) at=397n
meas tran gap find v(t_inap) at=397n
meas tran gan find v(t_inan) at=397n
meas tran tbp find v(t_tbp) at=447n
meas tran tbn find v(t_tbn) at=447n
meas tran obp find v(t_obp) at=447n
meas tran obn find v(t_obn) at=447n
meas tran sb find v(xtcm.sb) at=447n
meas tran gbp find v(t_inbp) at=447n
meas tran gbn find v(t_inbn) at=447n
let oap_off = tap - oan
let oan_off = tan - oap
let obp_off = tbp - obn
let obn_off = tbn - obp
let osa = sa - (oap + oan) / 2
let osb = sb - (obp + obn) / 2
alterparam off_ap = $&oap_off
alterparam off_an = $&oan_off
alterparam off_bp = $&obp_off
alterparam off_bn = $&obn_off
alterparam off_sa = $&osa
alterparam off_sb = $&osb

* OPERATING POINT AGAINST THE HOLD LEVELS
reset
op
let held_a = (v(f_oap) + v(f_oan)) lt (2 * v(vdd) - 0.2)
let error_a = max(max(abs(v(f_oap) - tran1.oap), abs(v(f_oan) - tran1.oan)), max(abs(v(f_inap) - tran1.gap), abs(v(f_inan) - tran1.gan)))
let error_b = max(max(abs(v(f_obp) - tran1.obp), abs(v(f_obn) - tran1.obn)), max(abs(v(f_inbp) - tran1.gbp), abs(v(f_inbn) - tran1.gbn)))
let op_error_mv = 1000 * (held_a * error_a + (1 - held_a) * error_b)

* FOUR AC RUNS
* Only the held path's outputs enter the probe sums. The idle outputs carry
* up to a tenth of the held differential signal at low frequency (ff_hot)
* without being in the loop, and would inflate the static loop gain.
let held_b = 1 - held_a
alterparam mode = 0
reset
ac dec 40 100 10g
let vx = (op1.held_a * (v(f_oapx) - v(f_oanx)) + op1.held_b * (v(f_obpx) - v(f_obnx))) / 2
let ix = (op1.held_a * (i(vfiap) - i(vfian)) + op1.held_b * (i(vfibp) - i(vfibn))) / 2
let vout = op1.held_a * (v(f_oap) - v(f_oan)) + op1.held_b * (v(f_obp) - v(f_obn))
let vgate = op1.held_a * (v(f_inap) - v(f_inan)) + op1.held_b * (v(f_inbp) - v(f_inbn))
let gain = vout / vgate
let feedback = -vgate / (2 * vx)
alterparam mode = 1
reset
ac dec 40 100 10g
let vx = (op1.held_a * (v(f_oapx) - v(f_oanx)) + op1.held_b * (v(f_obpx) - v(f_obnx))) / 2
let ix = (op1.held_a * (i(vfiap) - i(vfian)) + op1.held_b * (i(vfibp) - i(vfibn))) / 2
alterparam mode = 2
reset
ac dec 40 100 10g
let vx = (op1.held_a * (v(f_oapx) + v(f_oanx)) + op1.held_b * (v(f_obpx) + v(f_obnx))) / 2
let ix = (op1.held_a * (i(vfiap) + i(vfian)) + op1.held_b * (i(vfibp) + i(vfibn))) / 2
alterparam mode = 3
reset
ac dec 40 100 10g
let vx = (op1.held_a * (v(f_oapx) + v(f_oanx)) + op1.held_b * (v(f_obpx) + v(f_obnx))) / 2
let ix = (op1.held_a * (i(vfiap) + i(vfian)) + op1.held_b * (i(vfibp) + i(vfibn))) / 2

* TIAN LOOP GAINS
let tdm = -1 / (1 - 1 / (2 * (ac1.ix * ac2.vx - ac1.vx * ac2.ix) + ac1.vx + ac2.ix))
let tcm = -1 / (1 - 1 / (2 * (ac3.ix * ac4.vx - ac3.vx * ac4.ix) + ac3.vx + ac4.ix))
let tdm_re = real(tdm)
let tdm_im = imag(tdm)
let tcm_re = real(tcm)
let tcm_im = imag(tcm)
let gain_re = real(ac1.gain)
let gain_im = imag(ac1.gain)
let feedback_re = real(ac1.feedback)
let feedback_im = imag(ac1.feedback)
let op_error_mv = op1.op_error_mv + 0 * tdm_re
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata opamp_beta_loop.dat tdm_re tdm_im tcm_re tcm_im gain_re gain_im feedback_re feedback_im op_error_mv
quit
.endc
.end
