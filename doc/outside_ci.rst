Runs outside CI
===============

Five make targets and two runs of the model bench cover what CI has no
time for. Each simulates the S/H, its blocks or its hold loop with the
opamp and cmfb as extracted (signoff's extraction with the fingers of each
device merged), every other block from its schematic.

Path offset over 200 samples
----------------------------

``make path_offset_200`` runs ``path_offset`` at ss_cold (ss, 1.14 V, 0 C,
high resistors and capacitors) over 200 fixed-seed mismatch samples. CI
runs the first 30 of the same seeds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Samples within 8 mV
     - 200 of 200
   * - Mean
     - 0.42 mV
   * - Sigma
     - 2.27 mV
   * - Range
     - -5.07 to 6.77 mV
   * - Worst sample
     - 6.77 mV (sample 16)

The run was made on commit eac4096, whose circuits are those of the last
clean-clone run, with the opamp and cmfb extracted, by the target's own
``signoff sim`` command with ``-j 3`` added. The same run reads the
held CM of every sample (row ``held_cm_mismatch``, limit 30 mV): 141 of 200
samples lie within it, the mean distance from vdd/2 is 23.1 mV, and the
worst is 91.2 mV (sample 177).

The bias start-up clamp, added after this run, changes every sample's
draw. CI's 30 samples read -5.21 to 6.15 mV for the path offset and 1.0
to 86.4 mV for the held CM, 16 of them outside 30 mV (clean-clone run of
5bc9bd0). The 200 samples were not run again.

An earlier run, before the opamp's switch wells, the CMFB clocking and the
bias mirror of vbn changed, had 199 of 200 samples within 8 mV (worst
9.18 mV, sample 26, 4.2 sigma from the mean), which is why the
``path_offset`` row was once listed. The design notes give the cause and
the three attempts.

Main bench under mismatch
-------------------------

``make hold_thd_mismatch`` runs ``hold_thd`` at ss_cold without injected
skew over 10 mismatch samples of seed 12, which CI's rows do not use, and
prints THD, the fs/2 - fin spur, the sample error and the held CM of each.
It took 22.9 minutes and 128.3 CPU-minutes (``time``) on 8 cores, about
11.7 CPU-minutes a run, on a clean clone of commit 7c27d20 with one other
simulation sharing the cores. ``hold_thd`` simulates the sequencer as kit
cells.

Every sample lies within the limits of the rows that judge these figures
without mismatch: the worst spur is -74.8 dBc against the -60 dBc of
``skew_spur``, the worst THD -75.9 dB against the -56 dB of
``thd_corners`` and the worst sample error 12.26 mV against the 15 mV of
``sample_error``. The held CM of 3 samples lies outside 30 mV, as
``held_cm_mismatch`` finds in CI's own samples.

.. list-table::
   :header-rows: 1

   * - Run
     - THD (dB)
     - Spur at fs/2 - fin (dBc)
     - Sample error (mV)
     - Held CM (mV)
   * - nominal
     - -86.2
     - -98.0
     - 3.00
     - 0.90
   * - sample 120001
     - -89.0
     - -99.4
     - 8.36
     - 14.7
   * - sample 120002
     - -81.9
     - -96.5
     - 5.71
     - 76.5
   * - sample 120003
     - -83.5
     - -87.9
     - 12.26
     - 13.3
   * - sample 120004
     - -83.9
     - -81.9
     - 11.62
     - 2.6
   * - sample 120005
     - -90.7
     - -84.2
     - 3.98
     - 21.8
   * - sample 120006
     - -80.3
     - -74.8
     - 8.82
     - 2.9
   * - sample 120007
     - -75.9
     - -80.5
     - 6.65
     - 56.1
   * - sample 120008
     - -83.4
     - -86.0
     - 7.29
     - 50.1
   * - sample 120009
     - -82.9
     - -78.4
     - 7.46
     - 28.0
   * - sample 120010
     - -88.5
     - -82.1
     - 9.58
     - 0.55

