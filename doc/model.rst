Real-number model
=================

``model/awash_sh_model.sv`` is a real-number SystemVerilog model of the whole
S/H for a chip's simulations, and runs in Icarus Verilog (``iverilog
-g2012``). It has the top level's pins, with reals for the analog ones, and
instantiates the test-mode sequencer (``rtl/awash_sequencer.sv``) unchanged.
Every analog effect is a parameter with its unit in its name and its
equation beside it. The defaults are the tt fit of the run named below, and
the ``model`` bench overrides all of them with its own fit at each run.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Direction
     - Meaning
   * - ``vinp``, ``vinn``
     - real (V)
     - in
     - Differential input, common mode vdd/2
   * - ``phi_s``, ``phi1``, ``phi2``
     - logic
     - in
     - Raw clocks, as at the top level's pins
   * - ``test_en``, ``path_sel``, ``rst_n``
     - logic
     - in
     - Test mode, as for the sequencer
   * - ``test_ready``
     - logic
     - out
     - Held output settled in test mode
   * - ``ibias``
     - real (A)
     - in
     - 10 uA bias current
   * - ``oap``, ``oan``, ``obp``, ``obn``
     - real (V)
     - out
     - Output pairs of path a and path b
   * - ``vcm``
     - real (V)
     - out
     - vdd/2 reference
   * - ``vdd``, ``vss``
     - real (V)
     - in
     - Supplies

Operation
---------

The sequencer runs on the falling edge of the ungated phi_s. Its outputs
enable the phase gates, which the model carries as the schematic has them:
each gate is an AND with an enable latch that is open while its phase is
low, and a path phase is first ORed with a force latch that is open while
that phase is high. The gated phases reach the internal phases through the
driver's delays and its non-overlap interlock. Nothing else stands between
the sequencer and the paths.

Path a tracks while ``phi_s & phi1`` is high and holds in p2, path b the
reverse. Each top plate follows its input through a first-order network, and
stops at the fall of the gated phi_s plus an aperture delay that depends on
its own input level. The input is taken as linear between two of its events
and constant after the last one, so a DC input set once stays DC. A plate
that stops between two events therefore sees the input up to one event
interval late (0.1 ns in the record testbench), which shifts every sample
alike. The sampled differential x is the difference of the two
plates. In hold the differential output settles towards its final value, and
``oXp - oXn`` equals x (the pair is crossed) plus the errors below, around an
output CM near vdd/2. A path that does not hold has both outputs at vdd. A
path frozen in test mode keeps holding and droops, and the other path idles
at vdd. On resume the idle path samples at speed, so its first sample is
valid.

In the equations u is an input side's distance from vdd/2 (V), x the
sampled differential (V), and t the time since the internal hold phase rose
(ns).

.. list-table::
   :header-rows: 1

   * - Effect
     - Equation
     - Parameter
     - Fit at tt
     - Block run
   * - Gate delay
     - raw phase to gated phase
     - ``GATE_RISE_NS``, ``GATE_FALL_NS``
     - 0.657, 0.393
     - ``phases``
   * - Driver delay
     - gated phase to p1 or p2
     - ``DRIVER_RISE_NS``, ``DRIVER_FALL_NS``
     - 1.653, 1.092
     - ``phases``
   * - Aperture
     - aperture(u) = APERTURE_NS + APERTURE_SLOPE_NS_PER_V u + APERTURE_CURVE_NS_PER_V2 u^2
     - ``APERTURE_NS``, ``APERTURE_SLOPE_NS_PER_V``, ``APERTURE_CURVE_NS_PER_V2``
     - 0.715, -0.0111, 0.0027
     - ``phases``, ``switch``
   * - Switch on-resistance
     - ron(u) = RON_OHM / (1 + RON_SLOPE_PER_V u + RON_CURVE_PER_V2 u^2)
     - ``RON_OHM``, ``RON_SLOPE_PER_V``, ``RON_CURVE_PER_V2``
     - 205.9, -0.139, -0.019
     - ``switch``
   * - Tracking
     - tau(u) = (TRACK_OHM + ron(u)) (CS_FF + CTOP_FF)
     - ``TRACK_OHM``, ``CS_FF``
     - 228.9, 999.9
     - ``hold_steps``, ``switch``
   * - Gain error
     - gain = 1 + CTOP_FF / CS_FF
     - ``CTOP_FF``
     - 7.19
     - ``hold_steps``
   * - Static nonlinearity
     - final(x) = gain (x + STATIC_CUBIC_PER_V2 x^3) + offset
     - ``STATIC_CUBIC_PER_V2``
     - -3.16e-4
     - ``hold_steps``
   * - Offset per path
     - as above
     - ``OFFSET_A_V``, ``OFFSET_B_V``
     - 7.69e-4, 1.67e-4
     - ``hold_steps``
   * - Settling and slewing
     - settle(t) = sign(final) min(SLEW_V_PER_NS t, abs(final) (1 - exp(-t / SETTLE_TAU_NS)))
     - ``SLEW_V_PER_NS``, ``SETTLE_TAU_NS``
     - 0.0364, 3.82
     - ``hold_steps``
   * - Settling tail
     - tail(x, t) = gain TAIL_CUBIC_PER_V2 x^3 exp(-t / TAIL_TAU_NS)
     - ``TAIL_CUBIC_PER_V2``, ``TAIL_TAU_NS``
     - -0.178, 7.01
     - ``hold_steps``
   * - Droop
     - d(oXp - oXn)/dt = DROOP_PER_US x, from the sampling instant
     - ``DROOP_PER_US``
     - 3.58e-6
     - ``leak``
   * - Output CM
     - cm(t) = vdd/2 + CM_OFFSET_V + (vdd/2 - CM_OFFSET_V) exp(-t / CM_TAU_NS)
     - ``CM_OFFSET_V``, ``CM_TAU_NS``
     - -4.42e-3, 0.154
     - ``hold_steps``
   * - Reference
     - vcm = vss + VCM_RATIO (vdd - vss)
     - ``VCM_RATIO``
     - 0.5
     - ``hold_steps``

