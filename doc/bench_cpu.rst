Bench CPU time
==============

The whole ``.ci/run`` of commit 2b2e441 on a clean clone took 8 minutes
4 seconds on this machine's 8 cores and 57.7 CPU-minutes (3,419 s user and
44 s system, from ``time``). ngspice took 52.1 of them. The rest is xschem,
Magic, signoff's extraction, DRC and LVS, and the measurement tests. On 2
cores the same run needs about 30 minutes.

The CPU time of each ngspice run was sampled from ``ps`` every 5 s during
that run, so each figure is low by up to 5 s and runs shorter than that
(``signoff/opamp.toml``'s two block benches) do not appear. Every run is on
one thread with KLU, ``xtrtol`` 7 and a 1 ns maximum step, and simulates
the opamp and cmfb as extracted with their fingers merged.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - Runs
     - CPU-minutes
     - Longest run
   * - ``testmode_offset``
     - 2.4 us
     - 23 (20 samples at tt, three corners)
     - 20.3
     - 61 s
   * - ``path_offset``
     - 0.8 us
     - 30 samples at ss_cold
     - 11.4
     - 28 s
   * - ``hold_thd``
     - 3.8 us
     - 5 (three corners, two skews at tt)
     - 10.7
     - 135 s
   * - ``power_up``
     - 2.5 us
     - 3
     - 4.0
     - 84 s
   * - ``opamp_loop``
     - 0.45 us and AC
     - 12 (two paths, zero and full-scale output, three corners)
     - 2.0
     - 14 s
   * - ``testmode_droop``
     - 6 us
     - 2 at ff_hot
     - 1.9
     - 59 s
   * - ``noise``
     - 0.45 us and .noise
     - 1
     - 0.1
     - 8 s
   * - faults ``miller_tenth`` and ``miller_third``
     - as ``opamp_loop``
     - 12
     - 1.7
     - 9 s
   * - Total
     -
     - 88
     - 52.1
     -

The fault ``miller_half`` came after this run and adds six ``opamp_loop``
runs, about 0.8 CPU-minutes. The clean-clone run of 257f56d, with it, took
8 minutes 25 seconds and 59.0 CPU-minutes (3,496 s user and 45 s system). ``hold_thd`` took 120 to 135 s a run, the
``testmode_offset`` samples 48 to 61 s and the ``path_offset`` samples 19 to
28 s, so no run stood out from its bench.

How the runs got cheap
----------------------

The first transistor cut's clean-clone run took 127 minutes and 765
CPU-minutes. The clean-clone run of bd45054 took 39 minutes and about 278
CPU-minutes, and this one 8 minutes and 58. The steps, each measured:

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
