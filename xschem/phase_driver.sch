v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -900 0 0 {name=p1 lab=phi_sg}
C {ipin.sym} -1200 -860 0 0 {name=p2 lab=phi1g}
C {ipin.sym} -1200 -820 0 0 {name=p3 lab=phi2g}
C {opin.sym} -1200 -780 0 0 {name=p4 lab=sa}
C {opin.sym} -1200 -740 0 0 {name=p5 lab=sab}
C {opin.sym} -1200 -700 0 0 {name=p6 lab=sb}
C {opin.sym} -1200 -660 0 0 {name=p7 lab=sbb}
C {opin.sym} -1200 -620 0 0 {name=p8 lab=p1}
C {opin.sym} -1200 -580 0 0 {name=p9 lab=p1b}
C {opin.sym} -1200 -540 0 0 {name=p10 lab=p2}
C {opin.sym} -1200 -500 0 0 {name=p11 lab=p2b}
C {iopin.sym} -1200 -460 0 0 {name=p12 lab=vdd}
C {iopin.sym} -1200 -420 0 0 {name=p13 lab=vss}
T {PATH PHASE 1 INTERLOCK} -700 -1000 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} -600 -900 0 0 {name=xinv1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -640 -900 0 0 {name=l14 lab=phi1g}
C {lab_pin.sym} -560 -900 0 1 {name=l15 lab=phi1g_b}
T {inv_1: input inverter for the NOR} -670 -860 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_2.sym} -400 -900 0 0 {name=xlock1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -460 -920 0 0 {name=l16 lab=phi1g_b}
C {lab_pin.sym} -460 -880 0 0 {name=l17 lab=p2}
C {lab_pin.sym} -340 -900 0 1 {name=l18 lab=p1_en}
T {nor2_2: enables p1 only while p2 is low} -470 -860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 -920 0 0 {name=mppre1 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -220 -920 0 0 {name=lgpre1p lab=p1_en}
C {lab_pin.sym} -180 -890 0 1 {name=ldpre1p lab=p1_n}
C {lab_pin.sym} -180 -950 0 1 {name=lspre1p lab=vdd}
C {lab_pin.sym} -180 -920 0 1 {name=lbpre1p lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 -840 0 0 {name=mnpre1 L=0.15 W=5.2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -840 0 0 {name=lgpre1n lab=p1_en}
C {lab_pin.sym} -180 -870 0 1 {name=ldpre1n lab=p1_n}
C {lab_pin.sym} -180 -810 0 1 {name=lspre1n lab=vss}
C {lab_pin.sym} -180 -840 0 1 {name=lbpre1n lab=vss}
T {kit inv_8 sizes in 4 fingers: drives one predriver and the next stage, about 80 fF} -270 -860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 -770 0 0 {name=mpmid1 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -220 -770 0 0 {name=lgmid1p lab=p1_n}
C {lab_pin.sym} -180 -740 0 1 {name=ldmid1p lab=p1_m}
C {lab_pin.sym} -180 -800 0 1 {name=lsmid1p lab=vdd}
C {lab_pin.sym} -180 -770 0 1 {name=lbmid1p lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 -690 0 0 {name=mnmid1 L=0.15 W=5.2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -690 0 0 {name=lgmid1n lab=p1_n}
C {lab_pin.sym} -180 -720 0 1 {name=ldmid1n lab=p1_m}
C {lab_pin.sym} -180 -660 0 1 {name=lsmid1n lab=vss}
C {lab_pin.sym} -180 -690 0 1 {name=lbmid1n lab=vss}
T {kit inv_8 sizes in 4 fingers: polarity for the true phase} -270 -710 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -900 0 0 {name=mpd1 L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -870 0 1 {name=l23 lab=p1_drive}
C {lab_pin.sym} 80 -900 0 0 {name=l24 lab=p1_m}
C {lab_pin.sym} 120 -930 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 120 -900 0 1 {name=l26 lab=vdd}
T {24 um: the kit's hvt cells were too slow into the final gates at ss_cold} 160 -920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -780 0 0 {name=mnd1 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -810 0 1 {name=l27 lab=p1_drive}
C {lab_pin.sym} 80 -780 0 0 {name=l28 lab=p1_m}
C {lab_pin.sym} 120 -750 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 120 -780 0 1 {name=l30 lab=vss}
T {10 um: final gates, about 200 fF} 160 -800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -900 0 0 {name=mpd1b L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -870 0 1 {name=l31 lab=p1_bdrive}
C {lab_pin.sym} 580 -900 0 0 {name=l32 lab=p1_n}
C {lab_pin.sym} 620 -930 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 620 -900 0 1 {name=l34 lab=vdd}
T {24 um: the kit's hvt cells were too slow into the final gates at ss_cold} 660 -920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -780 0 0 {name=mnd1b L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -810 0 1 {name=l35 lab=p1_bdrive}
C {lab_pin.sym} 580 -780 0 0 {name=l36 lab=p1_n}
C {lab_pin.sym} 620 -750 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 620 -780 0 1 {name=l38 lab=vss}
T {10 um: final gates, about 200 fF} 660 -800 0 0 0.25 0.25 {}
T {PATH PHASE 1 FINAL STAGES} -700 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -500 0 0 {name=mp1 L=0.15 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -470 0 1 {name=l39 lab=p1}
C {lab_pin.sym} -520 -500 0 0 {name=l40 lab=p1_drive}
C {lab_pin.sym} -480 -530 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -480 -500 0 1 {name=l42 lab=vdd}
T {96 um in 16 fingers: rise under 0.5 ns into 400 fF at ss_cold} -440 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -380 0 0 {name=mn1 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -410 0 1 {name=l43 lab=p1}
C {lab_pin.sym} -520 -380 0 0 {name=l44 lab=p1_drive}
C {lab_pin.sym} -480 -350 0 1 {name=l45 lab=vss}
C {lab_pin.sym} -480 -380 0 1 {name=l46 lab=vss}
T {32 um in 8 fingers: fall under 0.5 ns at ss_cold} -440 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=mp1b L=0.15 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -470 0 1 {name=l47 lab=p1b}
C {lab_pin.sym} 180 -500 0 0 {name=l48 lab=p1_bdrive}
C {lab_pin.sym} 220 -530 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 220 -500 0 1 {name=l50 lab=vdd}
T {96 um in 16 fingers: rise under 0.5 ns into 400 fF at ss_cold} 260 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -380 0 0 {name=mn1b L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -410 0 1 {name=l51 lab=p1b}
C {lab_pin.sym} 180 -380 0 0 {name=l52 lab=p1_bdrive}
C {lab_pin.sym} 220 -350 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 220 -380 0 1 {name=l54 lab=vss}
T {32 um in 8 fingers: fall under 0.5 ns at ss_cold} 260 -400 0 0 0.25 0.25 {}
T {PATH PHASE 2 INTERLOCK} 900 -1000 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 1000 -900 0 0 {name=xinv2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 960 -900 0 0 {name=l55 lab=phi2g}
C {lab_pin.sym} 1040 -900 0 1 {name=l56 lab=phi2g_b}
T {inv_1: input inverter for the NOR} 930 -860 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_2.sym} 1200 -900 0 0 {name=xlock2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 -920 0 0 {name=l57 lab=phi2g_b}
C {lab_pin.sym} 1140 -880 0 0 {name=l58 lab=p1}
C {lab_pin.sym} 1260 -900 0 1 {name=l59 lab=p2_en}
T {nor2_2: enables p2 only while p1 is low} 1130 -860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -920 0 0 {name=mppre2 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1380 -920 0 0 {name=lgpre2p lab=p2_en}
C {lab_pin.sym} 1420 -890 0 1 {name=ldpre2p lab=p2_n}
C {lab_pin.sym} 1420 -950 0 1 {name=lspre2p lab=vdd}
C {lab_pin.sym} 1420 -920 0 1 {name=lbpre2p lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -840 0 0 {name=mnpre2 L=0.15 W=5.2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -840 0 0 {name=lgpre2n lab=p2_en}
C {lab_pin.sym} 1420 -870 0 1 {name=ldpre2n lab=p2_n}
C {lab_pin.sym} 1420 -810 0 1 {name=lspre2n lab=vss}
C {lab_pin.sym} 1420 -840 0 1 {name=lbpre2n lab=vss}
T {kit inv_8 sizes in 4 fingers: drives one predriver and the next stage, about 80 fF} 1330 -860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -770 0 0 {name=mpmid2 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1380 -770 0 0 {name=lgmid2p lab=p2_n}
C {lab_pin.sym} 1420 -740 0 1 {name=ldmid2p lab=p2_m}
C {lab_pin.sym} 1420 -800 0 1 {name=lsmid2p lab=vdd}
C {lab_pin.sym} 1420 -770 0 1 {name=lbmid2p lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -690 0 0 {name=mnmid2 L=0.15 W=5.2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -690 0 0 {name=lgmid2n lab=p2_n}
C {lab_pin.sym} 1420 -720 0 1 {name=ldmid2n lab=p2_m}
C {lab_pin.sym} 1420 -660 0 1 {name=lsmid2n lab=vss}
C {lab_pin.sym} 1420 -690 0 1 {name=lbmid2n lab=vss}
T {kit inv_8 sizes in 4 fingers: polarity for the true phase} 1330 -710 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -900 0 0 {name=mpd2 L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -870 0 1 {name=l64 lab=p2_drive}
C {lab_pin.sym} 1680 -900 0 0 {name=l65 lab=p2_m}
C {lab_pin.sym} 1720 -930 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1720 -900 0 1 {name=l67 lab=vdd}
T {24 um: the kit's hvt cells were too slow into the final gates at ss_cold} 1760 -920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -780 0 0 {name=mnd2 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -810 0 1 {name=l68 lab=p2_drive}
C {lab_pin.sym} 1680 -780 0 0 {name=l69 lab=p2_m}
C {lab_pin.sym} 1720 -750 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1720 -780 0 1 {name=l71 lab=vss}
T {10 um: final gates, about 200 fF} 1760 -800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -900 0 0 {name=mpd2b L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -870 0 1 {name=l72 lab=p2_bdrive}
C {lab_pin.sym} 2180 -900 0 0 {name=l73 lab=p2_n}
C {lab_pin.sym} 2220 -930 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 2220 -900 0 1 {name=l75 lab=vdd}
T {24 um: the kit's hvt cells were too slow into the final gates at ss_cold} 2260 -920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -780 0 0 {name=mnd2b L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -810 0 1 {name=l76 lab=p2_bdrive}
C {lab_pin.sym} 2180 -780 0 0 {name=l77 lab=p2_n}
C {lab_pin.sym} 2220 -750 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2220 -780 0 1 {name=l79 lab=vss}
T {10 um: final gates, about 200 fF} 2260 -800 0 0 0.25 0.25 {}
T {PATH PHASE 2 FINAL STAGES} 900 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -500 0 0 {name=mp2 L=0.15 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -470 0 1 {name=l80 lab=p2}
C {lab_pin.sym} 1080 -500 0 0 {name=l81 lab=p2_drive}
C {lab_pin.sym} 1120 -530 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1120 -500 0 1 {name=l83 lab=vdd}
T {96 um in 16 fingers: rise under 0.5 ns into 400 fF at ss_cold} 1160 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -380 0 0 {name=mn2 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -410 0 1 {name=l84 lab=p2}
C {lab_pin.sym} 1080 -380 0 0 {name=l85 lab=p2_drive}
C {lab_pin.sym} 1120 -350 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1120 -380 0 1 {name=l87 lab=vss}
T {32 um in 8 fingers: fall under 0.5 ns at ss_cold} 1160 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -500 0 0 {name=mp2b L=0.15 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -470 0 1 {name=l88 lab=p2b}
C {lab_pin.sym} 1780 -500 0 0 {name=l89 lab=p2_bdrive}
C {lab_pin.sym} 1820 -530 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1820 -500 0 1 {name=l91 lab=vdd}
T {96 um in 16 fingers: rise under 0.5 ns into 400 fF at ss_cold} 1860 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -380 0 0 {name=mn2b L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -410 0 1 {name=l92 lab=p2b}
C {lab_pin.sym} 1780 -380 0 0 {name=l93 lab=p2_bdrive}
C {lab_pin.sym} 1820 -350 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1820 -380 0 1 {name=l95 lab=vss}
T {32 um in 8 fingers: fall under 0.5 ns at ss_cold} 1860 -400 0 0 0.25 0.25 {}
T {BOOTSTRAP CLOCK A} -700 -240 0 0 0.4 0.4 {}
C {sky130_stdcells/nand2_2.sym} -600 -160 0 0 {name=xnand_a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -660 -180 0 0 {name=l96 lab=phi_sg}
C {lab_pin.sym} -660 -140 0 0 {name=l97 lab=phi1g}
C {lab_pin.sym} -540 -160 0 1 {name=l98 lab=sa_n}
T {nand2_2: phi_s reaches the sampling edge through four stages} -670 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -400 -180 0 0 {name=mpmid_sa L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -420 -180 0 0 {name=lgmid_sap lab=sa_n}
C {lab_pin.sym} -380 -150 0 1 {name=ldmid_sap lab=sa_m}
C {lab_pin.sym} -380 -210 0 1 {name=lsmid_sap lab=vdd}
C {lab_pin.sym} -380 -180 0 1 {name=lbmid_sap lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -100 0 0 {name=mnmid_sa L=0.15 W=5.2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -100 0 0 {name=lgmid_san lab=sa_n}
C {lab_pin.sym} -380 -130 0 1 {name=ldmid_san lab=sa_m}
C {lab_pin.sym} -380 -70 0 1 {name=lsmid_san lab=vss}
C {lab_pin.sym} -380 -100 0 1 {name=lbmid_san lab=vss}
T {kit inv_8 sizes in 4 fingers: drives one final pair and the buffer, about 110 fF} -470 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 -180 0 0 {name=mpbuf_sa L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -220 -180 0 0 {name=lgbuf_sap lab=sa_m}
C {lab_pin.sym} -180 -150 0 1 {name=ldbuf_sap lab=sa_drive}
C {lab_pin.sym} -180 -210 0 1 {name=lsbuf_sap lab=vdd}
C {lab_pin.sym} -180 -180 0 1 {name=lbbuf_sap lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=mnbuf_sa L=0.15 W=10.4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -100 0 0 {name=lgbuf_san lab=sa_m}
C {lab_pin.sym} -180 -130 0 1 {name=ldbuf_san lab=sa_drive}
C {lab_pin.sym} -180 -70 0 1 {name=lsbuf_san lab=vss}
C {lab_pin.sym} -180 -100 0 1 {name=lbbuf_san lab=vss}
T {kit inv_16 sizes in 8 fingers: drives the final pair} -270 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -160 0 0 {name=mp_sa L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l103 lab=sa}
C {lab_pin.sym} 80 -160 0 0 {name=l104 lab=sa_drive}
C {lab_pin.sym} 120 -190 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 120 -160 0 1 {name=l106 lab=vdd}
T {32 um in 8 fingers: 150 fF, sharp edge at ss_cold} 160 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -40 0 0 {name=mn_sa L=0.15 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=l107 lab=sa}
C {lab_pin.sym} 80 -40 0 0 {name=l108 lab=sa_drive}
C {lab_pin.sym} 120 -10 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 120 -40 0 1 {name=l110 lab=vss}
T {12 um in 3 fingers: 150 fF, sampling edge} 160 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 0 {name=mp_sab L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l111 lab=sab}
C {lab_pin.sym} 580 -160 0 0 {name=l112 lab=sa_m}
C {lab_pin.sym} 620 -190 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 620 -160 0 1 {name=l114 lab=vdd}
T {32 um in 8 fingers: 150 fF, sharp edge at ss_cold} 660 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 0 {name=mn_sab L=0.15 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l115 lab=sab}
C {lab_pin.sym} 580 -40 0 0 {name=l116 lab=sa_m}
C {lab_pin.sym} 620 -10 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 620 -40 0 1 {name=l118 lab=vss}
T {12 um in 3 fingers: 150 fF, sampling edge} 660 -60 0 0 0.25 0.25 {}
T {BOOTSTRAP CLOCK B} 900 -240 0 0 0.4 0.4 {}
C {sky130_stdcells/nand2_2.sym} 1000 -160 0 0 {name=xnand_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 940 -180 0 0 {name=l119 lab=phi_sg}
C {lab_pin.sym} 940 -140 0 0 {name=l120 lab=phi2g}
C {lab_pin.sym} 1060 -160 0 1 {name=l121 lab=sb_n}
T {nand2_2: phi_s reaches the sampling edge through four stages} 930 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -180 0 0 {name=mpmid_sb L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1180 -180 0 0 {name=lgmid_sbp lab=sb_n}
C {lab_pin.sym} 1220 -150 0 1 {name=ldmid_sbp lab=sb_m}
C {lab_pin.sym} 1220 -210 0 1 {name=lsmid_sbp lab=vdd}
C {lab_pin.sym} 1220 -180 0 1 {name=lbmid_sbp lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=mnmid_sb L=0.15 W=5.2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=lgmid_sbn lab=sb_n}
C {lab_pin.sym} 1220 -130 0 1 {name=ldmid_sbn lab=sb_m}
C {lab_pin.sym} 1220 -70 0 1 {name=lsmid_sbn lab=vss}
C {lab_pin.sym} 1220 -100 0 1 {name=lbmid_sbn lab=vss}
T {kit inv_8 sizes in 4 fingers: drives one final pair and the buffer, about 110 fF} 1130 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -180 0 0 {name=mpbuf_sb L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1380 -180 0 0 {name=lgbuf_sbp lab=sb_m}
C {lab_pin.sym} 1420 -150 0 1 {name=ldbuf_sbp lab=sb_drive}
C {lab_pin.sym} 1420 -210 0 1 {name=lsbuf_sbp lab=vdd}
C {lab_pin.sym} 1420 -180 0 1 {name=lbbuf_sbp lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=mnbuf_sb L=0.15 W=10.4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -100 0 0 {name=lgbuf_sbn lab=sb_m}
C {lab_pin.sym} 1420 -130 0 1 {name=ldbuf_sbn lab=sb_drive}
C {lab_pin.sym} 1420 -70 0 1 {name=lsbuf_sbn lab=vss}
C {lab_pin.sym} 1420 -100 0 1 {name=lbbuf_sbn lab=vss}
T {kit inv_16 sizes in 8 fingers: drives the final pair} 1330 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -160 0 0 {name=mp_sb L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l126 lab=sb}
C {lab_pin.sym} 1680 -160 0 0 {name=l127 lab=sb_drive}
C {lab_pin.sym} 1720 -190 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 1720 -160 0 1 {name=l129 lab=vdd}
T {32 um in 8 fingers: 150 fF, sharp edge at ss_cold} 1760 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -40 0 0 {name=mn_sb L=0.15 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -70 0 1 {name=l130 lab=sb}
C {lab_pin.sym} 1680 -40 0 0 {name=l131 lab=sb_drive}
C {lab_pin.sym} 1720 -10 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 1720 -40 0 1 {name=l133 lab=vss}
T {12 um in 3 fingers: 150 fF, sampling edge} 1760 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -160 0 0 {name=mp_sbb L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 1 {name=l134 lab=sbb}
C {lab_pin.sym} 2180 -160 0 0 {name=l135 lab=sb_m}
C {lab_pin.sym} 2220 -190 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 2220 -160 0 1 {name=l137 lab=vdd}
T {32 um in 8 fingers: 150 fF, sharp edge at ss_cold} 2260 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -40 0 0 {name=mn_sbb L=0.15 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -70 0 1 {name=l138 lab=sbb}
C {lab_pin.sym} 2180 -40 0 0 {name=l139 lab=sb_m}
C {lab_pin.sym} 2220 -10 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 2220 -40 0 1 {name=l141 lab=vss}
T {12 um in 3 fingers: 150 fF, sampling edge} 2260 -60 0 0 0.25 0.25 {}
T {WIRE LOAD ESTIMATES} -700 140 0 0 0.4 0.4 {}
C {capa.sym} -600 260 0 0 {name=cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -600 230 0 0 {name=l142 lab=p1}
C {lab_pin.sym} -600 290 0 0 {name=l143 lab=vss}
C {capa.sym} -490 260 0 0 {name=cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -490 230 0 0 {name=l144 lab=p1b}
C {lab_pin.sym} -490 290 0 0 {name=l145 lab=vss}
C {capa.sym} -380 260 0 0 {name=cw3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -380 230 0 0 {name=l146 lab=p2}
C {lab_pin.sym} -380 290 0 0 {name=l147 lab=vss}
C {capa.sym} -270 260 0 0 {name=cw4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -270 230 0 0 {name=l148 lab=p2b}
C {lab_pin.sym} -270 290 0 0 {name=l149 lab=vss}
C {capa.sym} -160 260 0 0 {name=cw5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -160 230 0 0 {name=l150 lab=sa}
C {lab_pin.sym} -160 290 0 0 {name=l151 lab=vss}
C {capa.sym} -50 260 0 0 {name=cw6 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -50 230 0 0 {name=l152 lab=sab}
C {lab_pin.sym} -50 290 0 0 {name=l153 lab=vss}
C {capa.sym} 60 260 0 0 {name=cw7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 60 230 0 0 {name=l154 lab=sb}
C {lab_pin.sym} 60 290 0 0 {name=l155 lab=vss}
C {capa.sym} 170 260 0 0 {name=cw8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 170 230 0 0 {name=l156 lab=sbb}
C {lab_pin.sym} 170 290 0 0 {name=l157 lab=vss}
C {capa.sym} 280 260 0 0 {name=cw9 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 280 230 0 0 {name=l158 lab=p1_drive}
C {lab_pin.sym} 280 290 0 0 {name=l159 lab=vss}
C {capa.sym} 390 260 0 0 {name=cw10 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 390 230 0 0 {name=l160 lab=p1_bdrive}
C {lab_pin.sym} 390 290 0 0 {name=l161 lab=vss}
C {capa.sym} 500 260 0 0 {name=cw11 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 230 0 0 {name=l162 lab=p2_drive}
C {lab_pin.sym} 500 290 0 0 {name=l163 lab=vss}
C {capa.sym} 610 260 0 0 {name=cw12 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 610 230 0 0 {name=l164 lab=p2_bdrive}
C {lab_pin.sym} 610 290 0 0 {name=l165 lab=vss}
C {capa.sym} 720 260 0 0 {name=cw13 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 230 0 0 {name=l166 lab=sa_drive}
C {lab_pin.sym} 720 290 0 0 {name=l167 lab=vss}
C {capa.sym} 830 260 0 0 {name=cw14 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 830 230 0 0 {name=l168 lab=sb_drive}
C {lab_pin.sym} 830 290 0 0 {name=l169 lab=vss}
T {10 fF on the path phases and 5 fF on the bootstrap clocks: routes across the array; 3 fF on the final gate nets} -700 320 0 0 0.2 0.2 {}
