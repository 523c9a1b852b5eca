# AWASH

AWASH is a 1.2 V, 20 MS/s double-sampled sample-and-hold for SKY130 (kit `sky130A`, devices `sky130_fd_pr`). It holds a 1.0 Vpp differential input for the ADC of each receive channel of a wearable ultrasound patch, and runs from the 1.2 V logic rail so that the patch needs no 1.8 V regulator for it.

We use the switched-opamp inverse-flip-around architecture with skew-insensitive double sampling of Ou, Liu and Chang, "A 0.8-V 250-MSample/s Double-Sampled Inverse-Flip-Around Sample-and-Hold Circuit Based on Switched-Opamp Architecture" (Sections 2.2, 2.3 and 3). Each of the two paths samples the input onto two 1 pF MIM capacitors against its own disabled output pair, which is pulled to vdd, and then flips the top plates onto its own opamp input pair. The full-rate phase phi_s falls 3 ns before either path phase, so it alone sets every sampling instant and skew between phi1 and phi2 does not reach the samples.

## Block diagram

```
 vinp, vinn ──► bootstrap_switch x4 ──► 4 x 1 pF MIM ──► hold_switches a, b ──► opamp ──► oap/oan, obp/obn ──► next stage
                       ▲                 (top plates)                            ▲   │
 phi_s, phi1, phi2 ──► phase_gate ──► phase_driver ──► every switch             cmfb ◄┘
 test_en, path_sel, rst_n ──► awash_sequencer ──► phase_gate enables     ibias ──► bias ──► opamp, cmfb
```

| Block | View | Content |
|---|---|---|
| `bootstrap_switch` | xschem | Bootstrapped nfet_01v8 input switch, 9 um, body switched between its source and vss |
| `hold_switches` | xschem | nfet_01v8_lvt connect switches and nfet gate resets of one path |
| `opamp` | xschem, Magic | Folded cascode with two 300 um^2 pfet_01v8_lvt input pairs on one steered tail, two Miller-compensated output stages per side on one steered source |
| `cmfb` | xschem, Magic | Switched-capacitor sense of both output pairs, folded error pair driving the first-stage sinks |
| `bias` | xschem | Cascoded mirrors from the 10 uA bench current, vcm divider |
| `phase_gate` | xschem of `sky130_fd_sc_hd` cells | Clock gates (dlclkp) and force latches (dlxtp) for phi_s, phi1 and phi2 |
| `phase_driver` | xschem | Bootstrap clocks sa and sb, buffered path phases with a non-overlap interlock |
| `awash_sequencer` | SystemVerilog | Test-mode state machine, run in ngspice through d_cosim |
| `awash_sh` | SPICE | Top level that joins the leaves and the four sampling capacitors |

## Ports

| Port | Direction | Meaning |
|---|---|---|
| `vinp`, `vinn` | in | Differential input, common mode vdd/2 |
| `phi_s` | in | 20 MHz sampling phase, high 6 to 45 and 56 to 95 ns of each 100 ns frame |
| `phi1`, `phi2` | in | 10 MHz non-overlapping path phases, high 1 to 48 and 51 to 98 ns |
| `run_s`, `run1`, `run2`, `force1`, `force2` | in | Phase enables from the sequencer |
| `ibias` | in | 10 uA bias current from its own supply |
| `oap`, `oan` | out | Path a output pair, valid in phi2 |
| `obp`, `obn` | out | Path b output pair, valid in phi1 |
| `vcm` | out | vdd/2 reference |
| `vdd`, `vss` | supply | 1.14 to 1.26 V |

## Interface timing

