* phase_driver with overlapping path phases at its inputs

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* GATED PHASES, 150 PS EDGES THROUGH 100 OHM
* phi1g stays high 9 ns into phi2g in the first frame, phi2g stays high 9 ns
* into phi1g in the second.
vphis phi_s_src 0 pulse(0 {vdd} 5.925n 150p 150p 38.85n 50n)
vphi1 phi1_src 0 pwl(0 0 0.925n 0 1.075n {vdd} 59.925n {vdd} 60.075n 0
+ 100.925n 0 101.075n {vdd} 147.925n {vdd} 148.075n 0 200.925n 0 201.075n {vdd} 247.925n {vdd} 248.075n 0)
vphi2 phi2_src 0 pwl(0 0 50.925n 0 51.075n {vdd} 97.925n {vdd} 98.075n 0
+ 150.925n 0 151.075n {vdd} 209.925n {vdd} 210.075n 0)
rphis phi_s_src phi_sg 100
rphi1 phi1_src phi1g 100
rphi2 phi2_src phi2g 100

* DEVICE UNDER TEST
xdrv phi_sg phi1g phi2g sa sab sb sbb p1 p1b p2 p2b discharge vdd vss phase_driver

* LOADS
xcsa sa vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xcsab sab vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xcsb sb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xcsbb sbb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xcdischarge discharge vss sky130_fd_pr__cap_mim_m3_1 w=6.12 l=6.12 mult=1
xcp1 p1 vss sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14 mult=1
xcp1b p1b vss sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14 mult=1
xcp2 p2 vss sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14 mult=1
xcp2b p2b vss sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14 mult=1

.save v(vdd) v(p1) v(p2)

* GAP SET BY THE INTERLOCK
.meas tran t_p1_off when v(p1)={0.1*vdd} fall=1 td=55n
.meas tran t_p2_on when v(p2)={0.1*vdd} rise=1 td=55n
.meas tran t_p2_off when v(p2)={0.1*vdd} fall=1 td=205n
.meas tran t_p1_on when v(p1)={0.1*vdd} rise=1 td=205n
.meas tran lock_12_ns param='(t_p2_on - t_p1_off)*1e9'
.meas tran lock_21_ns param='(t_p1_on - t_p2_off)*1e9'
.meas tran lock_gap_ns param='min(lock_12_ns, lock_21_ns)'

* NO RUNT ON THE BLOCKED PHASE
.meas tran p2_peak_blocked max v(p2) from=52n to=60n
.meas tran p1_peak_blocked max v(p1) from=202n to=210n

.control
tran 0.2n 260n

* OVERLAP OF THE PATH PHASES, BOTH ABOVE 10 % OF VDD
let points = length(time)
let step = time[1,points-1] - time[0,points-2]
let both = (v(p1) gt 0.1 * v(vdd)) and (v(p2) gt 0.1 * v(vdd))
let overlap = mean(both[0,points-2] * step) * length(step) * 1e9
echo overlap_ns = $&overlap
quit
.endc

.end
