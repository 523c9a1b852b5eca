Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. Each finding below was worked as a concrete failing
case, and the plan was fixed before the first circuit. A second reading of the
plan added cases S1 to S3. The table keeps each finding with the run or row
that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The path offset appears at the output multiplied by 1/beta. With 90 um^2
       input devices and beta 0.65 the output sigma was 3.5 mV, so only about
       half of all 30-sample runs at ss_cold stay within 8 mV.
     - high
     - Offset budgeted at the output, sigma = 2 A / (beta sqrt(W L)). Input
       devices near 300 um^2 in weak or moderate inversion. The expected
       sigma stands beside the input devices in the opamp schematic.
     - ``path_offset`` row, 30 samples at ss_cold in CI
   * - R2
     - Each hold starts with a common-mode step. Outputs at vdd and Miller
       capacitors charged to vdd leave the tail starved at ss_cold, and a
       split that met every small-signal number took 37 of 46 ns to turn on.
     - high
     - Idle driver gates parked at a replica bias and Miller output plates at
       vcm. The CMFB sets the first-stage folding current.
     - ``hold_thd`` prints ``cm_settle_ns``; ``sample_error`` at every corner;
       ``power_up``
   * - R3
     - A resume at the 95 ns phi_s edge reaches the phi2 force latch after it
       closes at the slow corner, so phi1 and phi2 overlap for 47 ns and path
       b loses its first sample.
     - high
     - Entry and resume in one step at the phi_s edge inside the held path's
       own sampling phase, a non-overlap interlock in ``phase_driver`` and a
       synchronised release of rst_n.
     - ``testmode_offset`` through entry, freeze and resume for both paths,
       with ``first_sample_error_mv``; ``phase_testmode`` block bench
   * - R4
     - About 10 fF on each top plate gives a 1 % gain error, 5 mV at the
       0.5 V peak, which the first 5 mV main-function bar had no room for.
     - medium
     - C_tp kept within 10 fF. The main-function rows are 10 mV at tt and
       15 mV at every corner.
     - ``sample_error_typical`` and ``sample_error`` rows
   * - R5
     - The top plates, gates and CMFB sense nodes of the AC loop bench are
       capacitive only, so its operating point comes from leakage.
     - medium
     - Bench-only DC paths set to the transient's hold levels and an
       injection probe. The AC point's distance from the hold levels is a
       figure held to 5 mV by rows of its own.
     - ``diff_loop_pm``, ``cm_loop_pm``, ``loop_op_point`` and
       ``loop_op_point_full_scale`` rows
   * - R6
     - The boosted gate reaches vin + 0.9 vdd, about 2.0 V, against a bulk at
       vss.
     - low
     - The limit is Vgs, Vgd and Vds within 1.95 V on every device.
     - ``hold_thd`` prints ``stress_v`` at every corner
   * - R7
     - ``power_mw`` can leave out the sequencer in d_cosim and can include the
       bench current.
     - low
     - The bench current has its own source. The README states what the
       figure leaves out.
     - ``power`` row
   * - R8
     - The noise budget left out the reset noise of the gate node.
     - low
     - Reset noise and a Cc line in the noise budget.
     - ``snr_estimate`` stretch row
   * - R9
     - The slowest kit Liberty is ss at 1.28 V and -40 C, above the 1.14 V
       supply.
     - medium
     - The flow's slow corner adds a late derate from a kit cell chain
       simulated at ss, 1.14 V, 0 C against ss, 1.28 V, -40 C.
     - ``sequencer_setup_slack`` row (the flow is not built yet)
   * - S1
     - ``droop_mv`` as a signed change passes any droop of the wrong sign:
       a path holding +0.5 V that leaks to 490 mV gives -10 mV.
     - high
     - ``droop_mv`` is the largest absolute deviation from the 0.3 us value
       up to 5.3 us. Path a is frozen on a positive and path b on a negative
       full-scale input.
     - ``hold_droop`` row; falling and rising cases in
       ``tests/test_measure.tcl``
   * - S2
     - Parking the idle output stage needs switches in series with the
       Miller capacitor and at the driver gate that sit near mid-rail, with
       about 0.57 V of gate drive at ss_cold.
     - medium
     - The Miller capacitor is no longer switched (see the amplifier change
       below). The driver-gate switch from the first stage reads 2.5 kohm at
       ss_cold with x1 at its hold level of 0.65 V, 3.9 kohm at 0.60 V and
       6.8 kohm at 0.55 V. It lies between x1 and the driver gate, outside
       the Miller path, so the nulling zero is set by the 1.1 kohm resistor
       and the driver alone. With x1 it adds a pole near 300 to 500 MHz, and
       doubling the switch gained 0.9 deg differential and 0.7 deg CM margin
       at ss_cold, so the switch costs under 2 deg.
     - ``diff_loop_pm`` and ``cm_loop_pm`` at ss_cold
   * - S3
     - A phase that reaches a latch one pulse late on resume leaves the first
       sample stale, and a zero differential input hides it.
     - high
     - The input is stepped while a path is frozen, so the first sample after
       resume must follow the new input.
     - ``testmode_offset`` prints ``first_sample_error_mv`` for both paths

