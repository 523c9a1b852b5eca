Design notes
============

Each entry is a failure met while designing, with its cause and the fix that
went in. Figures name the bench and corner that printed them. They are from
schematics unless the entry says that the opamp and cmfb were extracted.

Input switches
--------------

- The connect switch was too weak. A 3 um nfet_01v8 gave 17 kohm at tt and
  about 190 kohm at ss_cold with the gate at 0.45 V, because Vgs was only
  0.69 V before body effect. We moved it to nfet_01v8_lvt and made
  ``hold_switches_tran`` step the far plates to vdd - vin as the opamp does,
  so the gates end near vss as in a real hold. It now reads 687 ohm at
  0.1 V and ss_cold, but 34 kohm while the gate common mode sits at 0.45 V
  at the very start of a hold, so the first nanoseconds of a hold at ss_cold
  depend on how fast the output common mode falls.
- The top plate was over its 10 fF budget at 11.9 fF with a 10 um main
  switch and 2 fF of wiring in each leaf. The main switch is now 9 um and
  each leaf carries 1 fF of wiring on the plate, for 9.1 fF at tt and 9.6 fF
  at ss_cold (``hold_switches_tran``). The main switch's body follows vin
  while it conducts, so only 2.6 fF of that varies with the signal.
- The first leakage bench held the plates at 0.2 V, which left the switch
  at Vgs = -0.2 V and read 0.2 pA. The plates now start at vss, the worst
  case, and read 76 pA differential at ff_hot (``bootstrap_switch_leak``),
  about 0.38 mV over 5 us with the reset switches added.
- ``run`` inside ``.control`` under ``ngspice -b`` ran the transient a second
  time unless the block ends with ``quit``.

Opamp and CMFB
--------------

- A two-pair copy of the input stage as CMFB error amplifier failed: the
  idle pair, with its gates at vss and its drains near 0.6 V, joined the
  ``cmfb`` output to its reference through the floating tail. The error
  amplifier is now one folded pfet pair with a gate switch per path, and its
  gates are reset in the non-overlap gaps.
- With the error pair loaded by nfet diodes at its own source level, the
  pair sat in triode and the CMFB gain was about 17 uS. Folding the error
  amplifier with both drains cascoded fixed it.
- With the CMFB acting on the folding sources, the starved input pair at the
  start of a hold let the sinks win, the first-stage output latched low and
  the outputs stuck at vdd. The CMFB now drives the folding sinks, with a
  fixed sink below the fixed source.
- Parking the Miller plates at vcm pumped the vcm divider to 0.9 to 1.0 V,
  because the plates arrived at vdd every frame, and the mid-rail park
  switches settled 20 to 50 mV short at ss_cold. The Miller capacitor now
  stays on its output through a res_high_po nulling resistor, the idle
  driver gate is parked at vdd, a small hold-phase kick capacitor pulls it
  down at the start of a hold, and the CMFB target comes from a capacitor
  ratio, so every switch works at a rail.
- With one driver gate shared by both output stages of a side, the idle
  Miller capacitor loaded the first stage and the phase margin fell to
  48 deg. Each driver gate now has its own switch from the first stage.
- Switching the tail off in the non-overlap gaps let the first-stage output
  collapse. With the tail on in the gaps, floating input gates were pumped
  about 0.4 V through Cgs, so the gate reset in ``hold_switches`` is driven
  by the complement of the hold phase and covers the gaps.
- A transmission gate in series with the Miller capacitor put a low
  left-half-plane zero in the loop. A fixed poly resistor replaced it.
- A 20 um output pull-up lifted the outputs 117 mV above vdd at turn-off,
  and a 4 um one left the bottom plates 2 % short at ss_cold. It was then
  12 um, and is now 36 um for the held CM (see the whole sample-and-hold).
- Mismatched drain voltages in the CMFB gave up to 39 mV of pair offset.
  Both pair drains and the ``cmfb`` diode are cascoded and the pfet mirrors
  use L = 1 um.
- The AC loop bench read its operating point from leakage with 1 Tohm DC
  paths, 327 mV off the transient. The DC paths are now 100 Mohm on the top
  plates and 10 Mohm on the sense nodes.
- The drawn opamp lowered both margins. With 1.20 pF Miller capacitors the
  clean-clone ``signoff run`` on the extracted cells read 59.3 deg
  differential at ss_cold and 39.1 deg CM at tt, against 60 and 45 deg.
  ``opamp_loop`` on the extracted cells read 67.9 and 46.6 deg at tt with
  1.45 pF (27 um square), and with 1.76 pF (29.5 um square) 73.9 and
  52.6 deg at tt, 74.2 and 56.4 deg at ss_cold, 75.5 and 59.0 deg at
  ff_hot. The Miller capacitors are 1.76 pF. The slower loop moved
  ``hold_thd`` at tt from 3.90 to 4.04 mV sample error and from -84.6 to
  -86.2 dB, and at ss_cold from -87.6 to -76.6 dB THD, all well inside
  their rows.
