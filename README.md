# AWASH

AWASH is a 1.2 V, 20 MS/s double-sampled sample-and-hold for SKY130 (kit `sky130A`, devices `sky130_fd_pr`). It holds a 1.0 Vpp differential input for the ADC of each receive channel of a wearable ultrasound patch, and runs from the 1.2 V logic rail so that the patch needs no 1.8 V regulator for it.

We use the switched-opamp inverse-flip-around architecture with skew-insensitive double sampling of Ou, Liu and Chang, "A 0.8-V 250-MSample/s Double-Sampled Inverse-Flip-Around Sample-and-Hold Circuit Based on Switched-Opamp Architecture" (Sections 2.2, 2.3 and 3). Each of the two paths samples the input onto two 1 pF MIM capacitors against its own disabled output pair, which is pulled to vdd, and then flips the top plates onto its own opamp input pair. The full-rate phase phi_s falls 3 ns before either path phase, and its falling edge turns all four input switches off through one shared discharge driver, so skew between phi1 and phi2 does not reach the samples. What remains between the paths' sampling instants is the mismatch of the four switches themselves, 10 ps sigma at ss_cold (Sampling skew below).

## Block diagram

```
 vinp, vinn ──► bootstrap_switch x4 ──► 4 x 1 pF MIM ──► hold_switches a, b ──► opamp ──► oap/oan, obp/obn ──► next stage
                       ▲                 (top plates)                            ▲   │
 phi_s, phi1, phi2 ──► phase_gate ──► phase_driver ──► every switch             cmfb ◄┘
 test_en, path_sel, rst_n ──► awash_sequencer ──► phase_gate enables     ibias ──► bias ──► opamp, cmfb
```

| Block | View | Content |
|---|---|---|
| `bootstrap_switch` | xschem | Bootstrapped nfet_01v8 input switch, 9 um, body switched between its source and vss, gate discharged by the shared sampling edge |
| `hold_switches` | xschem | nfet_01v8_lvt connect switches and nfet gate resets of one path |
| `opamp` | xschem, Magic | Folded cascode with two 300 um^2 pfet_01v8_lvt input pairs on one steered tail, two Miller-compensated output stages per side on one steered source |
| `cmfb` | xschem, Magic | Switched-capacitor sense of both output pairs, folded error pair driving the first-stage sinks |
| `bias` | xschem | Cascoded mirrors from the 10 uA bench current, vcm divider |
| `phase_gate` | xschem of `sky130_fd_sc_hd` cells | Clock gates (dlclkp) and force latches (dlxtp) for phi_s, phi1 and phi2 |
| `phase_driver` | xschem | One shared discharge driver that sets every sampling instant, the paths' bootstrap clocks sa and sb, buffered path phases with a non-overlap interlock |
| `awash_sequencer` | SystemVerilog | Test-mode state machine, simulated as its synthesised kit cells in `hold_thd` and `testmode_droop` and through d_cosim in the other S/H benches |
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
| `rst_n` | in | Sequencer reset, active low. In the d_cosim view and in the model, rst_n must fall after time zero or stay low across at least one phi_s falling edge, because the RTL's asynchronous reset acts on an edge; otherwise every phase enable stays low |
| `test_ready` | out | Rises once the held output has settled in test mode |

In simulation the sequencer is the d_cosim wrapper of the RTL, which needs `build/rtl/awash_sequencer.vvp` (`make rtl`). Its synthesised netlist of kit cells, `build/rtl/awash_sequencer.spice` from the same target, can take the wrapper's place where its supply current matters, at about three times the simulation time. For a chip's mixed-signal runs the real-number model `model/awash_sh_model.sv` has the same pins.

## Interface timing

