v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=tp}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=tn}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=gp}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=gn}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=hold}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=sample}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vss}
T {CONNECT SWITCHES} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=M1 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l9 lab=tp}
C {lab_pin.sym} 20 -370 0 1 {name=l10 lab=gp}
C {lab_pin.sym} 20 -400 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -20 -400 0 0 {name=l12 lab=hold}
T {3 um lvt: Ron 0.7 kohm at gate 0.1 V, ss_cold, one shared drain on the top plate} 90 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=M2 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l13 lab=tn}
C {lab_pin.sym} 20 -270 0 1 {name=l14 lab=gn}
C {lab_pin.sym} 20 -300 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -20 -300 0 0 {name=l16 lab=hold}
T {3 um: matches M1} 90 -310 0 0 0.2 0.2 {}
T {GATE RESET} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=M3 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l17 lab=gp}
C {lab_pin.sym} 20 -90 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 20 -120 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -20 -120 0 0 {name=l20 lab=sample}
T {1 um: empties 1 pF gate in 47 ns, 0.3 um length for low leakage in hold} 90 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=M4 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l21 lab=gn}
C {lab_pin.sym} 20 10 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 20 -20 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -20 -20 0 0 {name=l24 lab=sample}
T {1 um: matches M3} 90 -30 0 0 0.2 0.2 {}
T {WIRE LOAD ESTIMATES} 800 -480 0 0 0.3 0.3 {}
C {capa.sym} 800 -400 0 0 {name=C1 m=1 value=1f}
C {lab_pin.sym} 800 -430 0 1 {name=l25 lab=tp}
C {lab_pin.sym} 800 -370 0 1 {name=l26 lab=vss}
C {capa.sym} 900 -400 0 0 {name=C2 m=1 value=1f}
C {lab_pin.sym} 900 -430 0 1 {name=l27 lab=tn}
C {lab_pin.sym} 900 -370 0 1 {name=l28 lab=vss}
C {capa.sym} 1000 -400 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 1000 -430 0 1 {name=l29 lab=gp}
C {lab_pin.sym} 1000 -370 0 1 {name=l30 lab=vss}
C {capa.sym} 1100 -400 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 1100 -430 0 1 {name=l31 lab=gn}
C {lab_pin.sym} 1100 -370 0 1 {name=l32 lab=vss}