- The CMFB reference capacitor kicked the sense node about 0.3 V below vss
  at hold end (``undershoot_v``). Driving the sense reset from the
  complement of the hold phase (p2b for path a) instead of the other path's
  phase read -0.30 V at tt and -0.31 V at ss_cold, and raised the held CM
  error at tt from 5 to 23 mV (``hold_thd`` on schematics), so it was not
  kept. A copy of the ``hold_thd`` deck saved at a 50 ps step showed the
  cause. The internal p2 falls in about 0.25 ns and takes the reference
  plate down with it, while the pull-ups that the same edge turns on start
  to lift the outputs only about 0.3 ns later. The sense node reached
  -0.31 V with the outputs still at their held level, and a 1 um reset
  switch cannot carry the displacement current of that edge. The reference
  capacitor of path a is now driven by p1b (p2b for path b), which falls
  3 ns after p2, when the outputs are back at vdd, so the sense node returns
  to its reset level instead of passing below it. The sense reset now runs
  on the path's sampling clock (sa, sb), which ends 2.5 ns before p1 falls,
  so the reference is taken with the outputs at rest at vdd rather than
  during the steering switch's transient (review finding F3). On the
  extracted cells the sense nodes stay above -0.02 V at tt. At ss_cold the
  internal p1 falls after the raw phi2 rise, so the next stage's far-plate
  grounding pulls the floating sense node to -0.12 V before p1b lifts it,
  and this is the lowest node of the row there. At tt and ff_hot the lowest
  node is now a next-stage far plate, at -0.13 V and -0.15 V (``hold_thd``).
- Balancing the CMFB error pair at 0 V (review finding A3) widened the
  corner spread of the held CM. With the reference capacitor equal to one
  sense capacitor and either the mirror at 1.3 or the folding sinks at
  18.6 uA, the pair balanced within 4 mV of 0 V at tt but at -25 to -43 mV
  at ff_hot, against 27 mV and 18 mV with the first cut's ratio of 1.5, so
  the held CM moved 65 mV or more over the three corners. Moving the
  cascode sources down to give the pair more drain headroom at ff_hot did
  not change this, and a regular-Vt pair left its tail source 0.14 V of
  headroom at tt (short runs of the ``hold_thd`` deck on schematics). The
  ratio stays at 1.5, and the reference capacitor is half the sense
  capacitance and 7 percent, which centres the held CM over the corners.
- The error pair grew from 8 to 24 um^2 per device (24 um wide, 1 um
  long), which lowers the pair's own share of the held CM sigma from about
  9 mV to about 6 mV. The whole spread under mismatch is far larger (review
  finding G1, listed). Its
  gate capacitance raises the gain from the pair's balance level to the
  held CM from 1.67 to about 1.85, so the held CM moved 35 mV over corners
  (16.5 mV at ss_cold, 4.0 mV at tt and -18.1 mV at ff_hot, ``hold_thd`` on
  the extracted cells, with the opamp as it was before the switch-well
  change below). At 48 um^2 (32 um by 1.5 um) it moved 43 mV, and at
  48 um by 1 um the pair's tail fell to 0.38 V at ff_hot.
- The held CM under mismatch had a sigma of about 51 mV at tt (eight
  samples of a copy of ``path_offset`` that reads the held CM, extracted
  opamp and cmfb), against about 6 mV from the error pair alone. The CMFB
  output is the folding sink MKR's 20 uA less the pair's branch current,
  mirrored 9.75 times into the opamp's sinks, against a CM gain of only
  0.33 uA per mV, so every current error on that path is magnified. An
  offset budget (a 1 mV gate step on each device of cmfb, bias and the
  opamp's folding path, times the kit's sigma of Vt) gave 49 mV in total,
  38 mV of it from the bias block's pfet M4, which mirrors vbp into the
  vbn diode M5 (19 mV), then MLR, MM, MN, MET and MKR of the cmfb at 8 to
  13 mV each. M4, M5 and its cascode M10 are now three times wider at the
  same current density, and the same eight samples read a sigma of 40.6 mV
  (-76 to +39 mV). The bias block then draws 39.2 uA at ff_hot against its
  40 uA, so it cannot grow further. The rest is spread over the five cmfb
  devices, and the held CM under mismatch stays above the 30 mV of
  ``held_cm`` (review finding G1, row ``held_cm_mismatch`` listed). Three
  attempts are recorded against it: the error pair grown from 8 to
  24 um^2, the cmfb's MN, MLR and MM grown (no change in the spread), and
  the bias mirror M4, M5 and M10 widened threefold (51 to 40.6 mV sigma).
  The 200-sample run at ss_cold has 141 samples within 30 mV and a worst of
  91.2 mV (``doc/outside_ci.rst``). A larger cut needs a CMFB whose output
  is not a small difference of mirrored bias currents.