The next stage (the ADC's first stage) takes its clocks from the raw path phases, as the bench fixture does:

| Edge | Path a | Path b |
|---|---|---|
| Next stage may start tracking the output pair (ground its far plates) | phi2 rises | phi1 rises |
| Held output read by the benches | 1 ns before phi2 falls | 1 ns before phi1 falls |
| Next stage samples (opens its far-plate switch) | phi2 falls | phi1 falls |

The internal phases lag the raw ones by 1.1 to 1.3 ns at ff_hot, 2.0 to 2.3 ns at tt and 5.6 to 6.9 ns at ss_cold (a reading review of the phase driver's schematic runs), so the hold ends after the next stage has sampled at every corner. Every input switch is off at least 1 ns before the other raw path phase rises, when the next stage starts to ground the far plates (row `sampling_deadline`). The benches read each held value 1 ns before the raw hold phase falls, found in the record, so a skewed phi2 moves the read with it. Between the fall of one path's hold phase and its next sampling phase the outputs are pulled to vdd and are not valid.

## Sampling skew

The falling edge of phi_s reaches the four input switches through one chain that both paths share. `phase_driver` buffers `phi_sg` through seven inverters into `discharge`, which is high while `phi_sg` is low, and every bootstrap switch has a 4 um nfet that discharges its boosted gate on that net, below the vdd-gated device that limits the gate's stress. The per-path clocks only select. A path's boost-connect clock (sa or sb) is a nand3 of its interlocked path phase and an early and a late tap of the shared chain, so it lets go of the gate before the shared edge and connects it again only after the discharge has fallen. The reset clock (sab or sbb) follows the path phase, so an idle path's switches stay clamped while the other path tracks, and it rises only after the gate is off.

What mismatch leaves between the paths' sampling instants is the turn-off of the four switches themselves. The block bench `sampling_skew` simulates the phase gate, the phase driver and the four switches with their sampling capacitors, hold switches and the opamp's input devices as load, and reads path b's turn-off less path a's at each switch's main device (its gate falling through its input plus 0.5 V) for DC inputs at mid-scale and at both ends of the range. A skew of t gives a spur at fs/2 - fin of 20 log10(pi fin t) against the fundamental, so the 70 ps of the rows is -66.4 dBc at 2.1875 MHz.

| Row | Limit | Meaning |
|---|---|---|
| `sampling_skew` | within 70 ps in each of 30 samples at ss_cold | worst path-to-path skew over both sides and three input levels |
| `sampling_skew_nominal` | within 70 ps at every corner | the same without mismatch |
| `sampling_order`, `sampling_order_mismatch` | at least 0.1 ns | fall of each path's boost-connect clock ahead of the shared edge |
| `sampling_deadline`, `sampling_deadline_mismatch` | at least 1 ns | each switch's turn-off ahead of the other raw path phase's rise |

The real-number model takes the mean skew of the bench's nominal run as its parameter `SAMPLE_SKEW_NS`, so a chip's simulation can place the spur that a given skew makes.

## Results

Every figure below comes from one `signoff run` of `signoff/awash.toml` on a clean clone (commit 5bc9bd0), whose runs are named by bench and corner. The opamp and cmfb are simulated from their extracted layouts (signoff's extraction, capacitance only, with each device's fingers merged), every other block from its schematic with junction areas and estimated wire loads, and the sequencer in `hold_thd` and `testmode_droop` as its synthesised netlist of kit cells. signoff's table says "on the schematic" for all of them, because the S/H as a whole has no layout. The model's figures come from the model, the sequencer's from Icarus and the flow. Corners are listed in the order tt, ss_cold, ff_hot, sf_cold, fs_hot.

| Row | Limit | Figure | Run |
|---|---|---|---|
| `sample_error_typical` | at most 10 mV at tt | 3.42 mV | `hold_thd` tt |
| `sample_error` | at most 15 mV | 3.42, 3.00, 3.98, 3.09, 1.16 mV | `hold_thd` at each corner |
| `thd_typical` | at most -62 dB at tt | -93.8 dB | `hold_thd` tt |
| `thd_corners` | at most -56 dB | -93.8, -86.2, -97.3, -88.6, -64.8 dB | `hold_thd` at each corner |
| `skew_spur` | at most -60 dBc | -91.6 dBc with `skew_ns` -1, -96.6 dBc with +1 | `hold_thd` tt |
| `path_offset` | within 8 mV in every sample | -5.21 to 6.15 mV, 30 samples | `path_offset` ss_cold |
| `hold_droop` | at most 1 mV | 0.046 mV (path a), 0.044 mV (path b) | `testmode_droop` ff_hot, `hold_path` 0 and 1 |
| `testmode_match` | within 1.5 mV in every sample | -2.96 to 0.69 mV, 20 samples, sample 11 outside (open) | `testmode_offset` tt |
| `power` | at most 3.2 mW at tt | 0.87 mW, the sequencer included | `hold_thd` tt |
| `diff_loop_pm` | at least 60 deg | 72.5, 73.3, 72.9, 69.4, 78.3 deg | `opamp_loop`, both paths |
| `cm_loop_pm` | at least 45 deg | 53.9, 58.9, 51.3, 57.3, 59.1 deg | `opamp_loop`, both paths |
| `power_up` | at most 2 us | 0.30, 0.40, 0.20, 0.40, 0.20 us | `power_up` at each corner |
| `sequencer_bench`, `sequencer_reset`, `sequencer_setup_slack`, `sequencer_hold_slack`, `sequencer_route` | as in Sequencer flow | unchanged logic and flow | `sequencer_tb`, `sequencer_flow` |
| `snr_estimate` (stretch) | at least 64 dB | 60.2 dB, an estimate from .noise and the sampled kT/C terms | `noise` tt |

The project's own rows, from the same run:

| Row | Limit | Figure | Run |
|---|---|---|---|
| `sampling_skew` | within 70 ps in every sample | -17.9 to 19.9 ps, 30 samples | `sampling_skew` ss_cold |
| `sampling_skew_nominal` | within 70 ps | 0.5, -0.35, -2.2, -7.1, 2.5 ps | `sampling_skew` at each corner |
| `sampling_order` | at least 0.1 ns | 0.58, 0.76, 0.37, 1.08, 0.41 ns | `sampling_skew` at each corner |
| `sampling_deadline` | at least 1 ns | 4.23, 2.28, 4.91, 2.00, 4.77 ns | `sampling_skew` at each corner |
| `path_offset_nominal` | within 0.15 mV | 0.066 mV | `path_offset` tt |
| `resume_first_sample` | at most 15 mV | 0.18, 0.41, 0.26, 0.46, 1.05 mV | `testmode_offset` at each corner |
| `held_cm` | at most 30 mV | 3.5, 0.9, 2.3, 9.8, 1.8 mV | `hold_thd` at each corner |
| `held_cm_mismatch` | at most 30 mV in every sample | 1.0 to 86.4 mV, 16 of 30 samples outside (open) | `path_offset` ss_cold |
| `undershoot_v` | at least -0.2 V | -0.131, -0.128, -0.152, -0.156, -0.131 V | `hold_thd` at each corner |
| `cm_settle` | at most 15 ns | 37.5, 40.3, 44.7, 43.1, 38.0 ns (open) | `hold_thd` at each corner |
| `stress` | at most 1.95 V | 1.56, 1.54, 1.59, 1.47, 1.61 V | `hold_thd` at each corner |
| `loop_op_point` | at most 5 mV | at most 2.12 mV | `opamp_loop`, both paths |
| `loop_op_point_full_scale` | at most 5 mV | at most 2.72 mV | `opamp_loop` with a 0.5 V held output, both paths |

From the same run, every fault is caught and `signoff/opamp.toml` ends SIGNOFF PASS at the five corners. The model was fitted again after that run. In the clean-clone run of 92241c7 it reads -95.36 dB THD against -93.78 dB for the transistors, with the bench's fit and with its shipped defaults alike (`model_agreement` and `model_defaults_agreement` -1.58 dB, `model_thd` met), the stretch row `sfdr_model` reads 83.2 dB, and the boost capacitor fault is caught on `model_thd`. The datasheet's results table still gives the figures of the run of 43c98bc at three corners.

The model, its fit and what sets the THD at tt are in `doc/model.rst`, and the datasheet is `doc/datasheet.rst`.

Other figures of the same runs: aperture 1.26 ns at tt, 2.96 ns at ss_cold, 0.66 ns at ff_hot, 3.27 ns at sf_cold and 0.67 ns at fs_hot, and the input's own THD floor below -150 dB. `power_mw` is the vdd power alone, without the 10 uA bench current, and holds the sequencer's switching power (Sequencer power below). The drawn opamp covers 62,013 um^2 and the cmfb 2,128 um^2 (`signoff/opamp.toml`), shown in `doc/opamp_layout.png` and `doc/cmfb_layout.png`. Their schematics are pictured in `doc/opamp_schematic.png` and `doc/cmfb_schematic.png`. The 200-sample offset run (200 of 200 within 8 mV, before the bias start-up clamp), the crossings and the feedback range are in `doc/outside_ci.rst`. Open rows are listed in `signoff/pending`, which `make test` prints.

## Sequencer flow

The sequencer goes from `rtl/awash_sequencer.sv` to a routed sky130hd block through OpenROAD-flow-scripts (`$FLOW_HOME`), with the configuration in `flow/config.mk` and the constraints in `flow/awash_sequencer.sdc`. `flow/sequencer_flow.tcl` runs the whole of it and prints the figures. The bench `sequencer_flow` runs that script once, because the flow times its own corners, and `make flow` runs it into `build/flow`.

| Constraint | Value |
|---|---|
| `clk` (ungated phi_s) | 50 ns period, high from 6 to 45 ns, every register on the falling edge |
| Outputs | settled 8 ns after the phi_s fall (output delay 42 ns), 10 fF load |
| `phi1_in` | changes 3 to 6 ns after a phi_s fall |
| `rst_n`, `test_en` | false paths into their two-flop synchronisers |
| `path_sel` | false path, set before `test_en` rises and read two edges later |

The slowest sky130_fd_sc_hd Liberty is ss at 1.28 V and -40 C, above our 1.14 V supply, so the slow corner's late delays are stretched by a ratio that each run measures. `flow/derate_chain.sp` simulates a chain of 15 kit cells (inv_1, nand2_1, nor2_1, a21oi_1 and buf_1, three times, each loaded by one more inverter) in ngspice with the kit's transistor netlists at ss, 1.14 V and 0 C, and at ss, 1.28 V and -40 C. The larger of the rise and fall delay ratios is taken, 1.715 in the run below.

| Corner | Liberty | Early derate | Late derate |
|---|---|---|---|
| slow | `sky130_fd_sc_hd__ss_n40C_1v28` | 0.95 | 1.05 times the chain ratio (1.801) |
| fast | `sky130_fd_sc_hd__ff_n40C_1v56` | 0.95 | 1.05 |

The fast view is faster than any condition of the supply range, so its hold slack errs on the safe side. OpenSTA keeps one set of derates for both corners of a session, so the flow repairs with the slow corner's late derate at both. `flow/corner_timing.tcl`, which the flow runs after extraction of the routed layout, then reports each corner with its own derates and counts the antenna violations. `scripts/flow_report.tcl` reads that report, the chain's log and the detailed router's log, and fails on a missing or unread section (`tests/test_flow.tcl`).

We changed three of the flow's defaults to fit the 8 ns:

- Registers that reset to 1 are reset flops with an inverter, because the set flops take 4.8 ns from clock to Q into 10 fF in the slow view.
- The 15 registers take phi_s straight from the port. In a trial run the flow's own tree had two buffer levels, about 3 ns at the slow corner.
- The outputs have no port buffer, which took 1.3 ns in the same trial run. They drive the phase gates beside the block.

Synthesis maps for area, because every register input has tens of nanoseconds to spare. The run on a clean clone of 6dab80f gave 98 cells on a 49 by 49 um die, and took 1.4 CPU-minutes.

| Figure | Value | Path |
|---|---|---|
| `setup_slack_ns` | 2.70 ns | `test_ready` at the slow corner, settled 5.30 ns after the phi_s fall |
| `hold_slack_ns` | 0.25 ns | `test_sync[1]` at the fast corner |
| `route_violations` | 0 | detailed route and antennas |

### Sequencer power

`hold_thd` simulates the sequencer as the flow's synthesised netlist, so `power_mw` holds its switching power. make runs the flow's synthesis step alone on the RTL (`build/sequencer_synth`), and `scripts/sequencer_spice.tcl` has Yosys write the netlist as a subcircuit of kit cells (`build/rtl/awash_sequencer.spice`, 70 cells and 734 transistors). signoff simulates each cell with the kit's transistor netlist, and the well and supply pins VPB, VNB, VPWR and VGND go to vdd and vss. `testmode_droop` simulates the same netlist, because the co-simulated bridge's outputs into the kit buffers stalled a mismatch sample of it on a 0.028 ps step and slowed its runs of path b tenfold (design notes, Benches). The other benches of the harness keep the sequencer in d_cosim (`benches/sequencer_cosim.spice`), because the netlist costs over three times the CPU of a run and those benches read no power.

We ran `hold_thd` (`skew_ns` 0) and `testmode_offset` (no mismatch) at tt with `signoff sim -j 1`, two runs at a time, on eac4096 (sequencer in d_cosim), on a clean clone of 4e74a55 (this arrangement) and on a trial tree that had the kit cells in the whole harness. The opamp and cmfb are extracted and the rest is schematic, as in Results.

| Bench | Tree | Sequencer | CPU | `sample_error_mv` | `thd_db` | `power_mw` | `offset_error_mv` |
|---|---|---|---|---|---|---|---|
| `hold_thd` | eac4096 | d_cosim | 136 s | 4.021 | -88.07 | 0.8663 | |
| `hold_thd` | 4e74a55 | kit cells | 469 s | 4.020 | -87.99 | 0.8688 | |
| `testmode_offset` | eac4096 | d_cosim | 62 s | | | | 0.378 |
| `testmode_offset` | trial | kit cells | 216 s | | | | 0.357 |
| `testmode_offset` | 4e74a55 | d_cosim | 58 s | | | | 0.268 |

The sequencer adds 2.5 uW at tt. The two d_cosim runs of `testmode_offset` simulate the same circuit with its lines in another order. From these runs, kit cells in every bench of the harness would take three to three and a half times the CPU of each run, 130 to 160 CPU-minutes more than the 64 that the harness benches took with d_cosim in the clean-clone run of 875c58d, and the sign-off would pass its 200 CPU-minute budget. In `hold_thd` alone its five runs went from 13.5 to 43.4 CPU-minutes and the fault `miller_tenth_hold` from 3.1 to 8.4 (clean-clone runs of 875c58d and 43c98bc, `doc/bench_cpu.rst`).

## Use

The tools are the ones of this machine kind: xschem, Magic, ngspice with d_cosim, Icarus Verilog, Tcl, Yosys, OpenROAD and KLayout with OpenROAD-flow-scripts in `$FLOW_HOME`, ImageMagick for the schematic pictures and the datasheet plots, and `signoff`, the project's sign-off command, which the project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`.

```
make sim    # netlists, the sequencer for d_cosim and as kit cells, and hold_thd at tt with its figures
make model  # the real-number model with its tt defaults under its record testbench
make test   # netlists, layouts, measurement tests, signoff run on every configuration, then signoff/pending
```

`make sim CORNER=ss_cold` runs the main bench at another corner, `signoff sim signoff/awash.toml model --corner tt` fits and runs the model, and `make model_defaults` runs that bench and writes its fit into the model's defaults. `make path_offset_200`, `make -j8 crossings` and `make -j2 feedback_range` run what CI has no time for (`doc/outside_ci.rst`), and `make plots` redraws the layout pictures with KLayout and the schematic pictures with xschem (`make schematic_plots` for these alone). `make datasheet_plots` runs `hold_thd`, `opamp_loop` and `testmode_offset` at tt without mismatch and draws the datasheet's plots from their records (Runs outside CI, section Datasheet plots). `make netlist_check REFERENCE=eac4096` netlists every leaf as it stood at that commit and compares it device by device with the current netlist. The opamp and cmfb schematics were redrawn with wires after eac4096 and pass this check against it. Block benches run one at a time, for example `signoff sim signoff/awash.toml amp_hold --corner ss_cold`.

## Files

| Folder | Content |
|---|---|
| `xschem/` | The seven leaves and the symbol of the whole IP |
| `layout/` | Magic Tcl scripts that draw the opamp and the cmfb into `build/layout/`, and the KLayout script behind the layout pictures in `doc/` (`make plots`) |
| `spice/` | Top level, the cell behind the symbol, next-stage fixture, sequencer co-simulation wrapper |
| `rtl/` | Test-mode sequencer |
| `model/` | Real-number model of the S/H and its record testbench |
| `flow/` | The sequencer's OpenROAD flow: configuration, constraints, the derate chain and the script that runs them |
| `benches/` | S/H benches, their shared harness, block benches in `benches/blocks/`, the model bench's block decks in `benches/model/`, the sequencer's testbench, and the configurations of the crossings and the feedback range in `benches/crossings/` and `benches/beta/` |
| `scripts/` | Tcl measurements run after each bench, the model bench, the reader of the flow's reports, the finger merge of the extracted cells, the netlist comparison, the schematic pictures and the datasheet plots |
| `tests/` | Tests of the measurements and scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | Configuration, the locked limits, and the open list |
| `doc/` | Design review, design notes, the real-number model, runs outside CI and bench CPU times |
