Real-number model
=================

``model/awash_sh_model.sv`` is a real-number SystemVerilog model of the whole
S/H for a chip's simulations, and runs in Icarus Verilog (``iverilog
-g2012``). It has the top level's pins, with reals for the analog ones, and
instantiates the test-mode sequencer (``rtl/awash_sequencer.sv``) unchanged.
Every analog effect is a parameter with its unit in its name and its
equation beside it. The defaults are the tt fit of the run named below,
written into the source by ``make model_defaults``, and the ``model`` bench
overrides all of them with its own fit at each run. The row
``model_defaults_agreement`` holds the defaults themselves to the
transistors at tt.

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
     - Test mode, as for the sequencer. ``rst_n`` must fall after time zero
       or stay low across at least one phi_s falling edge, because the
       RTL's asynchronous reset acts on an edge; otherwise every phase
       enable stays low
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
the input level. The input is taken as linear between two of its events
and constant after the last one, so a DC input set once stays DC. A plate
that stops between two events therefore sees the input up to one event
interval late (0.1 ns in the record testbench), which shifts every sample
alike. Both plates of a path stop together, at the mean of the apertures
at their two input levels, because the odd part of the aperture cancels
between the sides. The sampled differential x is the difference of the two
plates. In hold the differential output settles towards its final value, and
``oXp - oXn`` equals x (the pair is crossed) plus the errors below, around an
output CM near vdd/2. A path that does not hold has both outputs at vdd. A
path frozen in test mode keeps holding and droops, and the other path idles
at vdd. On resume the idle path samples at speed, so its first sample is
valid.

The held value also depends on the sample that the other path held just
before it, through a memory term. In the equations u is an input side's
distance from vdd/2 (V), x the sampled differential (V), p the other path's
last sample (V), and t the time since the internal hold phase rose (ns).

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
     - 0.614, 0.381
     - ``phases``
   * - Driver delay
     - gated phase to p1 or p2
     - ``DRIVER_RISE_NS``, ``DRIVER_FALL_NS``
     - 1.669, 1.096
     - ``phases``
   * - Aperture
     - aperture(u) = APERTURE_NS + APERTURE_SLOPE_NS_PER_V u + APERTURE_CURVE_NS_PER_V2 u^2
     - ``APERTURE_NS``, ``APERTURE_SLOPE_NS_PER_V``, ``APERTURE_CURVE_NS_PER_V2``
     - 1.370, 0.0473, -0.0005
     - ``phases``, ``switch``
   * - Sampling skew
     - path b's sampling instant less path a's
     - ``SAMPLE_SKEW_NS``
     - -7e-5
     - ``sampling_skew``
   * - Switch on-resistance
     - ron(u) = RON_OHM / (1 + RON_SLOPE_PER_V u + RON_CURVE_PER_V2 u^2)
     - ``RON_OHM``, ``RON_SLOPE_PER_V``, ``RON_CURVE_PER_V2``
     - 207.9, -0.141, -0.019
     - ``switch``
   * - Tracking
     - tau(u) = (TRACK_OHM + ron(u)) (CS_FF + CTOP_FF)
     - ``TRACK_OHM``, ``CS_FF``
     - 233.1, 999.9
     - ``hold_steps``, ``switch``
   * - Gain error
     - gain = 1 + CTOP_FF / CS_FF
     - ``CTOP_FF``
     - 7.16
     - ``hold_steps``
   * - Static nonlinearity
     - final(x, p) = gain (x + STATIC_CUBIC_PER_V2 x^3) + offset + memory(x, p)
     - ``STATIC_CUBIC_PER_V2``
     - 5.6e-5
     - ``hold_steps``
   * - Offset per path
     - as above
     - ``OFFSET_A_V``, ``OFFSET_B_V``
     - 9.48e-5, 4.55e-5
     - ``hold_steps``
   * - Memory
     - memory(x, p) = MEMORY_PER_V (x - p) + MEMORY_CUBIC_PER_V3 (x^3 - p^3)
     - ``MEMORY_PER_V``, ``MEMORY_CUBIC_PER_V3``
     - -4.89e-4, -4.86e-5
     - ``hold_steps``
   * - Settling and slewing
     - settle(t) = sign(final) min(SLEW_V_PER_NS t, abs(final) (1 - exp(-t / SETTLE_TAU_NS)))
     - ``SLEW_V_PER_NS``, ``SETTLE_TAU_NS``
     - 0.0360, 3.46
     - ``hold_steps``
   * - Settling tail
     - tail(x, t) = gain TAIL_CUBIC_PER_V2 x^3 exp(-t / TAIL_TAU_NS)
     - ``TAIL_CUBIC_PER_V2``, ``TAIL_TAU_NS``
     - -0.0224, 9.66
     - ``hold_steps``
   * - Droop
     - d(oXp - oXn)/dt = DROOP_PER_US x, from the sampling instant
     - ``DROOP_PER_US``
     - 3.58e-6
     - ``leak``
   * - Output CM
     - cm(t) = vdd/2 + CM_OFFSET_V + (vdd/2 - CM_OFFSET_V) exp(-t / CM_TAU_NS)
     - ``CM_OFFSET_V``, ``CM_TAU_NS``
     - -2.25e-3, 0.470
     - ``hold_steps``
   * - Reference
     - vcm = vss + VCM_RATIO (vdd - vss)
     - ``VCM_RATIO``
     - 0.5
     - ``hold_steps``