- The idle driver gate, parked at vdd and kicked up to 1.33 to 1.38 V at
  hold end, forward-biased the drain junction of its switch from x1 (MGAP
  and its three copies), whose well was tied to x1 near 0.6 V. The junction
  sat above 0.5 V for about half of every frame at tt and ff_hot and peaked
  at 0.84 V at tt, 0.97 V at ss_cold and 0.83 V at ff_hot (``hold_thd``
  with the gate and x1 nodes saved). Each switch's well is now tied to its
  own driver gate. The diffusion on x1 then stays within 0.27 V above the
  well at every corner, and the switch has no body effect in hold because
  the gate follows x1. With the wells off x1 the differential margin rose
  by about 1 deg (75.4 deg at ss_cold).
- At ff_hot that junction had carried about 15 uA into x1 (the opamp drew
  624 uA against 609 uA without it in ``amp_hold``, and the parked gates
  sat 26 mV below vdd), and the CMFB had been sinking it. Without it the
  held CM at ff_hot rose from 0.628 to 0.667 V, 41 mV above vdd/2 against
  30 mV (``hold_thd``). The CMFB sinks in the opamp are now 19.5 um instead
  of 20 um, 6.5 times the cmfb diode, and the held CM error reads 25.0 mV
  at ss_cold, 4.7 mV at tt and 27.1 mV at ff_hot. At 19 um it read
  34.6 mV at ss_cold and 11.8 mV at ff_hot. Both ends had less than 5 mV
  of margin with the first cut's CMFB. With the CMFB changes above (sense
  reset on sa and sb, reference capacitor of 8.8 um on the complement of
  the sampling phase, 24 um^2 error pair) the held CM error read 5.6 mV at
  tt, 7.6 mV at ss_cold and 7.8 mV at ff_hot (``hold_thd`` on the extracted
  cells with both changes), and 6.1, 1.6 and 10.5 mV after the bias mirror
  of vbn was widened (clean-clone run of 875c58d).

- The drawn opamp lost its settling at sf_cold (review finding U6):
  ``hold_thd`` read THD -28.9 dB and a 37.5 mV sample error, and
  ``amp_hold`` a 10.9 mV hold error against 2.9 mV at ss_cold, while the
  schematic opamp held to 1.8 mV. The pfet switch that joins x1 to each
  driver gate (MGAP to MGBN) has its source at the driver gate. At sf_cold
  the fast nfet driver sits at 0.58 to 0.59 V and the slow pfet's threshold
  is 0.557 V, so the switch had about 30 mV of overdrive and saturated at
  about 15 uA in the slew. x1p fell to 0.125 V, fp to 0.065 V, and MNKP,
  MNFP and MNCP left saturation. The drawn x1 carried about 100 fF of
  wiring, so its climb back ran past the read. Deleting only x1p's wiring
  from the extracted netlist gave 1.46 mV, deleting only the fn to x1p
  coupling 7.24 mV. An nfet_01v8_lvt of 2 um in parallel with each pfet
  switch, gated by the same path phase, fixed it (1 to 5 um gave the same).
  x1p now bottoms at 0.375 V. With the mirrored routing below, ``amp_hold``
  reads 2.07 mV at sf_cold and 1.84 to 2.32 mV at the other four corners,
  and ``hold_thd`` at sf_cold reads -84.2 dB and 2.95 mV, held CM 11.95 mV
  (extracted opamp and cmfb, ``--at skew_ns=0``, on the tree before the
  shared sampling edge).
- The opamp's spines were ordered by first use, so inan ran beside path b's
  idle tail tb and fn coupled 19.1 fF into x1p (review finding U3). The
  nominal path offset on the extracted core was +0.585 mV at tt. The spines
  now follow an explicit mirrored order with vss shield spines between
  groups, the input spines first and boxed by vss, paired spines of equal
  height, and path b's channel tracks in path a's order. fn to x1p is
  1.24 fF against 1.19 fF for fp to x1n, inan to tb 0.14 fF, and
  ``path_offset`` at tt without mismatch reads +0.061 mV. The drawn opamp
  grew from 46,157 to 62,013 um^2.
