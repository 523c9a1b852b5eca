Bench CPU time
==============

The whole ``.ci/run`` of commit 92241c7 on a clean clone took 48 minutes
32 seconds on this machine's 8 cores and 248.3 CPU-minutes (14,786 s user
and 109 s system, from ``time``), with no other simulation on the machine.
That is over the sign-off's budget of about 200 CPU-minutes and 45 minutes.
Two cores kept busy throughout would need 124 minutes, over CI's 120, so the
budget stays on the open list. signoff's spec check took 2,208 s of the
run and the fault runs 654 s after it, and the last run to end was the
faulted model bench of ``boost_cap``.

The CPU time of each run was sampled every 2 s from every process whose
working folder was the run's, so each figure is low by up to 2 s a process.
Every ngspice run is on one thread with KLU, ``xtrtol`` 7 and a 1 ns maximum
step, and simulates the opamp and cmfb as extracted with their fingers
merged. ``hold_thd`` and ``testmode_droop`` simulate the sequencer as the
flow's synthesised netlist of kit cells, the other S/H benches through
d_cosim.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes
     - Longest run
   * - ``hold_thd``
     - 7 (five corners, two skews at tt)
     - 99.7
     - 894 s
   * - ``testmode_offset``
     - 25 (20 samples at tt, five corners)
     - 37.4
     - 124 s
   * - ``path_offset``
     - 31 (30 samples at ss_cold, tt)
     - 21.0
     - 58 s
   * - ``model``
     - 1 at tt
     - 15.0
     - 901 s
   * - ``testmode_droop``
     - 2 at ff_hot
     - 13.5
     - 423 s
   * - ``power_up``
     - 5
     - 12.7
     - 338 s
   * - ``sampling_skew``
     - 35 (30 samples at ss_cold, five corners)
     - 8.3
     - 20 s
   * - ``opamp_loop``
     - 20
     - 5.2
     - 23 s
   * - ``sequencer_flow`` and ``noise``
     - 1 each
     - 0.6
     - 22 s
   * - fault ``boost_cap``
     - 1 at tt
     - 10.3
     - 619 s
   * - fault ``miller_tenth_hold``
     - 1 at tt
     - 9.5
     - 567 s
   * - faults ``miller_tenth``, ``miller_third``, ``miller_half`` and
       ``shared_edge_bypass``
     - 38
     - 7.3
     - 14 s
   * - Total sampled
     -
     - 242.8
     -

Of the ``model`` bench's 901 s, the transistor record of ``hold_thd`` took
800 s and ``hold_steps``, which simulates the whole top level with its phase
gates and driver, 82 s. The deck that clocked the switches from the bench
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
