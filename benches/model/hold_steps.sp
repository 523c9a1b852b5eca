model hold steps: sampling network and hold loop over seven DC input levels

* SUPPLIES AND BIAS CURRENT
vdd vdd 0 {vdd}
vss vss 0 0
vbias_supply bias_supply 0 {vdd}
ibench bias_supply ibias 10u

* PHASES
* 200 ns frames, 150 ps edges through 100 ohm. Path a samples in sa (6 to 45 ns) and holds
* in p2 from 51 to 198 ns, long enough to show the end of its settling. Path b samples in sb
* (156 to 195 ns) and holds in p1 of the next frame (201 to 248 ns), as at speed.
vp1 p1_source 0 pulse(0 {vdd} 0.925n 150p 150p 46.85n 200n)
vp1b p1b_source 0 pulse({vdd} 0 0.925n 150p 150p 46.85n 200n)
vp2 p2_source 0 pulse(0 {vdd} 50.925n 150p 150p 146.85n 200n)
vp2b p2b_source 0 pulse({vdd} 0 50.925n 150p 150p 146.85n 200n)
vsa sa_source 0 pulse(0 {vdd} 5.925n 150p 150p 38.85n 200n)
vsab sab_source 0 pulse({vdd} 0 5.925n 150p 150p 38.85n 200n)
vsb sb_source 0 pulse(0 {vdd} 155.925n 150p 150p 38.85n 200n)
vsbb sbb_source 0 pulse({vdd} 0 155.925n 150p 150p 38.85n 200n)
rp1 p1_source p1 100
rp1b p1b_source p1b 100
rp2 p2_source p2 100
rp2b p2b_source p2b 100
rsa sa_source sa 100
rsab sab_source sab 100
rsb sb_source sb 100
rsbb sbb_source sbb 100

* INPUT
* Two frames at each differential level, -0.5 to 0.5 V in steps of 1/6 V, after two at zero.
* 50 ohm per side from the driver.
vinp inp_source 0 pwl(0 {vdd/2} 400n {vdd/2}
+ 400.1n {vdd/2 - 0.25} 800n {vdd/2 - 0.25}
+ 800.1n {vdd/2 - 0.25 + 1/12} 1200n {vdd/2 - 0.25 + 1/12}
+ 1200.1n {vdd/2 - 0.25 + 2/12} 1600n {vdd/2 - 0.25 + 2/12}
+ 1600.1n {vdd/2} 2000n {vdd/2}
+ 2000.1n {vdd/2 + 0.25 - 2/12} 2400n {vdd/2 + 0.25 - 2/12}
+ 2400.1n {vdd/2 + 0.25 - 1/12} 2800n {vdd/2 + 0.25 - 1/12}
+ 2800.1n {vdd/2 + 0.25} 3250n {vdd/2 + 0.25})
vinn inn_source 0 pwl(0 {vdd/2} 400n {vdd/2}
+ 400.1n {vdd/2 + 0.25} 800n {vdd/2 + 0.25}
+ 800.1n {vdd/2 + 0.25 - 1/12} 1200n {vdd/2 + 0.25 - 1/12}
+ 1200.1n {vdd/2 + 0.25 - 2/12} 1600n {vdd/2 + 0.25 - 2/12}
+ 1600.1n {vdd/2} 2000n {vdd/2}
+ 2000.1n {vdd/2 - 0.25 + 2/12} 2400n {vdd/2 - 0.25 + 2/12}
+ 2400.1n {vdd/2 - 0.25 + 1/12} 2800n {vdd/2 - 0.25 + 1/12}
+ 2800.1n {vdd/2 - 0.25} 3250n {vdd/2 - 0.25})
rinp inp_source vinp 50
rinn inn_source vinn 50

* SAMPLING NETWORK AND HOLD LOOP
* As in the top level, without its phase gates and driver
xswitch_ap vinp tap sa sab sab vdd vss bootstrap_switch
xswitch_an vinn tan sa sab sab vdd vss bootstrap_switch
xswitch_bp vinp tbp sb sbb sbb vdd vss bootstrap_switch
xswitch_bn vinn tbn sb sbb sbb vdd vss bootstrap_switch
xcap_ap tap oan sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcap_an tan oap sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcap_bp tbp obn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcap_bn tbn obp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xhold_a tap tan gap gan p2 p2b vdd vss hold_switches
xhold_b tbp tbn gbp gbn p1 p1b vdd vss hold_switches
xopamp gap gan gbp gbn oap oan obp obn cmfb p1 p1b p2 p2b vbp vbpc vbnc vbn vcm vdd vss opamp
xcmfb oap oan obp obn vcm cmfb p1 p1b p2 p2b sa sb vbp vbpc vbnc vbn vdd vss cmfb
xbias ibias vbp vbpc vbnc vbn vcm vdd vss bias

* WIRE LOAD ESTIMATES OF THE TOP LEVEL
cw_tap tap vss 3f
cw_tan tan vss 3f
cw_tbp tbp vss 3f
cw_tbn tbn vss 3f
cw_oap oap vss 60f
cw_oan oan vss 60f
cw_obp obp vss 60f
cw_obn obn vss 60f

* NEXT STAGE
.include $ROOT/spice/next_stage.spice
xnext_ap oap p2 vss next_stage
xnext_an oan p2 vss next_stage
xnext_bp obp p1 vss next_stage
xnext_bn obn p1 vss next_stage

.options reltol=1e-4 method=gear klu
.tran 0.1n 3.25u 0 1n

.control
save v(vinp) v(vinn) v(oap) v(oan) v(obp) v(obn) v(p1) v(p2) v(vcm) v(sa) v(tap) v(tan)
run
let vin = v(vinp) - v(vinn)
let oa = v(oap) - v(oan)
let ob = v(obp) - v(obn)
let cma = (v(oap) + v(oan)) / 2
let cmb = (v(obp) + v(obn)) / 2
let p1 = v(p1)
let p2 = v(p2)
let vcm = v(vcm)
let sa = v(sa)
let tap = v(tap)
let tan = v(tan)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata hold_steps.dat vin oa ob cma cmb p1 p2 vcm sa tap tan
quit
.endc
.end
