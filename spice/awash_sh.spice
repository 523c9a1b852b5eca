* AWASH double-sampled inverse-flip-around sample-and-hold

.subckt awash_sh vinp vinn phi_s phi1 phi2 run_s run1 run2 force1 force2 ibias oap oan obp obn vcm vdd vss

* CLOCKS
xgate phi_s phi1 phi2 run_s run1 run2 force1 force2 phi_sg phi1g phi2g vdd vss phase_gate
xdriver phi_sg phi1g phi2g sa sab sb sbb p1 p1b p2 p2b discharge vdd vss phase_driver

* INPUT SWITCHES
* Every switch turns off on the shared discharge edge, the fall of phi_s.
xswitch_ap vinp tap sa sab discharge vdd vss bootstrap_switch
xswitch_an vinn tan sa sab discharge vdd vss bootstrap_switch
xswitch_bp vinp tbp sb sbb discharge vdd vss bootstrap_switch
xswitch_bn vinn tbn sb sbb discharge vdd vss bootstrap_switch

* SAMPLING CAPACITORS
* Each capacitor samples one input side against the disabled output at vdd and
* is flipped onto the opposite output, so oXp - oXn equals vinp - vinn.
* The MIM top plate (first terminal) faces the opamp input, where parasitic
* capacitance costs gain accuracy.
xcap_ap tap oan sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcap_an tan oap sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcap_bp tbp obn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcap_bn tbn obp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* HOLD SWITCHES
* The gates are reset whenever their path does not hold, gaps included,
* because the shared tail stays on through the non-overlap time.
xhold_a tap tan gap gan p2 p2b vdd vss hold_switches
xhold_b tbp tbn gbp gbn p1 p1b vdd vss hold_switches

* AMPLIFIER
xopamp gap gan gbp gbn oap oan obp obn cmfb p1 p1b p2 p2b vbp vbpc vbnc vbn vcm vdd vss opamp
xcmfb oap oan obp obn vcm cmfb p1 p1b p2 p2b sa sb vbp vbpc vbnc vbn vdd vss cmfb
xbias ibias vbp vbpc vbnc vbn vcm vdd vss bias

* WIRE LOAD ESTIMATES
* Top plates carry 3 fF of routing each; the MIM bottom plates on the outputs
* add about 5 % of the 1 pF to substrate.
cw_tap tap vss 3f
cw_tan tan vss 3f
cw_tbp tbp vss 3f
cw_tbn tbn vss 3f
cw_oap oap vss 60f
cw_oan oan vss 60f
cw_obp obp vss 60f
cw_obn obn vss 60f
cw_p1 p1 vss 30f
cw_p2 p2 vss 30f
cw_p1b p1b vss 30f
cw_p2b p2b vss 30f
cw_sa sa vss 15f
cw_sb sb vss 15f
cw_sab sab vss 15f
cw_sbb sbb vss 15f
* One route to all four switches, with equal branches
cw_discharge discharge vss 30f

.ends awash_sh