Before the shared sampling edge, the review of the drawn core (design
review, U1) ran 16 samples at ss_cold of other seeds. The spur was above
-60 dBc in 3 of them (worst -55.8 dBc) and above -66 dBc in 8, with THD
from -75.5 to -82.5 dB and sample errors from 4.4 to 11.1 mV.

Crossings
---------

``make -j8 crossings`` runs every block bench, and the S/H's own AC loop
bench, once at each crossing of the specification's ranges that CI does not
cover. The corners are ss_cold as in CI, ff at 1.14 V and 70 C with low
passives (fast and hot at low supply), ss at 1.14 V and 0 C with low
resistors and capacitors, and ff at 1.26 V and 70 C with high ones (passives
crossed against transistors). Each bench printed its figures at every
corner, and none failed to run. ``opamp_loop`` ran both paths at zero and
at a 0.5 V held output, and judged the stability rows at each corner. The
table gives the worst of its four runs. The four benches of the opamp and
cmfb (``opamp_loop``, ``opamp_open_loop``, ``cmfb_gain``, ``amp_hold``) were
run again after the driver-gate switch wells and the CMFB clocking changed,
on the extracted cells of that change (commit 7573030), before the bias
mirror of vbn was widened, and not since. The other benches are from the run at
commit 8510514. Of their blocks only the bias has changed since, with the
start-up clamp and the smaller vbnc capacitor, and ``amp_bias`` was not run
at the crossings again.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss_cold
     - ff, 1.14 V, 70 C
     - ss, low R and C
     - ff, high R and C
   * - ``opamp_loop``
     - differential phase margin (deg)
     - 75.3
     - 73.9
     - 67.0
     - 82.2
   * - ``opamp_loop``
     - CM phase margin (deg)
     - 57.6
     - 53.3
     - 48.3
     - 61.1
   * - ``opamp_loop``
     - DC gain (dB)
     - 76.4
     - 63.7
     - 76.3
     - 68.5
   * - ``opamp_open_loop``
     - DC gain (dB)
     - 82.1
     - 68.6
     - 82.1
     - 71.7
   * - ``cmfb_gain``
     - folding current step (uA)
     - 3.32
     - 2.50
     - 3.21
     - 2.69
   * - ``amp_hold``
     - hold error (mV)
     - 2.87
     - 2.56
     - 3.37
     - 1.71
   * - ``amp_hold``
     - CM settling (ns)
     - 42.6
     - 39.8
     - 41.9
     - 34.4
   * - ``amp_hold``
     - opamp supply (uA)
     - 508
     - 591
     - 506
     - 612
   * - ``amp_bias``
     - bias settling (us)
     - 0.37
     - 0.25
     - 0.23
     - 0.42
   * - ``bootstrap_switch_tran``
     - on-resistance (ohm)
     - 262
     - 260
     - 293
     - 188
   * - ``bootstrap_switch_tran``
     - device stress (V)
     - 1.56
     - 1.45
     - 1.53
     - 1.59
   * - ``bootstrap_switch_tran``
     - THD (dB)
     - -96.4
     - -93.6
     - -93.0
     - -100.5
   * - ``bootstrap_switch_leak``
     - droop over 5 us (mV)
     - 0.0003
     - 0.36
     - 0.0003
     - 0.38
   * - ``hold_switches_tran``
     - connect switch at 0.1 V (ohm)
     - 687
     - 571
     - 687
     - 475
   * - ``hold_switches_tran``
     - connect switch at 0.45 V (ohm)
     - 34,500
     - 3,130
     - 34,500
     - 1,260
   * - ``hold_switches_tran``
     - top-plate capacitance (fF)
     - 9.58
     - 8.59
     - 9.58
     - 8.59
   * - ``phase_tran``
     - phi_s lead on the path phase (ns)
     - 5.53
     - 3.74
     - 5.52
     - 3.56
   * - ``phase_tran``
     - non-overlap gap (ns)
     - 3.82
     - 2.90
     - 3.82
     - 2.88
   * - ``phase_driver_interlock``
     - overlap (ns)
     - 0
     - 0
     - 0
     - 0
   * - ``phase_testmode``
     - entry to test_ready (ns)
     - 299.9
     - 300.0
     - 299.9
     - 299.9

