* testmode_offset: path offset read in test mode against the at-speed one
.param skew_ns=0
.include $ROOT/benches/harness.spice
.include $ROOT/benches/sequencer_cosim.spice
vdd vdd 0 {vdd}

* INPUT
* 0.2 V differential DC while the paths sample for their offsets. The input
* steps to -0.2 V while each path is frozen, 175 ns after its freeze and well
* away from any read, so the first sample after each resume must follow it.
vinp_source inp_source 0 pwl(0 {vdd/2 + 0.1} 820n {vdd/2 + 0.1} 820.5n {vdd/2 - 0.1}
+ 1420n {vdd/2 - 0.1} 1420.5n {vdd/2 + 0.1} 1820n {vdd/2 + 0.1} 1820.5n {vdd/2 - 0.1})
vinn_source inn_source 0 pwl(0 {vdd/2 - 0.1} 820n {vdd/2 - 0.1} 820.5n {vdd/2 + 0.1}
+ 1420n {vdd/2 + 0.1} 1420.5n {vdd/2 - 0.1} 1820n {vdd/2 - 0.1} 1820.5n {vdd/2 + 0.1})
rinp inp_source vinp 50
rinn inn_source vinn 50

* TESTER
* Path a is frozen from the 645 ns edge and resumes at 1145 ns; path b is
* frozen from 1595 ns and resumes at 2195 ns.
vtest_en test_en_source 0 pwl(0 0 480n 0 480.15n {vdd} 1000n {vdd} 1000.15n 0
+ 1400n 0 1400.15n {vdd} 2000n {vdd} 2000.15n 0)
rtest_en test_en_source test_en 100
vpath_sel path_sel_source 0 pwl(0 0 1350n 0 1350.15n {vdd})
rpath_sel path_sel_source path_sel 100
vrst_n rst_n 0 pwl(0 {vdd} 2n {vdd} 2.15n 0 20n 0 20.15n {vdd})

.options reltol=1e-4 method=gear klu
.tran 0.1n 2.4u 0 1n

.control
save v(inp_source) v(inn_source) v(oap) v(oan) v(obp) v(obn) v(xsh.p1) v(xsh.p2) v(test_ready)
save v(phi1) v(phi2) v(test_en)
run
let vin = v(inp_source) - v(inn_source)
let oa = v(oap) - v(oan)
let ob = v(obp) - v(obn)
let p1 = v(xsh.p1)
let p2 = v(xsh.p2)
let ready = v(test_ready)
let enable = v(test_en)
let phi1 = v(phi1)
let phi2 = v(phi2)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata testmode_offset.dat vin oa ob p1 p2 ready phi1 phi2 enable
quit
.endc
.end
