Bench CPU time
==============

The whole ``.ci/run`` of commit 875c58d on a clean clone took 14 minutes
10 seconds on this machine's 8 cores and 76.2 CPU-minutes (4,517 s user and
57 s system, from ``time``). ngspice took 69.5 of them. The rest is xschem,
Magic, signoff's extraction, DRC and LVS, and the measurement tests. On 2
cores the same run needs about 40 minutes. The wall time is longer than the
CPU time over 8 cores suggests, because the faults start only after the
rows, and the two ``testmode_droop`` runs are the last of the rows to end.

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
     - 22.2
     - 67 s
   * - ``hold_thd``
     - 3.8 us
     - 5 (three corners, two skews at tt)
     - 13.5
     - 167 s
   * - ``path_offset``
     - 0.8 us
     - 30 samples at ss_cold
     - 13.3
     - 37 s
   * - ``testmode_droop``
     - 6 us
     - 2 at ff_hot
     - 7.5
     - 396 s
   * - ``power_up``
     - 2.5 us
     - 3
     - 4.3
     - 93 s
   * - ``opamp_loop``
     - 0.45 us and AC
     - 12 (two paths, zero and full-scale output, three corners)
     - 2.1
     - 14 s
   * - ``noise``
     - 0.45 us and .noise
     - 1
     - 0.2
     - 10 s
   * - fault ``miller_tenth_hold``
     - as ``hold_thd``
     - 1 at tt
     - 3.1
     - 188 s
   * - faults ``miller_tenth``, ``miller_third`` and ``miller_half``
     - as ``opamp_loop``
     - 18
     - 3.3
     - 16 s
   * - Total
     -
     - 95
     - 69.5
     -

The ``model`` bench came after that run. It took 2.96 CPU-minutes at tt on
commit 9fb930c, 133 s of them its own transistor record of ``hold_thd``, and
its planted fault ``boost_cap`` takes one more such run (``doc/model.rst``).
Neither is in the table.

``sequencer_flow`` was added after that run. The bench alone
(``signoff sim signoff/awash.toml sequencer_flow``) on a clean clone of
6dab80f took 1.4 CPU-minutes (74 s user and 9 s system, from ``time``),
for the derate chain in ngspice and the whole OpenROAD flow on one thread.

From 4e74a55 on, ``hold_thd`` simulates the sequencer as its synthesised
kit cells. One run at tt took 469 s on a clean clone of 4e74a55 against 136 s
on eac4096 with the sequencer in d_cosim, so the five ``hold_thd`` runs and
the fault ``miller_tenth_hold`` should take about 30 CPU-minutes more than
the table shows. A whole ``signoff run signoff/awash.toml -j 2`` on a clean
clone of 4e74a55 took 104.9 CPU-minutes (6,238 s user and 57 s system, from
``time``) and 56 minutes on two cores, faults included. It was not broken
down by bench, and ``signoff/opamp.toml`` and the build are not in it.

``testmode_droop`` took up to 396 s a run here against 59 s in the run of
2b2e441, and the cause was not looked into. ``held_cm_mismatch`` reads the held CM from
the ``path_offset`` runs and adds none.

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