- At fs_hot the held CM read 33.2 mV against the 30 mV of ``held_cm``,
  with or without the two changes above (``hold_thd`` at fs_hot). In this
  kit's fs corner the pfets are fast: pfet_01v8_lvt's threshold is about
  0.23 V at fs_hot. The CMFB error pair's tail then sat at 0.42 V and its
  cascoded drains at 0.29 to 0.30 V, so the pair ran in triode with 113 to
  130 mV across each device against 163 to 195 mV needed. With its gain cut,
  the standing imbalance of about 3 uA from the 1.5 mirror ratio put the
  sense gate at 45 mV instead of 25 mV, and the held CM follows about 1.8
  times that level. Three attempts, with the CM error against vdd/2 from
  ``amp_hold`` at tt, ss_cold, ff_hot, sf_cold and fs_hot (first row before):

  .. list-table::
     :header-rows: 1

     * - Change
       - tt
       - ss_cold
       - ff_hot
       - sf_cold
       - fs_hot
     * - none
       - -5.3
       - +0.1
       - +10.3
       - +13.3
       - +30.7
     * - reference capacitors 8.9 um (copies of the deck only)
       - -19.1
       - -12.8
       - -3.4
       - +0.2
       - +16.7
     * - cascodes MXS and MXR 2/1 um, reference capacitors 8.73 um
       - -7.3
       - -1.4
       - -4.0
       - +8.7
       - +5.2
     * - the same, MM 10.5 um (mirror ratio 1.31), reference capacitors 8.45 um
       - -3.2
       - +0.5
       - -1.1
       - +8.5
       - -1.7

  Re-centring alone kept the 36 mV spread over the corners. The long
  cascodes took the pair out of triode, but its extra gain cut the CM loop's
  margin at ff_hot to 46.9 deg. The last row is kept: the pair balances
  within 5 mV of vss at every corner, ``hold_thd`` reads a held CM of 3.49,
  0.90, 2.30, 9.79 and 1.79 mV, and the CM loop's worst margin rose at every
  corner (51.3 deg at ff_hot, 49.6 before). THD at fs_hot fell from -67.2 to
  -64.8 dB as the CM came down, which points to the opamp's low-side
  headroom at fs. Over 8 mismatch samples of ``path_offset`` at ss_cold the
  held CM moved from 4 to 5 samples past 30 mV (worst 82.5 to 49.5 mV), no
  change within 8 samples. Review finding A3, that balancing the pair
  widens the spread over corners, no longer holds with the pair out of
  triode. Runs on the extracted opamp and cmfb, ``--at skew_ns=0``.

Bias start-up
-------------

- At power-up the held CM of both paths sat near vss for about five frames
  (review finding G2). vbp falls to its level in 300 to 450 ns, because
  the 5 uA of M3 discharges the gates of every pfet source on it, and the
  cascode bias vbnc, fed by M8 from the same vbp into 1 pF, lagged further.
  Until vbnc rose, M10 was off and M4 pulled vbn to vdd (1.13 V at ss_cold
  for 200 ns), which turned every sink fully on (``power_up`` with the bias
  nodes saved). Three attempts:

  - An nfet_01v8 diode from vbn to vbnc, 1 um by 0.5 um. Body effect held
    it near threshold and vbn still reached 1.13 V.
  - The same in nfet_01v8_lvt, 4 um. vbn still reached 1.12 V, and the CM
    recovered one frame earlier.
  - A pfet_01v8_lvt diode from vbn to vbnc in its own well on vbn, 4 um by
    0.5 um, and C3 cut from 1 pF to 0.25 pF. vbnc now follows within about
    100 ns and one hold per path collapses (0.09 V at 397 ns at ss_cold,
    0.08 V at 297 ns at tt, 0.06 V at 197 ns at ff_hot) before the CM
    holds. ``settle_us`` fell from 0.45 to 0.30 us at tt, from 0.55 to
    0.40 us at ss_cold and from 0.35 to 0.20 us at ff_hot (clean-clone run
    of 43c98bc). In steady state vbn
    lies 0.20 V below vbnc at ss_cold and 0.23 V at ff_hot, so the clamp is
    off. ``hold_thd`` at tt and ss_cold moved by at most 0.5 dB of THD and
    0.01 mV of sample error. The CM loop lost about 1.5 deg of margin (52.4
    deg at tt, 51.7 deg at ff_hot).

  The remaining collapse follows vbp, which only a start-up circuit on the
  reference would speed, and G2 stays listed.

Clocks and sequencer
--------------------

