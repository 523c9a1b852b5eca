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
     - Bench-only DC paths set to the transient's hold levels, an injection
       probe, and no figure when the operating point disagrees.
     - ``diff_loop_pm`` and ``cm_loop_pm`` rows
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
       below). The driver-gate switch from the first stage still passes
       0.57 to 0.65 V with about 0.6 V of drive, so this case stays open.
     - ``sample_error`` and ``thd_corners`` rows at ss_cold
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
     - Open. A nulling resistor that tracks 1/gm2 of the driver (a triode
       device biased from a replica), or about 2 kohm, with settling checked
       at ss_cold.
     - ``opamp_loop`` at the crossings, both paths (listed as
       ``crossings``)
   * - A2
     - The output CM at the start of a hold lands where the charge on the
       parked driver gate puts it, 0.36 to 0.49 V against a final 0.59 to
       0.62 V, and the kick capacitor pushes it further down. A CM loop with
       a 5 to 8 ns time constant cannot then settle to 1 mV within 15 ns.
     - medium
     - Open. Precharge the kick capacitor to a replica of the driver gate
       during the idle phase, or drop it and re-budget CM settling against
       the sample error.
     - ``hold_thd`` prints ``cm_settle_ns`` (32 ns at tt)
   * - A3
     - The CMFB target is 0.469 vdd plus 1.67 times the error pair's input
       level at balance (18 to 35 mV), so the CM moves 28 mV over corners,
       and the 8 um^2 error pair adds about 10 mV sigma. At ss_cold the
       full-scale top side reaches 0.87 V at +3 sigma, past the 0.82 V of
       checked swing.
     - medium
     - Open. Re-ratio the mirror so that the pair balances near 0 V, centre
       the target in the output window, and grow the pair to 50 um^2.
     - ``thd_corners`` and ``sample_error`` at ss_cold
   * - A4
     - At a feedback factor of 1 the margin falls to about 47 to 50 deg, and
       at 0.3 the ff_hot gain of 59 dB leaves about 0.4 % static error, so
       the opamp does not yet carry a later pipeline stage over 0.3 to 1.
     - low
     - Open, after A1.
     - A variant of ``opamp_loop`` at beta 0.3 and 1 (not built)

The review also checked test-mode droop (set by the input switches), the
held CMFB sense node in test mode (about 2 mV of CM drift over 5 us, none
differential) and power-up with every capacitor empty, and found them sound.
