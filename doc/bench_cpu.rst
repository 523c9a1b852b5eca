Bench CPU time
==============

The whole ``.ci/run`` of commit 5bc9bd0 on a clean clone took 62 minutes
34 seconds on this machine's 8 cores and 269.1 CPU-minutes (16,052 s user
and 93 s system, from ``time``). That is over the sign-off's budget of about
200 CPU-minutes and 30 minutes, and the figures below are inflated: for its
first 35 minutes the machine also ran the datasheet plots' three benches and
two runs of ``make hold_thd_mismatch``, so 10 to 12 simulations shared the 8
cores. ``hold_thd`` took 965 s at its longest against 549 s in the run of
43c98bc, and ``testmode_offset`` 121 s against 65 s, on circuits that cost
about the same a run (``hold_thd`` at tt in d_cosim 4 % more after the
shared sampling edge). A run with the machine to itself has not been made
yet, and the open list carries the budget until one has.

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
     - 106.5
     - 965 s
   * - ``testmode_offset``
     - 25 (20 samples at tt, five corners)
     - 40.3
     - 121 s
   * - ``path_offset``
     - 31 (30 samples at ss_cold, tt)
     - 24.3
     - 72 s
   * - ``power_up``
     - 5
     - 14.3
     - 360 s
   * - ``testmode_droop``
     - 2 at ff_hot
     - 13.2
     - 401 s
   * - ``model``
     - 1 at tt
     - 12.1
     - 726 s
   * - ``sampling_skew``
     - 35 (30 samples at ss_cold, five corners)
     - 7.5
     - 16 s
   * - ``opamp_loop``
     - 20
     - 5.0
     - 18 s
   * - ``sequencer_flow`` and ``noise``
     - 1 each
     - 0.7
     - 22 s
   * - fault ``miller_tenth_hold``
     - 1 at tt
     - 14.1
     - 848 s
   * - fault ``boost_cap``
     - 1 at tt
     - 13.3
     - 797 s
   * - faults ``miller_tenth``, ``miller_third``, ``miller_half``,
       ``shared_edge_bypass`` and ``force_early``
     - 36
     - about 9
     - 28 s
   * - Total sampled
     -
     - about 260
     -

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
