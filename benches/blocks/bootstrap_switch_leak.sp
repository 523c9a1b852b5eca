bootstrap_switch_leak: off-state leakage into held top plates, full-scale DC input

* SUPPLY AND PHASES, SWITCHES OFF
Vdd vdd 0 {vdd}
Vsa sa_drv 0 0
Vsab sab_drv 0 {vdd}
Rsa sa_drv sa 100
Rsab sab_drv sab 100

* FULL-SCALE DIFFERENTIAL DC INPUT
Vinp inp_drv 0 {vdd/2 + 0.25}
Vinn inn_drv 0 {vdd/2 - 0.25}
Rinp inp_drv vinp 100
Rinn inn_drv vinn 100

* HELD TOP PLATES
* The plates start at vss, the low end of the opamp gate range in hold, where the off switch sees the most Vds.
Xp vinp tpp sa sab sab vdd 0 bootstrap_switch
Xn vinn tpn sa sab sab vdd 0 bootstrap_switch
Vmp tpp cpp 0
Vmn tpn cpn 0
Xcp cpp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
Xcn cpn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
.ic v(tpp)=0 v(tpn)=0 v(cpp)=0 v(cpn)=0

.tran 10n 2u 0 10n

* FIGURES
* Current flowing into each held plate, so a positive value charges it up.
.meas tran ip avg i(Vmp) from=1u to=2u
.meas tran in avg i(Vmn) from=1u to=2u
.meas tran leak_p_pa param='ip*1e12'
.meas tran leak_n_pa param='in*1e12'
.meas tran leak_pa param='abs(ip - in)*1e12'
.meas tran droop_5us_mv param='abs(ip - in)*5e-6/1e-12*1e3'
.end
