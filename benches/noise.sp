* noise: SNR estimate of the held output from .noise and the sampled kT/C terms
.param hold_path=0
.include $ROOT/benches/hold_loop.spice

.tran 0.1n 450n 0 0.1n

.control
run

* HOLD LEVELS FROM THE TRANSIENT
meas tran tap find v(t_tap) at=397n
meas tran tan find v(t_tan) at=397n
meas tran oap find v(t_oap) at=397n
meas tran oan find v(t_oan) at=397n
meas tran sa find v(xtcm.sa) at=397n
let oap_off = tap - oan
let oan_off = tan - oap
let osa = sa - (oap + oan) / 2
alterparam off_ap = $&oap_off
alterparam off_an = $&oan_off
alterparam off_sa = $&osa
reset

* OPAMP NOISE IN HOLD
* Integrated from 100 kHz, above the corner of the bench-only DC paths. The
* probe source at the output serves only as the noise input reference.
noise v(a_oap, a_oan) viap dec 20 100k 10g 0
setplot noise2
let opamp_uv = onoise_total * 1e6

* SAMPLED TERMS
* kT/C of the two 1 pF sampling capacitors, and the reset of each 0.83 pF
* input gate carried through C onto the output, at 300 K.
let kt = 1.380649e-23 * 300.15
let cs = 1e-12
let cg = 0.83e-12
let sampled_uv = sqrt(2 * kt / cs) * 1e6
let reset_uv = sqrt(2 * kt * cg) / cs * 1e6
let total_uv = sqrt(opamp_uv^2 + sampled_uv^2 + reset_uv^2)
let snr_est_db = 20 * log10(0.5 / sqrt(2) / (total_uv * 1e-6))
echo "opamp_noise_uv = $&opamp_uv"
echo "sampled_noise_uv = $&sampled_uv"
echo "reset_noise_uv = $&reset_uv"
echo "total_noise_uv = $&total_uv"
echo "snr_est_db = $&snr_est_db"
quit
.endc
.end
