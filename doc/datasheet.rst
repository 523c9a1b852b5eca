AWASH sample-and-hold
=====================

AWASH is a 1.2 V, 20 MS/s double-sampled sample-and-hold in SKY130 (kit
``sky130A``) for the ADC of each receive channel of a wearable ultrasound
patch. It holds a 1.0 Vpp differential input and runs from the 1.2 V logic
rail. We use the switched-opamp inverse-flip-around architecture with
skew-insensitive double sampling of Ou, Liu and Chang, "A 0.8-V
250-MSample/s Double-Sampled Inverse-Flip-Around Sample-and-Hold Circuit
Based on Switched-Opamp Architecture" (Sections 2.2, 2.3 and 3). Two paths
take turns. A path samples the input onto two 1 pF MIM capacitors through
bootstrapped switches, with the bottom plates on its own output pair, which
is disabled and pulled to vdd. It then flips the top plates onto its own
input pair of the shared opamp and holds for 47 ns while the other path
samples. The full-rate phase phi_s falls 3 ns before either path phase, and
its falling edge turns all four input switches off through one shared
discharge driver, so skew between the two path phases does not reach the
samples. Mismatch of the switches themselves leaves 10 ps sigma between the
paths' sampling instants at ss_cold. A test-mode sequencer can stop the
phases with one path holding, so that a production tester reads its DC
output.

.. code-block:: text

    vinp, vinn --> bootstrap_switch x4 --> 4 x 1 pF MIM --> hold_switches a, b --> opamp --> oap/oan, obp/obn --> ADC
                          ^                  (top plates)                           ^   |
    phi_s, phi1, phi2 --> phase_gate --> phase_driver --> every switch             cmfb <-+
    test_en, path_sel, rst_n --> awash_sequencer --> phase_gate enables     ibias --> bias --> opamp, cmfb

The opamp is a folded cascode with two pfet_01v8_lvt input pairs of
300 um^2 per device on one steered tail, followed by two Miller-compensated
class-A output stages per side on one steered source. A switched-capacitor
CMFB senses both output pairs and drives the first-stage folding sinks. The
opamp's schematic follows.

.. image:: opamp_schematic.png

Pins
----

The IP is the cell ``awash`` (``spice/awash.spice``, symbol
``xschem/awash.sym``).

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Direction
     - Range
     - Function
   * - ``vinp``, ``vinn``
     - analog
     - in
     - 0.35 to 0.85 V, CM vdd/2
     - Differential input, 1.0 Vpp full scale
   * - ``phi_s``
     - clock
     - in
     - vss to vdd
     - 20 MHz sampling phase
   * - ``phi1``, ``phi2``
     - clock
     - in
     - vss to vdd
     - 10 MHz non-overlapping path phases
   * - ``test_en``
     - digital
     - in
     - vss to vdd
     - Test-mode request
   * - ``path_sel``
     - digital
     - in
     - vss to vdd
     - Path held in test mode (0 holds path a, 1 holds path b)
   * - ``rst_n``
     - digital
     - in
     - vss to vdd
     - Sequencer reset, active low
   * - ``test_ready``
     - digital
     - out
     - vss to vdd
     - High once the frozen path's output has settled
   * - ``ibias``
     - analog
     - in
     - 10 uA into the pin
     - Bias current from its own supply
   * - ``oap``, ``oan``
     - analog
     - out
     - 0.32 to 0.82 V per side in hold, vdd otherwise
     - Path a output pair, valid in phi2
   * - ``obp``, ``obn``
     - analog
     - out
     - as ``oap``
     - Path b output pair, valid in phi1
   * - ``vcm``
     - analog
     - out
     - vdd/2
     - Reference from a res_high_po divider, for the next stage
   * - ``vdd``, ``vss``
     - supply
     - in
     - 1.14 to 1.26 V
     - Supply and ground

