v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist awash"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -120 {}
L 4 -140 -100 -120 -100 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=vinp dir=in}
T {vinp} -115 -106 0 0 0.2 0.2 {}
L 4 -140 -80 -120 -80 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=vinn dir=in}
T {vinn} -115 -86 0 0 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=phi_s dir=in}
T {phi_s} -115 -46 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=phi1 dir=in}
T {phi1} -115 -26 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=phi2 dir=in}
T {phi2} -115 -6 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=test_en dir=in}
T {test_en} -115 34 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=path_sel dir=in}
T {path_sel} -115 54 0 0 0.2 0.2 {}
L 4 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=rst_n dir=in}
T {rst_n} -115 74 0 0 0.2 0.2 {}
L 4 120 80 140 80 {}
B 5 137.5 77.5 142.5 82.5 {name=test_ready dir=out}
T {test_ready} 115 74 0 1 0.2 0.2 {}
L 4 -140 120 -120 120 {}
B 5 -142.5 117.5 -137.5 122.5 {name=ibias dir=in}
T {ibias} -115 114 0 0 0.2 0.2 {}
L 4 120 -100 140 -100 {}
B 5 137.5 -102.5 142.5 -97.5 {name=oap dir=out}
T {oap} 115 -106 0 1 0.2 0.2 {}
L 4 120 -80 140 -80 {}
B 5 137.5 -82.5 142.5 -77.5 {name=oan dir=out}
T {oan} 115 -86 0 1 0.2 0.2 {}
L 4 120 -40 140 -40 {}
B 5 137.5 -42.5 142.5 -37.5 {name=obp dir=out}
T {obp} 115 -46 0 1 0.2 0.2 {}
L 4 120 -20 140 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=obn dir=out}
T {obn} 115 -26 0 1 0.2 0.2 {}
L 4 120 40 140 40 {}
B 5 137.5 37.5 142.5 42.5 {name=vcm dir=out}
T {vcm} 115 34 0 1 0.2 0.2 {}
L 4 0 -140 0 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
T {vdd} -7.5 -115 0 0 0.2 0.2 {}
L 4 0 140 0 160 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {vss} -7.5 122 0 0 0.2 0.2 {}
T {@symname} -25 5 0 0 0.35 0.35 {}
T {@name} 120 -135 0 1 0.2 0.2 {}
