v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inap}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=inan}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=inbp}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=inbn}
C {opin.sym} -400 -440 0 0 {name=p5 lab=oap}
C {opin.sym} -400 -400 0 0 {name=p6 lab=oan}
C {opin.sym} -400 -360 0 0 {name=p7 lab=obp}
C {opin.sym} -400 -320 0 0 {name=p8 lab=obn}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=cmfb}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=p1}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=p1b}
C {ipin.sym} -400 -160 0 0 {name=p12 lab=p2}
C {ipin.sym} -400 -120 0 0 {name=p13 lab=p2b}
C {ipin.sym} -400 -80 0 0 {name=p14 lab=vbp}
C {ipin.sym} -400 -40 0 0 {name=p15 lab=vbpc}
C {ipin.sym} -400 0 0 0 {name=p16 lab=vbnc}
C {ipin.sym} -400 40 0 0 {name=p17 lab=vbn}
C {ipin.sym} -400 80 0 0 {name=p18 lab=vcm}
C {iopin.sym} -400 120 0 0 {name=p19 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p20 lab=vss}
T {TAIL AND STEERING} -40 -110 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MT L=1 W=192 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l22 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l24 lab=vbp}
T {12 pfet units, 120 uA shared by both pairs} 90 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MSA L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 540 30 0 1 {name=l26 lab=ta}
C {lab_pin.sym} 540 0 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l28 lab=p1}
T {off only while pair a is reset, so the folding nodes stay fed between phases} 610 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MSB L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 1060 30 0 1 {name=l30 lab=tb}
C {lab_pin.sym} 1060 0 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l32 lab=p2}
T {off only while pair b is reset} 1130 -20 0 0 0.25 0.25 {}
T {INPUT PAIRS} -40 150 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MIAP L=1 W=300 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=ta}
C {lab_pin.sym} 20 290 0 1 {name=l34 lab=fp}
C {lab_pin.sym} 20 260 0 1 {name=l35 lab=ta}
C {lab_pin.sym} -20 260 0 0 {name=l36 lab=inap}
T {300 x 1 um, moderate inversion} 90 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 260 0 0 {name=MIAN L=1 W=300 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l37 lab=ta}
C {lab_pin.sym} 540 290 0 1 {name=l38 lab=fn}
C {lab_pin.sym} 540 260 0 1 {name=l39 lab=ta}
C {lab_pin.sym} 500 260 0 0 {name=l40 lab=inan}
T {matched to MIAP} 610 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 260 0 0 {name=MIBP L=1 W=300 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l41 lab=tb}
C {lab_pin.sym} 1060 290 0 1 {name=l42 lab=fp}
C {lab_pin.sym} 1060 260 0 1 {name=l43 lab=tb}
C {lab_pin.sym} 1020 260 0 0 {name=l44 lab=inbp}
T {matched to MIAP} 1130 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 260 0 0 {name=MIBN L=1 W=300 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l45 lab=tb}
C {lab_pin.sym} 1580 290 0 1 {name=l46 lab=fn}
C {lab_pin.sym} 1580 260 0 1 {name=l47 lab=tb}
C {lab_pin.sym} 1540 260 0 0 {name=l48 lab=inbn}
T {matched to MIAP} 1650 240 0 0 0.25 0.25 {}
T {Offset: Cgg 0.83 pF per input device in hold at tt, beta = 1 / (1 + 0.83 + 0.015) = 0.54, so path a less path b at the output has sigma 2 x 10.9 mV um / (0.54 x 17.3 um) = 2.3 mV} 2040 220 0 0 0.25 0.25 {}
T {FOLDED CASCODE} -40 410 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MPTP L=1 W=96 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 20 550 0 1 {name=l50 lab=cp}
C {lab_pin.sym} 20 520 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l52 lab=vbp}
T {folding source, 6 pfet units, sets the slew of a falling output} 90 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 520 0 0 {name=MPKP L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l53 lab=cp}
C {lab_pin.sym} 540 550 0 1 {name=l54 lab=x1p}
C {lab_pin.sym} 540 520 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 500 520 0 0 {name=l56 lab=vbpc}
T {pfet cascode} 610 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 520 0 0 {name=MNKP L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l57 lab=x1p}
C {lab_pin.sym} 1060 550 0 1 {name=l58 lab=fp}
C {lab_pin.sym} 1060 520 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1020 520 0 0 {name=l60 lab=vbnc}
T {nfet cascode, lvt for headroom} 1130 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 520 0 0 {name=MNFP L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 490 0 1 {name=l61 lab=fp}
C {lab_pin.sym} 1580 550 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1580 520 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1540 520 0 0 {name=l64 lab=vbn}
T {fixed sink, 20 uA, below the 60 uA source so a starved input pair lets x1 rise} 1650 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 520 0 0 {name=MNCP L=0.5 W=19.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 490 0 1 {name=l65 lab=fp}
C {lab_pin.sym} 2100 550 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 2100 520 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2060 520 0 0 {name=l68 lab=cmfb}
T {CMFB sink, about 100 uA at 6.5 times the cmfb diode, a ratio that centres the held CM between ss_cold and ff_hot} 2170 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 520 0 0 {name=MPTN L=1 W=96 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 490 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2620 550 0 1 {name=l70 lab=cn}
C {lab_pin.sym} 2620 520 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2580 520 0 0 {name=l72 lab=vbp}
T {folding source, 6 pfet units, sets the slew of a falling output} 2690 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MPKN L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=cn}
C {lab_pin.sym} 20 810 0 1 {name=l74 lab=x1n}
C {lab_pin.sym} 20 780 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l76 lab=vbpc}
T {pfet cascode} 90 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 780 0 0 {name=MNKN L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 750 0 1 {name=l77 lab=x1n}
C {lab_pin.sym} 540 810 0 1 {name=l78 lab=fn}
C {lab_pin.sym} 540 780 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 500 780 0 0 {name=l80 lab=vbnc}
T {nfet cascode, lvt for headroom} 610 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 780 0 0 {name=MNFN L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 750 0 1 {name=l81 lab=fn}
C {lab_pin.sym} 1060 810 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1060 780 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1020 780 0 0 {name=l84 lab=vbn}
T {fixed sink, 20 uA, below the 60 uA source so a starved input pair lets x1 rise} 1130 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 780 0 0 {name=MNCN L=0.5 W=19.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 750 0 1 {name=l85 lab=fn}
C {lab_pin.sym} 1580 810 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1580 780 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1540 780 0 0 {name=l88 lab=cmfb}
T {CMFB sink, about 100 uA at 6.5 times the cmfb diode, a ratio that centres the held CM between ss_cold and ff_hot} 1650 760 0 0 0.25 0.25 {}
T {OUTPUT STAGE NOTE} -40 930 0 0 0.35 0.35 {}
T {No switch carries a mid-rail level here. The idle driver gate is parked at vdd, and CK adds a fixed charge from the hold phase, so when the hold starts the driver gate falls back to x1 and takes the output CM from vdd to about vdd/2. Mid-rail switches to vcm settled 50 mV short of it within a phase at ss_cold.} -40 1000 0 0 0.25 0.25 {}
T {OUTPUT STAGES, POSITIVE SIDE} -40 1190 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MP2P L=1 W=288 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 20 1330 0 1 {name=l90 lab=sp}
C {lab_pin.sym} 20 1300 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l92 lab=vbp}
T {shared source, 18 pfet units} 90 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1300 0 0 {name=MSTAP L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1270 0 1 {name=l93 lab=sp}
C {lab_pin.sym} 540 1330 0 1 {name=l94 lab=oap}
C {lab_pin.sym} 540 1300 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 500 1300 0 0 {name=l96 lab=p1}
T {steers the source to the held output, off only once the other path samples, so the source outlasts the driver at hold end} 610 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1300 0 0 {name=MDAP L=0.5 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 1 {name=l97 lab=oap}
C {lab_pin.sym} 1060 1330 0 1 {name=l98 lab=dap}
C {lab_pin.sym} 1060 1300 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1020 1300 0 0 {name=l100 lab=gap}
T {driver, 50 um for gm at 165 uA, lvt for headroom} 1130 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1300 0 0 {name=MSDAP L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1270 0 1 {name=l101 lab=dap}
C {lab_pin.sym} 1580 1330 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1580 1300 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1540 1300 0 0 {name=l104 lab=p2}
T {enables the driver, full vdd drive} 1650 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 1300 0 0 {name=MPUAP L=0.35 W=36 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 1270 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2100 1330 0 1 {name=l106 lab=oap}
C {lab_pin.sym} 2100 1300 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2060 1300 0 0 {name=l108 lab=p2}
T {output to vdd from hold end to hold start, so the output network never floats when the driver lets go. 36 um so the outputs are back at vdd before the CMFB sense reset ends at ss_cold, after the next stage grounds its far plates} 2170 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1300 0 0 {name=MGAP L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 1270 0 1 {name=l109 lab=x1p}
C {lab_pin.sym} 2620 1330 0 1 {name=l110 lab=gap}
C {lab_pin.sym} 2620 1300 0 1 {name=l111 lab=gap}
C {lab_pin.sym} 2580 1300 0 0 {name=l112 lab=p2b}
T {joins x1 in hold. Its well sits on the driver gate, which is parked at vdd and follows x1 in hold, so no junction forward-biases and the switch has no body effect} 2690 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1560 0 0 {name=MQAP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 20 1590 0 1 {name=l114 lab=gap}
C {lab_pin.sym} 20 1560 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l116 lab=p1b}
T {parks the idle driver gate at vdd} 90 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1560 0 0 {name=CCAP model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 520 1530 0 1 {name=l117 lab=gap}
C {lab_pin.sym} 520 1590 0 1 {name=l118 lab=zap}
T {Miller capacitor 1.76 pF, stays on the output} 610 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1560 0 0 {name=RZAP W=0.69 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1530 0 1 {name=l119 lab=zap}
C {lab_pin.sym} 1040 1590 0 1 {name=l120 lab=oap}
C {lab_pin.sym} 1020 1560 0 0 {name=l121 lab=vss}
T {nulling resistor near 1.1 kohm, puts the zero in the left half plane} 1130 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1560 0 0 {name=CKAP model=cap_mim_m3_1 W=6 L=6 MF=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1560 1530 0 1 {name=l122 lab=p2}
C {lab_pin.sym} 1560 1590 0 1 {name=l123 lab=gap}
T {kick from the hold phase, lands the output CM near vdd/2} 1650 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 1560 0 0 {name=MSTBP L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 1530 0 1 {name=l124 lab=sp}
C {lab_pin.sym} 2100 1590 0 1 {name=l125 lab=obp}
C {lab_pin.sym} 2100 1560 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 2060 1560 0 0 {name=l127 lab=p2}
T {steers the source to the held output, off only once the other path samples, so the source outlasts the driver at hold end} 2170 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 1560 0 0 {name=MDBP L=0.5 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 1530 0 1 {name=l128 lab=obp}
C {lab_pin.sym} 2620 1590 0 1 {name=l129 lab=dbp}
C {lab_pin.sym} 2620 1560 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 2580 1560 0 0 {name=l131 lab=gbp}
T {driver, 50 um for gm at 165 uA, lvt for headroom} 2690 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MSDBP L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l132 lab=dbp}
C {lab_pin.sym} 20 1850 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l134 lab=vss}
C {lab_pin.sym} -20 1820 0 0 {name=l135 lab=p1}
T {enables the driver, full vdd drive} 90 1800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1820 0 0 {name=MPUBP L=0.35 W=36 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1790 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 540 1850 0 1 {name=l137 lab=obp}
C {lab_pin.sym} 540 1820 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 500 1820 0 0 {name=l139 lab=p1}
T {output to vdd from hold end to hold start, so the output network never floats when the driver lets go. 36 um so the outputs are back at vdd before the CMFB sense reset ends at ss_cold, after the next stage grounds its far plates} 610 1800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1820 0 0 {name=MGBP L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1790 0 1 {name=l140 lab=x1p}
C {lab_pin.sym} 1060 1850 0 1 {name=l141 lab=gbp}
C {lab_pin.sym} 1060 1820 0 1 {name=l142 lab=gbp}
C {lab_pin.sym} 1020 1820 0 0 {name=l143 lab=p1b}
T {joins x1 in hold. Its well sits on the driver gate, which is parked at vdd and follows x1 in hold, so no junction forward-biases and the switch has no body effect} 1130 1800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1820 0 0 {name=MQBP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1790 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 1580 1850 0 1 {name=l145 lab=gbp}
C {lab_pin.sym} 1580 1820 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 1540 1820 0 0 {name=l147 lab=p2b}
T {parks the idle driver gate at vdd} 1650 1800 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1820 0 0 {name=CCBP model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 2080 1790 0 1 {name=l148 lab=gbp}
C {lab_pin.sym} 2080 1850 0 1 {name=l149 lab=zbp}
T {Miller capacitor 1.76 pF, stays on the output} 2170 1800 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2600 1820 0 0 {name=RZBP W=0.69 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 1790 0 1 {name=l150 lab=zbp}
C {lab_pin.sym} 2600 1850 0 1 {name=l151 lab=obp}
C {lab_pin.sym} 2580 1820 0 0 {name=l152 lab=vss}
T {nulling resistor near 1.1 kohm, puts the zero in the left half plane} 2690 1800 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2080 0 0 {name=CKBP model=cap_mim_m3_1 W=6 L=6 MF=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 0 2050 0 1 {name=l153 lab=p1}
C {lab_pin.sym} 0 2110 0 1 {name=l154 lab=gbp}
T {kick from the hold phase, lands the output CM near vdd/2} 90 2060 0 0 0.25 0.25 {}
T {OUTPUT STAGES, NEGATIVE SIDE} -40 2230 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2340 0 0 {name=MP2N L=1 W=288 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 20 2370 0 1 {name=l156 lab=sn}
C {lab_pin.sym} 20 2340 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} -20 2340 0 0 {name=l158 lab=vbp}
T {shared source, 18 pfet units} 90 2320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2340 0 0 {name=MSTAN L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2310 0 1 {name=l159 lab=sn}
C {lab_pin.sym} 540 2370 0 1 {name=l160 lab=oan}
C {lab_pin.sym} 540 2340 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 500 2340 0 0 {name=l162 lab=p1}
T {steers the source to the held output, off only once the other path samples, so the source outlasts the driver at hold end} 610 2320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2340 0 0 {name=MDAN L=0.5 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2310 0 1 {name=l163 lab=oan}
C {lab_pin.sym} 1060 2370 0 1 {name=l164 lab=dan}
C {lab_pin.sym} 1060 2340 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 1020 2340 0 0 {name=l166 lab=gan}
T {driver, 50 um for gm at 165 uA, lvt for headroom} 1130 2320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2340 0 0 {name=MSDAN L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2310 0 1 {name=l167 lab=dan}
C {lab_pin.sym} 1580 2370 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 1580 2340 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1540 2340 0 0 {name=l170 lab=p2}
T {enables the driver, full vdd drive} 1650 2320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 2340 0 0 {name=MPUAN L=0.35 W=36 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 2310 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 2100 2370 0 1 {name=l172 lab=oan}
C {lab_pin.sym} 2100 2340 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 2060 2340 0 0 {name=l174 lab=p2}
T {output to vdd from hold end to hold start, so the output network never floats when the driver lets go. 36 um so the outputs are back at vdd before the CMFB sense reset ends at ss_cold, after the next stage grounds its far plates} 2170 2320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 2340 0 0 {name=MGAN L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 2310 0 1 {name=l175 lab=x1n}
C {lab_pin.sym} 2620 2370 0 1 {name=l176 lab=gan}
C {lab_pin.sym} 2620 2340 0 1 {name=l177 lab=gan}
C {lab_pin.sym} 2580 2340 0 0 {name=l178 lab=p2b}
T {joins x1 in hold. Its well sits on the driver gate, which is parked at vdd and follows x1 in hold, so no junction forward-biases and the switch has no body effect} 2690 2320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2600 0 0 {name=MQAN L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 20 2630 0 1 {name=l180 lab=gan}
C {lab_pin.sym} 20 2600 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} -20 2600 0 0 {name=l182 lab=p1b}
T {parks the idle driver gate at vdd} 90 2580 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2600 0 0 {name=CCAN model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 520 2570 0 1 {name=l183 lab=gan}
C {lab_pin.sym} 520 2630 0 1 {name=l184 lab=zan}
T {Miller capacitor 1.76 pF, stays on the output} 610 2580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1040 2600 0 0 {name=RZAN W=0.69 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2570 0 1 {name=l185 lab=zan}
C {lab_pin.sym} 1040 2630 0 1 {name=l186 lab=oan}
C {lab_pin.sym} 1020 2600 0 0 {name=l187 lab=vss}
T {nulling resistor near 1.1 kohm, puts the zero in the left half plane} 1130 2580 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 2600 0 0 {name=CKAN model=cap_mim_m3_1 W=6 L=6 MF=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 1560 2570 0 1 {name=l188 lab=p2}
C {lab_pin.sym} 1560 2630 0 1 {name=l189 lab=gan}
T {kick from the hold phase, lands the output CM near vdd/2} 1650 2580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 2600 0 0 {name=MSTBN L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 2570 0 1 {name=l190 lab=sn}
C {lab_pin.sym} 2100 2630 0 1 {name=l191 lab=obn}
C {lab_pin.sym} 2100 2600 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 2060 2600 0 0 {name=l193 lab=p2}
T {steers the source to the held output, off only once the other path samples, so the source outlasts the driver at hold end} 2170 2580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 2600 0 0 {name=MDBN L=0.5 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 2570 0 1 {name=l194 lab=obn}
C {lab_pin.sym} 2620 2630 0 1 {name=l195 lab=dbn}
C {lab_pin.sym} 2620 2600 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 2580 2600 0 0 {name=l197 lab=gbn}
T {driver, 50 um for gm at 165 uA, lvt for headroom} 2690 2580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=MSDBN L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l198 lab=dbn}
C {lab_pin.sym} 20 2890 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 20 2860 0 1 {name=l200 lab=vss}
C {lab_pin.sym} -20 2860 0 0 {name=l201 lab=p1}
T {enables the driver, full vdd drive} 90 2840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2860 0 0 {name=MPUBN L=0.35 W=36 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2830 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 540 2890 0 1 {name=l203 lab=obn}
C {lab_pin.sym} 540 2860 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 500 2860 0 0 {name=l205 lab=p1}
T {output to vdd from hold end to hold start, so the output network never floats when the driver lets go. 36 um so the outputs are back at vdd before the CMFB sense reset ends at ss_cold, after the next stage grounds its far plates} 610 2840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2860 0 0 {name=MGBN L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2830 0 1 {name=l206 lab=x1n}
C {lab_pin.sym} 1060 2890 0 1 {name=l207 lab=gbn}
C {lab_pin.sym} 1060 2860 0 1 {name=l208 lab=gbn}
C {lab_pin.sym} 1020 2860 0 0 {name=l209 lab=p1b}
T {joins x1 in hold. Its well sits on the driver gate, which is parked at vdd and follows x1 in hold, so no junction forward-biases and the switch has no body effect} 1130 2840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 2860 0 0 {name=MQBN L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2830 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 1580 2890 0 1 {name=l211 lab=gbn}
C {lab_pin.sym} 1580 2860 0 1 {name=l212 lab=vdd}
C {lab_pin.sym} 1540 2860 0 0 {name=l213 lab=p2b}
T {parks the idle driver gate at vdd} 1650 2840 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 2860 0 0 {name=CCBN model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 2080 2830 0 1 {name=l214 lab=gbn}
C {lab_pin.sym} 2080 2890 0 1 {name=l215 lab=zbn}
T {Miller capacitor 1.76 pF, stays on the output} 2170 2840 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2600 2860 0 0 {name=RZBN W=0.69 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 2830 0 1 {name=l216 lab=zbn}
C {lab_pin.sym} 2600 2890 0 1 {name=l217 lab=obn}
C {lab_pin.sym} 2580 2860 0 0 {name=l218 lab=vss}
T {nulling resistor near 1.1 kohm, puts the zero in the left half plane} 2690 2840 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3120 0 0 {name=CKBN model=cap_mim_m3_1 W=6 L=6 MF=1 mult=1 spiceprefix=X}
C {lab_pin.sym} 0 3090 0 1 {name=l219 lab=p1}
C {lab_pin.sym} 0 3150 0 1 {name=l220 lab=gbn}
T {kick from the hold phase, lands the output CM near vdd/2} 90 3100 0 0 0.25 0.25 {}
