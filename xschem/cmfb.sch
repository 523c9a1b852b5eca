v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=oap}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=oan}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=obp}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=obn}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=vcm}
C {opin.sym} -400 -400 0 0 {name=p6 lab=cmfb}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=p1}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=p1b}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=p2}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=p2b}
C {ipin.sym} -560 -360 0 0 {name=p17 lab=reset_a}
C {ipin.sym} -560 -320 0 0 {name=p18 lab=reset_b}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=vbp}
C {ipin.sym} -400 -160 0 0 {name=p12 lab=vbpc}
C {ipin.sym} -400 -120 0 0 {name=p13 lab=vbnc}
C {ipin.sym} -400 -80 0 0 {name=p14 lab=vbn}
C {iopin.sym} -400 -40 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p16 lab=vss}
T {SENSE BRANCHES, PATH A} -40 -110 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CSAP model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l17 lab=oap}
C {lab_pin.sym} 0 30 0 1 {name=l18 lab=sa}
T {sense capacitor 150 fF} 90 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=CSAN model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l19 lab=oan}
C {lab_pin.sym} 520 30 0 1 {name=l20 lab=sa}
T {matched to the other side} 610 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=CRA model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l21 lab=p1b}
C {lab_pin.sym} 1040 30 0 1 {name=l22 lab=sa}
T {half the sense capacitance and 7 percent, for a held CM near vdd/2 with the pair balanced at 16 to 40 mV. On p1b it falls only once the pull-ups have the outputs back at vdd.} 1130 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MRSA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l23 lab=sa}
C {lab_pin.sym} 1580 30 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=reset_a}
T {sense node to vss on sa, which ends 2.5 ns before p1 falls and the output is joined to its driver} 1650 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 0 0 0 {name=MCSA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l27 lab=gate}
C {lab_pin.sym} 2100 30 0 1 {name=l28 lab=sa}
C {lab_pin.sym} 2100 0 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 2060 0 0 0 {name=l30 lab=p2}
T {sense node to the error pair, near vss} 2170 -20 0 0 0.25 0.25 {}
T {SENSE BRANCHES, PATH B} -40 150 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=CSBP model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l31 lab=obp}
C {lab_pin.sym} 0 290 0 1 {name=l32 lab=sb}
T {sense capacitor 150 fF} 90 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 260 0 0 {name=CSBN model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l33 lab=obn}
C {lab_pin.sym} 520 290 0 1 {name=l34 lab=sb}
T {matched to the other side} 610 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 260 0 0 {name=CRB model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1040 230 0 1 {name=l35 lab=p2b}
C {lab_pin.sym} 1040 290 0 1 {name=l36 lab=sb}
T {as CRA, on p2b} 1130 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 260 0 0 {name=MRSB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l37 lab=sb}
C {lab_pin.sym} 1580 290 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1580 260 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1540 260 0 0 {name=l40 lab=reset_b}
T {as MRSA, on sb} 1650 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 260 0 0 {name=MCSB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 230 0 1 {name=l41 lab=gate}
C {lab_pin.sym} 2100 290 0 1 {name=l42 lab=sb}
C {lab_pin.sym} 2100 260 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2060 260 0 0 {name=l44 lab=p1}
T {sense node to the error pair, near vss} 2170 240 0 0 0.25 0.25 {}
T {GATE RESET BETWEEN HOLDS} -40 410 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MRG1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l45 lab=gate}
C {lab_pin.sym} 20 550 0 1 {name=l46 lab=mid}
C {lab_pin.sym} 20 520 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=l48 lab=p1b}
T {series pair conducts only while p1 and p2 are low} 90 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=MRG2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l49 lab=mid}
C {lab_pin.sym} 540 550 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 540 520 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 500 520 0 0 {name=l52 lab=p2b}
T {resets the error gate to vss} 610 500 0 0 0.25 0.25 {}
T {ERROR AMPLIFIER} -40 670 0 0 0.35 0.35 {}
T {One folded pair serves both paths. The idle pair of a two-pair copy would join its drains through its floating tail.} -40 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 780 0 0 {name=MET L=1 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 750 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 540 810 0 1 {name=l54 lab=tail}
C {lab_pin.sym} 540 780 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 500 780 0 0 {name=l56 lab=vbp}
T {2 pfet units, 20 uA} 610 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 780 0 0 {name=MES L=1 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 750 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 1060 810 0 1 {name=l58 lab=fs}
C {lab_pin.sym} 1060 780 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 1020 780 0 0 {name=l60 lab=gate}
T {24 um^2 each, so the pair's own share of the held-CM sigma is about 6 mV. More area loads the sense node and widens the CM spread over corners.} 1130 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 780 0 0 {name=MER L=1 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 750 0 1 {name=l61 lab=tail}
C {lab_pin.sym} 1580 810 0 1 {name=l62 lab=fr}
C {lab_pin.sym} 1580 780 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 1540 780 0 0 {name=l64 lab=vss}
T {reference side at vss} 1650 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 780 0 0 {name=MKS L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 750 0 1 {name=l65 lab=fs}
C {lab_pin.sym} 2100 810 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 2100 780 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2060 780 0 0 {name=l68 lab=vbn}
T {folding sink, 20 uA} 2170 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 780 0 0 {name=MKR L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 750 0 1 {name=l69 lab=fr}
C {lab_pin.sym} 2620 810 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2620 780 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2580 780 0 0 {name=l72 lab=vbn}
T {as MKS} 2690 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=MXS L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l73 lab=ds}
C {lab_pin.sym} 20 1070 0 1 {name=l74 lab=fs}
C {lab_pin.sym} 20 1040 0 1 {name=l75 lab=vss}
C {lab_pin.sym} -20 1040 0 0 {name=l76 lab=vbnc}
T {cascode, keeps both pair drains at the same level} 90 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1040 0 0 {name=MXR L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1010 0 1 {name=l77 lab=dr}
C {lab_pin.sym} 540 1070 0 1 {name=l78 lab=fr}
C {lab_pin.sym} 540 1040 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 500 1040 0 0 {name=l80 lab=vbnc}
T {cascode} 610 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1040 0 0 {name=MLS L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1060 1070 0 1 {name=l82 lab=ds}
C {lab_pin.sym} 1060 1040 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1020 1040 0 0 {name=l84 lab=ds}
T {diode load, 10 uA} 1130 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1040 0 0 {name=MLR L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1010 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1580 1070 0 1 {name=l86 lab=dr}
C {lab_pin.sym} 1580 1040 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1540 1040 0 0 {name=l88 lab=dr}
T {diode load, falls as the output CM rises, long against DIBL} 1650 1020 0 0 0.25 0.25 {}
T {CMFB OUTPUT} -40 1190 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MM L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 20 1330 0 1 {name=l90 lab=cmfb}
C {lab_pin.sym} 20 1300 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l92 lab=dr}
T {1.5 times MLR, 15 uA} 90 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1300 0 0 {name=MN L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1270 0 1 {name=l93 lab=nx}
C {lab_pin.sym} 540 1330 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 540 1300 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 500 1300 0 0 {name=l96 lab=cmfb}
T {diode, mirrored 6.7 times into each folding sink} 610 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1300 0 0 {name=MNK L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 1 {name=l97 lab=cmfb}
C {lab_pin.sym} 1060 1330 0 1 {name=l98 lab=nx}
C {lab_pin.sym} 1060 1300 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1020 1300 0 0 {name=l100 lab=vbnc}
T {holds MN at the Vds of the folding sinks} 1130 1280 0 0 0.25 0.25 {}
