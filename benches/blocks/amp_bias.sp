* amp_bias: bias start-up from a vdd ramp, bias voltages and supply current

.param tramp=1u

* SUPPLIES
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
vref ref 0 pwl(0 0 {tramp} {vdd+0.6})
iref ref ibias dc 10u

xbias ibias vbp vbpc vbnc vbn vcm vdd vss bias

.tran 5n 3u

.control
run

* BIAS LEVELS
meas tran vbp_v find v(vbp) at=2.9u
meas tran vbpc_v find v(vbpc) at=2.9u
meas tran vbnc_v find v(vbnc) at=2.9u
meas tran vbn_v find v(vbn) at=2.9u
meas tran ibias_v find v(ibias) at=2.9u
meas tran vcm_v find v(vcm) at=2.9u
meas tran vdd_v find v(vdd) at=2.9u
let vcm_error_mv = 1000 * (vcm_v - vdd_v / 2)
echo "vcm_error_mv = $&vcm_error_mv"

* SUPPLY CURRENT
meas tran supply_avg avg i(vdd) from=2.5u to=2.9u
let supply_ua = -1e6 * supply_avg
let power_mw = supply_ua * vdd_v * 1e-3
echo "supply_ua = $&supply_ua"
echo "power_mw = $&power_mw"

* START-UP, from vdd at 90 percent until vcm and vbp stay within 2 mV of final
let vdd_90 = 0.9 * vdd_v
meas tran t_vdd when v(vdd)=$&vdd_90 rise=1
let vbp_band = abs(v(vbp) - vbp_v) gt 2e-3
let vcm_band = abs(v(vcm) - vcm_v) gt 2e-3
let t_last = vecmax(max(vbp_band, vcm_band) * time)
let bias_settle_us = max(t_last - t_vdd, 0) * 1e6
echo "bias_settle_us = $&bias_settle_us"
quit
.endc
.end