The held differential is settle(t) + tail(x, t) plus the droop. The two
remaining parameters are not fitted: ``IBIAS_A`` (10 uA) turns the
amplifier off below half of it, and ``STEP_NS`` (0.5 ns) is the interval at
which the outputs are updated in hold. The fit values come from the run
``signoff sim signoff/awash.toml model --corner tt`` on commit 9fb930c, with
the opamp and cmfb extracted and every other block from its schematic.

Block runs and the fit
----------------------

The ``model`` bench (``scripts/model.tcl``) runs four short decks from
``benches/model/`` at the run's corner, fits the parameters in Tcl with the
procedures of ``scripts/measure.tcl``, and runs the model in Icarus with
them.

- ``phases``: the phase gates and driver with 150 ps bench clocks through
  100 ohm and the loads of ``phase_tran``. The gates' rise delay is read on
  phi1 and phi2 and their fall on phi_s, at mid-level in the third frame.
  The switches turn off as sab and sbb rise, a driver stage ahead of sa and
  sb, so the aperture is counted from the gated phi_s to those edges.
- ``switch``: five bootstrap switches at u from -0.25 to 0.25 V, each with
  its output 5 mV below its input. The current at 40 ns gives ron(u), and
  the time at which it has fallen to half after sab rises gives the
  switch's share of the aperture. Both are fitted with quadratics in u. A
  ramp across one sampling capacitor gives ``CS_FF``.
- ``leak``: the bootstrap switches off with full-scale DC input and the
  held plates at vss, for 2 us. The difference of the currents into the
  plates over the last microsecond, divided by the sampling capacitor and
  the 0.5 V input, gives ``DROOP_PER_US``.
- ``hold_steps``: the sampling network and hold loop as in the top level
  (four bootstrap switches, the MIM capacitors, hold switches, the opamp and
  cmfb as extracted, bias, the top level's wire loads and the next-stage
  fixture), clocked by bench phases. Seven differential DC levels from
  -0.5 to 0.5 V are held for two 200 ns frames each, and the second frame is
  read. Path a holds for 147 ns there, so that its settling can be followed
  to its end, and path b holds for 47 ns as at speed.

From ``hold_steps`` the gain, cubic term and offset are fitted against the
seven levels (``measure::cubic_transfer``) at every 2 ns from 36 to 100 ns
into the hold of path a. The cubic term against time is fitted with a floor
and one exponential (``measure::exponential_fit``), which give the static
term and the tail. The gain and the offset of path a are taken 46 ns into
the hold, where the transistor benches read, and the offset of path b at
its own read. The slew is the mean slope from 80 % to 20 % of the full-scale
steps, and ``SETTLE_TAU_NS`` the time constant from 10 % to 1 % of the
1/6 V steps. ``TRACK_OHM`` comes from the last stretch of the plate on the
lower input side at full scale, where the switch conducts best, less ron
there. It holds the bench's 50 ohm source and the pull-up of the output
that carries the bottom plate. The output CM is read where the benches
read, and ``CM_TAU_NS`` is the time the CM takes to fall to 1/e of its step
at zero input.

What sets the THD at tt
-----------------------

Short runs at tt were made on commit eac4096, before the parameters were
chosen, on the schematics with the opamp and cmfb extracted where they take
part:

- ``bootstrap_switch_tran`` (the switch alone, 100 ohm source) read
  -95.9 dB on its sampled charge.
- ``amp_hold`` at nine differential DC levels from -0.5 to 0.5 V (the hold
  loop with bench-driven nfet sampling switches) gave a cubic term of
  -2.6e-4 per V^2, -95.4 dB for a full-scale sine.