Amplifier change
----------------

The first transistor cut of the amplifier departed from the plan in four
ways, and the change was reviewed by reading before it was kept:

- The idle driver gate is parked at vdd, not at a replica bias, and a small
  capacitor driven by the hold phase kicks it down when the hold starts.
- The Miller capacitor stays on its output through a res_high_po nulling
  resistor, so no switch in the compensation carries a mid-rail level. The
  ``vcm`` port of ``opamp`` and ``cmfb`` is kept but unused.
- The CMFB error amplifier is one folded pfet pair with a gate switch per
  path, and a capacitor ratio sets its target.
- The tail switches stay on in the non-overlap gaps, so the ``sample``
  input of ``hold_switches`` is driven by the complement of the path's hold
  phase (p2b for path a, p1b for path b), not by its sampling phase.

The review found all four sound in structure and showed the faults below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A1
     - At ss, 1.14 V, 0 C with low resistors and capacitors the nulling
       zero moves from 115 MHz to 216 MHz while the crossover rises to
       54 MHz, so the differential margin falls to about 54 to 57 deg and the
       CM margin to about 43 deg, below both rows. The CI corners pair slow
       devices with high passives, the easy pairing.
     - high
     - The nulling resistor was kept, and the Miller capacitors grew to
       1.76 pF. At this crossing the extracted loops read at worst
       67.0 deg differential and 48.3 deg CM, over both paths at zero and
       full-scale output (``make crossings``), so both rows hold, the CM
       one by 3.3 deg.
     - ``opamp_loop`` at the crossings (``doc/outside_ci.rst``)
   * - A2
     - The output CM at the start of a hold lands where the charge on the
       parked driver gate puts it, 0.36 to 0.49 V against a final 0.59 to
       0.62 V, and the kick capacitor pushes it further down. A CM loop with
       a 5 to 8 ns time constant cannot then settle to 1 mV within 15 ns.
     - medium
     - Open. At tt the CM now lands within a few mV of its final value
       4 ns into the hold, then dips about 30 mV while the differential
       output settles and recovers through the CM loop. The attempts with
       the kick capacitor, the Miller capacitor and the source current are
       in the design notes.
     - ``hold_thd`` prints ``cm_settle_ns`` (40 ns at tt)
   * - A3
     - The CMFB target is 0.469 vdd plus 1.67 times the error pair's input
       level at balance (18 to 35 mV), so the CM moves 28 mV over corners,
       and the 8 um^2 error pair adds about 10 mV sigma. At ss_cold the
       full-scale top side reaches 0.87 V at +3 sigma, past the 0.82 V of
       checked swing.
     - medium
     - A pair balanced at 0 V spread the held CM over 65 mV of the three
       corners, so the ratio stays at 1.5 and the reference capacitor
       centres the target. The pair is 24 um^2, which lowers the sigma to
       about 6 mV, and a 48 um^2 pair widened the corner spread again. With
       the opamp's switch-well change and the wider bias mirror of vbn
       (G1) the held CM error is 6.1 mV at tt, 1.6 mV at ss_cold and
       10.5 mV at ff_hot (see the design notes).
     - ``held_cm``, ``thd_corners`` and ``sample_error`` at every corner
   * - A4
     - At a feedback factor of 1 the margin falls to about 47 to 50 deg, and
       at 0.3 the ff_hot gain of 59 dB leaves about 0.4 % static error, so
       the opamp does not yet carry a later pipeline stage over 0.3 to 1.
     - low
     - A bench closes the extracted hold loop with a capacitor network at
       beta 0.3 and 0.99. At 0.99 the differential margin is 50.8 deg at
       worst (tt), so a later stage near beta 1 is stable but less damped
       than the S/H's own loop, which holds 60 deg. At 0.3 the static error
       is at most 0.093 %, because the opamp's gain at ff_hot rose from
       58.7 to 71.6 dB once the driver-gate switch wells stopped leaking
       into the first stage (T5).
     - ``opamp_beta_loop`` at beta 0.3 and 1 (``make feedback_range``,
       ``doc/outside_ci.rst``)