The held differential is settle(t) + tail(x, t) plus the droop. The two
remaining parameters are not fitted: ``IBIAS_A`` (10 uA) turns the
amplifier off below half of it, and ``STEP_NS`` (0.5 ns) is the interval at
which the outputs are updated in hold. The defaults are the fit of ``make
model_defaults`` (the bench at tt, then ``scripts/model_defaults.tcl`` on
its fit) on a clean clone of commit dd2049c, with the opamp and cmfb
extracted and every other block from its schematic.

Block runs and the fit
----------------------

The ``model`` bench (``scripts/model.tcl``) runs five short decks at the
run's corner, fits the parameters in Tcl with the procedures of
``scripts/measure.tcl``, and runs the model in Icarus with them.

- ``phases``: the phase gates and driver with 150 ps bench clocks through
  100 ohm and the loads of ``phase_tran``. The gates' rise delay is read on
  phi1 and phi2 and their fall on phi_s, at mid-level in the third frame.
  Every switch turns off as the shared discharge rises, so the aperture is
  counted from the gated phi_s to that edge.
- ``sampling_skew``: the block bench of the same name, whose mean skew over
  both sides and three input levels gives ``SAMPLE_SKEW_NS``.
- ``switch``: five bootstrap switches at u from -0.25 to 0.25 V, each with
  its output 5 mV below its input. The current at 40 ns gives ron(u), and
  the time at which it has fallen to half after the discharge rises gives
  the switch's share of the aperture. Both are fitted with quadratics in u.
  A ramp across one sampling capacitor gives ``CS_FF``.
- ``leak``: the bootstrap switches off with full-scale DC input and the
  held plates at vss, for 2 us. The difference of the currents into the
  plates over the last microsecond, divided by the sampling capacitor and
  the 0.5 V input, gives ``DROOP_PER_US``.
- ``hold_steps``: the top level ``awash_sh`` itself, with its phase gates,
  driver and wire loads, the next-stage fixture on the raw phases, and
  raw bench clocks and enables. Seven differential DC levels from -0.5 to
  0.5 V are held for two 200 ns frames each. Path a holds for 147 ns, so
  that its settling can be followed to its end, and path b for 47 ns as at
  speed. phi_s also runs from 56 to 95 ns of each frame as at speed, so
  path b's switches turn off less than 1 ns before path a is read, as in
  ``hold_thd``.

Each path is read 46 ns after its raw hold phase rises, where the
transistor benches read it at speed. At tt that is 43.7 ns into the
internal hold. The gain, offset and cubic term come from the second frames
of the seven levels (``measure::cubic_transfer``). The cubic term against
time from the read to 100 ns into the hold of path a is fitted with a floor
and one exponential (``measure::exponential_fit``), which give the static
term and the tail's time constant. The cubic term has a local peak at the
read, which one exponential does not follow (at tt in the run of 92241c7
the least-squares curve gives -2.29e-4 per V^2 there against -1.87e-4),
so the tail's size is then set so that the curve passes through the cubic
term at the read. The memory comes from the first frame of each level
against the second (``measure::step_memory``). Path a's first frame
follows holds of the level before on both paths. Path b's first frame
follows a hold of the new level on path a and differs from its second by
about a tenth as much (-3.7e-5 against -4.9e-4 per V at tt in the same
run), so the memory is of the other path's sample, and the model takes it
from there. The slew is the mean slope from 80 % to 20 % of the full-scale steps, and
``SETTLE_TAU_NS`` the time constant from 10 % to 1 % of the 1/6 V steps.
``TRACK_OHM`` comes from the last stretch of the plate on the lower input
side at full scale, where the switch conducts best, less ron there. It
holds the bench's 50 ohm source and the pull-up of the output that carries
the bottom plate. The output CM is read at the reads, and ``CM_TAU_NS`` is
the time the CM takes to fall to 1/e of its step at zero input.

What sets the THD at tt
-----------------------

In the transistor record of ``hold_thd`` at tt (THD -93.78 dB) the third
harmonic is -95.11 dB at -167 deg from the fundamental, nearly in phase with
a compression. Every other bin from 1 to 31, harmonic or not, lies between
-106 and -128 dB (mean -110.3 dB over the 21 bins that hold no harmonic,
image or fs/2 tone), so the other seven harmonics in the THD sum add no
more than that floor. The floor's source was not traced. The input's own
floor lies below -150 dB, so the floor is made by the solver or by the
simulated circuit: numerical error, or a drift left from start-up in the
record, which starts 0.5 us in, would spread over every bin.