- The kit's inv_16 as final phase driver gave a 1.36 ns p1 rise at tt,
  because its high-threshold pfets are weak at 1.2 V, and a 0.48 ns fall at
  ss_cold. The final and pre-driver stages are now drawn from pfet_01v8 and
  nfet_01v8 (96 um and 32 um on p1, p1b, p2 and p2b).
- The sab final stage built from inv_12 rose in 2.5 ns at ss_cold. It has
  its own transistor pair now.
- The adc_bridge band between in_low and in_high made every falling clock
  edge read 1, x, 0 inside Icarus, two negative edges, so entry came one
  edge early. Both thresholds are vdd/2.
- Each path's sampling edge left ``phi_sg`` through its own nand, hvt
  inverters and final stage, and each path's switches through their own
  discharge (review finding U1). Over 30 mismatch samples at ss_cold path
  b's turn-off less path a's read -219 to +399 ps (``sampling_skew`` on the
  old driver), where 145 ps already puts the fs/2 - fin spur at -60 dBc.
  Swapping the hvt devices for standard Vt only took the sigma from 151 to
  125 ps. The phase driver now has one shared chain of seven inverters from
  ``phi_sg`` to ``discharge``, high while ``phi_sg`` is low, and every
  bootstrap switch has a 4 um nfet (M13) from the node below its vdd-gated
  M11 to vss on that net. The per-path clocks only select. sa is a nand3 of
  the interlocked path phase and an early and a late tap of the shared
  chain, so it lets go of the boosted gate 0.37 to 1.08 ns before the shared
  edge and connects it again only after the discharge has fallen. sab
  follows the path phase, so the idle switch is clamped while the other
  path tracks, and it rises 3 to 5 ns after the gate is off. The same 30
  samples read -17.9 to +19.9 ps (sigma 10.1 ps). The aperture at tt grew
  from 0.56 to 1.26 ns with the longer chain, and ``hold_thd`` at tt read
  -90.5 dB and 4.04 mV against -87.6 dB and 4.01 mV before (schematic
  switches and driver, extracted opamp and cmfb).
- Single turn-off edges in the skew bench moved by 10 to 60 ps with the time
  step at reltol 1e-4, because each skew is the difference of two edges
  50 ns apart. The bench runs at reltol 5e-5 with gear, and still shows up
  to about 7 ps of numerical noise (-7.1 ps at sf_cold, where the circuit is
  symmetric).
- A forced phase gated before the OR races the clock gate's output against
  the force latch at resume. The OR with the held force comes first, then
  the clock gate, so the raw phase is already high when the force falls.

Benches
-------

- A ``.control`` block that calls ``run`` under ``ngspice -b`` runs the
  transient twice and the second pass's measures fail. Every deck ends its
  control block with ``quit``.
- The sparse solver took six times longer than KLU on the whole S/H, so the
  transient benches set ``.options klu``. The noise bench does not, because
  KLU breaks ``.noise``.
- A mismatch sample of ``testmode_droop`` at ff_hot stopped on "Timestep
  too small" at 456 ns, 0.028 ps before the end of a phi_s edge, and the
  held runs of path b took 878 CPU-s against 85 s for path a. Both came
  from the co-simulated sequencer's dac_bridge outputs driving the kit
  buffers while run1 and force1 are held high. No S/H node was at fault.
  Identical PWL ramps in place of the bridge outputs passed and took 25,770
  Newton iterations over the first 1.2 us against 84,759. The droop bench
  now simulates the flow's synthesised sequencer as kit cells, as
  ``hold_thd`` does. Every run of ``--samples 2 --seed 7`` at ff_hot
  finishes (0.004 to 0.047 mV of droop) at about 450 to 530 CPU-s a run.
  ``minbreak`` of 0.1 ps also let the failing sample finish, but left path b
  slow and is only a step-control setting, so it was not kept.
- A B source written as ``v = {1 - hold_path} * (...)`` evaluated to the
  constant in braces alone, so the droop bench first recorded a flat 1 V.
  The weights are now parameters used by name inside the expression.

Whole sample-and-hold
---------------------

