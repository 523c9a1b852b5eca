v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vin}
C {opin.sym} -400 -360 0 0 {name=p2 lab=vout}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=clkb}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=discharge}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
T {MAIN SWITCH} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M1 L=0.15 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l7 lab=vout}
C {lab_pin.sym} 20 -370 0 1 {name=l8 lab=vin}
C {lab_pin.sym} 20 -400 0 1 {name=l9 lab=well}
C {lab_pin.sym} -20 -400 0 0 {name=l10 lab=gate}
T {9 um: Ron 250 ohm at ss_cold with the top plate under 10 fF, p-well in deep n-well on node well} 90 -410 0 0 0.2 0.2 {}
T {BODY SWITCHES} 0 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l11 lab=well}
C {lab_pin.sym} 20 -210 0 1 {name=l12 lab=vin}
C {lab_pin.sym} 20 -240 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -20 -240 0 0 {name=l14 lab=gate}
T {1 um: well follows vin while on} 90 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l15 lab=well}
C {lab_pin.sym} 20 -110 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 20 -140 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -20 -140 0 0 {name=l18 lab=clkb}
T {minimum: well to vss while off, weak to limit the vin current at turn-off} 90 -150 0 0 0.2 0.2 {}
T {BOOST CAPACITOR} 600 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 1 {name=l19 lab=low}
C {lab_pin.sym} 600 -370 0 1 {name=l20 lab=boost}
T {12 x 12 um, about 0.3 pF: Vgs 1.03 to 1.13 V across corners} 660 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -260 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -290 0 1 {name=l21 lab=low}
C {lab_pin.sym} 620 -230 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 620 -260 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 580 -260 0 0 {name=l24 lab=clkb}
T {2 um: empties low plate while off} 690 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 620 -130 0 1 {name=l26 lab=boost}
C {lab_pin.sym} 620 -160 0 1 {name=l27 lab=boost}
C {lab_pin.sym} 580 -160 0 0 {name=l28 lab=gate}
T {2 um: recharges boost plate to vdd while off} 690 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l29 lab=low}
C {lab_pin.sym} 620 -30 0 1 {name=l30 lab=vin}
C {lab_pin.sym} 620 -60 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 580 -60 0 0 {name=l32 lab=gate}
T {2 um: low plate follows vin while on} 690 -70 0 0 0.2 0.2 {}
T {GATE DRIVE} 1200 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l33 lab=boost}
C {lab_pin.sym} 1220 -370 0 1 {name=l34 lab=gate}
C {lab_pin.sym} 1220 -400 0 1 {name=l35 lab=boost}
C {lab_pin.sym} 1180 -400 0 0 {name=l36 lab=x}
T {2 um: gate settles early in the 39 ns track} 1290 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l37 lab=x}
C {lab_pin.sym} 1220 -270 0 1 {name=l38 lab=low}
C {lab_pin.sym} 1220 -300 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1180 -300 0 0 {name=l40 lab=clk}
T {1 um: overpowers M10 at turn-on} 1290 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1220 -170 0 1 {name=l42 lab=x}
C {lab_pin.sym} 1220 -200 0 1 {name=l43 lab=boost}
C {lab_pin.sym} 1180 -200 0 0 {name=l44 lab=clk}
T {minimum: x to vdd while off} 1290 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M10 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l45 lab=boost}
C {lab_pin.sym} 1220 -70 0 1 {name=l46 lab=x}
C {lab_pin.sym} 1220 -100 0 1 {name=l47 lab=boost}
C {lab_pin.sym} 1180 -100 0 0 {name=l48 lab=gate}
T {weak, 0.3 um long: turns M7 off as the gate falls} 1290 -110 0 0 0.2 0.2 {}
T {TURN-OFF} 1800 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=M11 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l49 lab=gate}
C {lab_pin.sym} 1820 -370 0 1 {name=l50 lab=mid}
C {lab_pin.sym} 1820 -400 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1780 -400 0 0 {name=l52 lab=vdd}
T {4 um: cascode keeps Vds under 1.95 V} 1890 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=M12 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l53 lab=mid}
C {lab_pin.sym} 1820 -270 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1820 -300 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1780 -300 0 0 {name=l56 lab=clkb}
T {4 um: holds the gate at vss outside the path phase} 1890 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -300 0 0 {name=M13 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 1 {name=l69 lab=mid}
C {lab_pin.sym} 2220 -270 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2220 -300 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2180 -300 0 0 {name=l72 lab=discharge}
T {4 um: gate off 80 to 130 ps after the shared edge, through M11} 2290 -310 0 0 0.2 0.2 {}
T {WIRE LOAD ESTIMATES} 1800 -160 0 0 0.3 0.3 {}
C {capa.sym} 1800 -80 0 0 {name=C2 m=1 value=3f}
C {lab_pin.sym} 1800 -110 0 1 {name=l57 lab=gate}
C {lab_pin.sym} 1800 -50 0 1 {name=l58 lab=vss}
C {capa.sym} 1900 -80 0 0 {name=C3 m=1 value=2f}
C {lab_pin.sym} 1900 -110 0 1 {name=l59 lab=boost}
C {lab_pin.sym} 1900 -50 0 1 {name=l60 lab=vss}
C {capa.sym} 2000 -80 0 0 {name=C4 m=1 value=1f}
C {lab_pin.sym} 2000 -110 0 1 {name=l61 lab=vout}
C {lab_pin.sym} 2000 -50 0 1 {name=l62 lab=vss}
C {capa.sym} 2100 -80 0 0 {name=C5 m=1 value=3f}
C {lab_pin.sym} 2100 -110 0 1 {name=l63 lab=vin}
C {lab_pin.sym} 2100 -50 0 1 {name=l64 lab=vss}
C {capa.sym} 2200 -80 0 0 {name=C6 m=1 value=15f}
C {lab_pin.sym} 2200 -110 0 1 {name=l65 lab=well}
C {lab_pin.sym} 2200 -50 0 1 {name=l66 lab=vdd}
T {p-well to deep n-well} 2230 -20 0 0 0.2 0.2 {}
C {capa.sym} 2300 -80 0 0 {name=C7 m=1 value=4f}
C {lab_pin.sym} 2300 -110 0 1 {name=l67 lab=boost}
C {lab_pin.sym} 2300 -50 0 1 {name=l68 lab=vss}
T {C1 bottom plate, m3 to substrate} 2330 -20 0 0 0.2 0.2 {}
