* Kit cell chain at ss: 1.14 V and 0 C against the slow Liberty's 1.28 V and -40 C
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice ss
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param supply=1.28
vdd vdd 0 {supply}
vss vss 0 0
vsource source 0 pulse(0 {supply} 1n 150p 150p 20n 40n)
rsource source in 100

* STAGE
* Five cells, four of them inverting, each loaded by one more inverter
.subckt chain_stage a y vdd vss
xinv a vss vss vdd vdd b sky130_fd_sc_hd__inv_1
xnand b vdd vss vss vdd vdd c sky130_fd_sc_hd__nand2_1
xnor c vss vss vss vdd vdd d sky130_fd_sc_hd__nor2_1
xaoi d vdd vss vss vss vdd vdd e sky130_fd_sc_hd__a21oi_1
xbuf e vss vss vdd vdd y sky130_fd_sc_hd__buf_1
xload_b b vss vss vdd vdd load_b sky130_fd_sc_hd__inv_1
xload_c c vss vss vdd vdd load_c sky130_fd_sc_hd__inv_1
xload_d d vss vss vdd vdd load_d sky130_fd_sc_hd__inv_1
xload_e e vss vss vdd vdd load_e sky130_fd_sc_hd__inv_1
xload_y y vss vss vdd vdd load_y sky130_fd_sc_hd__inv_1
.ends

xstage1 in stage1 vdd vss chain_stage
xstage2 stage1 stage2 vdd vss chain_stage
xstage3 stage2 out vdd vss chain_stage

.control
set num_threads=1

* LIBERTY CONDITION
option temp=-40
tran 2p 40n
meas tran rise_liberty trig v(in) val=0.64 rise=1 targ v(out) val=0.64 rise=1
meas tran fall_liberty trig v(in) val=0.64 fall=1 targ v(out) val=0.64 fall=1
meas tran supply_liberty max v(vdd)

* SLOW CORNER
* reset restores the deck's options, so the temperature follows it.
alterparam supply=1.14
reset
option temp=0
tran 2p 40n
meas tran rise_corner trig v(in) val=0.57 rise=1 targ v(out) val=0.57 rise=1
meas tran fall_corner trig v(in) val=0.57 fall=1 targ v(out) val=0.57 fall=1
meas tran supply_corner max v(vdd)
.endc
.end