Each output side is meant to drive the first stage of the ADC: 1 pF of
cap_mim_m3_1 whose far plate is grounded while the path holds, plus about
20 fF of comparator input.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.14 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.26 V
     - 70 C
     - low

The supply range is 1.14 to 1.26 V and the temperature range 0 to 70 C.
Mismatch runs use the kit's Monte Carlo models with fixed seeds.

Clock and interface timing
--------------------------

Every clock is driven with 150 ps edges. Times are mid-edge within the
100 ns frame.

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - phi1
     - phi2
     - phi_s
     - Event
   * - 1 to 48
     - high
     - low
     - high 6 to 45
     - Path a tracks and samples at 45 ns, path b holds
   * - 51 to 98
     - low
     - high
     - high 56 to 95
     - Path b tracks and samples at 95 ns, path a holds

The phase gate and driver delay the internal phases by 1.1 to 1.3 ns at
ff_hot, 2.0 to 2.3 ns at tt and 5.6 to 6.9 ns at ss_cold. The next stage
takes its own clocks from the raw path phases.

.. list-table::
   :header-rows: 1

   * - Event
     - Path a
     - Path b
   * - Next stage may start tracking (far plates grounded)
     - phi2 rises
     - phi1 rises
   * - Held output valid
     - until 1 ns before phi2 falls
     - until 1 ns before phi1 falls
   * - Next stage samples (far-plate switch opens)
     - phi2 falls
     - phi1 falls

The internal hold ends after the raw phase, so the next stage has sampled
before the output is released at every corner. Outside its hold a path's
outputs are pulled to vdd and carry no data.

Test mode
---------

The tester forces a DC input, sets ``path_sel`` and raises ``test_en``. The
sequencer samples ``test_en`` and the release of ``rst_n`` through two
flip-flops on the falling edge of the ungated phi_s, and takes each step
only at a phi_s falling edge inside the chosen path's sampling phase (45 ns
for path a, 95 ns for path b). Every enable passes through a latch of the
phase gate, so no gated phase has a runt pulse or an overlap.

In the d_cosim view and in the model, ``rst_n`` must fall after time zero
or stay low across at least one phi_s falling edge, because the RTL's
asynchronous reset acts on an edge; otherwise every phase enable stays low
and the S/H never samples. The synthesised netlist of kit cells resets
with ``rst_n`` low from time zero as well.

.. list-table::
   :header-rows: 1

   * - Step
     - Timing
   * - Entry
     - the 3rd or 4th phi_s falling edge after ``test_en`` rises (100 to
       200 ns)
   * - ``test_ready`` rises
     - 6 phi_s falling edges (300 ns) after entry
   * - Frozen output
     - held for as long as ``test_en`` stays high, drooping at most 1 mV
       over 5 us
   * - Resume
     - 3 or 4 phi_s falling edges after ``test_en`` falls, with
       ``test_ready`` falling at the same edge
   * - First sample after resume
     - valid, taken by the other path in the same frame

Changes of the forced input are allowed while ``test_ready`` is high. The
frozen path keeps its held value, and the first sample after resume follows
the new input.

.. image:: testmode_waveform.png

Entry and resume for each path at tt (``testmode_offset``, no mismatch).
The input steps while each path is frozen, and the first hold after resume
follows it.

Results
-------