Every figure that a locked row also judges in the S/H holds at the
crossings. The closest is the CM phase margin at ss with low passives,
48.3 deg against 45 deg, with a 0.5 V held output, the case that review
item A1 worked through by hand. The opamp's gain at the fast corners is
68.6 to 71.7 dB, up from about 59 dB before the switch wells moved off x1,
because their junctions no longer leak into the first stage. The opamp
draws 612 uA at ff with high passives, over its 600 uA budget, and no row
judges that figure. The CM settling of ``amp_hold`` stays between 34 and
43 ns at every crossing, as in the S/H (``cm_settle``, listed).

Feedback range
--------------

The opamp is meant to serve a later pipelined ADC stage with a feedback
factor from 0.3 to 1. ``make -j2 feedback_range`` runs ``opamp_beta_loop``
(``benches/beta/beta.toml``) at tt, ss_cold and ff_hot for beta 0.3 and 1 on
each path, one run each, and keeps every run's log with its exit code in
``build/runs/feedback_range/``. The bench is ``opamp_loop`` with the sampling
network of each side replaced by a feedback capacitor from the crossed output
to the top plate and a shunt capacitor from the top plate to vss, both
cap_mim_m3_1. The hold switches stay in place and each output carries the
next-stage fixture (1 pF plus 20 fF). The capacitors are sized against the
1.05 pF that the summing node adds at tt, which gives 1 pF of feedback and
1.28 pF of shunt capacitance for beta 0.3. A capacitor network cannot reach
beta 1, so it is built as 0.99 with 105 pF of feedback capacitance. The
feedback factor in the table is measured on each run, from the gate and
output voltages at 100 Hz, and it moves with the capacitor corner and the
input capacitance.

The static gain error is 1/(1 + T), with the differential loop gain T read
at 100 Hz, below the opamp's first pole at every corner (about 5 kHz at
ss_cold). The top plates return to their hold levels through 10 GH
inductors rather than the 100 Mohm resistors of ``opamp_loop``, because a
resistor would shunt the network up to about 500 Hz.

