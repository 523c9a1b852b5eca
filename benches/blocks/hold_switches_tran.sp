hold_switches_tran: top-plate connection and gate reset of one path
.options reltol=1e-4

* SUPPLY AND PHASES
Vdd vdd 0 {vdd}
Vsa sa_drv 0 pulse(0 {vdd} 5.925n 150p 150p 38.85n 100n)
Vsab sab_drv 0 pulse({vdd} 0 5.925n 150p 150p 38.85n 100n)
Vp1 p1_drv 0 pulse(0 {vdd} 0.925n 150p 150p 46.85n 100n)
Vp2 p2_drv 0 pulse(0 {vdd} 50.925n 150p 150p 46.85n 100n)
Rsa sa_drv sa 100
Rsab sab_drv sab 100
Rp1 p1_drv p1 100
Rp2 p2_drv p2 100

* FULL-SCALE DIFFERENTIAL DC INPUT
Vinp inp_drv 0 {vdd/2 + 0.25}
Vinn inn_drv 0 {vdd/2 - 0.25}
Rinp inp_drv vinp 100
Rinn inn_drv vinn 100

* ONE PATH, SAMPLE IN P1 AND HOLD IN P2
* In hold the far plates step to vdd - vin as the opamp outputs would, so the gates end near vss.
Xsp vinp tpp sa sab sab vdd 0 bootstrap_switch
Xsn vinn tpn sa sab sab vdd 0 bootstrap_switch
Xcp tpp bp sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
Xcn tpn bn sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
Vbp bp_drv 0 pwl(0 {vdd} 51n {vdd} 56n {vdd/2 - 0.25} 98n {vdd/2 - 0.25} 101n {vdd} 200n {vdd})
Vbn bn_drv 0 pwl(0 {vdd} 51n {vdd} 56n {vdd/2 + 0.25} 98n {vdd/2 + 0.25} 101n {vdd} 200n {vdd})
Rbp bp_drv bp 100
Rbn bn_drv bn 100
Xdut tpp tpn gp gn p2 p1 vdd 0 hold_switches

* OPAMP INPUT PAIR AS THE LOAD, 300 UM2 EACH
Vtail tail 0 0.9
Vfold fold 0 0.2
Xinp fold gp tail vdd sky130_fd_pr__pfet_01v8_lvt L=5 W=60 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 nrd=0.0048 nrs=0.0048 mult=1 m=1
Xinn fold gn tail vdd sky130_fd_pr__pfet_01v8_lvt L=5 W=60 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 nrd=0.0048 nrs=0.0048 mult=1 m=1

* TOP-PLATE CAPACITANCE WHILE SAMPLING
* A 30 mV/ns ramp on a top plate with every switch off, so its current reads the plate's parasitic.
* The second ramp sees the bootstrapped switch alone.
Vramp tq 0 pwl(0 0 100n 0 120n 0.6)
Vidle idle 0 {vdd/2}
Xcb idle tq 0 vdd vdd vdd 0 bootstrap_switch
Xch tq 0 gq 0 0 vdd vdd 0 hold_switches
Vramp2 tq2 0 pwl(0 0 100n 0 120n 0.6)
Xcb2 idle tq2 0 vdd vdd vdd 0 bootstrap_switch

* CONNECT RESISTANCE AND RESET LEAKAGE IN HOLD
Vtpr tpr 0 0.105
Vgpr gpr 0 0.1
Vtnr tnr 0 0.455
Vgnr gnr 0 0.45
Xr tpr tnr gpr gnr vdd 0 vdd 0 hold_switches
Vtl tl 0 0.45
Vtl2 tl2 0 0.45
Xl tl tl2 gl gl2 vdd 0 vdd 0 hold_switches

.tran 0.2n 200n 0 0.05n

* FIGURES
.meas tran gp_hold_v find v(gp) at=97n
.meas tran gn_hold_v find v(gn) at=97n
.meas tran gp_reset_mv find par('1000*v(gp)') at=147n
.meas tran gn_reset_mv find par('1000*v(gn)') at=147n
.meas tran iramp avg i(Vramp) from=105n to=115n
.meas tran iramp2 avg i(Vramp2) from=105n to=115n
.meas tran ctp_ff param='-iramp/0.03*1e6'
.meas tran ctp_boot_ff param='-iramp2/0.03*1e6'
.meas tran ctp_fixed_ff param='ctp_ff - ctp_boot_ff'
.meas tran icon find i(Vgpr) at=40n
.meas tran icon45 find i(Vgnr) at=40n
.meas tran ron_connect_ohm param='0.005/icon'
.meas tran ron_connect_045_ohm param='0.005/icon45'
.meas tran ileak find i(Vtl) at=40n
.meas tran reset_leak_pa param='-ileak*1e12'

.control
run
meas tran final find v(gp) at=97n
let error = abs(v(gp) - final)
meas tran settled when error=1m fall=last from=51n to=97n
let settle = (settled - 51n)*1e9
echo "settle_ns = $&settle"
quit
.endc
.end