The review also checked test-mode droop (set by the input switches), the
held CMFB sense node in test mode (about 2 mV of CM drift over 5 us, none
differential) and power-up with every capacitor empty, and found them sound.

Review of the first transistor cut
----------------------------------

The landed first cut was reviewed on its schematics, benches, tests and open
list, with each case shown by a run or a computation. The repairs and the
runs that now cover them are below. Figures name their run in
``doc/design_notes.rst`` and the README.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The next stage grounded its far plates on raw phi2 while internal p1
       still held path a in sampling, knocking the parked outputs down just
       as the CMFB sense reset ended. The held CM sat 125 mV low at ss_cold.
     - high
     - The output pull-ups now stay on from the end of a hold to the start
       of the next one (gated by p2 for path a) and are 36 um, so the
       outputs are back at vdd before the sense reset ends at ss_cold. The
       held CM error was then 5.0 to 15.8 mV over tt, ss_cold and ff_hot,
       and is 1.6 to 10.5 mV with the CMFB changes of F3, F4 and A3. The
       interface timing is in the README: the next stage may ground its
       far plates from the rise of the raw hold phase and samples on its
       fall. The sense reset now ends on sa/sb (F3).
     - project row ``held_cm`` at every corner
   * - T2
     - Every hold ended with the output network floating and kicked about
       0.45 V below vss (outputs -0.26 V, top plates -0.49 V, sense nodes
       -0.64 V, far plates -0.48 V at ss_cold).
     - high
     - The steering switches now turn off on the other path's phase (p1
       for path a), so at hold end the nfet driver lets go before its pfet
       source, and the pull-up takes the output up at once. The outputs
       stay above 0.15 V, the top plates above -0.09 V and the far plates
       above -0.16 V at every corner. With the reference capacitor on the
       complement of the sampling phase (F4) the row reads -0.13 V at tt,
       -0.12 V at ss_cold and -0.15 V at ff_hot.
     - project row ``undershoot_v`` at every corner
   * - T3
     - The compensation fails both stability rows at the passives crossing,
       and the AC bench sat at a CM the whole circuit does not reach.
     - high
     - The AC bench takes its hold levels from a transient at its own
       corner. The Miller capacitors are 1.76 pF, and the extracted loops
       read 74.3 to 75.5 deg differential and 52.4 to 58.1 deg CM at the
       three corners, and 74.5 to 75.4 deg and 52.8 to 57.7 deg with a
       0.5 V held output. The crossings are in ``doc/outside_ci.rst``.
     - ``diff_loop_pm``, ``cm_loop_pm`` and their full-scale rows; the
       crossings
   * - T4
     - The hold CM lands far from its target and settles 40 ns into a
       39 ns hold at ss_cold.
     - medium
     - Open. ``cm_settle_ns`` is 40 to 44 ns, see A2.
     - project row ``cm_settle`` at every corner
   * - T5
     - The parked driver gate reaches 1.25 to 1.29 V and forward-biases the
       drain-to-well junction of MGAP.
     - medium
     - The well of each driver-gate switch now sits on its own driver gate,
       which is parked at vdd and follows x1 in hold. The switch's diffusion
       on x1 then lies at most 0.27 V above its well, against 0.84 V at tt,
       0.97 V at ss_cold and 0.83 V at ff_hot with the well on x1, and the
       body effect in hold is unchanged. A kick capacitor driven by p1b
       had made it worse (F2 below) and was not kept.
     - ``hold_thd`` with the gate and x1 nodes saved
   * - T6
     - ``opamp_loop`` printed 180 deg plus the phase at the first unity
       crossing, so a latch read 245.5 deg.
     - high
     - The margin arithmetic moved into ``scripts/measure.tcl``. It prints no
       margin unless the low-frequency loop gain has the sign of negative
       feedback, and the crossing is interpolated in log frequency.
     - measurement tests (inverted two-pole loop must fail)
   * - T7
     - The droop row passed when the selected path never held.
     - high
     - ``post_testmode_droop`` fails unless the hold phase stays high over
       the whole window and the held value is within 15 mV of the forced
       input.
     - measurement tests; ``hold_droop``
   * - T8
     - Rows 4 and 6 were measured at zero input, so a dead path passed.
     - high
     - ``path_offset`` and ``testmode_offset`` sample +0.2 V differential on
       both paths and fail when either path's held value is more than
       20 mV from its input.
     - ``path_offset``, ``testmode_offset``; measurement tests
   * - T9
     - Changing ``frame_droop`` to return the last read passed every test,
       and the logic in the post scripts had none.
     - medium
     - The post scripts only read records and call procedures. 42 hand
       mutations of the procedures that pick a worst were each caught by a
       test.
     - measurement tests (174)
   * - T10
     - At ``skew_ns`` -1 path a was read at 97 ns, the instant the next
       stage's switch opens, and the spur read -57.7 dBc.
     - high
     - Each held value is read 1 ns before the fall of the raw hold phase
       found in the record, the next stage's own sampling edge.
     - ``skew_spur`` at -1 and +1
   * - T11
     - A clean-clone ``.ci/run`` took 127 minutes and 765 CPU-minutes.
     - high
     - ``xtrtol`` 7, a 1 ns maximum step, and the phase driver's kit
       inverters drawn as single fingered devices. ``hold_thd`` at tt fell
       from 18 to 5 CPU-minutes a run with the same figures. The extracted
       opamp and cmfb are simulated with each device's fingers merged into
       one instance, which keeps their mismatch (see the design notes).
     - ``doc/bench_cpu.rst``; over the budget again with the kit-cell
       sequencer, listed as ``review_cpu_budget``
   * - T12
     - ``first_sample_error_mv`` counted each path's own offset.
     - medium
     - It compares the first sample after each resume with the same path's
       next sample at the same input.
     - ``resume_first_sample`` in the mismatch run