- The record of ``hold_thd`` at tt (-88.07 dB) has its third harmonic at
  -88.2 dB and 179 deg from the fundamental, a compression at the read. A
  tracking error would lie at 90 deg. The held samples against the input
  have a cubic term of -6.3e-4 per V^2.
- A scratch copy of ``amp_hold`` with the bootstrap switches in place of its
  sampling switches and 100 ns frames (not kept) showed the cubic term
  falling with the time at which the hold is read: -1.6e-3 at 34 ns into
  the hold, -9.2e-4 at 39 ns, -5.9e-4 at 44 ns and -4.8e-4 at 46 ns. In
  ``hold_steps`` of the run named above, with its 147 ns hold, it levels off
  near -3.2e-4 about 60 ns into the hold.

The THD at tt is therefore set by the end of the hold loop's settling. Once
the differential has settled linearly (with a time constant of 3.8 ns), a
cubic term still decays with about 7 ns, close to the recovery of the output CM, so large outputs
are still compressed when the next stage samples. The internal hold phase
rises 2.3 ns after the raw one, which leaves 43.7 ns to the read. The model
carries this as the settling tail, with its time counted from its own
internal hold phase, so the gate and driver delays set how much of the tail
is left at the read. The switch's on-resistance varies by about 14 % per
volt (``RON_SLOPE_PER_V``), which cancels between the two sides. Its
curvature and that of the aperture give third harmonics in quadrature below
-110 dB at 2.2 MHz.

Results
-------

From the run named above (commit 9fb930c, tt):

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
   * - THD, 64 samples, 2.1875 MHz (dB)
     - -87.38
     - -88.07
   * - ``thd_delta_db``
     - 0.69
     -
   * - Aperture (ns)
     - 0.671
     - 0.561
   * - Sample error, worst of 64 (mV)
     - 4.26
     - 4.02
   * - SFDR, 4096 samples at 9.7607 MHz (dB)
     - 61.46
     -

Both 64-sample records go through the measurements of ``hold_thd``, and the
transistor record is ``benches/hold_thd.sp`` run inside the bench. The same
deck with reltol 1e-5 instead of 1e-4 (a copy with that option alone, run
at tt on commit 9fb930c) read -88.18 dB THD and 4.017 mV sample error,
against -88.07 dB and 4.021 mV, so the transistor figure is converged to
0.1 dB. That run took 4.6 CPU-minutes.

The agreement row stands at tt alone. The same bench was run once at the
other two corners of CI, outside it, on a clean clone of commit a04cebd:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model THD (dB)
     - Transistor THD (dB)
     - ``thd_delta_db``
     - CPU-minutes
   * - ss_cold
     - -79.31
     - -79.72
     - 0.41
     - 2.86
   * - ff_hot
     - -94.33
     - -90.81
     - -3.52
     - 3.12

At ss_cold the internal hold starts 7 ns after the raw phase, and the model
follows the larger tail that is left at the read. At ff_hot the cubic term
of ``hold_steps`` rings with the CM loop, from -1.8e-4 per V^2 at 44 ns into
the hold to -3.9e-4 at 70 ns, so one exponential does not fit it (the fit
gave a 2.4 ns tail), and the hold loop's steps leave less compression than
the transistor record shows there. The model reads 3.5 dB too little
distortion at ff_hot.

The SFDR near Nyquist is set by the tone at fs/2 (-61.5 dBc), which the
0.60 mV difference between the paths' offsets makes. The largest other
spur of that record is the third harmonic, folded to bin 1901, at
-87.2 dBc (``measure::power_spectrum`` on the record of the run above). The
model carries no gain or timing mismatch between the paths, so it has no
image at fs/2 - fin. The stretch row ``sfdr_model`` (66 dB) is not met.

The bench took 2.96 CPU-minutes in that run (2 min 55 s user and 2 s
system, from ``time``). By the wall times in its progress log, the block
runs took 18 s, Icarus 20 s (19 s of them the 4096-sample record), the
transistor record 133 s, and the fit and spectra a few seconds.

Planted fault
-------------

``tests/faults/boost_cap.patch`` draws the boost capacitor of the bootstrap
switch at a tenth of its area. ``signoff run --only faults`` on a scratch
configuration that held the model bench, the ``model_thd`` row and this
fault alone (commit 9fb930c) caught it: the bench at tt fitted ron(0) of
55 kohm, and the model read -2.67 dB THD against -18.64 dB for the
transistors. That check took 5.9 CPU-minutes, a clean and a faulted run of
the bench.

What the model leaves out
-------------------------

- Sample-to-sample memory. In the first frame after a step the held value
  differs from the second by about -4.7e-4 of the step (the scratch deck
  above). The model holds each sample as if the last one had the same
  value.
- The dip of the output CM during the differential settling and its slow
  recovery. The CM falls from vdd with one time constant.
- Noise, supply dependence beyond the outputs' rail and vcm, and any
  mismatch between the paths other than their offsets.
- The parameters hold at the corner of their fit only.