The table gives the range over the three corners, from the clean-clone
``signoff run`` of commit 43c98bc. The opamp and cmfb are simulated from
their extracted layouts (capacitance only), every other block from its
schematic with junction areas and estimated wire loads, and the sequencer
in ``hold_thd`` as its synthesised netlist of kit cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Min
     - Typical (tt)
     - Max
     - Run
   * - THD, 2.1875 MHz, 1.0 Vpp, 20 MS/s
     - -62 dB at tt, -56 dB at every corner
     - -90.9 dB (ff_hot)
     - -87.6 dB
     - -79.3 dB (ss_cold)
     - ``hold_thd``
   * - Worst held-sample error of 64
     - 10 mV at tt, 15 mV at every corner
     - 3.39 mV (ss_cold)
     - 4.01 mV
     - 4.25 mV (ff_hot)
     - ``hold_thd``
   * - Spur at fs/2 - fin with 1 ns of phase skew
     - -60 dBc
     - -93.4 dBc (+1 ns)
     -
     - -89.8 dBc (-1 ns)
     - ``hold_thd`` at tt
   * - Power from vdd, bias current excluded
     - 3.2 mW
     -
     - 0.87 mW, the sequencer included
     -
     - ``hold_thd`` at tt
   * - Differential loop phase margin
     - at least 60 deg
     - 74.3 deg (tt)
     - 74.4 deg
     - 75.5 deg (ss_cold)
     - ``opamp_loop``
   * - CM loop phase margin
     - at least 45 deg
     - 51.7 deg (ff_hot)
     - 52.4 deg
     - 57.4 deg (ss_cold)
     - ``opamp_loop``
   * - Start-up to a settled sample
     - 2 us
     - 0.20 us (ff_hot)
     - 0.30 us
     - 0.40 us (ss_cold)
     - ``power_up``
   * - Droop in test mode over 5 us
     - 1 mV at ff_hot
     -
     -
     - 0.033 mV
     - ``testmode_droop`` at ff_hot
   * - First sample after resume, error
     - 15 mV
     - 0.18 mV (tt)
     - 0.18 mV
     - 0.39 mV (ss_cold)
     - ``testmode_offset``
   * - Held output CM from vdd/2
     - 30 mV
     - 1.5 mV (ss_cold)
     - 6.6 mV
     - 12.4 mV (ff_hot)
     - ``hold_thd``
   * - Output CM settling after the start of a hold
     - 15 ns (unmet)
     - 39.8 ns (tt)
     - 39.8 ns
     - 44.4 ns (ff_hot)
     - ``hold_thd``
   * - SNR, estimate from .noise and the sampled kT/C terms
     - 64 dB (stretch)
     -
     - 60.1 dB
     -
     - ``noise`` at tt

.. image:: spectrum_tt.png

The held output spectrum at tt (``hold_thd``, 64 samples of both paths, no
mismatch). The third harmonic sets the THD.

.. image:: hold_loop_bode.png

The differential and CM loop gains of the hold loop of path a at tt
(``opamp_loop``).

Mismatch:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Run
   * - Path-to-path differential offset, untrimmed
     - within 8 mV in every sample
     - -5.21 to 6.15 mV over 30 samples; 200 of 200 within 8 mV
       (sigma 2.27 mV) on eac4096, before the bias start-up clamp changed
       the draws
     - ``path_offset`` at ss_cold, 30 samples in the clean-clone run of
       5bc9bd0, 200 outside CI
   * - Test-mode path offset against the at-speed one
     - within 1.5 mV in every sample
     - -2.96 to 0.69 mV over 20 samples; sample 11 fails (unmet, on the
       open list)
     - ``testmode_offset`` at tt, clean-clone run of 5bc9bd0
   * - Held output CM from vdd/2 under mismatch
     - 30 mV (unmet)
     - 1.0 to 86.4 mV over 30 samples, 16 outside; 141 of 200 within
       30 mV on eac4096, before the bias start-up clamp
     - ``path_offset`` at ss_cold, clean-clone run of 5bc9bd0

Model and logic
---------------

