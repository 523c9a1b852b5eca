v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 -560 0 0 {name=p2 lab=vbp}
C {opin.sym} -400 -520 0 0 {name=p3 lab=vbpc}
C {opin.sym} -400 -480 0 0 {name=p4 lab=vbnc}
C {opin.sym} -400 -440 0 0 {name=p5 lab=vbn}
C {opin.sym} -400 -400 0 0 {name=p6 lab=vcm}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=vss}
T {INPUT MIRROR} -40 -110 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=ibias}
T {unit sink, 10 uA at Vov 0.1 V} 90 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M2 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} 540 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=ibias}
T {5 uA into the pfet reference} 610 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=M3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1060 30 0 1 {name=l18 lab=vbp}
C {lab_pin.sym} 1060 0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vbp}
T {half pfet unit, 5 uA, lvt for 1.14 V headroom} 1130 -20 0 0 0.25 0.25 {}
T {NFET SINK BIAS} -40 150 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M4 L=1 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 290 0 1 {name=l22 lab=vbn}
C {lab_pin.sym} 20 260 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=vbp}
T {15 uA, three fingers of M3, area for the held-CM spread} 90 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=M5 L=1 W=9 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l25 lab=nc}
C {lab_pin.sym} 540 290 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 540 260 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 500 260 0 0 {name=l28 lab=vbn}
T {15 uA, same density as the sinks} 610 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 260 0 0 {name=M10 L=0.5 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l29 lab=vbn}
C {lab_pin.sym} 1060 290 0 1 {name=l30 lab=nc}
C {lab_pin.sym} 1060 260 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1020 260 0 0 {name=l32 lab=vbnc}
T {holds M5 at the Vds of the folding sinks} 1130 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 260 0 0 {name=M11 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l80 lab=vbn}
C {lab_pin.sym} 1580 290 0 1 {name=l81 lab=vbnc}
C {lab_pin.sym} 1580 260 0 1 {name=l82 lab=vbn}
C {lab_pin.sym} 1540 260 0 0 {name=l83 lab=vbnc}
T {start-up clamp, own well on vbn. While vbnc lags at power-up, M10 is off and vbn would rise to vdd and turn every sink fully on. This diode holds vbn a threshold above vbnc and charges C3 with the M4 current. Off once biased, with vbn below vbnc.} 1650 240 0 0 0.25 0.25 {}
T {CASCODE BIAS} -40 410 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M6 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=vbpc}
C {lab_pin.sym} 20 550 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=l36 lab=ibias}
T {5 uA} 90 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 520 0 0 {name=M7 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 540 550 0 1 {name=l38 lab=vbpc}
C {lab_pin.sym} 540 520 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 500 520 0 0 {name=l40 lab=vbpc}
T {narrow diode, leaves Vsd near 0.25 V for the pfet sources} 610 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 520 0 0 {name=M8 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1060 550 0 1 {name=l42 lab=vbnc}
C {lab_pin.sym} 1060 520 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 520 0 0 {name=l44 lab=vbp}
T {5 uA} 1130 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 520 0 0 {name=M9 L=3 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 490 0 1 {name=l45 lab=vbnc}
C {lab_pin.sym} 1580 550 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1580 520 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1540 520 0 0 {name=l48 lab=vbnc}
T {narrow diode, holds the folding nodes near 0.25 V} 1650 500 0 0 0.25 0.25 {}
T {COMMON-MODE REFERENCE} -40 670 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=R1 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 750 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 0 810 0 1 {name=l50 lab=vcm}
C {lab_pin.sym} -20 780 0 0 {name=l51 lab=vss}
T {divider near 9 uA} 90 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 520 780 0 0 {name=R2 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 750 0 1 {name=l52 lab=vcm}
C {lab_pin.sym} 520 810 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 500 780 0 0 {name=l54 lab=vss}
T {matched to R1} 610 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 780 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1040 750 0 1 {name=l55 lab=vcm}
C {lab_pin.sym} 1040 810 0 1 {name=l56 lab=vss}
T {2 pF decoupling for its users} 1130 760 0 0 0.25 0.25 {}
T {CASCODE BIAS DECOUPLING} -40 930 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1040 0 0 {name=C2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 1 {name=l57 lab=vbpc}
C {lab_pin.sym} 0 1070 0 1 {name=l58 lab=vdd}
T {1 pF, holds vbpc against drain kicks at phase edges} 90 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1040 0 0 {name=C3 model=cap_mim_m3_1 W=11.1 L=11.1 MF=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 520 1010 0 1 {name=l59 lab=vbnc}
C {lab_pin.sym} 520 1070 0 1 {name=l60 lab=vss}
T {0.25 pF, holds vbnc against drain kicks at phase edges, small enough to follow the clamp at power-up} 610 1020 0 0 0.25 0.25 {}
T {WIRE LOAD ESTIMATES} -40 1190 0 0 0.35 0.35 {}
C {capa.sym} 0 1300 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1270 0 1 {name=l61 lab=vbp}
C {lab_pin.sym} 0 1330 0 1 {name=l62 lab=vss}
C {capa.sym} 520 1300 0 0 {name=CW2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 1270 0 1 {name=l63 lab=vbpc}
C {lab_pin.sym} 520 1330 0 1 {name=l64 lab=vss}
C {capa.sym} 1040 1300 0 0 {name=CW3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 1270 0 1 {name=l65 lab=vbnc}
C {lab_pin.sym} 1040 1330 0 1 {name=l66 lab=vss}
C {capa.sym} 1560 1300 0 0 {name=CW4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 1270 0 1 {name=l67 lab=vbn}
C {lab_pin.sym} 1560 1330 0 1 {name=l68 lab=vss}
