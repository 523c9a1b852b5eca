* opamp_open_loop: low-frequency differential gain of the opamp alone, path a holding

* SUPPLIES AND BIAS CURRENT
vdd vdd 0 {vdd}
vss vss 0 0
vref ref 0 {vdd+0.6}
iref ref ibias dc 10u
xbias ibias vbp vbpc vbnc vbn vcm vdd vss bias

* PATH A HOLDS, pair b reset
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vinbp inbp 0 0
vinbn inbn 0 0

xamp inap inan inbp inbn oap oan obp obn cmfb p1 p1b p2 p2b vbp vbpc vbnc vbn vcm vdd vss opamp

* DIFFERENTIAL DC FEEDBACK
* Each output returns through a divider of ten to the gate that lowers it, and 1 F
* holds the divided level, so the loop opens above a nanohertz.
rfap oan fbp 9g
rgap fbp 0 1g
cfap fbp 0 1
rfan oap fbn 9g
rgan fbn 0 1g
cfan fbn 0 1
vtap inap fbp dc 0 ac 0.5
vtan inan fbn dc 0 ac 0.5 180

* COMMON-MODE LOOP
* A kit nfet senses the output CM and drives cmfb, which raises both outputs, so the
* output CM settles near this device's Vgs at the load current.
rsp oap cms 1g
rsn oan cms 1g
xcs cmfb cms vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xld cmfb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036

.include $ROOT/build/xschem/bias.spice

.control
op
let out_cm_v = (v(oap) + v(oan)) / 2
let out_diff_mv = 1000 * (v(oap) - v(oan))
let gate_cm_v = (v(inap) + v(inan)) / 2
let supply_ua = -1e6 * i(vdd)
echo "out_cm_v = $&out_cm_v"
echo "out_diff_mv = $&out_diff_mv"
echo "gate_cm_v = $&gate_cm_v"
echo "cmfb_v = $&v(cmfb)"
ac dec 10 1 1k
let gain = v(oap) - v(oan)
let gain_db = db(gain)
meas ac dc_gain_db find gain_db at=10
quit
.endc
.end
