model phases: delays of the phase gates and driver in normal operation

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* BENCH CLOCKS, 150 PS EDGES THROUGH 100 OHM
vphis phi_s_source 0 pulse(0 {vdd} 5.925n 150p 150p 38.85n 50n)
vphi1 phi1_source 0 pulse(0 {vdd} 0.925n 150p 150p 46.85n 100n)
vphi2 phi2_source 0 pulse(0 {vdd} 50.925n 150p 150p 46.85n 100n)
rphis phi_s_source phi_s 100
rphi1 phi1_source phi1 100
rphi2 phi2_source phi2 100

* ENABLES IN NORMAL OPERATION
vrun run_source 0 {vdd}
rruns run_source run_s 100
rrun1 run_source run1 100
rrun2 run_source run2 100
rforce1 force1 vss 100
rforce2 force2 vss 100

* GATES AND DRIVER
xgate phi_s phi1 phi2 run_s run1 run2 force1 force2 phi_sg phi1g phi2g vdd vss phase_gate
xdriver phi_sg phi1g phi2g sa sab sb sbb p1 p1b p2 p2b discharge vdd vss phase_driver

* LOADS
* 150 fF per bootstrap clock for two bootstrap switches, 400 fF per path phase
xcsa sa vss sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66 mult=1
xcsab sab vss sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66 mult=1
xcsb sb vss sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66 mult=1
xcsbb sbb vss sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66 mult=1
xcp1 p1 vss sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14 mult=1
xcp1b p1b vss sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14 mult=1
xcp2 p2 vss sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14 mult=1
xcp2b p2b vss sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14 mult=1

.options reltol=1e-4 method=gear klu
.tran 0.01n 310n 0 0.05n

.control
save v(phi_s) v(phi1) v(phi2) v(phi_sg) v(phi1g) v(phi2g) v(discharge) v(p1) v(p2)
run
let phi_s = v(phi_s)
let phi1 = v(phi1)
let phi2 = v(phi2)
let phi_sg = v(phi_sg)
let phi1g = v(phi1g)
let phi2g = v(phi2g)
let discharge = v(discharge)
let p1 = v(p1)
let p2 = v(p2)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata phases.dat phi_s phi1 phi2 phi_sg phi1g phi2g discharge p1 p2
quit
.endc
.end
