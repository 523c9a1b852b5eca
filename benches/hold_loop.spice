* Hold loop of one path in two copies. The transient copy, clocked as in the
* S/H, gives the hold levels; the AC copy has its phases frozen in the hold of
* path hold_path, a Tian probe at the opamp outputs, and bench-only DC paths
* that set the floating nodes to the transient's levels.

.include $ROOT/spice/next_stage.spice
.param vdiff=0
.param tedge=150p
.param mode=0
.param off_ap=-0.45 off_an=-0.45 off_bp=-0.45 off_bn=-0.45 off_sa=0 off_sb=0

* Probe weights. Modes 0 and 1 inject differential voltage and current, modes 2 and 3 common mode.
.param kvd={(mode-1)*(mode-2)*(mode-3)/(-6)}
.param kid={mode*(mode-2)*(mode-3)/2}
.param kvc={mode*(mode-1)*(mode-3)/(-2)}
.param kic={mode*(mode-1)*(mode-2)/6}
.param wa={1-hold_path} wb={hold_path}

* SAMPLING NETWORK AND NEXT STAGE
* One path as in the S/H: bootstrapped input switches, crossed sampling
* capacitors, hold switches with the gate reset on the complement of the hold
* phase, and the next-stage fixture on each output.
.subckt path tp tn gp gn op on vinp vinn clk clkb hold reset vdd vss
xswitch_p vinp tp clk clkb clkb vdd vss bootstrap_switch
xswitch_n vinn tn clk clkb clkb vdd vss bootstrap_switch
xcap_p tp on sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcap_n tn op sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xhold tp tn gp gn hold reset vdd vss hold_switches
xnext_p op hold vss next_stage
xnext_n on hold vss next_stage
cw_tp tp vss 3f
cw_tn tn vss 3f
cw_op op vss 60f
cw_on on vss 60f
.ends path

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vref ref 0 {vdd+0.6}
it ref t_ibias dc 10u
ia ref a_ibias dc 10u
vinp vinps 0 {vdd/2+vdiff/2}
vinn vinns 0 {vdd/2-vdiff/2}
rinp vinps vinp 100
rinn vinns vinn 100

* TRANSIENT COPY, clocked as in the S/H, gives the hold levels
vp1 t_p1s 0 pulse(0 {vdd} 1n {tedge} {tedge} 47n 100n)
vp1b t_p1bs 0 pulse({vdd} 0 1n {tedge} {tedge} 47n 100n)
vp2 t_p2s 0 pulse(0 {vdd} 51n {tedge} {tedge} 47n 100n)
vp2b t_p2bs 0 pulse({vdd} 0 51n {tedge} {tedge} 47n 100n)
vsa t_sas 0 pulse(0 {vdd} 6n {tedge} {tedge} 39n 100n)
vsab t_sabs 0 pulse({vdd} 0 6n {tedge} {tedge} 39n 100n)
vsb t_sbs 0 pulse(0 {vdd} 56n {tedge} {tedge} 39n 100n)
vsbb t_sbbs 0 pulse({vdd} 0 56n {tedge} {tedge} 39n 100n)
rp1 t_p1s t_p1 100
rp1b t_p1bs t_p1b 100
rp2 t_p2s t_p2 100
rp2b t_p2bs t_p2b 100
rclock_sa t_sas t_sa 100
rclock_sab t_sabs t_sab 100
rclock_sb t_sbs t_sb 100
rclock_sbb t_sbbs t_sbb 100
xtbias t_ibias t_vbp t_vbpc t_vbnc t_vbn t_vcm vdd vss bias
xtamp t_inap t_inan t_inbp t_inbn t_oap t_oan t_obp t_obn t_cmfb t_p1 t_p1b t_p2 t_p2b t_vbp t_vbpc t_vbnc t_vbn t_vcm vdd vss opamp
xtcm t_oap t_oan t_obp t_obn t_vcm t_cmfb t_p1 t_p1b t_p2 t_p2b t_sa t_sb t_vbp t_vbpc t_vbnc t_vbn vdd vss cmfb
xtpath_a t_tap t_tan t_inap t_inan t_oap t_oan vinp vinn t_sa t_sab t_p2 t_p2b vdd vss path
xtpath_b t_tbp t_tbn t_inbp t_inbn t_obp t_obn vinp vinn t_sb t_sbb t_p1 t_p1b vdd vss path

* AC COPY, phases frozen in the hold of the chosen path
vap1 a_p1 0 {vdd*hold_path}
vap1b a_p1b 0 {vdd*(1-hold_path)}
vap2 a_p2 0 {vdd*(1-hold_path)}
vap2b a_p2b 0 {vdd*hold_path}
vasa a_sa 0 0
vasab a_sab 0 {vdd}
vasb a_sb 0 0
vasbb a_sbb 0 {vdd}
xabias a_ibias a_vbp a_vbpc a_vbnc a_vbn a_vcm vdd vss bias
xaamp a_inap a_inan a_inbp a_inbn a_oap a_oan a_obp a_obn a_cmfb a_p1 a_p1b a_p2 a_p2b a_vbp a_vbpc a_vbnc a_vbn a_vcm vdd vss opamp
xacm a_oapx a_oanx a_obpx a_obnx a_vcm a_cmfb a_p1 a_p1b a_p2 a_p2b a_sa a_sb a_vbp a_vbpc a_vbnc a_vbn vdd vss cmfb
xapath_a a_tap a_tan a_inap a_inan a_oapx a_oanx vinp vinn a_sa a_sab a_p2 a_p2b vdd vss path
xapath_b a_tbp a_tbn a_inbp a_inbn a_obpx a_obnx vinp vinn a_sb a_sbb a_p1 a_p1b vdd vss path

* Tian probe between each opamp output (y) and its loads (x)
viap a_oapx a_oap dc 0 ac {wa*(kvd+kvc)}
vian a_oanx a_oan dc 0 ac {wa*(kvc-kvd)}
vibp a_obpx a_obp dc 0 ac {wb*(kvd+kvc)}
vibn a_obnx a_obn dc 0 ac {wb*(kvc-kvd)}
iiap 0 a_oapx dc 0 ac {wa*(kid+kic)}
iian 0 a_oanx dc 0 ac {wa*(kic-kid)}
iibp 0 a_obpx dc 0 ac {wb*(kid+kic)}
iibn 0 a_obnx dc 0 ac {wb*(kic-kid)}

* DC paths to the hold levels, 100 Mohm on the top plates and 10 Mohm on the CMFB sense nodes,
* open above 100 kHz. Each floating top plate follows its own bottom plate by the offset that the
* transient leaves on the sampling capacitor, and each sense node follows the output CM the same way.
btap a_tapdc 0 v=v(a_oanx)+off_ap
btan a_tandc 0 v=v(a_oapx)+off_an
btbp a_tbpdc 0 v=v(a_obnx)+off_bp
btbn a_tbndc 0 v=v(a_obpx)+off_bn
bsa a_sadc 0 v=(v(a_oapx)+v(a_oanx))/2+off_sa
bsb a_sbdc 0 v=(v(a_obpx)+v(a_obnx))/2+off_sb
rtap a_tapdc a_tap 1e8
rtan a_tandc a_tan 1e8
rtbp a_tbpdc a_tbp 1e8
rtbn a_tbndc a_tbn 1e8
rsa a_sadc xacm.sa 1e7
rsb a_sbdc xacm.sb 1e7

