v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -40 0 520 0 {lab=vdd}
N 520 0 1240 0 {lab=vdd}
N 1240 0 1980 0 {lab=vdd}
N 1980 0 2560 0 {lab=vdd}
N 2560 0 3160 0 {lab=vdd}
N 520 30 520 0 {lab=vdd}
N 520 60 520 30 {lab=vdd}
N 520 90 520 120 {lab=tail}
N 240 120 520 120 {lab=tail}
N 520 120 700 120 {lab=tail}
N 700 120 800 120 {lab=tail}
N 240 120 240 150 {lab=tail}
N 800 120 800 150 {lab=tail}
N 120 300 120 270 {lab=ta}
N 360 300 360 270 {lab=ta}
N 680 300 680 270 {lab=tb}
N 920 300 920 270 {lab=tb}
N 240 210 240 240 {lab=ta}
N 120 240 240 240 {lab=ta}
N 240 240 320 240 {lab=ta}
N 320 240 360 240 {lab=ta}
N 120 240 120 270 {lab=ta}
N 360 240 360 270 {lab=ta}
N 800 210 800 240 {lab=tb}
N 680 240 800 240 {lab=tb}
N 800 240 880 240 {lab=tb}
N 880 240 920 240 {lab=tb}
N 680 240 680 270 {lab=tb}
N 920 240 920 270 {lab=tb}
N 40 300 80 300 {lab=inap}
N 400 300 440 300 {lab=inan}
N 600 300 640 300 {lab=inbn}
N 960 300 1000 300 {lab=inbp}
N 360 330 360 360 {lab=fn}
N 360 360 600 360 {lab=fn}
N 600 360 680 360 {lab=fn}
N 680 330 680 360 {lab=fn}
N 120 330 120 400 {lab=fp}
N 120 400 920 400 {lab=fp}
N 920 400 1100 400 {lab=fp}
N 1100 400 1240 400 {lab=fp}
N 920 330 920 400 {lab=fp}
N 680 360 680 1600 {lab=fn}
N 680 1600 1240 1600 {lab=fn}
N 1240 90 1240 0 {lab=vdd}
N 1240 120 1240 90 {lab=vdd}
N 1240 150 1240 170 {lab=cp}
N 1240 170 1240 190 {lab=cp}
N 1240 250 1240 280 {lab=x1p}
N 1240 280 1240 300 {lab=x1p}
N 1240 360 1240 400 {lab=fp}
N 1240 400 1240 420 {lab=fp}
N 1240 400 1480 400 {lab=fp}
N 1480 400 1480 420 {lab=fp}
N 1240 450 1240 480 {lab=vss}
N 1480 450 1480 480 {lab=vss}
N 1240 480 1240 510 {lab=vss}
N 1240 510 1480 510 {lab=vss}
N 1480 510 1480 480 {lab=vss}
N 1240 280 1580 280 {lab=x1p}
N 1580 280 1640 280 {lab=x1p}
N 1240 1290 1240 1200 {lab=vdd}
N 1240 1320 1240 1290 {lab=vdd}
N 1240 1350 1240 1370 {lab=cn}
N 1240 1370 1240 1390 {lab=cn}
N 1240 1450 1240 1480 {lab=x1n}
N 1240 1480 1240 1500 {lab=x1n}
N 1240 1560 1240 1600 {lab=fn}
N 1240 1600 1240 1620 {lab=fn}
N 1240 1600 1480 1600 {lab=fn}
N 1480 1600 1480 1620 {lab=fn}
N 1240 1650 1240 1680 {lab=vss}
N 1480 1650 1480 1680 {lab=vss}
N 1240 1680 1240 1710 {lab=vss}
N 1240 1710 1480 1710 {lab=vss}
N 1480 1710 1480 1680 {lab=vss}
N 1240 1480 1580 1480 {lab=x1n}
N 1580 1480 1640 1480 {lab=x1n}
N 1640 140 1760 140 {lab=x1p}
N 1760 140 1760 170 {lab=x1p}
N 1760 200 1760 230 {lab=gap}
N 1760 230 1760 330 {lab=gap}
N 1760 330 1980 330 {lab=gap}
N 1980 330 2180 330 {lab=gap}
N 2180 330 2360 330 {lab=gap}
N 2360 330 2720 330 {lab=gap}
N 2720 330 2760 330 {lab=gap}
N 1980 230 1980 330 {lab=gap}
N 2180 230 2180 330 {lab=gap}
N 2360 270 2360 260 {lab=zap}
N 2360 260 2360 250 {lab=zap}
N 2360 190 2560 190 {lab=oap}
N 2560 190 2800 190 {lab=oap}
N 2800 190 3400 190 {lab=oap}
N 2560 170 2560 190 {lab=oap}
N 2800 170 2800 190 {lab=oap}
N 2800 190 2800 300 {lab=oap}
N 2800 360 2800 380 {lab=dap}
N 2800 380 2800 400 {lab=dap}
N 2800 430 2800 460 {lab=vss}
N 2800 460 2800 480 {lab=vss}
N 1980 200 1980 170 {lab=vdd}
N 1980 170 1980 0 {lab=vdd}
N 2560 140 2560 110 {lab=vdd}
N 2560 110 2560 0 {lab=vdd}
N 3160 90 2920 90 {lab=sp}
N 2920 90 2800 90 {lab=sp}
N 2800 90 2800 110 {lab=sp}
N 1640 720 1760 720 {lab=x1p}
N 1760 720 1760 750 {lab=x1p}
N 1760 780 1760 810 {lab=gbp}
N 1760 810 1760 910 {lab=gbp}
N 1760 910 1980 910 {lab=gbp}
N 1980 910 2180 910 {lab=gbp}
N 2180 910 2360 910 {lab=gbp}
N 2360 910 2720 910 {lab=gbp}
N 2720 910 2760 910 {lab=gbp}
N 1980 810 1980 910 {lab=gbp}
N 2180 810 2180 910 {lab=gbp}
N 2360 850 2360 840 {lab=zbp}
N 2360 840 2360 830 {lab=zbp}
N 2360 770 2560 770 {lab=obp}
N 2560 770 2800 770 {lab=obp}
N 2800 770 3400 770 {lab=obp}
N 2560 750 2560 770 {lab=obp}
N 2800 750 2800 770 {lab=obp}
N 2800 770 2800 880 {lab=obp}
N 2800 940 2800 960 {lab=dbp}
N 2800 960 2800 980 {lab=dbp}
N 2800 1010 2800 1040 {lab=vss}
N 2800 1040 2800 1060 {lab=vss}
N 1980 780 1980 750 {lab=vdd}
N 1980 750 1980 580 {lab=vdd}
N 2560 720 2560 690 {lab=vdd}
N 2560 690 2560 580 {lab=vdd}
N 3160 670 2800 670 {lab=sp}
N 2800 670 2800 690 {lab=sp}
N 3160 10 3160 0 {lab=vdd}
N 3160 40 3160 10 {lab=vdd}
N 3160 70 3160 90 {lab=sp}
N 3160 90 3160 670 {lab=sp}
N 1980 580 2560 580 {lab=vdd}
N 1640 140 1640 280 {lab=x1p}
N 1640 280 1640 720 {lab=x1p}
N 1640 1340 1760 1340 {lab=x1n}
N 1760 1340 1760 1370 {lab=x1n}
N 1760 1400 1760 1430 {lab=gan}
N 1760 1430 1760 1530 {lab=gan}
N 1760 1530 1980 1530 {lab=gan}
N 1980 1530 2180 1530 {lab=gan}
N 2180 1530 2360 1530 {lab=gan}
N 2360 1530 2720 1530 {lab=gan}
N 2720 1530 2760 1530 {lab=gan}
N 1980 1430 1980 1530 {lab=gan}
N 2180 1430 2180 1530 {lab=gan}
N 2360 1470 2360 1460 {lab=zan}
N 2360 1460 2360 1450 {lab=zan}
N 2360 1390 2560 1390 {lab=oan}
N 2560 1390 2800 1390 {lab=oan}
N 2800 1390 3400 1390 {lab=oan}
N 2560 1370 2560 1390 {lab=oan}
N 2800 1370 2800 1390 {lab=oan}
N 2800 1390 2800 1500 {lab=oan}
N 2800 1560 2800 1580 {lab=dan}
N 2800 1580 2800 1600 {lab=dan}
N 2800 1630 2800 1660 {lab=vss}
N 2800 1660 2800 1680 {lab=vss}
N 1980 1400 1980 1370 {lab=vdd}
N 1980 1370 1980 1200 {lab=vdd}
N 2560 1340 2560 1310 {lab=vdd}
N 2560 1310 2560 1200 {lab=vdd}
N 3160 1290 2920 1290 {lab=sn}
N 2920 1290 2800 1290 {lab=sn}
N 2800 1290 2800 1310 {lab=sn}
N 1640 1920 1760 1920 {lab=x1n}
N 1760 1920 1760 1950 {lab=x1n}
N 1760 1980 1760 2010 {lab=gbn}
N 1760 2010 1760 2110 {lab=gbn}
N 1760 2110 1980 2110 {lab=gbn}
N 1980 2110 2180 2110 {lab=gbn}
N 2180 2110 2360 2110 {lab=gbn}
N 2360 2110 2720 2110 {lab=gbn}
N 2720 2110 2760 2110 {lab=gbn}
N 1980 2010 1980 2110 {lab=gbn}
N 2180 2010 2180 2110 {lab=gbn}
N 2360 2050 2360 2040 {lab=zbn}
N 2360 2040 2360 2030 {lab=zbn}
N 2360 1970 2560 1970 {lab=obn}
N 2560 1970 2800 1970 {lab=obn}
N 2800 1970 3400 1970 {lab=obn}
N 2560 1950 2560 1970 {lab=obn}
N 2800 1950 2800 1970 {lab=obn}
N 2800 1970 2800 2080 {lab=obn}
N 2800 2140 2800 2160 {lab=dbn}
N 2800 2160 2800 2180 {lab=dbn}
N 2800 2210 2800 2240 {lab=vss}
N 2800 2240 2800 2260 {lab=vss}
N 1980 1980 1980 1950 {lab=vdd}
N 1980 1950 1980 1780 {lab=vdd}
N 2560 1920 2560 1890 {lab=vdd}
N 2560 1890 2560 1780 {lab=vdd}
N 3160 1870 2800 1870 {lab=sn}
N 2800 1870 2800 1890 {lab=sn}
N 3160 1210 3160 1200 {lab=vdd}
N 3160 1240 3160 1210 {lab=vdd}
N 3160 1270 3160 1290 {lab=sn}
N 3160 1290 3160 1870 {lab=sn}
N 1980 1780 2560 1780 {lab=vdd}
N 1240 1200 1980 1200 {lab=vdd}
N 1980 1200 2560 1200 {lab=vdd}
N 2560 1200 3160 1200 {lab=vdd}
N 1640 1340 1640 1480 {lab=x1n}
N 1640 1480 1640 1920 {lab=x1n}
N 120 1270 120 1250 {lab=x1p}
N 120 1330 120 1350 {lab=gap}
N 420 1270 420 1250 {lab=x1p}
N 420 1330 420 1350 {lab=gbp}
N 120 1450 120 1430 {lab=x1n}
N 120 1510 120 1530 {lab=gan}
N 420 1450 420 1430 {lab=x1n}
N 420 1510 420 1530 {lab=gbn}
C {ipin.sym} 40 300 0 0 {name=p1 lab=inap}
C {ipin.sym} 440 300 0 1 {name=p2 lab=inan}
C {ipin.sym} 1000 300 0 1 {name=p3 lab=inbp}
C {ipin.sym} 600 300 0 0 {name=p4 lab=inbn}
C {opin.sym} 3400 190 0 0 {name=p5 lab=oap}
C {opin.sym} 3400 1390 0 0 {name=p6 lab=oan}
C {opin.sym} 3400 770 0 0 {name=p7 lab=obp}
C {opin.sym} 3400 1970 0 0 {name=p8 lab=obn}
C {ipin.sym} 900 620 0 0 {name=p9 lab=cmfb}
C {ipin.sym} 900 660 0 0 {name=p10 lab=p1}
C {ipin.sym} 900 700 0 0 {name=p11 lab=p1b}
C {ipin.sym} 900 740 0 0 {name=p12 lab=p2}
C {ipin.sym} 900 780 0 0 {name=p13 lab=p2b}
C {ipin.sym} 900 820 0 0 {name=p14 lab=vbp}
C {ipin.sym} 900 860 0 0 {name=p15 lab=vbpc}
C {ipin.sym} 900 900 0 0 {name=p16 lab=vbnc}
C {ipin.sym} 900 940 0 0 {name=p17 lab=vbn}
C {ipin.sym} 900 980 0 0 {name=p18 lab=vcm}
C {iopin.sym} -40 0 0 0 {name=p19 lab=vdd}
C {iopin.sym} 900 1020 0 0 {name=p20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 60 0 0 {name=MT L=1 W=192 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 180 0 0 {name=MSA L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 180 0 0 {name=MSB L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 300 0 0 {name=MIAP L=1 W=300 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 300 0 1 {name=MIAN L=1 W=300 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 300 0 0 {name=MIBN L=1 W=300 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 300 0 1 {name=MIBP L=1 W=300 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 120 0 0 {name=MPTP L=1 W=96 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 220 0 0 {name=MPKP L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 330 0 0 {name=MNKP L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 450 0 0 {name=MNFP L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 450 0 0 {name=MNCP L=0.5 W=19.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 1320 0 0 {name=MPTN L=1 W=96 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 1420 0 0 {name=MPKN L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 1530 0 0 {name=MNKN L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1650 0 0 {name=MNFN L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1650 0 0 {name=MNCN L=0.5 W=19.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 200 0 0 {name=MGAP L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 200 0 0 {name=MQAP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 200 0 0 {name=CKAP model=cap_mim_m3_1 W=6 L=6 MF=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 300 2 0 {name=CCAP model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2360 220 2 0 {name=RZAP W=0.69 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 140 0 0 {name=MPUAP L=0.35 W=36 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2780 140 0 0 {name=MSTAP L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2780 330 0 0 {name=MDAP L=0.5 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2780 430 0 0 {name=MSDAP L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 780 0 0 {name=MGBP L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 780 0 0 {name=MQBP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 780 0 0 {name=CKBP model=cap_mim_m3_1 W=6 L=6 MF=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 880 2 0 {name=CCBP model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2360 800 2 0 {name=RZBP W=0.69 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 720 0 0 {name=MPUBP L=0.35 W=36 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2780 720 0 0 {name=MSTBP L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2780 910 0 0 {name=MDBP L=0.5 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2780 1010 0 0 {name=MSDBP L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3140 40 0 0 {name=MP2P L=1 W=288 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 1400 0 0 {name=MGAN L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 1400 0 0 {name=MQAN L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 1400 0 0 {name=CKAN model=cap_mim_m3_1 W=6 L=6 MF=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 1500 2 0 {name=CCAN model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2360 1420 2 0 {name=RZAN W=0.69 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 1340 0 0 {name=MPUAN L=0.35 W=36 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2780 1340 0 0 {name=MSTAN L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2780 1530 0 0 {name=MDAN L=0.5 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2780 1630 0 0 {name=MSDAN L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 1980 0 0 {name=MGBN L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 1980 0 0 {name=MQBN L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 1980 0 0 {name=CKBN model=cap_mim_m3_1 W=6 L=6 MF=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 2080 2 0 {name=CCBN model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2360 2000 2 0 {name=RZBN W=0.69 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 1920 0 0 {name=MPUBN L=0.35 W=36 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2780 1920 0 0 {name=MSTBN L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2780 2110 0 0 {name=MDBN L=0.5 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2780 2210 0 0 {name=MSDBN L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3140 1240 0 0 {name=MP2N L=1 W=288 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 60 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 200 180 0 0 {name=l2 lab=p1}
C {lab_pin.sym} 760 180 0 0 {name=l3 lab=p2}
C {lab_pin.sym} 240 180 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 800 180 0 1 {name=l5 lab=vdd}
C {lab_wire.sym} 700 120 0 0 {name=l6 lab=tail}
C {lab_wire.sym} 320 240 0 0 {name=l7 lab=ta}
C {lab_wire.sym} 880 240 0 0 {name=l8 lab=tb}
C {lab_wire.sym} 600 360 0 0 {name=l9 lab=fn}
C {lab_wire.sym} 1100 400 0 0 {name=l10 lab=fp}
C {lab_pin.sym} 1240 510 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1200 120 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 1200 220 0 0 {name=l13 lab=vbpc}
C {lab_pin.sym} 1200 330 0 0 {name=l14 lab=vbnc}
C {lab_pin.sym} 1200 450 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 1440 450 0 0 {name=l16 lab=cmfb}
C {lab_pin.sym} 1240 220 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1240 330 0 1 {name=l18 lab=vss}
C {lab_wire.sym} 1240 170 0 1 {name=l19 lab=cp}
C {lab_wire.sym} 1580 280 0 0 {name=l20 lab=x1p}
C {lab_pin.sym} 1240 1710 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1200 1320 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 1200 1420 0 0 {name=l23 lab=vbpc}
C {lab_pin.sym} 1200 1530 0 0 {name=l24 lab=vbnc}
C {lab_pin.sym} 1200 1650 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 1440 1650 0 0 {name=l26 lab=cmfb}
C {lab_pin.sym} 1240 1420 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1240 1530 0 1 {name=l28 lab=vss}
C {lab_wire.sym} 1240 1370 0 1 {name=l29 lab=cn}
C {lab_wire.sym} 1580 1480 0 0 {name=l30 lab=x1n}
C {lab_pin.sym} 2800 480 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1720 200 0 0 {name=l32 lab=p2b}
C {lab_pin.sym} 1940 200 0 0 {name=l33 lab=p1b}
C {lab_pin.sym} 2520 140 0 0 {name=l34 lab=p2}
C {lab_pin.sym} 2760 140 0 0 {name=l35 lab=p1}
C {lab_pin.sym} 2760 430 0 0 {name=l36 lab=p2}
C {lab_pin.sym} 2180 170 0 0 {name=l37 lab=p2}
C {lab_pin.sym} 2380 220 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2800 140 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 2800 330 0 1 {name=l40 lab=vss}
C {lab_wire.sym} 2720 330 0 0 {name=l41 lab=gap}
C {lab_wire.sym} 2360 260 0 1 {name=l42 lab=zap}
C {lab_wire.sym} 2800 380 0 1 {name=l43 lab=dap}
C {lab_pin.sym} 2800 1060 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1720 780 0 0 {name=l45 lab=p1b}
C {lab_pin.sym} 1940 780 0 0 {name=l46 lab=p2b}
C {lab_pin.sym} 2520 720 0 0 {name=l47 lab=p1}
C {lab_pin.sym} 2760 720 0 0 {name=l48 lab=p2}
C {lab_pin.sym} 2760 1010 0 0 {name=l49 lab=p1}
C {lab_pin.sym} 2180 750 0 0 {name=l50 lab=p1}
C {lab_pin.sym} 2380 800 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2800 720 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 2800 910 0 1 {name=l53 lab=vss}
C {lab_wire.sym} 2720 910 0 0 {name=l54 lab=gbp}
C {lab_wire.sym} 2360 840 0 1 {name=l55 lab=zbp}
C {lab_wire.sym} 2800 960 0 1 {name=l56 lab=dbp}
C {lab_pin.sym} 3120 40 0 0 {name=l57 lab=vbp}
C {lab_wire.sym} 2920 90 0 0 {name=l58 lab=sp}
C {lab_pin.sym} 1980 580 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2800 1680 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 1720 1400 0 0 {name=l61 lab=p2b}
C {lab_pin.sym} 1940 1400 0 0 {name=l62 lab=p1b}
C {lab_pin.sym} 2520 1340 0 0 {name=l63 lab=p2}
C {lab_pin.sym} 2760 1340 0 0 {name=l64 lab=p1}
C {lab_pin.sym} 2760 1630 0 0 {name=l65 lab=p2}
C {lab_pin.sym} 2180 1370 0 0 {name=l66 lab=p2}
C {lab_pin.sym} 2380 1420 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2800 1340 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 2800 1530 0 1 {name=l69 lab=vss}
C {lab_wire.sym} 2720 1530 0 0 {name=l70 lab=gan}
C {lab_wire.sym} 2360 1460 0 1 {name=l71 lab=zan}
C {lab_wire.sym} 2800 1580 0 1 {name=l72 lab=dan}
C {lab_pin.sym} 2800 2260 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1720 1980 0 0 {name=l74 lab=p1b}
C {lab_pin.sym} 1940 1980 0 0 {name=l75 lab=p2b}
C {lab_pin.sym} 2520 1920 0 0 {name=l76 lab=p1}
C {lab_pin.sym} 2760 1920 0 0 {name=l77 lab=p2}
C {lab_pin.sym} 2760 2210 0 0 {name=l78 lab=p1}
C {lab_pin.sym} 2180 1950 0 0 {name=l79 lab=p1}
C {lab_pin.sym} 2380 2000 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 2800 1920 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 2800 2110 0 1 {name=l82 lab=vss}
C {lab_wire.sym} 2720 2110 0 0 {name=l83 lab=gbn}
C {lab_wire.sym} 2360 2040 0 1 {name=l84 lab=zbn}
C {lab_wire.sym} 2800 2160 0 1 {name=l85 lab=dbn}
C {lab_pin.sym} 3120 1240 0 0 {name=l86 lab=vbp}
C {lab_wire.sym} 2920 1290 0 0 {name=l87 lab=sn}
C {lab_pin.sym} 1980 1780 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1240 1200 0 0 {name=l89 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1300 0 0 {name=MGNAP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 1300 0 0 {name=l90 lab=p2}
C {lab_pin.sym} 120 1300 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 120 1250 0 1 {name=l92 lab=x1p}
C {lab_pin.sym} 120 1350 0 1 {name=l93 lab=gap}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1300 0 0 {name=MGNBP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1300 0 0 {name=l94 lab=p1}
C {lab_pin.sym} 420 1300 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 420 1250 0 1 {name=l96 lab=x1p}
C {lab_pin.sym} 420 1350 0 1 {name=l97 lab=gbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1480 0 0 {name=MGNAN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 1480 0 0 {name=l98 lab=p2}
C {lab_pin.sym} 120 1480 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 120 1430 0 1 {name=l100 lab=x1n}
C {lab_pin.sym} 120 1530 0 1 {name=l101 lab=gan}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1480 0 0 {name=MGNBN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1480 0 0 {name=l102 lab=p1}
C {lab_pin.sym} 420 1480 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 420 1430 0 1 {name=l104 lab=x1n}
C {lab_pin.sym} 420 1530 0 1 {name=l105 lab=gbn}
T {12 pfet units, 120 uA shared
by both pairs} 620 40 0 0 0.2 0.2 {}
T {off only while pair a is
reset, so the folding
nodes stay fed between
phases} 330 150 0 0 0.2 0.2 {}
T {off only while pair b is
reset} 890 150 0 0 0.2 0.2 {}
T {300 x 1 um, moderate
inversion} 40 420 0 0 0.2 0.2 {}
T {matched to MIAP} 290 420 0 0 0.2 0.2 {}
T {matched to MIAP} 600 420 0 0 0.2 0.2 {}
T {matched to MIAP} 840 420 0 0 0.2 0.2 {}
T {folding source, 6 pfet units,
sets the slew of a falling
output} 1340 100 0 0 0.2 0.2 {}
T {pfet cascode} 1340 200 0 0 0.2 0.2 {}
T {nfet cascode, lvt for headroom} 1340 310 0 0 0.2 0.2 {}
T {fixed sink, 20 uA, below the
60 uA source so a starved
input pair lets x1 rise} 1200 530 0 0 0.2 0.2 {}
T {CMFB sink, about 100 uA at 6.5
times the cmfb diode, a ratio
that centres the held CM
between ss_cold and ff_hot} 1440 530 0 0 0.2 0.2 {}
T {folding source, 6 pfet units,
sets the slew of a falling
output} 1340 1300 0 0 0.2 0.2 {}
T {pfet cascode} 1340 1400 0 0 0.2 0.2 {}
T {nfet cascode, lvt for headroom} 1340 1510 0 0 0.2 0.2 {}
T {fixed sink, 20 uA, below the
60 uA source so a starved
input pair lets x1 rise} 1200 1730 0 0 0.2 0.2 {}
T {CMFB sink, about 100 uA at 6.5
times the cmfb diode, a ratio
that centres the held CM
between ss_cold and ff_hot} 1440 1730 0 0 0.2 0.2 {}
T {joins x1 in hold. Its well sits on
the driver gate, which is parked
at vdd and follows x1 in hold, so
no junction forward-biases and the
switch has no body effect} 1700 350 0 0 0.2 0.2 {}
T {parks the idle driver gate
at vdd} 1940 350 0 0 0.2 0.2 {}
T {kick from the hold
phase, lands the output
CM near vdd/2} 2140 350 0 0 0.2 0.2 {}
T {Miller capacitor 1.76 pF,
stays on the output} 2460 280 0 0 0.2 0.2 {}
T {nulling resistor near 1.1
kohm, puts the zero in the
left half plane} 2320 350 0 0 0.2 0.2 {}
T {output to vdd from hold end to hold
start, so the output network never
floats when the driver lets go. 36
um so the outputs are back at vdd
before the CMFB sense reset ends at
ss_cold, after the next stage
grounds its far plates} 2500 350 0 0 0.2 0.2 {}
T {steers the source to the held output, off
only once the other path samples, so the
source outlasts the driver at hold end} 2900 120 0 0 0.2 0.2 {}
T {driver, 50 um for gm at 165 uA, lvt for
headroom} 2900 310 0 0 0.2 0.2 {}
T {enables the driver, full vdd drive} 2900 410 0 0 0.2 0.2 {}
T {joins x1 in hold. Its well sits on
the driver gate, which is parked
at vdd and follows x1 in hold, so
no junction forward-biases and the
switch has no body effect} 1700 930 0 0 0.2 0.2 {}
T {parks the idle driver gate
at vdd} 1940 930 0 0 0.2 0.2 {}
T {kick from the hold
phase, lands the output
CM near vdd/2} 2140 930 0 0 0.2 0.2 {}
T {Miller capacitor 1.76 pF,
stays on the output} 2460 860 0 0 0.2 0.2 {}
T {nulling resistor near 1.1
kohm, puts the zero in the
left half plane} 2320 930 0 0 0.2 0.2 {}
T {output to vdd from hold end to hold
start, so the output network never
floats when the driver lets go. 36
um so the outputs are back at vdd
before the CMFB sense reset ends at
ss_cold, after the next stage
grounds its far plates} 2500 930 0 0 0.2 0.2 {}
T {steers the source to the held output, off
only once the other path samples, so the
source outlasts the driver at hold end} 2900 700 0 0 0.2 0.2 {}
T {driver, 50 um for gm at 165 uA, lvt for
headroom} 2900 890 0 0 0.2 0.2 {}
T {enables the driver, full vdd drive} 2900 990 0 0 0.2 0.2 {}
T {shared source, 18 pfet units} 3260 20 0 0 0.2 0.2 {}
T {joins x1 in hold. Its well sits on
the driver gate, which is parked
at vdd and follows x1 in hold, so
no junction forward-biases and the
switch has no body effect} 1700 1550 0 0 0.2 0.2 {}
T {parks the idle driver gate
at vdd} 1940 1550 0 0 0.2 0.2 {}
T {kick from the hold
phase, lands the output
CM near vdd/2} 2140 1550 0 0 0.2 0.2 {}
T {Miller capacitor 1.76 pF,
stays on the output} 2460 1480 0 0 0.2 0.2 {}
T {nulling resistor near 1.1
kohm, puts the zero in the
left half plane} 2320 1550 0 0 0.2 0.2 {}
T {output to vdd from hold end to hold
start, so the output network never
floats when the driver lets go. 36
um so the outputs are back at vdd
before the CMFB sense reset ends at
ss_cold, after the next stage
grounds its far plates} 2500 1550 0 0 0.2 0.2 {}
T {steers the source to the held output, off
only once the other path samples, so the
source outlasts the driver at hold end} 2900 1320 0 0 0.2 0.2 {}
T {driver, 50 um for gm at 165 uA, lvt for
headroom} 2900 1510 0 0 0.2 0.2 {}
T {enables the driver, full vdd drive} 2900 1610 0 0 0.2 0.2 {}
T {joins x1 in hold. Its well sits on
the driver gate, which is parked
at vdd and follows x1 in hold, so
no junction forward-biases and the
switch has no body effect} 1700 2130 0 0 0.2 0.2 {}
T {parks the idle driver gate
at vdd} 1940 2130 0 0 0.2 0.2 {}
T {kick from the hold
phase, lands the output
CM near vdd/2} 2140 2130 0 0 0.2 0.2 {}
T {Miller capacitor 1.76 pF,
stays on the output} 2460 2060 0 0 0.2 0.2 {}
T {nulling resistor near 1.1
kohm, puts the zero in the
left half plane} 2320 2130 0 0 0.2 0.2 {}
T {output to vdd from hold end to hold
start, so the output network never
floats when the driver lets go. 36
um so the outputs are back at vdd
before the CMFB sense reset ends at
ss_cold, after the next stage
grounds its far plates} 2500 2130 0 0 0.2 0.2 {}
T {steers the source to the held output, off
only once the other path samples, so the
source outlasts the driver at hold end} 2900 1900 0 0 0.2 0.2 {}
T {driver, 50 um for gm at 165 uA, lvt for
headroom} 2900 2090 0 0 0.2 0.2 {}
T {enables the driver, full vdd drive} 2900 2190 0 0 0.2 0.2 {}
T {shared source, 18 pfet units} 3260 1220 0 0 0.2 0.2 {}
T {TAIL AND STEERING} 20 -80 0 0 0.35 0.35 {}
T {INPUT PAIRS} -40 200 0 0 0.35 0.35 {}
T {FOLDED CASCODE} 1120 -80 0 0 0.35 0.35 {}
T {OUTPUT STAGES, POSITIVE SIDE} 1700 -80 0 0 0.35 0.35 {}
T {OUTPUT STAGES, NEGATIVE SIDE} 1700 1120 0 0 0.35 0.35 {}
T {Offset: Cgg 0.83 pF per input device in hold at tt, beta = 1 / (1 + 0.83
+ 0.015) = 0.54, so path a less path b at the output has sigma 2 x 10.9
mV um / (0.54 x 17.3 um) = 2.3 mV} -40 520 0 0 0.2 0.2 {}
T {No switch carries a mid-rail level here. The idle driver gate is parked
at vdd, and CK adds a fixed charge from the hold phase, so when the hold
starts the driver gate falls back to x1 and takes the output CM from vdd
to about vdd/2. Mid-rail switches to vcm settled 50 mV short of it
within a phase at ss_cold.} -40 700 0 0 0.2 0.2 {}
T {OUTPUT STAGE NOTE} -40 650 0 0 0.35 0.35 {}
T {DRIVER-GATE SWITCHES, NFET HALVES} -40 1160 0 0 0.35 0.35 {}
T {In parallel with MGAP to MGBN. The pfet's source sits
at the driver gate, so at cold sf (fast driver, slow pfet)
it has almost no overdrive in hold. Without the nfet, x1
falls to its rail in the slew and comes back late. 2 um is
enough, because the nfet conducts most where the pfet
conducts least.} -40 1580 0 0 0.2 0.2 {}
