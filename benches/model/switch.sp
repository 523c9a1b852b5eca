model switch: on-resistance and turn-off of the bootstrap switch at five input levels, and the sampling capacitor

* SUPPLY AND CLOCKS
* In the order of the phase driver: sa rises 1 ns after the shared discharge
* falls and falls 0.5 ns before it rises, and sab stays low 3.5 ns beyond.
vdd vdd 0 {vdd}
vdischarge discharge_source 0 pulse({vdd} 0 5.925n 150p 150p 38.85n 100n)
vsa sa_source 0 pulse(0 {vdd} 6.925n 150p 150p 37.35n 100n)
vsab sab_source 0 pulse({vdd} 0 1.925n 150p 150p 46.5n 100n)

* SWITCHES AT FIVE LEVELS
* Each output sits 5 mV below its input, so the current reads the on-resistance while sa is
* high, and its fall after the discharge rises marks the turn-off. Each switch has its own 100 ohm
* clock sources.
vin1 in1 0 {vdd/2 - 0.25}
vin2 in2 0 {vdd/2 - 0.125}
vin3 in3 0 {vdd/2}
vin4 in4 0 {vdd/2 + 0.125}
vin5 in5 0 {vdd/2 + 0.25}
vout1 out1 0 {vdd/2 - 0.255}
vout2 out2 0 {vdd/2 - 0.13}
vout3 out3 0 {vdd/2 - 0.005}
vout4 out4 0 {vdd/2 + 0.12}
vout5 out5 0 {vdd/2 + 0.245}
rsa1 sa_source sa1 100
rsa2 sa_source sa2 100
rsa3 sa_source sa3 100
rsa4 sa_source sa4 100
rsa5 sa_source sa5 100
rsab1 sab_source sab1 100
rdischarge1 discharge_source discharge1 100
rsab2 sab_source sab2 100
rdischarge2 discharge_source discharge2 100
rsab3 sab_source sab3 100
rdischarge3 discharge_source discharge3 100
rsab4 sab_source sab4 100
rdischarge4 discharge_source discharge4 100
rsab5 sab_source sab5 100
rdischarge5 discharge_source discharge5 100
x1 in1 out1 sa1 sab1 discharge1 vdd 0 bootstrap_switch
x2 in2 out2 sa2 sab2 discharge2 vdd 0 bootstrap_switch
x3 in3 out3 sa3 sab3 discharge3 vdd 0 bootstrap_switch
x4 in4 out4 sa4 sab4 discharge4 vdd 0 bootstrap_switch
x5 in5 out5 sa5 sab5 discharge5 vdd 0 bootstrap_switch

* SAMPLING CAPACITOR
* A 30 mV/ns ramp across one sampling capacitor, as drawn in the top level
vramp ramp 0 pwl(0 0 60n 0 70n 0.3)
xcs ramp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.options reltol=1e-4 method=gear klu
.tran 0.01n 100n 0 0.02n

.control
save v(discharge1) v(discharge2) v(discharge3) v(discharge4) v(discharge5) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5) i(vramp)
run
let discharge1 = v(discharge1)
let discharge2 = v(discharge2)
let discharge3 = v(discharge3)
let discharge4 = v(discharge4)
let discharge5 = v(discharge5)
let i1 = abs(i(vout1))
let i2 = abs(i(vout2))
let i3 = abs(i(vout3))
let i4 = abs(i(vout4))
let i5 = abs(i(vout5))
let icap = abs(i(vramp))
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata switch.dat discharge1 discharge2 discharge3 discharge4 discharge5 i1 i2 i3 i4 i5 icap
quit
.endc
.end