- The path offset has too little margin. On the extracted opamp and cmfb
  with fingers merged, the 200-sample ``path_offset`` run at ss_cold
  (``make path_offset_200``) read a mean of 0.61 mV and a sigma of
  2.07 mV, and sample 26, one of the 30 that CI runs, read 9.18 mV against
  8 mV. The next worst of those 30 is 5.89 mV. The sigma is set by the
  pfet_01v8_lvt input pairs (10.9 mV um, 300 um^2 each) divided by the
  feedback factor, 0.54, as the opamp schematic's comment predicts
  (2.3 mV). We made three attempts:

  - The design as it stands, 9.18 mV (above).
  - Regular-Vt pfet_01v8 pairs (5.9 mV um) ran out of tail headroom at
    ss_cold, where the paths held 0.07 to 0.16 V for a 0.2 V input
    (``path_offset``, 30 samples).
  - 2 pF sampling capacitors raised the feedback factor to 0.70. The same
    30 samples read -1.67 to 6.68 mV, and 200 samples a sigma of 1.51 mV
    with none outside 8 mV. The sample error at tt fell from 4.04 to
    1.98 mV and every margin held (``hold_thd`` and ``opamp_loop`` at the
    three corners, run in a copy of the project with the capacitors
    changed). The specification sets four 1 pF sampling capacitors,
    so this was not kept.

  At 1 pF the pair's area is within 5 % of the optimum, where its gate
  capacitance equals the sampling capacitor, so a larger pair cannot close
  the gap, and the regular-Vt pair needs a tail that the 1.14 V supply
  cannot give. The row is listed with its figure. Note that the
  clean-clone run before the fingers were merged read 4.47 mV worst over
  the same 30 seeds, because the unmerged netlist draws one mismatch value
  per finger and the merged one one per device. The spread is the same,
  but every sample's draw differs, so that run does not clear the design.
  The same holds the other way now. Once the bias mirror of vbn had three
  fingers (see the held CM under mismatch below), CI's 30 samples drew
  other values and read -2.62 to 6.77 mV, so the row passes. The
  200-sample yield above is from the design before that change and was not
  run again, so the yield of the present design is not known.
- The first top level reset the idle input gates on the path's sampling
  phase, as the plan drew it. With the tail on in the non-overlap gaps the
  gates floated there, and ``hold_thd`` at tt read -64.2 dB THD and 2.5 mV
  sample error. Driving the reset from the complement of the hold phase
  gave -90.0 dB and 3.0 mV in the same bench.
- The output CM at the start of each hold settles slower than its budget:
  ``cm_settle_ns`` is 40.2 ns at tt, 41.2 ns at ss_cold and 44.0 ns at
  ff_hot against 15 ns (``hold_thd`` in the clean-clone run of 875c58d). At tt the
  internal p2 rises 2.5 ns after the raw phase, and the outputs fall from
  vdd and land within 5 mV of the final CM 4 ns into the hold. The CM then
  dips about 30 mV by 11 ns while the differential output settles, because
  the falling output is pulled by its nfet driver and the rising one only
  by the fixed pfet source. The CM loop (21 MHz crossover, 54 deg) brings
  it back with an overshoot of about 4 mV near 30 ns, which stays above
  1 mV until about 41 ns. At ss_cold the internal p2 rises 7.5 ns late and
  the differential output slews for about 12 ns, so the CM is still 50 mV
  high 15 ns into the hold. At ff_hot it lands about 110 mV low and needs
  40 ns to return. The sample error is not hurt yet (4.3 mV worst), because
  the output is read 46 ns into the hold. Three attempts on the output
  stage, each in a copy with the layout changed to match and the CMFB sinks
  still at 20 um:

  - Kick capacitors of 8.5 um instead of 6 um read 42.9 ns at tt, 43.7 ns
    at ss_cold and 45.0 ns at ff_hot. The larger kick landed the CM 94 mV
    low at tt. Where the CM lands follows the driver's Vgs, which is high
    at ss_cold where the CMFB target is low, and the reverse at ff_hot, so
    no fixed kick lands well at every corner.
  - Miller capacitors of 26 um (1.37 pF), with the kick scaled to 5.3 um,
    read 41.4 ns at tt, and the CM margin fell to 44.3 deg at tt.
  - Source pfets of 320 um instead of 288 um cut the dip from 31 to 25 mV
    and read 40.9 ns at tt and 44.9 ns at ss_cold, while the opamp drew
    595 uA at tt and 645 uA at ff_hot (``amp_hold``), over its 600 uA.

  At ss_cold the CM would have to be within 1 mV about 7.5 ns after the
  internal hold starts, which the slewing class-A stage cannot do. Meeting
  the row needs a much faster CM loop or an output stage that drives both
  directions.
- A faster CMFB does not bring ``cm_settle`` near 15 ns. At tt the output
  CM falls from vdd to within about 30 mV of its final value in 4 ns, then
  dips about 40 mV below it while the differential output settles, because
  the class-A stages pull down faster than they pull up, and recovers with
  a time constant of 6 to 8 ns. We made three attempts on schematics at tt
  (``hold_thd`` and ``opamp_loop``), against 32.6 ns, 23.2 MHz and 63.5 deg
  for the design as it stands on schematics:

  - Error pair tail at 25 uA and folding sinks at 22.5 uA, the same balance
    with 25 % more transconductance: 30.0 ns, 26.2 MHz, 60.8 deg.
  - Tail at 30 uA and sinks at 25 uA, past the 60 uA budget: 28.6 ns,
    28.9 MHz, 58.7 deg.
  - The same with 300 fF sense capacitors: 27.4 ns, 30.4 MHz, 57.4 deg.

  The extracted loop has about 11 deg less CM margin than the schematic one
  (52.7 deg at tt), so the last attempt would leave about 46 deg for a
  settling time 16 % shorter. None was kept, and the row is listed.
