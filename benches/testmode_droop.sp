* testmode_droop: droop of a path frozen in test mode, clocks running
.param skew_ns=0
.param hold_path=0
.include $ROOT/benches/harness.spice
vdd vdd 0 {vdd}

* SEQUENCER
* The flow's synthesised netlist of kit cells, not the co-simulation. Its bridge
* outputs cost the frozen frames of path b three times the Newton iterations,
* and stopped a mismatch sample of path a on a 0.03 ps step at a clock corner.
xsequencer phi_s rst_n test_en path_sel phi1 run_s run1 run2 force1 force2 test_ready vdd vss
+ awash_sequencer

* INPUT
* Full-scale DC, positive for path a and negative for path b, so leakage
* toward either rail shows up in one of the two runs.
.param polarity={1 - 2 * hold_path}
vinp_source inp_source 0 {vdd/2 + 0.25 * polarity}
vinn_source inn_source 0 {vdd/2 - 0.25 * polarity}
rinp inp_source vinp 50
rinn inn_source vinn 50

* TESTER
vtest_en test_en_source 0 pwl(0 0 200n 0 200.15n {vdd})
rtest_en test_en_source test_en 100
vpath_sel path_sel_source 0 {hold_path * vdd}
rpath_sel path_sel_source path_sel 100
vrst_n rst_n 0 pwl(0 {vdd} 2n {vdd} 2.15n 0 20n 0 20.15n {vdd})

* RECORD
.param weight_a={1 - hold_path} weight_b={hold_path}
bheld held 0 v = weight_a * (v(oap) - v(oan)) + weight_b * (v(obp) - v(obn))
bphase hold_phase 0 v = weight_a * v(xsh.p2) + weight_b * v(xsh.p1)

.options reltol=1e-4 method=gear klu
.tran 1n 6u 0 1n

.control
save v(held) v(hold_phase) v(test_ready) v(inp_source) v(inn_source)
run
let held_output = v(held)
let phase = v(hold_phase)
let ready = v(test_ready)
let vin = v(inp_source) - v(inn_source)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata testmode_droop.dat held_output phase ready vin
quit
.endc
.end
