* cmfb_gain: folding-current step of the CMFB for a 10 mV output CM rise in path a's sense phase

.param vdiff=0.4
.param step=10m
.param rout=1k
.param vfold=0.3
.param tedge=150p

* SUPPLIES AND BIAS CURRENT
vcmfb vdd_cm 0 {vdd}
vbias vdd 0 {vdd}
vss vss 0 0
vref ref 0 {vdd+0.6}
iref ref ibias dc 10u
xbias ibias vbp vbpc vbnc vbn vcm vdd vss bias

* CLOCKS, 100 ohm and 150 ps edges
vp1 p1s 0 pulse(0 {vdd} 1n {tedge} {tedge} 47n 100n)
vp1b p1bs 0 pulse({vdd} 0 1n {tedge} {tedge} 47n 100n)
vp2 p2s 0 pulse(0 {vdd} 51n {tedge} {tedge} 47n 100n)
vp2b p2bs 0 pulse({vdd} 0 51n {tedge} {tedge} 47n 100n)
vsa sas 0 pulse(0 {vdd} 6n {tedge} {tedge} 39n 100n)
vsb sbs 0 pulse(0 {vdd} 56n {tedge} {tedge} 39n 100n)
rp1 p1s p1 100
rp1b p1bs p1b 100
rp2 p2s p2 100
rp2b p2bs p2b 100
rsa sas sa 100
rsb sbs sb 100

* OUTPUT PAIRS
* Each output sits at vdd while its path samples and falls to its held level when the
* hold starts. The CM step reaches path a only in the hold of the third frame, so the
* reset level that the sense capacitors sample stays at vdd.
vap ap 0 pulse({vdd} {vdd/2+vdiff/2} 51n 2n 2n 45n 100n)
van an 0 pulse({vdd} {vdd/2-vdiff/2} 51n 2n 2n 45n 100n)
vstep oas ap pwl(0 0 250n 0 251n {step})
vstepn oans an pwl(0 0 250n 0 251n {step})
vbp_ bps 0 pulse({vdd} {vdd/2+vdiff/2} 1n 2n 2n 45n 100n)
vbn_ bns 0 pulse({vdd} {vdd/2-vdiff/2} 1n 2n 2n 45n 100n)
roap oas oap {rout}
roan oans oan {rout}
robp bps obp {rout}
robn bns obn {rout}

* DEVICE UNDER TEST
xcm oap oan obp obn vcm cmfb p1 p1b p2 p2b sa sb vbp vbpc vbnc vbn vdd_cm vss cmfb

* FOLDING SINKS OF THE OPAMP, drains held at their operating level
vfoldp foldp 0 {vfold}
vfoldn foldn 0 {vfold}
xsinkp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 nrd=0.0145 nrs=0.0145
xsinkn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 nrd=0.0145 nrs=0.0145

.include $ROOT/build/xschem/bias.spice

.tran 0.1n 300n 0 0.5n

.control
save v(cmfb) v(xcm.gate) i(vfoldp) i(vcmfb)
run

* FOLDING CURRENT, 1 ns before the ends of the second and third holds of path a
meas tran fold_base find i(vfoldp) at=197n
meas tran fold_step find i(vfoldp) at=297n
let fold_ua = -1e6 * fold_base
let cmfb_step_ua = 1e6 * (fold_step - fold_base)
echo "fold_ua = $&fold_ua"
echo "cmfb_step_ua = $&cmfb_step_ua"

* SENSED ERROR AT THE PAIR AND CMFB LINE
meas tran gate_base find v(xcm.gate) at=197n
let gate_mv = 1000 * gate_base
echo "gate_mv = $&gate_mv"
meas tran cmfb_base find v(cmfb) at=197n
echo "cmfb_v = $&cmfb_base"

* SUPPLY CURRENT OF THE BLOCK, over the second frame
meas tran supply_avg avg i(vcmfb) from=100n to=200n
let supply_ua = -1e6 * supply_avg
echo "supply_ua = $&supply_ua"
quit
.endc
.end
