* Next-stage fixture: one output side of the S/H into the ADC's first stage

.subckt next_stage out hold vss
* 1 pF sampling capacitor whose far plate is grounded while the S/H holds
xcap out far sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xground far hold vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
* comparator inputs, 20 fF
xcomparator out vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
.ends next_stage