The real-number model (``model/awash_sh_model.sv``, described in
``doc/model.rst``) has the IP's pins and runs in Icarus. Its parameters are
fitted from block runs at the corner of the run, and at tt it agrees with
the transistors on THD. The sequencer is routed on sky130hd by the kit's
OpenROAD flow (98 cells on a 49 um by 49 um die).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Run
   * - Model THD less transistor THD, tt
     - within 3 dB
     - -1.58 dB (model -95.36 dB, transistors -93.78 dB)
     - ``model`` at tt, clean-clone run of 92241c7 (model and schematic,
       opamp and cmfb extracted)
   * - The same with the model's shipped defaults
     - within 3 dB
     - -1.58 dB (model -95.36 dB)
     - ``model`` at tt, clean-clone run of 92241c7
   * - SFDR of a 4096-point model record near Nyquist
     - 66 dB (stretch)
     - 83.2 dB, set by the tone at fs/2 from the offset difference of the
       two paths
     - ``model`` at tt, clean-clone run of 92241c7 (model)
   * - Sequencer testbench failures
     - 0
     - 0 of 3993 checks
     - ``sequencer_tb`` (model and RTL in Icarus)
   * - Outputs unknown after reset
     - 0
     - 0
     - ``sequencer_tb``
   * - Setup slack of the routed sequencer, slow corner with the 1.14 V
       derate
     - at least 0 ns
     - 2.70 ns
     - ``sequencer_flow`` (routed sky130hd block)
   * - Hold slack, fast corner
     - at least 0 ns
     - 0.25 ns
     - ``sequencer_flow``
   * - Route and antenna violations
     - 0
     - 0
     - ``sequencer_flow``

The testbench raises ``test_en`` at 20 instants spread over the frame for
each path, changes the forced input while frozen, checks ``test_ready``,
the frozen output and the idle path, resumes at speed, and checks the
first sample after resume against the new input. It also checks that no
gated phase carries a runt pulse and that the path phases never overlap.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area
   * - opamp (drawn)
     - 62,013 um^2
   * - cmfb (drawn)
     - 2,128 um^2
   * - awash_sequencer (routed, die)
     - 2,401 um^2

.. image:: opamp_layout.png

.. image:: cmfb_layout.png

The drawn opamp and cmfb, from Magic. The bootstrapped switches, sampling capacitors,
hold switches, bias, phase gate and phase driver are not drawn, and the
sequencer's routed block has had no DRC or LVS run of its own.
The four sampling capacitors alone take about 4 x 22.2 um x 22.2 um of
MIM.

Not covered
-----------

- The output CM takes 40 to 44 ns to settle within 1 mV after the start of
  a hold, against the 15 ns aimed at. The differential output settles in
  time, and the held-sample error above includes this.
- Under mismatch the held output CM spreads widely. At ss_cold 16 of CI's
  30 samples hold their CM more than 30 mV from vdd/2, the worst at
  86.4 mV (clean-clone run of 5bc9bd0).
- Under mismatch CI judges the sampling skew and the path offset, and not
  THD, spur or sample error on the main bench. ``hold_thd`` over 10
  mismatch samples at ss_cold, outside CI on 7c27d20, read at worst
  -74.8 dBc of spur, -75.9 dB of THD and 12.26 mV of sample error
  (``doc/outside_ci.rst``).
- At power-up one hold of each path still has its CM collapse towards vss
  while the bias settles, in the hold read at 197 ns (ff_hot) to 397 ns
  (ss_cold) of ``power_up``, before the first sample that ``settle_us``
  counts as settled.
- The SNR is an estimate. ngspice has no periodic noise analysis and its
  devices are silent in transient.
- Only the opamp and cmfb are drawn and extracted. Every other block is
  simulated from its schematic with estimated wire loads.
- Only ``hold_thd`` and ``testmode_droop`` simulate the sequencer as
  transistors (its synthesised netlist, without route parasitics). The
  other S/H benches run the RTL
  through d_cosim, so the sequencer's 8 ns settling into the phase gates is
  shown by the flow's timing alone.
- The model's parameters hold at the corner they were fitted at. Fitted at
  its own corner, it reads 1.1 dB less THD than the transistors at ss_cold
  and 4.6 dB less at ff_hot, where the hold is still settling at the read
  (model bench outside CI on 92241c7, ``doc/model.rst``). The agreement rows
  stand at tt alone.
- The feedback factor range of 0.3 to 1 for a later pipeline stage is
  covered outside CI (``doc/outside_ci.rst``), as are the crossings of
  supply, temperature, process and passives.