Output stage phase change
-------------------------

The T2 repair changed which phases gate the output stage, so it was reviewed
by reading before it was kept. The review worked edge order at every corner,
test mode, power-up and the CMFB reference.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - A next-stage clock delayed 8 ns after the raw phase, tried for T1,
       leaves the far plates floating while the hold output falls from vdd,
       down to -0.43 V at ff_hot. The internal p2 rise lags the raw one by
       6.9 ns at ss_cold, so the 8 ns had 1.1 ns of margin.
     - high
     - The delayed clock was dropped and the fixture follows the raw
       phases again.
     - ``undershoot_v``
   * - F2
     - The kick capacitor driven by p1b lands on a parked, floating driver
       gate, which reaches 1.6 V and forward-biases MGAP's junction by
       0.72 V at ff_hot.
     - high
     - Not kept. The kick capacitor is driven by the hold phase as before.
     - ``undershoot_v``; ``review_t5_gate_junction``
   * - F3
     - The sense reset ends at p1 fall, the edge at which the steering
       switch joins the output, so the reference is taken during a
       transient. Held CM at ss_cold came out 31 mV high with the delayed
       clock.
     - high
     - The sense reset runs on sa/sb, which fall at least 2.5 ns before
       p1, so it ends with the outputs at rest at vdd. With the A3 change
       and the opamp's switch-well change the held CM error reads 5.6 mV
       at tt, 7.6 mV at ss_cold and 7.8 mV at ff_hot, and 6.1, 1.6 and
       10.5 mV after the bias change of G1.
     - ``held_cm``
   * - F4
     - The CMFB reference capacitor, driven by p2, kicks the sense node to
       -0.41 V at hold end.
     - medium
     - The reference capacitor of path a is driven by p1b (path b by p2b).
       It falls 3 ns after p2, once the pull-ups have the outputs back at
       vdd, and rises after the sense reset has ended. The sense nodes stay
       above -0.02 V at hold end at every corner.
     - ``undershoot_v``
   * - F5
     - The wire-load estimates were deleted from the opamp and cmfb
       schematics.
     - low
     - Kept deleted. Both blocks are drawn, and every S/H bench simulates
       their extracted netlists.
     - ``signoff/awash.toml`` layout keys

