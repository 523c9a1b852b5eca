* opamp_loop: differential and CMFB loop gain of each hold loop of the S/H, Tian probe at the held outputs

.param hold_path=0
.include $ROOT/benches/hold_loop.spice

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
let held_a = (v(a_oap) + v(a_oan)) lt (2 * v(vdd) - 0.2)
let error_a = max(max(abs(v(a_oap) - tran1.oap), abs(v(a_oan) - tran1.oan)), max(abs(v(a_inap) - tran1.gap), abs(v(a_inan) - tran1.gan)))
let error_b = max(max(abs(v(a_obp) - tran1.obp), abs(v(a_obn) - tran1.obn)), max(abs(v(a_inbp) - tran1.gbp), abs(v(a_inbn) - tran1.gbn)))
let op_error_mv = 1000 * (held_a * error_a + (1 - held_a) * error_b)

* FOUR AC RUNS
alterparam mode = 0
reset
ac dec 40 1k 10g
let vx = (v(a_oapx) - v(a_oanx) + v(a_obpx) - v(a_obnx)) / 2
let ix = (i(viap) - i(vian) + i(vibp) - i(vibn)) / 2
let vout = v(a_oap) - v(a_oan) + v(a_obp) - v(a_obn)
let vgate = v(a_inap) - v(a_inan) + v(a_inbp) - v(a_inbn)
let gain = vout / vgate
alterparam mode = 1
reset
ac dec 40 1k 10g
let vx = (v(a_oapx) - v(a_oanx) + v(a_obpx) - v(a_obnx)) / 2
let ix = (i(viap) - i(vian) + i(vibp) - i(vibn)) / 2
alterparam mode = 2
reset
ac dec 40 1k 10g
let vx = (v(a_oapx) + v(a_oanx) + v(a_obpx) + v(a_obnx) - 2 * v(vdd)) / 2
let ix = (i(viap) + i(vian) + i(vibp) + i(vibn)) / 2
alterparam mode = 3
reset
ac dec 40 1k 10g
let vx = (v(a_oapx) + v(a_oanx) + v(a_obpx) + v(a_obnx) - 2 * v(vdd)) / 2
let ix = (i(viap) + i(vian) + i(vibp) + i(vibn)) / 2

* TIAN LOOP GAINS
* The post script works out the margins from this record.
let tdm = -1 / (1 - 1 / (2 * (ac1.ix * ac2.vx - ac1.vx * ac2.ix) + ac1.vx + ac2.ix))
let tcm = -1 / (1 - 1 / (2 * (ac3.ix * ac4.vx - ac3.vx * ac4.ix) + ac3.vx + ac4.ix))
let tdm_re = real(tdm)
let tdm_im = imag(tdm)
let tcm_re = real(tcm)
let tcm_im = imag(tcm)
let gain_re = real(ac1.gain)
let gain_im = imag(ac1.gain)
let op_error_mv = op1.op_error_mv + 0 * tdm_re
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata opamp_loop.dat tdm_re tdm_im tcm_re tcm_im gain_re gain_im op_error_mv
quit
.endc
.end
