v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=phi_s}
C {ipin.sym} -900 -560 0 0 {name=p2 lab=phi1}
C {ipin.sym} -900 -520 0 0 {name=p3 lab=phi2}
C {ipin.sym} -900 -480 0 0 {name=p4 lab=run_s}
C {ipin.sym} -900 -440 0 0 {name=p5 lab=run1}
C {ipin.sym} -900 -400 0 0 {name=p6 lab=run2}
C {ipin.sym} -900 -360 0 0 {name=p7 lab=force1}
C {ipin.sym} -900 -320 0 0 {name=p8 lab=force2}
C {opin.sym} -900 -280 0 0 {name=p9 lab=phi_sg}
C {opin.sym} -900 -240 0 0 {name=p10 lab=phi1g}
C {opin.sym} -900 -200 0 0 {name=p11 lab=phi2g}
C {iopin.sym} -900 -160 0 0 {name=p12 lab=vdd}
C {iopin.sym} -900 -120 0 0 {name=p13 lab=vss}
T {SAMPLING PHASE GATE} -400 -760 0 0 0.4 0.4 {}
C {sky130_stdcells/dlclkp_2.sym} 0 -660 0 0 {name=xgate_s VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 -670 0 0 {name=l14 lab=phi_s}
C {lab_pin.sym} -90 -650 0 0 {name=l15 lab=run_s}
C {lab_pin.sym} 90 -670 0 1 {name=l16 lab=phi_sg}
T {dlclkp_2: drives three gate inputs in phase_driver, latch open while phi_s low} -70 -620 0 0 0.25 0.25 {}
T {PATH PHASE 1 FORCE AND GATE} -400 -520 0 0 0.4 0.4 {}
C {sky130_stdcells/dlxtp_1.sym} -300 -400 0 0 {name=xforce1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -390 -410 0 0 {name=l17 lab=force1}
C {lab_pin.sym} -390 -390 0 0 {name=l18 lab=phi1}
C {lab_pin.sym} -210 -410 0 1 {name=l19 lab=force1_held}
T {dlxtp_1: force latch open while phi1 high, minimum load} -370 -360 0 0 0.25 0.25 {}
C {sky130_stdcells/or2_1.sym} 0 -400 0 0 {name=xor1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -420 0 0 {name=l20 lab=phi1}
C {lab_pin.sym} -60 -380 0 0 {name=l21 lab=force1_held}
C {lab_pin.sym} 60 -400 0 1 {name=l22 lab=phi1_forced}
T {or2_1: phi1 reaches A directly, so it is high before the held force falls} -70 -360 0 0 0.25 0.25 {}
C {sky130_stdcells/dlclkp_2.sym} 300 -400 0 0 {name=xgate1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 210 -410 0 0 {name=l23 lab=phi1_forced}
C {lab_pin.sym} 210 -390 0 0 {name=l24 lab=run1}
C {lab_pin.sym} 390 -410 0 1 {name=l25 lab=phi1g}
T {dlclkp_2: latch open while phi1 low, drives phase_driver inputs} 230 -360 0 0 0.25 0.25 {}
T {PATH PHASE 2 FORCE AND GATE} -400 -220 0 0 0.4 0.4 {}
C {sky130_stdcells/dlxtp_1.sym} -300 -100 0 0 {name=xforce2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -390 -110 0 0 {name=l26 lab=force2}
C {lab_pin.sym} -390 -90 0 0 {name=l27 lab=phi2}
C {lab_pin.sym} -210 -110 0 1 {name=l28 lab=force2_held}
T {dlxtp_1: force latch open while phi2 high, minimum load} -370 -60 0 0 0.25 0.25 {}
C {sky130_stdcells/or2_1.sym} 0 -100 0 0 {name=xor2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -120 0 0 {name=l29 lab=phi2}
C {lab_pin.sym} -60 -80 0 0 {name=l30 lab=force2_held}
C {lab_pin.sym} 60 -100 0 1 {name=l31 lab=phi2_forced}
T {or2_1: phi2 reaches A directly, so it is high before the held force falls} -70 -60 0 0 0.25 0.25 {}
C {sky130_stdcells/dlclkp_2.sym} 300 -100 0 0 {name=xgate2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 210 -110 0 0 {name=l32 lab=phi2_forced}
C {lab_pin.sym} 210 -90 0 0 {name=l33 lab=run2}
C {lab_pin.sym} 390 -110 0 1 {name=l34 lab=phi2g}
T {dlclkp_2: latch open while phi2 low, drives phase_driver inputs} 230 -60 0 0 0.25 0.25 {}
T {WIRE LOAD ESTIMATES} -400 180 0 0 0.4 0.4 {}
C {capa.sym} -300 300 0 0 {name=cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 270 0 0 {name=l35 lab=phi_sg}
C {lab_pin.sym} -300 330 0 0 {name=l36 lab=vss}
C {capa.sym} -190 300 0 0 {name=cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -190 270 0 0 {name=l37 lab=phi1g}
C {lab_pin.sym} -190 330 0 0 {name=l38 lab=vss}
C {capa.sym} -80 300 0 0 {name=cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -80 270 0 0 {name=l39 lab=phi2g}
C {lab_pin.sym} -80 330 0 0 {name=l40 lab=vss}
C {capa.sym} 30 300 0 0 {name=cw4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 30 270 0 0 {name=l41 lab=phi1_forced}
C {lab_pin.sym} 30 330 0 0 {name=l42 lab=vss}
C {capa.sym} 140 300 0 0 {name=cw5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 140 270 0 0 {name=l43 lab=phi2_forced}
C {lab_pin.sym} 140 330 0 0 {name=l44 lab=vss}
C {capa.sym} 250 300 0 0 {name=cw6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 250 270 0 0 {name=l45 lab=run_s}
C {lab_pin.sym} 250 330 0 0 {name=l46 lab=vss}
C {capa.sym} 360 300 0 0 {name=cw7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 270 0 0 {name=l47 lab=run1}
C {lab_pin.sym} 360 330 0 0 {name=l48 lab=vss}
C {capa.sym} 470 300 0 0 {name=cw8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 470 270 0 0 {name=l49 lab=run2}
C {lab_pin.sym} 470 330 0 0 {name=l50 lab=vss}
T {5 fF on the outputs: about 30 um of route to phase_driver; 2 fF on enables from the sequencer} -400 360 0 0 0.2 0.2 {}