Sampling capacitor change
-------------------------

Doubling the sampling capacitors to 2 pF, for margin on ``path_offset``,
was reviewed by reading before it was kept. The review found the case
below that rules it out, so the capacitors stay at 1 pF and the row is
listed (see the design notes).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The specification sets four 1 pF sampling capacitors, and the plan's
       feedback factor, noise, droop and headroom budgets rest on 1 pF.
     - high
     - Not kept. The capacitors stay at 1 pF.
     - ``signoff/pending`` (``path_offset``)
   * - C2
     - The gate common mode at hold start rises with the feedback factor
       (0.31 to 0.40 V at ss_cold), which takes tail headroom and slows the
       CM at hold start further.
     - medium
     - None needed at 1 pF.
     - ``cm_settle`` (listed)
   * - C3
     - The connect switch has less gate drive at hold start with the higher
       gate common mode, and ``hold_switches_tran`` probes it at the 1 pF
       level only.
     - medium
     - None needed at 1 pF.
     - ``hold_switches_tran`` in the crossings
   * - C4
     - The block benches ``bootstrap_switch_tran``, ``bootstrap_switch_leak``
       and ``hold_switches_tran`` load with 1 pF and would not follow the
       change.
     - medium
     - None needed at 1 pF.
     - the crossings
   * - C5
     - Magic's generator draws cap_mim_m3_1 at most 30 um on a side, so a
       31.41 um square is not one device.
     - medium
     - None needed at 1 pF.
     - not applicable
   * - C6
     - The differential margin falls by about 6 deg with the higher
       feedback factor.
     - low
     - The runs read 66 to 69 deg at the three corners at 2 pF.
     - ``diff_loop_pm``
   * - C7
     - The 2 pF figures in the notes had no run in the project's build
       folder when the review read it.
     - medium
     - They come from runs of a copy of the project, named by bench and
       corner in the design notes. The change was not kept.
     - design notes
   * - C8
     - The input source sees twice the kickback at the start of tracking,
       0.68 pC per side, which still settles in about 50 time constants.
     - low
     - None needed at 1 pF.
     - ``hold_thd``

CMFB clocking and switch-well change
------------------------------------

