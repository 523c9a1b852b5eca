model hold steps: the S/H over seven DC input levels, with long holds of path a

* SUPPLIES AND BIAS CURRENT
vdd vdd 0 {vdd}
vss vss 0 0
vbias_supply bias_supply 0 {vdd}
ibench bias_supply ibias 10u

* CLOCKS
* 200 ns frames, 150 ps edges through 100 ohm. Path a samples at the phi_s fall at 45 ns and
* holds in phi2 from 51 to 198 ns, long enough to show the end of its settling. phi_s also
* runs from 56 to 95 ns as at speed, so path b's switches turn off just before path a is
* read, and from 156 to 195 ns for path b's own hold in phi1 of the next frame.
vphi1 phi1_source 0 pulse(0 {vdd} 0.925n 150p 150p 46.85n 200n)
vphi2 phi2_source 0 pulse(0 {vdd} 50.925n 150p 150p 146.85n 200n)
vphi_s phi_s_source 0 pwl(0 0 5.925n 0 6.075n {vdd} 44.925n {vdd} 45.075n 0
+ 55.925n 0 56.075n {vdd} 94.925n {vdd} 95.075n 0
+ 155.925n 0 156.075n {vdd} 194.925n {vdd} 195.075n 0 200n 0) r=0
rphi1 phi1_source phi1 100
rphi2 phi2_source phi2 100
rphi_s phi_s_source phi_s 100

* ENABLES IN NORMAL OPERATION
vrun run_source 0 {vdd}
rrun_s run_source run_s 100
rrun1 run_source run1 100
rrun2 run_source run2 100
rforce1 force1 vss 100
rforce2 force2 vss 100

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

* SAMPLE-AND-HOLD
* The top level itself, so that every switch turns off on the shared discharge edge
.include $ROOT/spice/awash_sh.spice
xsh vinp vinn phi_s phi1 phi2 run_s run1 run2 force1 force2 ibias oap oan obp obn vcm vdd vss
+ awash_sh

* NEXT STAGE
.include $ROOT/spice/next_stage.spice
xnext_ap oap phi2 vss next_stage
xnext_an oan phi2 vss next_stage
xnext_bp obp phi1 vss next_stage
xnext_bn obn phi1 vss next_stage

.options reltol=1e-4 method=gear klu
.tran 0.1n 3.25u 0 1n

.control
save v(vinp) v(vinn) v(oap) v(oan) v(obp) v(obn) v(phi1) v(phi2) v(xsh.p1) v(xsh.p2) v(vcm)
save v(xsh.sa) v(xsh.tap) v(xsh.tan)
run
let vin = v(vinp) - v(vinn)
let oa = v(oap) - v(oan)
let ob = v(obp) - v(obn)
let cma = (v(oap) + v(oan)) / 2
let cmb = (v(obp) + v(obn)) / 2
let phi1 = v(phi1)
let phi2 = v(phi2)
let p1 = v(xsh.p1)
let p2 = v(xsh.p2)
let vcm = v(vcm)
let sa = v(xsh.sa)
let tap = v(xsh.tap)
let tan = v(xsh.tan)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata hold_steps.dat vin oa ob cma cmb phi1 phi2 p1 p2 vcm sa tap tan
quit
.endc
.end
