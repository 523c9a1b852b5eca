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
| `awash_sh_model` | SystemVerilog | Real-number model of the whole S/H for a chip's simulations, with the sequencer inside and parameters fitted from block runs |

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

## Integration

A chip places `xschem/awash.sym`, which netlists as the cell `awash` of `spice/awash.spice`. That cell joins the S/H to its test-mode sequencer as the bench harness does, with the sequencer clocked by phi_s, so the phase enables are internal. Its pins are the S/H's ports above without the enables, plus these:

| Pin | Direction | Meaning |
|---|---|---|
| `test_en` | in | Test mode request, taken at a phi_s falling edge inside the chosen path's sampling phase |
| `path_sel` | in | Path held in test mode (0 holds path a, 1 holds path b) |
| `rst_n` | in | Sequencer reset, active low |
| `test_ready` | out | Rises once the held output has settled in test mode |

In simulation the sequencer is the d_cosim wrapper of the RTL, which needs `build/rtl/awash_sequencer.vvp` (`make rtl`).

## Interface timing

The next stage (the ADC's first stage) takes its clocks from the raw path phases, as the bench fixture does:

| Edge | Path a | Path b |
|---|---|---|
| Next stage may start tracking the output pair (ground its far plates) | phi2 rises | phi1 rises |
| Held output read by the benches | 1 ns before phi2 falls | 1 ns before phi1 falls |
| Next stage samples (opens its far-plate switch) | phi2 falls | phi1 falls |

The internal phases lag the raw ones by 1.1 to 1.3 ns at ff_hot, 2.0 to 2.3 ns at tt and 5.6 to 6.9 ns at ss_cold (a reading review of the phase driver's schematic runs), so the hold ends after the next stage has sampled at every corner. The benches read each held value 1 ns before the raw hold phase falls, found in the record, so a skewed phi2 moves the read with it. Between the fall of one path's hold phase and its next sampling phase the outputs are pulled to vdd and are not valid.

## Results

Every figure below comes from one `signoff run` of `signoff/awash.toml` on a clean clone (commit 875c58d), whose runs are named by bench and corner. The opamp and cmfb are simulated from their extracted layouts (signoff's extraction, capacitance only, with each device's fingers merged), every other block from its schematic with junction areas and estimated wire loads. signoff's table says "on the schematic" for all of them, because the S/H as a whole has no layout.

| Row | Limit | Figure | Run |
|---|---|---|---|
| `sample_error_typical` | at most 10 mV at tt | 4.02 mV | `hold_thd` tt |
| `sample_error` | at most 15 mV | 4.02 mV at tt, 3.39 mV at ss_cold, 4.22 mV at ff_hot | `hold_thd` at each corner |
| `thd_typical` | at most -62 dB at tt | -88.1 dB | `hold_thd` tt |
| `thd_corners` | at most -56 dB | -79.7 dB at ss_cold, -90.8 dB at ff_hot | `hold_thd` at each corner |
| `skew_spur` | at most -60 dBc | -88.7 dBc with `skew_ns` -1, -94.6 dBc with +1 | `hold_thd` tt |
| `path_offset` | within 8 mV in every sample | -2.62 to 6.77 mV, 30 samples | `path_offset` ss_cold |
| `hold_droop` | at most 1 mV | 0.037 mV (path a), 0.033 mV (path b) | `testmode_droop` ff_hot, `hold_path` 0 and 1 |
| `testmode_match` | within 1.5 mV in every sample | 0.29 to 0.57 mV, 20 samples | `testmode_offset` tt |
| `power` | at most 3.2 mW at tt | 0.87 mW | `hold_thd` tt |
| `diff_loop_pm` | at least 60 deg | 74.3 deg at tt, 75.5 at ss_cold, 75.1 at ff_hot | `opamp_loop`, both paths |
| `cm_loop_pm` | at least 45 deg | 53.8 deg at tt, 58.4 at ss_cold, 53.5 at ff_hot | `opamp_loop`, both paths |
| `power_up` | at most 2 us | 0.45 us at tt, 0.55 us at ss_cold, 0.35 us at ff_hot | `power_up` at each corner |
| `model_agreement` | within 3 dB | 0.69 dB (model -87.38 dB, transistors -88.07 dB) | `model` tt, commit 9fb930c |
| `sequencer_*` rows | | not built | |
| `snr_estimate` (stretch) | at least 64 dB | 60.1 dB, an estimate from .noise and the sampled kT/C terms | `noise` tt |
| `sfdr_model` (stretch) | at least 66 dB | 61.5 dB, set by the tone at fs/2 from the paths' 0.60 mV offset difference | `model` tt, commit 9fb930c |

The project's own rows, from the same run:

| Row | Limit | Figure | Run |
|---|---|---|---|
| `resume_first_sample` | at most 15 mV | 0.18 mV at tt, 0.39 at ss_cold, 0.26 at ff_hot | `testmode_offset` at each corner |
| `held_cm` | at most 30 mV | 6.1 mV at tt, 1.6 at ss_cold, 10.5 at ff_hot | `hold_thd` at each corner |
| `held_cm_mismatch` | at most 30 mV in every sample | 0.5 to 86.2 mV, 10 of 30 samples outside (open) | `path_offset` ss_cold |
| `undershoot_v` | at least -0.2 V | -0.133 V at tt, -0.126 at ss_cold, -0.152 at ff_hot | `hold_thd` at each corner |
| `cm_settle` | at most 15 ns | 40.2 ns at tt, 41.2 at ss_cold, 44.0 at ff_hot (open) | `hold_thd` at each corner |
| `stress` | at most 1.95 V | 1.56 V at tt, 1.54 at ss_cold, 1.59 at ff_hot | `hold_thd` at each corner |
| `diff_loop_pm_full_scale` | at least 60 deg | 74.6 deg at tt, 75.4 at ss_cold, 75.3 at ff_hot | `opamp_loop` with a 0.5 V held output, both paths |
| `cm_loop_pm_full_scale` | at least 45 deg | 54.1 deg at tt, 58.6 at ss_cold, 53.9 at ff_hot | `opamp_loop` with a 0.5 V held output, both paths |
| `loop_op_point` | at most 5 mV | 1.48 mV at tt, 1.30 at ss_cold, 0.77 at ff_hot | `opamp_loop`, both paths, run on commit eac4096 |
| `loop_op_point_full_scale` | at most 5 mV | 1.56 mV at tt, 1.57 at ss_cold, 0.85 at ff_hot | `opamp_loop` with a 0.5 V held output, both paths, run on commit eac4096 |
| `model_thd` | at most -62 dB at tt | -87.38 dB | `model` tt, commit 9fb930c |

The model rows came after that run. Their figures are from `signoff sim signoff/awash.toml model --corner tt` on commit 9fb930c, which took 2.96 CPU-minutes with the transistor record of `hold_thd` that the bench runs itself. The model, its fit and what sets the THD at tt are in `doc/model.rst`.

Other figures of the same runs: aperture 0.56 ns at tt, 1.99 ns at ss_cold and 0.21 ns at ff_hot, and the input's own THD floor below -150 dB. `power_mw` is the vdd power alone, without the 10 uA bench current, and it leaves out the sequencer's switching power because the sequencer runs in d_cosim, which draws no supply current. The drawn opamp covers 46,157 um^2 and the cmfb 2,214 um^2 (`signoff/opamp.toml`), shown in `doc/opamp_layout.png` and `doc/cmfb_layout.png`. Their schematics are pictured in `doc/opamp_schematic.png` and `doc/cmfb_schematic.png`. The held output spectrum, the hold loop gain and a test-mode entry and resume, all at tt, are plotted in `doc/spectrum_tt.png`, `doc/hold_loop_bode.png` and `doc/testmode_waveform.png`. The 200-sample offset run (200 of 200 within 8 mV), the crossings and the feedback range are in `doc/outside_ci.rst`. Open rows and unbuilt parts are listed in `signoff/pending`, which `make test` prints.

## Use

The tools are the ones of this machine kind: xschem, Magic, ngspice with d_cosim, Icarus Verilog, Tcl, ImageMagick for the schematic pictures and the datasheet plots, and `signoff`, the project's sign-off command, which the project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`.

```
make sim    # netlists, the sequencer for d_cosim, and hold_thd at tt with its figures
make model  # the real-number model with its tt defaults under its record testbench
make test   # netlists, layouts, measurement tests, signoff run on every configuration, then signoff/pending
```

`make sim CORNER=ss_cold` runs the main bench at another corner, and `signoff sim signoff/awash.toml model --corner tt` fits and runs the model. `make path_offset_200`, `make -j8 crossings` and `make -j2 feedback_range` run what CI has no time for (`doc/outside_ci.rst`), and `make plots` redraws the layout pictures with KLayout and the schematic pictures with xschem (`make schematic_plots` for these alone). `make datasheet_plots` runs `hold_thd`, `opamp_loop` and `testmode_offset` at tt without mismatch and draws the datasheet's plots from their records (Runs outside CI, section Datasheet plots). `make netlist_check REFERENCE=eac4096` netlists every leaf as it stood at that commit and compares it device by device with the current netlist. The opamp and cmfb schematics were redrawn with wires after eac4096 and pass this check against it. Block benches run one at a time, for example `signoff sim signoff/awash.toml amp_hold --corner ss_cold`.

## Files

| Folder | Content |
|---|---|
| `xschem/` | The seven leaves and the symbol of the whole IP |
| `layout/` | Magic Tcl scripts that draw the opamp and the cmfb into `build/layout/`, and the KLayout script behind the layout pictures in `doc/` (`make plots`) |
| `spice/` | Top level, the cell behind the symbol, next-stage fixture, sequencer co-simulation wrapper |
| `rtl/` | Test-mode sequencer |
| `model/` | Real-number model of the S/H and its record testbench |
| `benches/` | S/H benches, their shared harness, block benches in `benches/blocks/`, the model bench's block decks in `benches/model/`, and the configurations of the crossings and the feedback range in `benches/crossings/` and `benches/beta/` |
| `scripts/` | Tcl measurements run after each bench, the model bench, the finger merge of the extracted cells, the netlist comparison, the schematic pictures and the datasheet plots |
| `tests/` | Tests of the measurements and scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | Configuration, the locked limits, and the open list |
| `doc/` | Design review, design notes, the real-number model, runs outside CI and bench CPU times |