The repairs of F3, F4 and T5 gave the cmfb two new ports (``reset_a`` and
``reset_b``, driven by sa and sb), moved its reference capacitors to p1b and
p2b, and tied the wells of the opamp's driver-gate switches to their own
driver gates. The change was reviewed by reading, with short runs of a copy,
before it was kept. The review worked edge order at the three corners, test
mode, power-up, the switch wells' load on the driver gate and the held CM
under mismatch.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - The held CM under mismatch has a sigma of about 51 mV at tt, not the
       6 mV that the error pair alone gives. A copy of ``path_offset`` with
       the held CM read gave -78 to +67 mV over 8 samples, 6 of them past
       30 mV, and ``cmfb_gain`` over 20 samples gave a folding-current
       sigma of 17 uA on 97 uA against a gain of 3.3 uA per 10 mV. The CMFB
       output is a small difference of bias currents, and growing MN, MLR
       and MM did not change it. The full-scale top side at ss_cold already
       sits at 0.83 V nominal.
     - high
     - Open. An offset budget put 38 mV on the bias block's M4 and 19 mV
       on M5. Both are now three times wider, and the sigma fell to
       40.6 mV at tt. The rest is spread over MLR, MM, MN, MET and MKR of
       the cmfb at 8 to 13 mV each (see the design notes).
     - project row ``held_cm_mismatch`` (``path_offset``, 30 samples at
       ss_cold), listed
   * - G2
     - At power-up the held CM of both paths sits near vss for about five
       frames (0.03 to 0.38 V at ss_cold) and the sense nodes near -0.3 to
       -0.4 V, before the loop recovers in frame 6. This was there before
       the change. New with it, the first hold after the phases start has
       no sa reset before it, so at hold end p1b takes the sense node to
       -0.40 V for 4.5 ns (``testmode_offset`` at tt).
     - medium
     - The CM collapsed because vbn rose to vdd while the cascode bias
       vbnc lagged. A pfet clamp from vbn to vbnc and a smaller vbnc
       capacitor cut the collapse from about five frames to one hold per
       path (design notes, Bias start-up). No further fix: the collapse
       ends before the first settled sample. A scratch copy of
       ``power_up`` that also wrote the held CM (ss_cold, commit 7c27d20)
       read it 488 mV below vdd/2 at the 397 ns read, within 30 mV from
       447 ns and within 3.8 mV from 497 ns, the first sample that
       ``settle_us`` (0.397 us after the ramp) counts as settled. The
       sense resets before the first hold and the slow vbp remain, and the
       -0.40 V on the sense node was not run again.
     - ``power_up`` (``settle_us`` judges the differential alone); the
       CM at start-up by the scratch run above
   * - G3
     - The new cmfb ports were missing from the feedback-range bench, so
       ``make feedback_range`` could not run.
     - low
     - The bench's cmfb has sa and sb at 0 V, as in the AC copy of
       ``opamp_loop``, and the target ran on the change.
     - ``make feedback_range``
   * - G4
     - The documents gave the held CM as 16.5 and -18.1 mV in one place and
       5.6 to 7.8 mV in another, and the cmfb schematic claimed 6 mV of CM
       sigma.
     - low
     - The figures now come from the runs with both changes, and the sigma
       claim names the error pair's own share.
     - design notes, this table

Review of the drawn core
------------------------

The landed design with the opamp and cmfb drawn was reviewed with runs of the
whole S/H at the skewed process corners and at ss_cold under mismatch, and a
block Monte Carlo of the phase driver. Findings U4 and U5 (the CM loop's range
and the 200-sample offset yield) are still open and are not in this table.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U1
     - Each path's sampling edge left ``phi_sg`` through its own gate and
       buffer chain and its own switch discharge, so mismatch set the
       paths' sampling instants apart: path b less path a of -219 to
       +399 ps over 30 samples at ss_cold (149.7 ps sigma), 22 of them
       outside 70 ps, in ``sampling_skew`` run on the old driver.
     - high
     - One shared discharge driver turns every bootstrap switch off, and
       the per-path clocks only select (design notes, Shared sampling
       edge). The same 30 samples now read -17.9 to +19.9 ps, sigma
       10.1 ps.
     - ``sampling_skew`` (30 samples at ss_cold) and
       ``sampling_skew_nominal`` (every corner)
   * - U2
     - No row saw U1. ``skew_spur`` injects skew between the raw path
       phases at tt without mismatch, and the documents said that skew
       does not reach the samples.
     - high
     - The U1 rows, and the README and datasheet now give the skew under
       mismatch. ``make hold_thd_mismatch`` records the spur over
       mismatch samples at ss_cold.
     - ``sampling_skew``; ``doc/outside_ci.rst``
   * - U3
     - The opamp's spines were ordered by first use, so inan ran beside
       path b's idle tail and fn coupled 19.1 fF into x1p against 0.98 fF
       from fp into x1n. ``path_offset`` at tt without mismatch read
       +0.585 mV on the extracted core.
     - medium
     - Spines in an explicit mirrored order with vss shields between
       groups, inputs boxed by vss. fn to x1p is now 1.24 fF against
       1.19 fF for fp to x1n, inan to tb 0.14 fF, and the nominal offset
       +0.061 mV.
     - project row ``path_offset_nominal`` (0.15 mV at tt)
   * - U6
     - At sf_cold ``hold_thd`` read THD -28.9 dB and a 37.5 mV sample
       error, and ``amp_hold`` a 10.9 mV hold error. The pfet switch from
       x1 to the driver gate had about 30 mV of overdrive there (fast
       driver, slow pfet), x1p fell to 0.125 V in the slew, and about
       100 fF of drawn wiring on x1 made its recovery run past the read.
     - high
     - An nfet_01v8_lvt (2 um) in parallel with each of the four pfet
       switches, in the schematic and the layout. ``amp_hold`` at sf_cold
       read 2.07 mV after it, and ``hold_thd`` at sf_cold reads -88.6 dB
       and 3.09 mV in the clean-clone run of 5bc9bd0.
     - every row at sf_cold and fs_hot, which the lock now holds

