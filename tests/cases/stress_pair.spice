.subckt stress_pair vin vout gate low vss
XM1 vout gate vin low sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=2
+ ad=1 as=1
XM2 low gate vss vss sky130_fd_pr__pfet_01v8_lvt L=0.15 W=1 nf=1
.ends
