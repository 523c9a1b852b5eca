model leak: off-state leakage of the bootstrap switches into held top plates, full-scale DC input

* SUPPLY AND PHASES, SWITCHES OFF
vdd vdd 0 {vdd}
vsa sa_source 0 0
vsab sab_source 0 {vdd}
rsa sa_source sa 100
rsab sab_source sab 100

* FULL-SCALE DIFFERENTIAL DC INPUT
vinp inp_source 0 {vdd/2 + 0.25}
vinn inn_source 0 {vdd/2 - 0.25}
rinp inp_source vinp 50
rinn inn_source vinn 50

* HELD TOP PLATES
* The plates start at vss, where the held gates sit.
xp vinp tpp sa sab sab vdd 0 bootstrap_switch
xn vinn tpn sa sab sab vdd 0 bootstrap_switch
vmp tpp cpp 0
vmn tpn cpn 0
xcp cpp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn cpn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ic v(tpp)=0 v(tpn)=0 v(cpp)=0 v(cpn)=0

.options reltol=1e-4 method=gear klu
.tran 10n 2u 0 10n

.control
save i(vmp) i(vmn)
run
let ip = i(vmp)
let in = i(vmn)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata leak.dat ip in
quit
.endc
.end