Shared sampling edge change
---------------------------

The shared sampling edge changed the ports of ``phase_driver`` and
``bootstrap_switch`` and the order of every bootstrap clock, so it was
reviewed by reading before it was built. The review worked edge order at
ss_cold, sf_cold and ff_hot, device voltages, the boost capacitor's charge,
the idle switch, test mode and power-up, and found no high-severity fault.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - The 2.5 ns lead over the internal path phase does not bound the
       edge against the next stage, which grounds the far plates of path
       a's outputs as raw phi2 rises at 51 ns. At ss_cold the plan's rule
       allowed a sampling edge as late as 51.3 ns.
     - medium
     - The skew bench prints ``deadline_ns``, the rise of the other raw
       path phase less each switch's turn-off. It reads 2.28 ns at ss_cold
       and at least 1.66 ns over the 30 mismatch samples.
     - project rows ``sampling_deadline`` (every corner) and
       ``sampling_deadline_mismatch`` (30 samples at ss_cold), at least
       1 ns
   * - E2
     - The scheme needs each path's boost-connect clock to fall before the
       shared edge rises, and to rise after it falls. Nothing measured
       those margins, and a path whose clock falls late is turned off by
       its own chain again.
     - medium
     - The skew bench prints the three margins. The first reads 0.755 ns
       at ss_cold and 0.387 to 1.268 ns over the 30 mismatch samples
       (sigma 0.18 ns, set by the shared chain's delay stages). The late
       tap is taken after the shared driver's output.
     - project rows ``sampling_order`` and ``sampling_order_mismatch``,
       at least 0.1 ns
   * - E3
     - At the top of the input range M7 stays on after the boost-connect
       clock falls, so the shared discharge also drains the boost
       capacitor until M6 lets go, and the turn-off delay depends on the
       input level.
     - low
     - The discharge nfet is 4 um. ``bootstrap_switch_tran`` reads the
       turn-off 98 to 104 ps after the discharge over the input range at
       tt, and the skew bench reads each level.
     - ``sampling_skew`` per level; ``thd_corners``
   * - E4
     - The planted fault bypasses the shared edge on one path only, which
       the nominal row catches through the delay difference alone. Both
       paths turned off by their own chains again, the slip of U1, reads
       near zero without mismatch.
     - low
     - Not planted. That fault would rerun the 30-sample row, about
       9 CPU-minutes, and the sign-off is near its CPU budget. The
       one-path bypass is planted and caught at every corner.
     - fault ``shared_edge_bypass``; the symmetric slip has no planted case

Model defaults
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - Shipped model defaults, an older fit, read 6.4 dB more THD than the
       transistors at tt.
     - medium
     - ``hold_steps`` clocked by the top level's own driver, fit at the
       read, memory term; defaults written from the fit.
     - ``model_defaults_agreement``

Reset in simulation
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - rst_n low from time zero, released before the first phi_s fall,
       leaves every phase enable low in the d_cosim view and the model.
     - medium
     - README, datasheet and model pins say how to drive rst_n.
     - none; no bench drives that reset
