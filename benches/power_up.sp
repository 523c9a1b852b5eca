* power_up: from the supply ramp to settled held samples, capacitors empty
.param skew_ns=0
.include $ROOT/benches/harness.spice
.include $ROOT/benches/sequencer_cosim.spice

* SUPPLY RAMP
* 100 ns from zero; every capacitor starts empty (uic).
vdd vdd 0 pwl(0 0 10n 0 110n {vdd})

* INPUT
* 0.25 V differential DC about the input common mode.
vinp_source inp_source 0 {vdd/2 + 0.125}
vinn_source inn_source 0 {vdd/2 - 0.125}
rinp inp_source vinp 50
rinn inn_source vinn 50

* TESTER
* Reset is held until the rail is up, as the chip's power-on reset does.
vtest_en test_en 0 0
vpath_sel path_sel 0 0
vrst_n rst_n_source 0 pwl(0 0 200n 0 200.15n {vdd})
rrst_n rst_n_source rst_n 100

.options reltol=1e-4 method=gear klu
.tran 0.1n 2.5u 0 1n uic

.control
save v(vdd) v(inp_source) v(inn_source) v(oap) v(oan) v(obp) v(obn) v(phi1) v(phi2)
run
let supply = v(vdd)
let vin = v(inp_source) - v(inn_source)
let oa = v(oap) - v(oan)
let ob = v(obp) - v(obn)
let phi1 = v(phi1)
let phi2 = v(phi2)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata power_up.dat supply vin oa ob phi1 phi2
quit
.endc
.end
