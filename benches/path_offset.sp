* path_offset: untrimmed path a less path b differential output offset
.param skew_ns=0
.include $ROOT/benches/harness.spice
.include $ROOT/benches/sequencer_cosim.spice
vdd vdd 0 {vdd}

* INPUT
* 0.2 V differential DC, 50 ohm per side. Both paths sample the same value, so
* the offset a - b is unchanged, and a dead path cannot read as a zero offset.
vinp_source inp_source 0 {vdd/2 + 0.1}
vinn_source inn_source 0 {vdd/2 - 0.1}
rinp inp_source vinp 50
rinn inn_source vinn 50

* TEST MODE OFF
vtest_en test_en 0 0
vpath_sel path_sel 0 0
vrst_n rst_n 0 pwl(0 {vdd} 2n {vdd} 2.15n 0 20n 0 20.15n {vdd})

.options reltol=1e-4 method=gear klu
.tran 0.1n 0.8u 0 1n

.control
save v(inp_source) v(inn_source) v(oap) v(oan) v(obp) v(obn) v(phi1) v(phi2)
run
let vin = v(inp_source) - v(inn_source)
let oa = v(oap) - v(oan)
let ob = v(obp) - v(obn)
let cma = (v(oap) + v(oan)) / 2
let cmb = (v(obp) + v(obn)) / 2
let phi1 = v(phi1)
let phi2 = v(phi2)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata path_offset.dat vin oa ob cma cmb phi1 phi2
quit
.endc
.end
