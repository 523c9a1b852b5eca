* Bench harness: supplies, clocks, S/H and next-stage fixtures.
* The deck sets skew_ns, adds the sequencer and drives vinp, vinn, test_en,
* path_sel and rst_n.

.include $ROOT/spice/awash_sh.spice
.include $ROOT/spice/next_stage.spice

* SUPPLIES
* The deck sets vdd. The bias current comes from its own supply, so it stays
* out of the vdd power.
vss vss 0 0
vbias_supply bias_supply 0 {vdd}
ibench bias_supply ibias 10u

* CLOCKS
* 150 ps edges through 100 ohm, swinging to the rail as it ramps. Mid-edge
* times: phi1 1 to 48 ns, phi2 51 to 98 ns (its fall moved by skew_ns), phi_s
* 6 to 45 and 56 to 95 ns.
vphi_s_unit phi_s_unit 0 pulse(0 1 5.925n 150p 150p 38.85n 50n)
vphi1_unit phi1_unit 0 pulse(0 1 0.925n 150p 150p 46.85n 100n)
vphi2_unit phi2_unit 0 pulse(0 1 50.925n 150p 150p {46.85n + skew_ns * 1n} 100n)
bphi_s phi_s_source 0 v = v(phi_s_unit) * v(vdd)
bphi1 phi1_source 0 v = v(phi1_unit) * v(vdd)
bphi2 phi2_source 0 v = v(phi2_unit) * v(vdd)
rphi_s phi_s_source phi_s 100
rphi1 phi1_source phi1 100
rphi2 phi2_source phi2 100

* SAMPLE-AND-HOLD
xsh vinp vinn phi_s phi1 phi2 run_s run1 run2 force1 force2 ibias oap oan obp obn vcm vdd vss awash_sh

* NEXT STAGE
* Each output pair feeds an ADC stage that tracks the held output while the
* raw hold phase is high and samples on its fall, as the S/H's interface
* allows.
xnext_ap oap phi2 vss next_stage
xnext_an oan phi2 vss next_stage
xnext_bp obp phi1 vss next_stage
xnext_bn obn phi1 vss next_stage
