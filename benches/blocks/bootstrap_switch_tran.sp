bootstrap_switch_tran: differential bootstrapped sampling onto 1 pF top plates
.options reltol=1e-4

* SUPPLY AND PHASES
* clk (sa) falls 0.5 ns before the shared discharge (sab) rises, and clkb
* follows the path phase (p1b), as the phase driver orders them.
Vdd vdd 0 {vdd}
Vsa sa_drv 0 pulse(0 {vdd} 5.925n 150p 150p 38.35n 100n)
Vsab sab_drv 0 pulse({vdd} 0 5.925n 150p 150p 38.85n 100n)
Vp1b p1b_drv 0 pulse({vdd} 0 0.925n 150p 150p 46.85n 100n)
Rsa sa_drv sa 100
Rsab sab_drv sab 100
Rp1b p1b_drv p1b 100

* INPUT, 1.0 VPP DIFFERENTIAL AT 2.1875 MHZ
Vinp inp_drv 0 sin({vdd/2} 0.25 2.1875meg)
Vinn inn_drv 0 sin({vdd/2} -0.25 2.1875meg)
Rinp inp_drv vinp 100
Rinn inn_drv vinn 100

* SWITCH PAIR AND SAMPLING CAPACITORS
Xp vinp tpp sa p1b sab vdd 0 bootstrap_switch
Xn vinn tpn sa p1b sab vdd 0 bootstrap_switch
Xcp tpp bp sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
Xcn tpn bn sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* Far plates go to vdd through the disabled opamp output's pull-up.
Xpup bp p1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 mult=1 m=1
Xpun bn p1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 mult=1 m=1

* ON-RESISTANCE AT THE INPUT EXTREMES
* Each drain is held 5 mV below its DC input, so the current gives Ron while sa is high.
Vhi hi 0 {vdd/2 + 0.25}
Vhid hid 0 {vdd/2 + 0.245}
Vlo lo 0 {vdd/2 - 0.25}
Vlod lod 0 {vdd/2 - 0.255}
Xhi hi hid sa p1b sab vdd 0 bootstrap_switch
Xlo lo lod sa p1b sab vdd 0 bootstrap_switch

.tran 0.5n 3.3u 0 0.1n

* FIGURES
.meas tran ihi find i(Vhid) at=40n
.meas tran ilo find i(Vlod) at=40n
.meas tran ron_hi_ohm param='0.005/ihi'
.meas tran ron_lo_ohm param='0.005/ilo'
.meas tran ron_ohm param='max(ron_hi_ohm, ron_lo_ohm)'
.meas tran vgs_hi_v find par('v(xhi.gate) - v(hi)') at=40n
.meas tran vgs_lo_v find par('v(xlo.gate) - v(lo)') at=40n
.meas tran vgate_max_v max v(xhi.gate)
.meas tran tclock when par('v(sab) - 0.5*vdd')=0 rise=1
.meas tran thi when par('v(xhi.gate) - v(hi)')=0.5 fall=1
.meas tran tlo when par('v(xlo.gate) - v(lo)')=0.5 fall=1
.meas tran turnoff_hi_ps param='(thi - tclock)*1e12'
.meas tran turnoff_lo_ps param='(tlo - tclock)*1e12'

.control
run

* STRESS OVER EVERY DEVICE OF THE SIGNAL SWITCH
let stress = 0
let t = vecmax(abs(v(xp.gate) - v(vinp)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(xp.gate) - v(tpp)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(tpp) - v(vinp)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(xp.gate) - v(xp.well)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(xp.well) - v(vinp)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(p1b)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(p1b) - v(xp.well)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(xp.well)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(p1b) - v(xp.low)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(xp.low)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(xp.gate) - v(vdd)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(xp.gate) - v(xp.boost)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(xp.boost) - v(vdd)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(xp.gate) - v(xp.low)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(xp.low) - v(vinp)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(xp.x) - v(xp.boost)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(xp.x) - v(xp.gate)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(sa) - v(xp.low)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(sa) - v(xp.x)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(xp.x) - v(xp.low)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(sa) - v(vdd)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(xp.x) - v(vdd)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(vdd) - v(xp.mid)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(xp.gate) - v(xp.mid)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(p1b) - v(xp.mid)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(sab) - v(xp.mid)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(sab)))
let stress = stress + (t - stress)*(t gt stress)
let t = vecmax(abs(v(xp.mid)))
let stress = stress + (t - stress)*(t gt stress)
echo "stress_v = $&stress"

* HELD SAMPLES, ONE PER FRAME, 32 FRAMES OVER 7 INPUT CYCLES
let held = v(tpp) - v(bp) - v(tpn) + v(bn)
let ideal = v(inp_drv) - v(inn_drv)
linearize held ideal
let y = vector(32)
let e = vector(32)
let i = 0
while i < 32
  let y[i] = held[294 + 200*i]
  let e[i] = held[294 + 200*i] - ideal[290 + 200*i]
  let i = i + 1
end
let worst = 1000*vecmax(abs(e))
echo "track_error_mv = $&worst"
let first = y[0]
let second = y[1]
let third = y[2]
echo "held_1_v = $&first"
echo "held_2_v = $&second"
echo "held_3_v = $&third"

* THD FROM HARMONICS 2 TO 9, FOLDED INTO 32 BINS
let k = vector(32)
let c = mean(y*cos(2*pi*7*k/32))
let s = mean(y*sin(2*pi*7*k/32))
let fundamental = c*c + s*s
let amplitude = 2*sqrt(fundamental)
echo "held_amplitude_v = $&amplitude"
let harmonics = 0
let h = 2
while h < 10
  let b = 7*h - 32*floor(7*h/32)
  let c = mean(y*cos(2*pi*b*k/32))
  let s = mean(y*sin(2*pi*b*k/32))
  let harmonics = harmonics + c*c + s*s
  let h = h + 1
end
let thd = 10*log10(harmonics/fundamental)
echo "thd_db = $&thd"
quit
.endc
.end
