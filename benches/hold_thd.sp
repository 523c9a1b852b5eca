* hold_thd: 20 MS/s coherent sine, THD, sample error, skew spur and power
.param skew_ns=0
.include $ROOT/benches/harness.spice
vdd vdd 0 {vdd}

* SEQUENCER
* The flow's synthesised netlist of kit cells, so that power_mw holds its
* switching power
xsequencer phi_s rst_n test_en path_sel phi1 run_s run1 run2 force1 force2 test_ready vdd vss
+ awash_sequencer

* INPUT
* 2.1875 MHz is 7 cycles in 64 samples; 50 ohm per side from the driver.
vinp_source inp_source 0 sin({vdd/2} 0.25 2.1875meg 0 0 20)
vinn_source inn_source 0 sin({vdd/2} -0.25 2.1875meg 0 0 20)
rinp inp_source vinp 50
rinn inn_source vinn 50

* TEST MODE OFF
vtest_en test_en 0 0
vpath_sel path_sel 0 0
vrst_n rst_n 0 pwl(0 {vdd} 2n {vdd} 2.15n 0 20n 0 20.15n {vdd})

.options reltol=1e-4 method=gear klu
.tran 0.1n 3.8u 0 1n

* POWER
* The record starts 0.5 us in, after five frames.
.meas tran supply_current avg i(vdd) from=0.5u to=3.7u
.meas tran power_mw param='-supply_current * vdd * 1e3'

.control
save v(inp_source) v(inn_source) v(oap) v(oan) v(obp) v(obn) i(vdd) v(phi1) v(phi2)
save v(vinp) v(xsh.tap) v(xsh.tan) v(xsh.tbp) v(xsh.tbn) v(xsh.sa) v(xsh.sab) v(vdd)
save v(xsh.xcmfb.sa) v(xsh.xcmfb.sb)
save v(xnext_ap.far) v(xnext_an.far) v(xnext_bp.far) v(xnext_bn.far)
save v(xsh.xswitch_ap.gate) v(xsh.xswitch_ap.well) v(xsh.xswitch_ap.low)
save v(xsh.xswitch_ap.boost) v(xsh.xswitch_ap.x) v(xsh.xswitch_ap.mid) v(xsh.discharge)
run
let vin = v(inp_source) - v(inn_source)
let oa = v(oap) - v(oan)
let ob = v(obp) - v(obn)
let cma = (v(oap) + v(oan)) / 2
let cmb = (v(obp) + v(obn)) / 2
let phi1 = v(phi1)
let phi2 = v(phi2)

* LOWEST NODES
let oap = v(oap)
let oan = v(oan)
let obp = v(obp)
let obn = v(obn)
let tap = v(xsh.tap)
let tan = v(xsh.tan)
let tbp = v(xsh.tbp)
let tbn = v(xsh.tbn)
let sense_a = v(xsh.xcmfb.sa)
let sense_b = v(xsh.xcmfb.sb)
let far_ap = v(xnext_ap.far)
let far_an = v(xnext_an.far)
let far_bp = v(xnext_bp.far)
let far_bn = v(xnext_bn.far)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata hold_thd.dat vin oa ob cma cmb phi1 phi2 oap oan obp obn tap tan tbp tbn sense_a sense_b far_ap far_an far_bp far_bn

* STRESS
* Every net of the path-a positive switch, named as in its own schematic
let vin = v(vinp)
let vout = v(xsh.tap)
let clk = v(xsh.sa)
let clkb = v(xsh.sab)
let discharge = v(xsh.discharge)
let vdd = v(vdd)
let vss = 0 * time
let gate = v(xsh.xswitch_ap.gate)
let well = v(xsh.xswitch_ap.well)
let low = v(xsh.xswitch_ap.low)
let boost = v(xsh.xswitch_ap.boost)
let x = v(xsh.xswitch_ap.x)
let mid = v(xsh.xswitch_ap.mid)
wrdata stress.dat vin vout clk clkb discharge vdd vss gate well low boost x mid
quit
.endc
.end
