* amp_hold: closed hold loop of the opamp with its CMFB and bias, paths a and b alternating

.param vdiff=0.4
.param tedge=150p

* SUPPLIES AND BIAS CURRENT
vop vdd_op 0 {vdd}
vcmfb vdd_cm 0 {vdd}
vbias vdd_bias 0 {vdd}
vss vss 0 0
vref ref 0 {vdd+0.6}
iref ref ibias dc 10u

* CLOCKS, 100 ohm and 150 ps edges
vp1 p1s 0 pulse(0 {vdd} 1n {tedge} {tedge} 47n 100n)
vp1b p1bs 0 pulse({vdd} 0 1n {tedge} {tedge} 47n 100n)
vp2 p2s 0 pulse(0 {vdd} 51n {tedge} {tedge} 47n 100n)
vp2b p2bs 0 pulse({vdd} 0 51n {tedge} {tedge} 47n 100n)
vsa sas 0 pulse(0 {vdd} 6n {tedge} {tedge} 39n 100n)
vsb sbs 0 pulse(0 {vdd} 56n {tedge} {tedge} 39n 100n)
* Sampling switches get a gate of vin + vdd, as from a bootstrap switch, so their charge injection is common mode.
vsap sap_s 0 pulse(0 {vdd+vdd/2+vdiff/2} 6n {tedge} {tedge} 39n 100n)
vsan san_s 0 pulse(0 {vdd+vdd/2-vdiff/2} 6n {tedge} {tedge} 39n 100n)
vsbp sbp_s 0 pulse(0 {vdd+vdd/2+vdiff/2} 56n {tedge} {tedge} 39n 100n)
vsbn sbn_s 0 pulse(0 {vdd+vdd/2-vdiff/2} 56n {tedge} {tedge} 39n 100n)
rp1 p1s p1 100
rp1b p1bs p1b 100
rp2 p2s p2 100
rp2b p2bs p2b 100
rsa sas sa 100
rsb sbs sb 100
rsap sap_s sap 100
rsan san_s san 100
rsbp sbp_s sbp 100
rsbn sbn_s sbn 100

* INPUT
vinp vinps 0 {vdd/2+vdiff/2}
vinn vinns 0 {vdd/2-vdiff/2}
rinp vinps vinp 100
rinn vinns vinn 100

* DEVICE UNDER TEST
xbias ibias vbp vbpc vbnc vbn vcm vdd_bias vss bias
xamp inap inan inbp inbn oap oan obp obn cmfb p1 p1b p2 p2b vbp vbpc vbnc vbn vcm vdd_op vss opamp
xcm oap oan obp obn vcm cmfb p1 p1b p2 p2b sa sb vbp vbpc vbnc vbn vdd_cm vss cmfb

* SAMPLING NETWORK AND NEXT STAGE, one side
.subckt side top bot vin clk hold vss
xcs top bot sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
xsw top clk vin vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* next stage, 1 pF grounded in hold plus 20 fF
xnext bot far sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
xgnd far hold vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 nrd=0.029 nrs=0.029
xcmp bot vss sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1 m=1
.ends side

* Each capacitor returns to the gate whose rise lowers its own bottom plate, so the outputs are crossed.
xap tap oan vinp sap p2 vss side
xan tan oap vinn san p2 vss side
xbp tbp obn vinp sbp p1 vss side
xbn tbn obp vinn sbn p1 vss side

* HOLD SWITCHES
* The gate reset runs on the complement of the hold phase, so the idle pair's gates stay at vss
* through the gaps between phases while the tail keeps running.
xholda tap tan inap inan p2 p2b vdd_op vss hold_switches
xholdb tbp tbn inbp inbn p1 p1b vdd_op vss hold_switches

.tran 0.1n 450n 0 0.1n

.control
run
let cma = (v(oap) + v(oan)) / 2
let cmb = (v(obp) + v(obn)) / 2
let da = v(oap) - v(oan)
let db = v(obp) - v(obn)
let dvin = v(vinp) - v(vinn)

* HELD OUTPUT, last four holds, 1 ns before each ends
meas tran da1 find da at=297n
meas tran db1 find db at=347n
meas tran da2 find da at=397n
meas tran db2 find db at=447n
meas tran vin find dvin at=45n
let error_a1 = 1000 * (da1 - vin)
let error_b1 = 1000 * (db1 - vin)
let error_a2 = 1000 * (da2 - vin)
let error_b2 = 1000 * (db2 - vin)
let hold_error_mv = max(max(abs(error_a1), abs(error_b1)), max(abs(error_a2), abs(error_b2)))
echo "hold_error_a_mv = $&error_a2"
echo "hold_error_b_mv = $&error_b2"
echo "hold_error_mv = $&hold_error_mv"

* OUTPUT COMMON MODE AND ITS SETTLING
meas tran cma_end find cma at=397n
meas tran cmb_end find cmb at=447n
echo "output_cm_a_v = $&cma_end"
echo "output_cm_b_v = $&cmb_end"
let bad_a = (abs(cma - cma_end) gt 1e-3) * (time gt 351n) * (time lt 397n)
let bad_b = (abs(cmb - cmb_end) gt 1e-3) * (time gt 401n) * (time lt 447n)
let settle_a = (vecmax(bad_a * time) - 351n) * 1e9
let settle_b = (vecmax(bad_b * time) - 401n) * 1e9
let cm_settle_ns = max(settle_a, settle_b)
echo "cm_settle_a_ns = $&settle_a"
echo "cm_settle_b_ns = $&settle_b"
echo "cm_settle_ns = $&cm_settle_ns"

* SUPPLY, over the last frame
meas tran iop avg i(vop) from=348n to=448n
meas tran icm avg i(vcmfb) from=348n to=448n
meas tran ibi avg i(vbias) from=348n to=448n
meas tran vdd_v find v(vdd_op) at=100n
let opamp_ua = -1e6 * iop
let cmfb_ua = -1e6 * icm
let bias_ua = -1e6 * ibi
let power_mw = (opamp_ua + cmfb_ua + bias_ua) * vdd_v * 1e-3
echo "opamp_ua = $&opamp_ua"
echo "cmfb_ua = $&cmfb_ua"
echo "bias_ua = $&bias_ua"
echo "power_mw = $&power_mw"
quit
.endc
.end
