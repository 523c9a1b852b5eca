Bench CPU time
==============

CPU time of one run of each bench on one ngspice thread, from ``signoff sim``
on this machine kind with other runs sharing the cores. All are schematic
runs of the first transistor cut with KLU as the transient solver.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner of the run
     - Simulated time
     - CPU time
     - Target
   * - ``hold_thd``
     - tt
     - 3.8 us
     - 19.6 min
     - 2 to 5 min
   * - ``path_offset``
     - tt
     - 1.2 us
     - 4.1 min
     - 1.5 min
   * - ``testmode_droop``
     - ff_hot
     - 6 us
     - 8.4 min
     - 7.5 min
   * - ``testmode_offset``
     - tt
     - 2.4 us
     - 7.8 min
     - 3 min
   * - ``opamp_loop``
     - tt
     - 0.45 us and AC
     - 0.4 min
     - 0.2 min
   * - ``power_up``
     - tt
     - 2.5 us
     - 11.1 min
     - 3 min
   * - ``noise``
     - tt
     - 0.45 us and .noise
     - 0.4 min
     - 0.5 min

The plan assumed about 350 transistors at one time point per 0.1 ns. The
whole circuit has about 700 devices once the kit cells of ``phase_gate`` and
the sequencer's output buffers are counted, and the solver takes 15 to 20
accepted points per nanosecond, because every frame carries about twenty
150 ps clock edges and the bootstrap and steering switches move with them.
A 300 ns stretch of the S/H took 5,800 accepted and 1,600 rejected points,
half of the CPU time in device evaluation. The sparse solver was six times
slower than KLU on the same deck, and looser tolerances (reltol 1e-3,
trapezoidal integration) saved less than 20 %, so ``hold_thd``,
``path_offset``, ``testmode_offset`` and ``power_up`` stay two to four times
over their targets. ``power_up`` is slower again per simulated microsecond
because the supply ramp starts every capacitor empty.

In the whole ``signoff run`` a few runs take far longer than the rest:
``hold_thd`` at ff_hot took 40 CPU minutes, and ``power_up`` at ff_hot did
not finish within its 60-minute limit, because it crawls through the supply ramp (its
first 300 ns took over 8 minutes alone). Some mismatch samples of ``testmode_offset`` and ``path_offset`` three
to four times the others. The whole run on a clean clone took close to two
hours on eight cores with ``power_up`` allowed 60 minutes, so it now keeps
the default 30-minute limit, which ``power_up`` at ff_hot reaches with no
figure. We expect about 90 minutes from that, not yet measured, against the 30
minutes aimed at.