The next stage (the ADC's first stage) takes its clocks from the raw path phases, as the bench fixture does:

| Edge | Path a | Path b |
|---|---|---|
| Next stage may start tracking the output pair (ground its far plates) | phi2 rises | phi1 rises |
| Held output read by the benches | 1 ns before phi2 falls | 1 ns before phi1 falls |
| Next stage samples (opens its far-plate switch) | phi2 falls | phi1 falls |

The internal phases lag the raw ones by 1.1 to 1.3 ns at ff_hot, 2.0 to 2.3 ns at tt and 5.6 to 6.9 ns at ss_cold (a reading review of the phase driver's schematic runs), so the hold ends after the next stage has sampled at every corner. The benches read each held value 1 ns before the raw hold phase falls, found in the record, so a skewed phi2 moves the read with it. Between the fall of one path's hold phase and its next sampling phase the outputs are pulled to vdd and are not valid.

## Results

Every figure below comes from the schematics of the first transistor cut (kit devices with junction areas and estimated wire loads), from one `signoff run` of `signoff/awash.toml` on a clean clone, whose runs are named by bench and corner. Nothing has been drawn or extracted yet.

| Row | Limit | Figure | Run |
|---|---|---|---|
| `sample_error_typical` | at most 10 mV at tt | 3.03 mV | `hold_thd` tt |
| `sample_error` | at most 15 mV | 3.03 mV at tt, 2.85 mV at ss_cold, 2.44 mV at ff_hot | `hold_thd` at each corner |
| `thd_typical` | at most -62 dB at tt | -90.0 dB | `hold_thd` tt |
| `thd_corners` | at most -56 dB | -91.2 dB at ss_cold, -81.6 dB at ff_hot | `hold_thd` at each corner |
| `skew_spur` | at most -60 dBc | -100.0 dBc | `hold_thd` tt with `skew_ns` = 1 |
| `path_offset` | within 8 mV in every sample | worst 4.24 mV, 30 samples | `path_offset` ss_cold |
| `hold_droop` | at most 1 mV | 0.049 mV (path a), 0.048 mV (path b) | `testmode_droop` ff_hot, `hold_path` 0 and 1 |
| `testmode_match` | within 1.5 mV in every sample | worst 0.10 mV, 20 samples | `testmode_offset` tt |
| `power` | at most 3.2 mW at tt | 0.81 mW | `hold_thd` tt |
| `diff_loop_pm` | at least 60 deg | 67.1 deg at tt, 68.1 at ss_cold, 67.4 at ff_hot | `opamp_loop`, both paths |
| `cm_loop_pm` | at least 45 deg | 49.2 deg at tt, 53.0 at ss_cold, 58.8 at ff_hot | `opamp_loop`, both paths |
| `power_up` | at most 2 us | 0.45 us at tt, 0.55 us at ss_cold, no figure at ff_hot (open) | `power_up` at each corner |
| `resume_first_sample` (own row) | at most 15 mV | 1.24 mV at tt, 1.12 at ss_cold, 0.99 at ff_hot | `testmode_offset` at each corner |
| `model_agreement` | within 3 dB | not built | |
| `sequencer_*` rows | | not built | |
| `snr_estimate` (stretch) | at least 64 dB | 59.3 dB, an estimate from .noise and the sampled kT/C terms | `noise` tt |
| `sfdr_model` (stretch) | at least 66 dB | not built | |

Other figures of the same runs: `stress_v` 1.59 V at tt, 1.57 V at ss_cold and 1.61 V at ff_hot (limit 1.95 V), `cm_settle_ns` 32 ns at tt, 39.5 ns at ss_cold and 30.9 ns at ff_hot against a 15 ns budget, aperture 0.19 ns at tt, 1.49 ns at ss_cold and -0.10 ns at ff_hot, and the input's own THD floor below -150 dB. `power_mw` is the vdd power alone, without the 10 uA bench current, and it leaves out the sequencer's switching power because the sequencer runs in d_cosim, which draws no supply current. Open rows and unbuilt parts are listed in `signoff/pending`, which `make test` prints.

## Use

The tools are the ones of this machine kind: xschem, ngspice with d_cosim, Icarus Verilog, Tcl, and `signoff`, the project's sign-off command, which the project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`.

```
make sim    # netlists, the sequencer for d_cosim, and hold_thd at tt with its figures
make test   # netlists, measurement tests, signoff run on signoff/awash.toml, then signoff/pending
```

`make sim CORNER=ss_cold` runs the main bench at another corner. Block benches run one at a time, for example `signoff sim signoff/awash.toml amp_hold --corner ss_cold`.

## Files

| Folder | Content |
|---|---|
| `xschem/` | The seven leaves |
| `layout/` | Magic Tcl scripts that draw the opamp and the cmfb into `build/layout/`, and the KLayout script behind the layout pictures in `doc/` (`make plots`) |
| `spice/` | Top level, next-stage fixture, sequencer co-simulation wrapper |
| `rtl/` | Test-mode sequencer |
| `benches/` | S/H benches, their shared harness, block benches in `benches/blocks/`, and the crossings configuration in `benches/crossings/` |
| `scripts/` | Tcl measurements run after each bench, and the finger merge of the extracted cells |
| `tests/` | Tests of the measurements, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | Configuration, the locked limits, and the open list |
| `doc/` | Design review, design notes, runs outside CI and bench CPU times |
