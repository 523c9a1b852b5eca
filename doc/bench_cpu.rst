Bench CPU time
==============

The whole ``.ci/run`` of commit 38c20e7 on a clean clone took 40 minutes
37 seconds on this machine's 8 cores and 205.4 CPU-minutes (12,233 s user
and 93 s system, from ``time``), with no other simulation on the machine.
That is within the sign-off's 45 minutes and just over its budget of about
200 CPU-minutes, and two cores kept busy throughout would need 103 minutes
against CI's 120. signoff's spec check took 1,672 s of the run and the
fault runs 720 s after it, and the last run to end was the faulted model
bench of ``boost_cap``.

The same benches on the same circuits ran 21 % slower in the clean-clone
run of 92241c7 a few hours earlier, also alone on the machine: 248.3
CPU-minutes and 48 minutes 32 seconds, ``hold_thd`` 99.7 CPU-minutes and
the model bench 901 s. Every figure of the two runs agrees. This machine's
speed varies that much from run to run, so the budget stays on the open
list.

The CPU time of each run was sampled every 2 s from every process whose
working folder was the run's, so each figure is low by up to 2 s a process.
Every ngspice run is on one thread with KLU, ``xtrtol`` 7 and a 1 ns maximum
step, and simulates the opamp and cmfb as extracted with their fingers
merged. ``hold_thd`` and ``testmode_droop`` simulate the sequencer as the
flow's synthesised netlist of kit cells, the other S/H benches through
d_cosim. The table is from the run of 38c20e7.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes
     - Longest run
   * - ``hold_thd``
     - 7 (five corners, two skews at tt)
     - 76.6
     - 714 s
   * - ``testmode_offset``
     - 25 (20 samples at tt, five corners)
     - 29.8
     - 91 s
   * - ``path_offset``
     - 31 (30 samples at ss_cold, tt)
     - 17.3
     - 41 s
   * - ``power_up``
     - 5
     - 11.9
     - 291 s
   * - ``model``
     - 1 at tt
     - 10.7
     - 642 s
   * - ``testmode_droop``
     - 2 at ff_hot
     - 9.6
     - 306 s
   * - ``sampling_skew``
     - 35 (30 samples at ss_cold, five corners)
     - 6.8
     - 13 s
   * - ``opamp_loop``
     - 20
     - 4.1
     - 14 s
   * - ``sequencer_flow`` and ``noise``
     - 1 each
     - 0.5
     - 18 s
   * - fault ``boost_cap``
     - 1 at tt
     - 11.5
     - 688 s
   * - fault ``miller_tenth_hold``
     - 1 at tt
     - 11.5
     - 686 s
   * - faults ``miller_tenth``, ``miller_third``, ``miller_half`` and
       ``shared_edge_bypass``
     - 39
     - 7.7
     - 16 s
   * - Total sampled
     -
     - 200.2
     -

Of the ``model`` bench's 642 s, the transistor record of ``hold_thd`` took
541 s and ``hold_steps``, which simulates the whole top level with its phase
gates and driver, 78 s. The deck that clocked the switches from the bench
took 11 s (the model bench at tt on 2ce7cb5).

The rest is xschem, Magic, signoff's extraction, DRC and LVS, the
sequencer's synthesis and the tests.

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
