Bench CPU time
==============

The whole ``.ci/run`` of commit 43c98bc on a clean clone took 31 minutes
25 seconds on this machine's 8 cores and 127.5 CPU-minutes (7,572 s user and
76 s system, from ``time``). The runs below took 123.2 of them. The rest is
xschem, Magic, signoff's extraction, DRC and LVS, the sequencer's synthesis
and the tests. On 2 cores the same run needs about 65 minutes. The wall time
is longer than the CPU time over 8 cores suggests, because the faults start
only after the rows, and ``hold_thd``'s longest run and the faults that
repeat it each take 8 to 9 minutes.

The CPU time of each run was sampled every 2 s during that run, from every
process that carried the run's folder, so each figure is low by up to 2 s a
process. Every ngspice run is on one thread with KLU, ``xtrtol`` 7 and a
1 ns maximum step, and simulates the opamp and cmfb as extracted with their
fingers merged. ``hold_thd`` simulates the sequencer as the flow's
synthesised netlist of kit cells, the other S/H benches through d_cosim.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - Runs
     - CPU-minutes
     - Longest run
   * - ``hold_thd``
     - 3.8 us
     - 5 (three corners, two skews at tt)
     - 43.4
     - 549 s
   * - ``testmode_offset``
     - 2.4 us
     - 23 (20 samples at tt, three corners)
     - 23.3
     - 65 s
   * - ``path_offset``
     - 0.8 us
     - 30 samples at ss_cold
     - 14.4
     - 32 s
   * - ``testmode_droop``
     - 6 us
     - 2 at ff_hot
     - 7.6
     - 393 s
   * - ``model``
     - block runs, Icarus and a ``hold_thd`` record
     - 1 at tt
     - 7.1
     - 423 s
   * - ``power_up``
     - 2.5 us
     - 3
     - 4.3
     - 90 s
   * - ``opamp_loop``
     - 0.45 us and AC
     - 12 (two paths, zero and full-scale output, three corners)
     - 2.2
     - 13 s
   * - ``sequencer_flow``
     - derate chain and OpenROAD flow
     - 1
     - 0.8
     - 48 s
   * - ``noise``
     - 0.45 us and .noise
     - 1
     - 0.2
     - 12 s
   * - ``sequencer_tb``
     - Icarus
     - 1
     - under 0.1
     - 2 s
   * - fault ``miller_tenth_hold``
     - as ``hold_thd``
     - 1 at tt
     - 8.4
     - 507 s
   * - fault ``boost_cap``
     - as ``model``
     - 1 at tt
     - 8.0
     - 481 s
   * - faults ``miller_tenth``, ``miller_third`` and ``miller_half``
     - as ``opamp_loop``
     - 18
     - 3.3
     - 12 s
   * - fault ``force_early``
     - as ``sequencer_tb``
     - 1
     - under 0.1
     - 1 s
   * - Total
     -
     - 100
     - 123.2
     -

``hold_thd`` costs 3.4 times its d_cosim cost a run since it simulates the
sequencer's 734 transistors (469 s against 136 s at tt, Sequencer power in
the README). ``held_cm_mismatch`` reads the held CM from the ``path_offset``
runs and adds none. ``testmode_droop`` took up to 396 s a run in the run of
875c58d and 393 s here, against 59 s in the run of 2b2e441, and the cause
was not looked into.

How the runs got cheap
----------------------

The first transistor cut's clean-clone run took 127 minutes and 765
CPU-minutes. The clean-clone run of bd45054 took 39 minutes and about 278
CPU-minutes, and that of 2b2e441 8 minutes and 58. The steps, each measured:

- ``xtrtol`` 7, a 1 ns maximum step and the phase driver's kit inverters
  drawn as single fingered devices took ``hold_thd`` at tt from 18.0 to
  5.0 CPU-minutes a run on the schematics. Sample error 3.031 and
  3.035 mV, THD -90.0 and -89.65 dB, and the 72 held values from the first
  full frame agreed within 0.13 mV.
- The drawn opamp and cmfb doubled every S/H run, because Magic extracts
  each finger as a transistor. With the fingers merged (``mult`` and ``m``
  set to the count) three ``hold_thd`` runs at tt took 153 s each instead
  of 250 s (wall time, with five and six runs sharing the cores), with
  the same sample error (4.042 mV) and THD within 0.07 dB.
- The mismatch runs gained most from the merge: a ``path_offset`` sample at
  ss_cold took about 2 minutes in the clean-clone run of bd45054 and
  19 to 28 s here.

The few mismatch samples of the first cut that ran three to five times
longer than the rest were not seen again after the changes above, neither
in this run nor in the 200-sample offset runs (23 to 54 s a sample of wall
time, with the crossings sharing the cores). Their cause was not found.

Convergence
-----------

``hold_thd`` at tt with reltol 1e-5 instead of 1e-4, on the same design,
read 4.102 mV sample error and -86.41 dB THD, against 4.107 mV and
-86.40 dB in the run above, so the THD is converged well within 1 dB. The
tight runs took about three times as long.
