v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 60 40 100 40 {lab=oap}
N 100 40 100 70 {lab=oap}
N 260 40 300 40 {lab=oan}
N 300 40 300 70 {lab=oan}
N 100 130 100 160 {lab=sa}
N 100 160 200 160 {lab=sa}
N 200 160 300 160 {lab=sa}
N 300 160 500 160 {lab=sa}
N 500 160 700 160 {lab=sa}
N 700 160 900 160 {lab=sa}
N 300 130 300 160 {lab=sa}
N 500 130 500 160 {lab=sa}
N 700 190 700 160 {lab=sa}
N 700 220 700 250 {lab=vss}
N 700 250 700 270 {lab=vss}
N 900 100 900 60 {lab=gate}
N 900 60 1100 60 {lab=gate}
N 60 460 100 460 {lab=obp}
N 100 460 100 490 {lab=obp}
N 260 460 300 460 {lab=obn}
N 300 460 300 490 {lab=obn}
N 100 550 100 580 {lab=sb}
N 100 580 200 580 {lab=sb}
N 200 580 300 580 {lab=sb}
N 300 580 500 580 {lab=sb}
N 500 580 700 580 {lab=sb}
N 700 580 900 580 {lab=sb}
N 300 550 300 580 {lab=sb}
N 500 550 500 580 {lab=sb}
N 700 610 700 580 {lab=sb}
N 700 640 700 670 {lab=vss}
N 700 670 700 690 {lab=vss}
N 900 520 900 480 {lab=gate}
N 900 480 1100 480 {lab=gate}
N 1100 60 1100 180 {lab=gate}
N 1100 180 1100 480 {lab=gate}
N 1100 480 1100 540 {lab=gate}
N 1100 600 1100 620 {lab=mid}
N 1100 620 1100 640 {lab=mid}
N 1100 670 1100 700 {lab=vss}
N 1100 700 1100 720 {lab=vss}
N 1300 0 1500 0 {lab=vdd}
N 1500 0 1900 0 {lab=vdd}
N 1900 0 2200 0 {lab=vdd}
N 2200 0 2500 0 {lab=vdd}
N 1500 30 1500 0 {lab=vdd}
N 1500 60 1500 30 {lab=vdd}
N 1500 90 1500 120 {lab=tail}
N 1380 120 1500 120 {lab=tail}
N 1500 120 1560 120 {lab=tail}
N 1560 120 1620 120 {lab=tail}
N 1380 120 1380 150 {lab=tail}
N 1620 120 1620 150 {lab=tail}
N 1380 180 1380 150 {lab=tail}
N 1620 180 1620 150 {lab=tail}
N 1100 180 1300 180 {lab=gate}
N 1300 180 1340 180 {lab=gate}
N 1900 90 1900 0 {lab=vdd}
N 1900 120 1900 90 {lab=vdd}
N 1900 150 1900 170 {lab=ds}
N 1900 170 1900 200 {lab=ds}
N 1860 120 1860 150 {lab=ds}
N 1860 150 1860 170 {lab=ds}
N 1860 170 1900 170 {lab=ds}
N 1900 260 1900 290 {lab=fs}
N 1900 290 1900 310 {lab=fs}
N 1900 340 1900 370 {lab=vss}
N 1900 370 1900 390 {lab=vss}
N 2200 90 2200 0 {lab=vdd}
N 2200 120 2200 90 {lab=vdd}
N 2200 150 2200 170 {lab=dr}
N 2200 170 2200 190 {lab=dr}
N 2200 190 2200 200 {lab=dr}
N 2160 120 2160 170 {lab=dr}
N 2160 170 2200 170 {lab=dr}
N 2200 260 2200 290 {lab=fr}
N 2200 290 2200 310 {lab=fr}
N 2200 340 2200 370 {lab=vss}
N 2200 370 2200 390 {lab=vss}
N 1380 210 1380 290 {lab=fs}
N 1380 290 1800 290 {lab=fs}
N 1800 290 1900 290 {lab=fs}
N 1620 210 1620 420 {lab=fr}
N 1620 420 2100 420 {lab=fr}
N 2100 420 2100 290 {lab=fr}
N 2100 290 2180 290 {lab=fr}
N 2180 290 2200 290 {lab=fr}
N 2500 90 2500 0 {lab=vdd}
N 2500 120 2500 90 {lab=vdd}
N 2200 190 2440 190 {lab=dr}
N 2440 190 2440 150 {lab=dr}
N 2440 150 2440 120 {lab=dr}
N 2440 120 2460 120 {lab=dr}
N 2500 150 2500 170 {lab=cmfb}
N 2500 170 2500 200 {lab=cmfb}
N 2500 260 2500 290 {lab=nx}
N 2500 320 2500 350 {lab=vss}
N 2500 350 2500 370 {lab=vss}
N 2500 170 2640 170 {lab=cmfb}
N 2640 170 2800 170 {lab=cmfb}
N 2540 320 2640 320 {lab=cmfb}
N 2640 320 2640 170 {lab=cmfb}
C {ipin.sym} 60 40 0 0 {name=p1 lab=oap}
C {ipin.sym} 260 40 0 0 {name=p2 lab=oan}
C {ipin.sym} 60 460 0 0 {name=p3 lab=obp}
C {ipin.sym} 260 460 0 0 {name=p4 lab=obn}
C {ipin.sym} 1450 560 0 0 {name=p5 lab=vcm}
C {opin.sym} 2800 170 0 0 {name=p6 lab=cmfb}
C {ipin.sym} 1450 600 0 0 {name=p7 lab=p1}
C {ipin.sym} 1450 640 0 0 {name=p8 lab=p1b}
C {ipin.sym} 1450 680 0 0 {name=p9 lab=p2}
C {ipin.sym} 1450 720 0 0 {name=p10 lab=p2b}
C {ipin.sym} 1450 760 0 0 {name=p17 lab=reset_a}
C {ipin.sym} 1450 800 0 0 {name=p18 lab=reset_b}
C {ipin.sym} 1450 840 0 0 {name=p11 lab=vbp}
C {ipin.sym} 1450 880 0 0 {name=p12 lab=vbpc}
C {ipin.sym} 1450 920 0 0 {name=p13 lab=vbnc}
C {ipin.sym} 1450 960 0 0 {name=p14 lab=vbn}
C {iopin.sym} 1300 0 0 0 {name=p15 lab=vdd}
C {iopin.sym} 1450 1000 0 0 {name=p16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=CSAP model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=CSAN model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=CRA model=cap_mim_m3_1 W=8.45 L=8.45 MF=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 220 0 0 {name=MRSA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 130 0 0 {name=MCSA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 520 0 0 {name=CSBP model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 520 0 0 {name=CSBN model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 520 0 0 {name=CRB model=cap_mim_m3_1 W=8.45 L=8.45 MF=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 640 0 0 {name=MRSB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 550 0 0 {name=MCSB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 570 0 0 {name=MRG1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 670 0 0 {name=MRG2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 60 0 0 {name=MET L=1 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 180 0 0 {name=MES L=1 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 180 0 1 {name=MER L=1 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 120 0 0 {name=MLS L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 230 0 0 {name=MXS L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 340 0 0 {name=MKS L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 120 0 0 {name=MLR L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 230 0 0 {name=MXR L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2180 340 0 0 {name=MKR L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 120 0 0 {name=MM L=1 W=10.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 230 0 0 {name=MNK L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2520 320 0 1 {name=MN L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l1 lab=p1b}
C {lab_pin.sym} 700 270 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 660 220 0 0 {name=l3 lab=reset_a}
C {lab_pin.sym} 860 130 0 0 {name=l4 lab=p2}
C {lab_pin.sym} 900 130 0 1 {name=l5 lab=vss}
C {lab_wire.sym} 200 160 0 0 {name=l6 lab=sa}
C {lab_pin.sym} 500 490 0 0 {name=l7 lab=p2b}
C {lab_pin.sym} 700 690 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 660 640 0 0 {name=l9 lab=reset_b}
C {lab_pin.sym} 860 550 0 0 {name=l10 lab=p1}
C {lab_pin.sym} 900 550 0 1 {name=l11 lab=vss}
C {lab_wire.sym} 200 580 0 0 {name=l12 lab=sb}
C {lab_pin.sym} 1100 570 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1100 720 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1060 570 0 0 {name=l15 lab=p1b}
C {lab_pin.sym} 1060 670 0 0 {name=l16 lab=p2b}
C {lab_wire.sym} 1100 620 0 1 {name=l17 lab=mid}
C {lab_pin.sym} 1460 60 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 1660 180 0 1 {name=l19 lab=vss}
C {lab_wire.sym} 1300 180 0 0 {name=l20 lab=gate}
C {lab_wire.sym} 1560 120 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 1900 390 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1860 230 0 0 {name=l23 lab=vbnc}
C {lab_pin.sym} 1900 230 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1860 340 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 2200 390 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 2160 230 0 0 {name=l27 lab=vbnc}
C {lab_pin.sym} 2200 230 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 2160 340 0 0 {name=l29 lab=vbn}
C {lab_wire.sym} 1800 290 0 0 {name=l30 lab=fs}
C {lab_wire.sym} 2180 290 0 0 {name=l31 lab=fr}
C {lab_wire.sym} 1860 150 0 0 {name=l32 lab=ds}
C {lab_wire.sym} 2440 150 0 0 {name=l33 lab=dr}
C {lab_pin.sym} 2500 370 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 2460 230 0 0 {name=l35 lab=vbnc}
C {lab_pin.sym} 2500 230 0 1 {name=l36 lab=vss}
C {lab_wire.sym} 2500 290 0 1 {name=l37 lab=nx}
T {sense
capacitor 150
fF} 120 190 0 0 0.2 0.2 {}
T {matched to the
other side} 320 190 0 0 0.2 0.2 {}
T {half the sense capacitance less 1 percent,
for a held CM near vdd/2 with the pair
balanced within 5 mV of vss. On p1b it falls
only once the pull-ups have the outputs back
at vdd.} 520 10 0 0 0.2 0.2 {}
T {sense node to vss on sa, which ends 2.5 ns before
p1 falls and the output is joined to its driver} 560 290 0 0 0.2 0.2 {}
T {sense node to the
error pair, near vss} 930 180 0 0 0.2 0.2 {}
T {sense
capacitor 150
fF} 120 610 0 0 0.2 0.2 {}
T {matched to the
other side} 320 610 0 0 0.2 0.2 {}
T {as CRA, on p2b} 520 430 0 0 0.2 0.2 {}
T {as MRSA, on sb} 560 710 0 0 0.2 0.2 {}
T {sense node to the
error pair, near vss} 930 600 0 0 0.2 0.2 {}
T {series pair conducts only
while p1 and p2 are low} 1170 520 0 0 0.2 0.2 {}
T {resets the error gate to vss} 1170 650 0 0 0.2 0.2 {}
T {2 pfet units, 20 uA} 1600 30 0 0 0.2 0.2 {}
T {24 um^2 each, so the pair's own
share of the held-CM sigma is about
6 mV. More area loads the sense node
and widens the CM spread over
corners.} 1220 330 0 0 0.2 0.2 {}
T {reference side
at vss} 1680 150 0 0 0.2 0.2 {}
T {diode load, 10 uA} 2000 100 0 0 0.2 0.2 {}
T {cascode, long and
narrow to hold fs and
fr near 0.2 V. Fast
hot lvt pfets leave
the tail at 0.4 V, and
at 4/0.5 the pair ran
in triode.} 2000 150 0 0 0.2 0.2 {}
T {folding sink, 20
uA} 2000 330 0 0 0.2 0.2 {}
T {diode load, falls as
the output CM rises,
long against DIBL} 2300 40 0 0 0.2 0.2 {}
T {cascode} 2300 230 0 0 0.2 0.2 {}
T {as MKS} 2300 330 0 0 0.2 0.2 {}
T {One folded pair serves both paths. The idle pair of a two-pair
copy would join its drains through its floating tail.} 1300 -90 0 0 0.2 0.2 {}
T {1.31 times MLR, 14 uA} 2580 60 0 0 0.2 0.2 {}
T {holds MN at the Vds of
the folding sinks} 2580 220 0 0 0.2 0.2 {}
T {diode, mirrored 6.7
times into each folding
sink} 2580 330 0 0 0.2 0.2 {}
T {SENSE BRANCHES, PATH A} -40 -140 0 0 0.35 0.35 {}
T {SENSE BRANCHES, PATH B} -40 340 0 0 0.35 0.35 {}
T {GATE RESET BETWEEN HOLDS} 1170 460 0 0 0.35 0.35 {}
T {ERROR AMPLIFIER} 1300 -140 0 0 0.35 0.35 {}
T {CMFB OUTPUT} 2440 -140 0 0 0.35 0.35 {}
