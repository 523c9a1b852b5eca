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
C {opin.sym} -1200 -380 0 0 {name=p14 lab=discharge}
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
T {SHARED SAMPLING EDGE} -700 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -160 0 0 {name=mpedge1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -160 0 0 {name=ld1 lab=phi_sg}
C {lab_pin.sym} -580 -130 0 1 {name=ld2 lab=delay1}
C {lab_pin.sym} -580 -190 0 1 {name=ld3 lab=vdd}
C {lab_pin.sym} -580 -160 0 1 {name=ld4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 -80 0 0 {name=mnedge1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -80 0 0 {name=ld5 lab=phi_sg}
C {lab_pin.sym} -580 -110 0 1 {name=ld6 lab=delay1}
C {lab_pin.sym} -580 -50 0 1 {name=ld7 lab=vss}
C {lab_pin.sym} -580 -80 0 1 {name=ld8 lab=vss}
T {2/1 um: light load on phi_sg} -670 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -160 0 0 {name=mpedge2 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -160 0 0 {name=ld9 lab=delay1}
C {lab_pin.sym} -280 -130 0 1 {name=ld10 lab=early}
C {lab_pin.sym} -280 -190 0 1 {name=ld11 lab=vdd}
C {lab_pin.sym} -280 -160 0 1 {name=ld12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -80 0 0 {name=mnedge2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -80 0 0 {name=ld13 lab=delay1}
C {lab_pin.sym} -280 -110 0 1 {name=ld14 lab=early}
C {lab_pin.sym} -280 -50 0 1 {name=ld15 lab=vss}
C {lab_pin.sym} -280 -80 0 1 {name=ld16 lab=vss}
T {4/2 um: early tap into both path gates} -370 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=mpedge3 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -160 0 0 {name=ld17 lab=early}
C {lab_pin.sym} 20 -130 0 1 {name=ld18 lab=delay3}
C {lab_pin.sym} 20 -190 0 1 {name=ld19 lab=vdd}
C {lab_pin.sym} 20 -160 0 1 {name=ld20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=mnedge3 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=ld21 lab=early}
C {lab_pin.sym} 20 -110 0 1 {name=ld22 lab=delay3}
C {lab_pin.sym} 20 -50 0 1 {name=ld23 lab=vss}
C {lab_pin.sym} 20 -80 0 1 {name=ld24 lab=vss}
T {0.25 um long: clk falls 0.35 to 1.1 ns ahead of the shared edge} -70 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -160 0 0 {name=mpedge4 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -160 0 0 {name=ld25 lab=delay3}
C {lab_pin.sym} 320 -130 0 1 {name=ld26 lab=delay4}
C {lab_pin.sym} 320 -190 0 1 {name=ld27 lab=vdd}
C {lab_pin.sym} 320 -160 0 1 {name=ld28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=mnedge4 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -80 0 0 {name=ld29 lab=delay3}
C {lab_pin.sym} 320 -110 0 1 {name=ld30 lab=delay4}
C {lab_pin.sym} 320 -50 0 1 {name=ld31 lab=vss}
C {lab_pin.sym} 320 -80 0 1 {name=ld32 lab=vss}
T {0.25 um long: clk falls 0.35 to 1.1 ns ahead of the shared edge} 230 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 0 {name=mpedge5 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -160 0 0 {name=ld33 lab=delay4}
C {lab_pin.sym} 620 -130 0 1 {name=ld34 lab=delay5}
C {lab_pin.sym} 620 -190 0 1 {name=ld35 lab=vdd}
C {lab_pin.sym} 620 -160 0 1 {name=ld36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -80 0 0 {name=mnedge5 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -80 0 0 {name=ld37 lab=delay4}
C {lab_pin.sym} 620 -110 0 1 {name=ld38 lab=delay5}
C {lab_pin.sym} 620 -50 0 1 {name=ld39 lab=vss}
C {lab_pin.sym} 620 -80 0 1 {name=ld40 lab=vss}
T {0.25 um long: clk falls 0.35 to 1.1 ns ahead of the shared edge} 530 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -160 0 0 {name=mpedge6 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -160 0 0 {name=ld41 lab=delay5}
C {lab_pin.sym} 920 -130 0 1 {name=ld42 lab=delay6}
C {lab_pin.sym} 920 -190 0 1 {name=ld43 lab=vdd}
C {lab_pin.sym} 920 -160 0 1 {name=ld44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -80 0 0 {name=mnedge6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -80 0 0 {name=ld45 lab=delay5}
C {lab_pin.sym} 920 -110 0 1 {name=ld46 lab=delay6}
C {lab_pin.sym} 920 -50 0 1 {name=ld47 lab=vss}
C {lab_pin.sym} 920 -80 0 1 {name=ld48 lab=vss}
T {4/2 um: drives the final pair} 830 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -160 0 0 {name=mpdischarge L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -160 0 0 {name=ld49 lab=delay6}
C {lab_pin.sym} 1220 -130 0 1 {name=ld50 lab=discharge}
C {lab_pin.sym} 1220 -190 0 1 {name=ld51 lab=vdd}
C {lab_pin.sym} 1220 -160 0 1 {name=ld52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -80 0 0 {name=mndischarge L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -80 0 0 {name=ld53 lab=delay6}
C {lab_pin.sym} 1220 -110 0 1 {name=ld54 lab=discharge}
C {lab_pin.sym} 1220 -50 0 1 {name=ld55 lab=vss}
C {lab_pin.sym} 1220 -80 0 1 {name=ld56 lab=vss}
T {12/4 um: four discharge gates and the route, about 60 fF} 1130 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -160 0 0 {name=mplate L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -160 0 0 {name=ld57 lab=discharge}
C {lab_pin.sym} 1520 -130 0 1 {name=ld58 lab=late}
C {lab_pin.sym} 1520 -190 0 1 {name=ld59 lab=vdd}
C {lab_pin.sym} 1520 -160 0 1 {name=ld60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -80 0 0 {name=mnlate L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -80 0 0 {name=ld61 lab=discharge}
C {lab_pin.sym} 1520 -110 0 1 {name=ld62 lab=late}
C {lab_pin.sym} 1520 -50 0 1 {name=ld63 lab=vss}
C {lab_pin.sym} 1520 -80 0 1 {name=ld64 lab=vss}
T {1/0.5 um: late tap into both path gates} 1430 -40 0 0 0.25 0.25 {}
T {PATH A CLOCKS} -700 0 0 0 0.4 0.4 {}
C {sky130_stdcells/nand3_1.sym} -560 100 0 0 {name=xselect_a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -620 60 0 0 {name=ld65 lab=p1_m}
C {lab_pin.sym} -620 100 0 0 {name=ld66 lab=early}
C {lab_pin.sym} -620 140 0 0 {name=ld67 lab=late}
C {lab_pin.sym} -500 100 0 1 {name=ld68 lab=sa_n}
T {nand3_1: clk only while the path phase is high and the shared edge is low} -630 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 80 0 0 {name=mp_sa L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 80 0 0 {name=ld69 lab=sa_n}
C {lab_pin.sym} -180 110 0 1 {name=ld70 lab=sa}
C {lab_pin.sym} -180 50 0 1 {name=ld71 lab=vdd}
C {lab_pin.sym} -180 80 0 1 {name=ld72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 160 0 0 {name=mn_sa L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 160 0 0 {name=ld73 lab=sa_n}
C {lab_pin.sym} -180 130 0 1 {name=ld74 lab=sa}
C {lab_pin.sym} -180 190 0 1 {name=ld75 lab=vss}
C {lab_pin.sym} -180 160 0 1 {name=ld76 lab=vss}
T {4/2 um: two boost-connect gates and the CMFB reset, about 25 fF} -270 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 80 0 0 {name=mp_sab L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 80 0 0 {name=ld77 lab=p1_m}
C {lab_pin.sym} 220 110 0 1 {name=ld78 lab=sab}
C {lab_pin.sym} 220 50 0 1 {name=ld79 lab=vdd}
C {lab_pin.sym} 220 80 0 1 {name=ld80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=mn_sab L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 160 0 0 {name=ld81 lab=p1_m}
C {lab_pin.sym} 220 130 0 1 {name=ld82 lab=sab}
C {lab_pin.sym} 220 190 0 1 {name=ld83 lab=vss}
C {lab_pin.sym} 220 160 0 1 {name=ld84 lab=vss}
T {4/2 um: reset gates of two switches, about 35 fF, high outside the path phase} 130 200 0 0 0.25 0.25 {}
T {PATH B CLOCKS} -700 300 0 0 0.4 0.4 {}
C {sky130_stdcells/nand3_1.sym} -560 400 0 0 {name=xselect_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -620 360 0 0 {name=ld85 lab=p2_m}
C {lab_pin.sym} -620 400 0 0 {name=ld86 lab=early}
C {lab_pin.sym} -620 440 0 0 {name=ld87 lab=late}
C {lab_pin.sym} -500 400 0 1 {name=ld88 lab=sb_n}
T {nand3_1: clk only while the path phase is high and the shared edge is low} -630 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 380 0 0 {name=mp_sb L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 380 0 0 {name=ld89 lab=sb_n}
C {lab_pin.sym} -180 410 0 1 {name=ld90 lab=sb}
C {lab_pin.sym} -180 350 0 1 {name=ld91 lab=vdd}
C {lab_pin.sym} -180 380 0 1 {name=ld92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 460 0 0 {name=mn_sb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 460 0 0 {name=ld93 lab=sb_n}
C {lab_pin.sym} -180 430 0 1 {name=ld94 lab=sb}
C {lab_pin.sym} -180 490 0 1 {name=ld95 lab=vss}
C {lab_pin.sym} -180 460 0 1 {name=ld96 lab=vss}
T {4/2 um: two boost-connect gates and the CMFB reset, about 25 fF} -270 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 380 0 0 {name=mp_sbb L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 380 0 0 {name=ld97 lab=p2_m}
C {lab_pin.sym} 220 410 0 1 {name=ld98 lab=sbb}
C {lab_pin.sym} 220 350 0 1 {name=ld99 lab=vdd}
C {lab_pin.sym} 220 380 0 1 {name=ld100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=mn_sbb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 460 0 0 {name=ld101 lab=p2_m}
C {lab_pin.sym} 220 430 0 1 {name=ld102 lab=sbb}
C {lab_pin.sym} 220 490 0 1 {name=ld103 lab=vss}
C {lab_pin.sym} 220 460 0 1 {name=ld104 lab=vss}
T {4/2 um: reset gates of two switches, about 35 fF, high outside the path phase} 130 500 0 0 0.25 0.25 {}
T {WIRE LOAD ESTIMATES} -700 780 0 0 0.4 0.4 {}
C {capa.sym} -600 900 0 0 {name=cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -600 870 0 0 {name=l142 lab=p1}
C {lab_pin.sym} -600 930 0 0 {name=l143 lab=vss}
C {capa.sym} -490 900 0 0 {name=cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -490 870 0 0 {name=l144 lab=p1b}
C {lab_pin.sym} -490 930 0 0 {name=l145 lab=vss}
C {capa.sym} -380 900 0 0 {name=cw3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -380 870 0 0 {name=l146 lab=p2}
C {lab_pin.sym} -380 930 0 0 {name=l147 lab=vss}
C {capa.sym} -270 900 0 0 {name=cw4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -270 870 0 0 {name=l148 lab=p2b}
C {lab_pin.sym} -270 930 0 0 {name=l149 lab=vss}
C {capa.sym} -160 900 0 0 {name=cw5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -160 870 0 0 {name=l150 lab=sa}
C {lab_pin.sym} -160 930 0 0 {name=l151 lab=vss}
C {capa.sym} -50 900 0 0 {name=cw6 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -50 870 0 0 {name=l152 lab=sab}
C {lab_pin.sym} -50 930 0 0 {name=l153 lab=vss}
C {capa.sym} 60 900 0 0 {name=cw7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 60 870 0 0 {name=l154 lab=sb}
C {lab_pin.sym} 60 930 0 0 {name=l155 lab=vss}
C {capa.sym} 170 900 0 0 {name=cw8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 170 870 0 0 {name=l156 lab=sbb}
C {lab_pin.sym} 170 930 0 0 {name=l157 lab=vss}
C {capa.sym} 280 900 0 0 {name=cw9 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 280 870 0 0 {name=l158 lab=p1_drive}
C {lab_pin.sym} 280 930 0 0 {name=l159 lab=vss}
C {capa.sym} 390 900 0 0 {name=cw10 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 390 870 0 0 {name=l160 lab=p1_bdrive}
C {lab_pin.sym} 390 930 0 0 {name=l161 lab=vss}
C {capa.sym} 500 900 0 0 {name=cw11 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 870 0 0 {name=l162 lab=p2_drive}
C {lab_pin.sym} 500 930 0 0 {name=l163 lab=vss}
C {capa.sym} 610 900 0 0 {name=cw12 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 610 870 0 0 {name=l164 lab=p2_bdrive}
C {lab_pin.sym} 610 930 0 0 {name=l165 lab=vss}
C {capa.sym} 940 900 0 0 {name=cw20 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 940 870 0 0 {name=ld105 lab=discharge}
C {lab_pin.sym} 940 930 0 0 {name=ld106 lab=vss}
C {capa.sym} 1050 900 0 0 {name=cw21 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1050 870 0 0 {name=ld107 lab=early}
C {lab_pin.sym} 1050 930 0 0 {name=ld108 lab=vss}
C {capa.sym} 1160 900 0 0 {name=cw22 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1160 870 0 0 {name=ld109 lab=late}
C {lab_pin.sym} 1160 930 0 0 {name=ld110 lab=vss}
T {10 fF on the path phases and 5 fF on the bootstrap clocks: routes across the array; 3 fF on the final gate nets, 5 fF on the shared discharge} -700 960 0 0 0.2 0.2 {}