- ``droop_mv`` at first read 1.8 mV for both paths at ff_hot. The held
  value itself moved 0.05 mV in 5 us; the rest was the next stage's own
  clock grounding and releasing its far plate every frame, a kick that the
  loop recovers within the frame and that an any-instant maximum caught.
  The droop is now read once per frame, 44 ns after each rise of the held
  phase, and the kick is printed apart as ``ripple_mv`` (1.9 mV).
- ``hold_thd`` at ff_hot ran past the default 30-minute limit of a run and
  gave no figure. The S/H benches now set their own limits.
- ``power_up`` at ff_hot crawled through the supply ramp with every
  capacitor empty. A 47 ns stretch of the ramp took 4 CPU-minutes and 4,479
  time points, and the step fell to 0.16 ps between 44 and 47 ns, where vdd
  passes about 0.45 V, with no node oscillating. The same stretch took 1 s
  and 106 points with the sequencer's co-simulation replaced by resistors to
  the rails, and it still crawled with only the ``dac_bridge`` outputs kept
  (constant inputs, or 100 ohm in series), so the XSPICE bridge that drives
  the sequencer's output cells while their supply ramps is the cause. With
  ``xtrtol`` 7, the 1 ns step and the drawn phase-driver devices the whole
  run at ff_hot finished in about 8 minutes and read 0.40 us in the
  clean-clone run of the extracted cells.
- Every hold ended with the whole output network floating and kicked below
  vss: at tt the outputs reached -0.12 V, the top plates -0.35 V, the CMFB
  sense nodes -0.66 V and the far plates -0.48 V (``hold_thd`` at tt). The
  phase driver switches p2b one inverter ahead of p2, so the steering
  switch took the pfet source away before the nfet driver let go, and with
  the sampling capacitor's top plate, the far plate and the sense node all
  floating, 50 fC was enough to pull the outputs to vss. The steering
  switches now turn off on the other path's phase and the pull-ups stay on
  from hold end to hold start. In a 620 ns run at tt the outputs stayed
  above 0.14 V and the top plates above -0.15 V. The CMFB reference
  capacitor still kicks the sense node to about -0.4 V at hold end.
- With the fixture on the raw phases, the next stage grounds its far plates
  about 3 ns before the sense reset ends at ss_cold, and a 12 um pull-up had
  brought the outputs back only to 1.05 V by then. The held CM sat at
  0.45 V, 111 mV low (``hold_thd`` at ss_cold). At 24 um it read 0.535 V and
  at 36 um 0.559 V in 520 ns runs at ss_cold. The pull-ups are 36 um. The
  held CM error then read 5.0 mV at tt, 15.8 mV at ss_cold and 5.6 mV at
  ff_hot (``hold_thd`` on the extracted opamp and cmfb), and with the later
  CMFB, switch-well and bias changes it reads 1.6 to 10.5 mV (clean-clone
  run of 875c58d).
- A next-stage clock 8 ns later than the raw phase kept the next stage off
  the parked outputs, but left its far plates floating while the hold
  output fell from vdd, down to -0.43 V at ff_hot, and a 200 ns stretch of
  ``path_offset`` at ss_cold took 3 CPU-minutes with about 32 Newton
  iterations a point, against 15 s with the fixture on the raw phases. The
  fixture follows the raw phases.

Simulation cost
---------------

- The phase driver's kit inv_8 and inv_16 were drawn as single devices with
  the cells' own finger widths (0.65 um nfet, 1.0 um hvt pfet, 8 and 16
  fingers). A 400 ns stretch of ``hold_thd`` at tt did not finish in 14
  CPU-minutes against 2.2 with the kit cells. ngspice's model check, when
  not suppressed, refuses the nfet bin that this finger width selects with
  more than one finger (negative mobility at 70 C). With the fingers halved
  in number and doubled in width (1.3 um and 2.0 um) the same stretch took
  45 s.