Every run printed its figures and none failed. The figures below are from
one run of the target on the opamp and cmfb as extracted, after the
driver-gate switch wells and the CMFB clocking changed (commit 7573030),
before the bias mirror of vbn was widened, and not since
(``build/runs/feedback_range.log``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Beta
     - Path
     - Measured beta
     - Differential margin (deg)
     - CM margin (deg)
     - Unity-gain frequency (MHz)
     - Gain error (%)
   * - tt
     - 0.3
     - a
     - 0.294
     - 79.3
     - 54.0
     - 18.8
     - 0.026
   * - tt
     - 0.3
     - b
     - 0.295
     - 79.3
     - 54.0
     - 18.9
     - 0.026
   * - tt
     - 1
     - a
     - 0.989
     - 50.8
     - 53.3
     - 57.7
     - 0.008
   * - tt
     - 1
     - b
     - 0.990
     - 51.1
     - 53.5
     - 57.8
     - 0.008
   * - ss_cold
     - 0.3
     - a
     - 0.313
     - 80.3
     - 58.1
     - 17.8
     - 0.024
   * - ss_cold
     - 0.3
     - b
     - 0.314
     - 80.3
     - 58.1
     - 17.9
     - 0.024
   * - ss_cold
     - 1
     - a
     - 0.991
     - 54.5
     - 57.7
     - 53.9
     - 0.008
   * - ss_cold
     - 1
     - b
     - 0.991
     - 54.8
     - 57.9
     - 54.0
     - 0.008
   * - ff_hot
     - 0.3
     - a
     - 0.281
     - 79.8
     - 52.5
     - 15.4
     - 0.093
   * - ff_hot
     - 0.3
     - b
     - 0.282
     - 79.8
     - 52.5
     - 15.5
     - 0.093
   * - ff_hot
     - 1
     - a
     - 0.988
     - 51.6
     - 52.1
     - 48.7
     - 0.027
   * - ff_hot
     - 1
     - b
     - 0.988
     - 51.8
     - 52.2
     - 48.9
     - 0.026

At beta 0.99 the differential margin is 50.8 to 51.1 deg at tt, 54.6 to
54.8 deg at ss_cold and 51.6 to 51.8 deg at ff_hot, so the loop is stable
there but less damped than the S/H's own loop, which must hold 60 deg. The
unity-gain frequency reaches 58 MHz. At beta 0.3 the margin is about 80 deg
and the static error at most 0.093 % (ff_hot, where the opamp's gain is
71.6 dB). Both paths agree to 0.3 deg. The CM margin follows the CMFB loop
and hardly depends on beta. Before the switch wells moved off x1 the gain at
ff_hot was 58.7 dB and the error at beta 0.3 was 0.41 %, the case that the
design review found.

Datasheet plots
---------------

``make datasheet_plots`` runs three benches at tt without mismatch and draws
the datasheet's plots from their records into ``doc/``. The plots use the
same procedures as the benches' post scripts for the held samples, the THD,
the loop margins and the frozen stretches, so each figure written on a plot
is the one that its run prints. Every plot names its run in its bottom line.

.. list-table::
   :header-rows: 1

   * - Plot
     - Run
     - Content
   * - ``spectrum_tt.png``
     - ``hold_thd``, ``skew_ns`` 0
     - Spectrum of the 64 held samples of both paths in dBFS (0 dBFS is a
       1.0 Vpp differential sine), harmonics 2 to 9 marked, THD in the title
   * - ``hold_loop_bode.png``
     - ``opamp_loop``, ``hold_path`` 0, ``vdiff`` 0
     - Magnitude and phase of the differential and CM loop gains, with each
       unity-gain frequency and phase margin
   * - ``testmode_waveform.png``
     - ``testmode_offset``
     - Differential outputs of both paths, test_en and test_ready, with each
       path's frozen stretch and the tester's reads

``testmode_offset`` writes test_en into its record for the waveform. Its
figures at tt without mismatch were the same before and after that change
(at-speed offset 0.5675 mV, test-mode offset 0.9451 mV, offset error
0.3776 mV, first sample error 0.1763 mV), and every other column of its
record was identical.

The pictures in ``doc/`` come from a run on the circuits of commit
5bc9bd0 (shared sampling edge, re-centred CMFB). The plotted figures are a
THD of -93.78 dB, a differential loop crossing unity at 30.7 MHz with
72.53 deg of margin, and a CM loop crossing at 19.43 MHz with 54.04 deg.
Earlier, the target ran twice on the design of commit d86ee47 and wrote
byte-identical pictures both times (THD -88.07 dB, 74.38 deg and
53.84 deg). The two runs took 2 minutes 42 seconds and 2 minutes
22 seconds, and 4.0 and 3.7 CPU-minutes (user time from ``time``), nearly
all of it in ngspice, with ``hold_thd`` running beside the other two
benches.
``signoff sim`` exits with 1 for ``hold_thd``, because the open
``cm_settle`` row is missed at tt, so the target keeps each exit code in
its run's log and relies on the plots, which fail on a missing or broken
record.

Model at other corners
----------------------

``signoff sim signoff/awash.toml model --corner ss_cold`` and ``--corner
ff_hot`` fit the model at those corners and compare it with the
transistors there, which no row asks for. The runs of 92241c7 read
``thd_delta_db`` -1.14 dB at ss_cold and -4.60 dB at ff_hot, where the
hold is still settling at the read (``doc/model.rst``, Results).
``model_defaults_agreement`` is printed there too, but the defaults are
the tt fit and the row stands at tt alone.
