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
     - See the opamp notes in ``doc/design_notes.rst``.
     - ``sample_error`` and ``thd_corners`` rows at ss_cold
   * - S3
     - A phase that reaches a latch one pulse late on resume leaves the first
       sample stale, and a zero differential input hides it.
     - high
     - The input is stepped while a path is frozen, so the first sample after
       resume must follow the new input.
     - ``testmode_offset`` prints ``first_sample_error_mv`` for both paths