- ``xtrtol`` 7 (the trtol that ngspice uses without XSPICE devices), a 1 ns
  maximum step and the merged fingers together took ``hold_thd`` at tt
  from 18.0 to 5.0 CPU-minutes a run. Figures of the two runs at tt: sample
  error 3.031 and 3.035 mV, THD -90.0 and -89.65 dB, aperture 0.19 and
  0.17 ns, power 0.809 mW both, and the 72 held values from the first full
  frame (0.1 us) agreed within 0.13 mV. The baseline run used trtol 1 and a
  0.1 ns step, the tighter numerics.
- Magic extracts every finger as its own transistor: 286 in the opamp and
  41 in the cmfb, against 43 and 24 instances in the schematics, and the
  extracted cells doubled the cost of every S/H run. The S/H now simulates
  signoff's extraction with the parallel fingers of each device merged
  into one instance (``scripts/merge_fingers.tcl``, 57 and 27 instances).
  Three ``hold_thd`` runs at tt took 250 s each unmerged and 153 s merged,
  with six and five runs sharing the cores, and gave 4.042 mV sample error
  both, -86.22 and -86.15 dB THD and -100.4 and -100.6 dBc skew spur.
  ``opamp_loop`` at tt agreed to four digits.
- The first merged netlist gave each merged instance the mismatch of a
  single finger, because the kit's models scale their mismatch by
  1/sqrt(w l mult) and ngspice's ``m`` does not enter it. The 200-sample
  ``path_offset`` run at ss_cold read offsets from -20.0 to +22.0 mV, and 28
  samples held a path more than 20 mV from its input, against a worst
  4.47 mV over 30 samples unmerged. Each merged instance now also carries
  ``mult`` equal to its finger count, and a test checks it.

Measurements
------------

- The planted Miller capacitor at a tenth of its size is not caught by
  ``diff_loop_pm``. The hold loop latches in the transient of
  ``opamp_loop`` (outputs at 0.11 V, gates at -0.32 V at tt), so the bench
  finds no hold operating point for its AC run and prints no margin, and
  signoff counts a row with no value as no catch. At a third the loop
  latches at ss_cold only (27 deg at tt, 38 deg at ff_hot). At half it
  holds at every corner and reads 45 to 54 deg, which fails the row. All
  three stay as faults, the first two listed as misses. The latch at a tenth
  is plain in the held samples, so the same patch is planted a second time
  against ``sample_error_typical`` (``miller_tenth_hold``), where
  ``hold_thd`` at tt read 182 mV against 10 mV.
- After the CMFB clocking and the switch wells changed, the planted Miller
  capacitor at half its size is no longer caught. It reads 46.8 to 47.0 deg
  at tt and ss_cold, which fails ``diff_loop_pm``, but at ff_hot its CM loop
  still rings by about 30 mV when ``opamp_loop`` reads the hold levels
  (0.614 to 0.678 V on one output between 375 and 397 ns), so the AC point
  lies 6.6 to 7.2 mV from them and the bench gives no margin there. The
  same happens at a third at tt and ff_hot. Reading the hold levels as an
  average would hide a loop that does not settle, so the bench was left as
  it is and both faults are listed misses. Note that the good design's AC
  point lies about 3 mV from its hold levels at ff_hot, against the bench's
  5 mV, from junction leakage through the 100 Mohm DC paths.
- ``opamp_loop`` now prints its margins at the equilibrium that the held
  charge sets, and its distance from the transient's hold levels is a
  figure of its own, held to 5 mV by the project rows ``loop_op_point`` and
  ``loop_op_point_full_scale``. An AC point off the hold levels still fails
  CI, but through those rows, so a loop that rings or latches when the
  levels are read shows its margin instead of none. With the Miller
  capacitors at half, ``opamp_loop`` at ff_hot reads 52.9 deg differential
  and 26.1 deg CM with the AC point 6.6 mV off (path a), and at a tenth
  -18.2 deg at tt and -9.2 deg at ff_hot with the AC point 260 to 270 mV
  off, where the loop has latched (``signoff sim`` of ``opamp_loop`` on a
  patched copy). The good design's AC point now lies 0.7 to 1.6 mV from its
  hold levels at every corner, down from about 3 mV at ff_hot before the
  switch wells moved off x1.
- A droop window that opens at the phase's rise crossing read the phase
  a rounding error below the threshold there (about 6e-14 V in the test
  record), and stopped ``hold_droop`` at ff_hot for path b in a
  clean-clone run. The opening instant may now sit up to 1 nV below the
  threshold, and a test covers that rounding.

- The droop window's check that the hold phase stays high read the phase
  as low at 352.36 ns in the clean-clone run (``hold_droop`` at ff_hot,
  ``hold_path`` 0), because the window opened exactly at the phase's own
  rise and the check asked the opening instant to lie strictly above the
  level. The opening instant now only has to reach the level, with tests
  for a window that opens at the rise and one that opens before it.