Two parts of the S/H make the third harmonic, both at the read:

- The static cubic term of the hold, -1.87e-4 per V^2 at the read in
  ``hold_steps``, which alone would give -98.6 dB for the full-scale sine
  (a calculation). The same circuit at speed with DC levels, in a scratch
  deck on 2ce7cb5 that was not kept, read -1.9e-4 to -2.1e-4.
- The memory of the other path's sample, whose cubic part acts through the
  50 ns between the paths' samples. With it the model's third harmonic is
  -95.4 dB at -165 deg.

The model's THD is therefore about 1.6 dB below the transistors', the share
of that floor. The records behind these figures are those of
the model bench in the clean-clone run of 92241c7, read with
``measure::bin_power``. A ``hold_steps`` that turns the switches off from a
bench edge instead of the shared discharge driver, as the deck did before,
read the cubic term at -5.4e-4 per V^2 (the model bench at tt on 2ce7cb5),
which is why the switches are clocked by the top level's own driver there.
The switch's on-resistance varies by about 14 % per volt
(``RON_SLOPE_PER_V``), which cancels between the two sides. With the fit of
that run, setting the curvatures of the on-resistance and the aperture to
zero moves the model's third harmonic by -121 dBc (Icarus).

Results
-------

From the clean-clone ``.ci/run`` of commit 92241c7, model bench at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
   * - THD, 64 samples, 2.1875 MHz (dB)
     - -95.36
     - -93.78
   * - ``thd_delta_db`` (``model_agreement``)
     - -1.58
     -
   * - THD with the shipped defaults (dB)
     - -95.36
     -
   * - ``thd_defaults_delta_db`` (``model_defaults_agreement``)
     - -1.58
     -
   * - Aperture (ns)
     - 1.28
     - 1.26
   * - Sample error, worst of 64 (mV)
     - 3.58
     - 3.42
   * - SFDR, 4096 samples at 9.7607 MHz (dB)
     - 83.18
     -

Both 64-sample records go through the measurements of ``hold_thd``, and the
transistor record is ``benches/hold_thd.sp`` run inside the bench. The
model with its defaults writes the same record as with the bench's fit,
because the defaults are that fit. The largest spur of the long record is
the tone at fs/2 from the paths' offsets (-83.2 dBc), then the third
harmonic folded to bin 1901 (-93.7 dBc), read with
``measure::power_spectrum`` on the same model run in Icarus.

The agreement rows stand at tt alone. The bench was run once at two other
corners, outside CI, on a clean clone of commit 92241c7:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model THD (dB)
     - Transistor THD (dB)
     - ``thd_delta_db``
     - CPU-minutes
   * - ss_cold
     - -87.34
     - -86.20
     - -1.14
     - 12.1
   * - ff_hot
     - -101.80
     - -97.25
     - -4.60
     - 13.0

At ff_hot the hold is still settling at the read: in ``hold_steps`` the
gain still moves by 1e-4 a nanosecond there, and the memory falls from
-7.1e-4 to -3.3e-4 per V between the read and 80 ns into the hold, while at
tt it holds within a tenth. A memory read at one instant does not carry that,
and the model reads 4.6 dB too little distortion at ff_hot.

The bench's CPU time in CI, and that of its transistor record and
``hold_steps``, is in ``doc/bench_cpu.rst``.

Planted fault
-------------

``tests/faults/boost_cap.patch`` draws the boost capacitor of the bootstrap
switch at a tenth of its area. The clean-clone run of 92241c7 caught it on
``model_thd``: the bench at tt fitted ron(0) of 106 kohm, and the model read
-3.46 dB THD against -16.24 dB for the transistors. The fault's CPU time
is in ``doc/bench_cpu.rst``.

What the model leaves out
-------------------------

- The memory of the same path's own sample before, about a tenth of the
  other path's, which the fitted memory lumps in.
- The gate and driver delays come from ``phases``, whose loads are not
  the top level's. In ``hold_steps`` at tt, with the top level's loads,
  the driver rises 51 ps later and the shared discharge 66 ps later (a
  scratch copy of the deck of 92241c7 that saved those nodes). Taking only
  the delays from ``hold_steps`` would lengthen ``APERTURE_NS`` by 66 ps,
  whose switch share ``switch`` measures against its own discharge edge,
  and the model's aperture now reads 1.28 ns against 1.26 ns for the
  transistors. Both stay with ``phases`` until the switch's turn-off is
  measured at the top level's loads.
- The dip of the output CM during the differential settling and its slow
  recovery. The CM falls from vdd with one time constant.
- Noise, supply dependence beyond the outputs' rail and vcm, and any
  mismatch between the paths other than their offsets.
- The parameters hold at the corner of their fit only.
