Bench CPU time
==============

The whole ``.ci/run`` of commit a420a7e on a clean clone took 51 minutes
12 seconds on this machine's 8 cores and 250.7 CPU-minutes (14,935 s user
and 109 s system, from ``time``), with no other simulation on the machine.
That is over the sign-off's 45 minutes and its budget of about 200
CPU-minutes, and two cores kept busy throughout would need 125 minutes
against CI's 120. signoff's spec check took 2,116 s of the run and the
fault runs 896 s after it, and the last run to end was the faulted model
bench of ``boost_cap``.

The same benches on the same circuits took 205.4 CPU-minutes and 40
minutes 37 seconds in the clean-clone run of 38c20e7, 194.7 and 40
minutes 2 seconds in that of 7c27d20, and 248.3 and 48 minutes 32 seconds
in that of 92241c7, each alone on the machine. Every figure of those runs
agrees. This machine's speed varies by about a quarter from run to run, and
the sign-off is within its budget only on the fast ones; it stays on the
open list.

The CPU time of each run was sampled every 2 s from every process whose
working folder was the run's, so each figure is low by up to 2 s a process.
Every ngspice run is on one thread with KLU, ``xtrtol`` 7 and a 1 ns maximum
step, and simulates the opamp and cmfb as extracted with their fingers
merged. ``hold_thd`` and ``testmode_droop`` simulate the sequencer as the
flow's synthesised netlist of kit cells, the other S/H benches through
d_cosim. The table is from the run of a420a7e.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes
     - Longest run
   * - ``hold_thd``
     - 7 (five corners, two skews at tt)
     - 92.0
     - 850 s
   * - ``testmode_offset``
     - 25 (20 samples at tt, five corners)
     - 35.9
     - 100 s
   * - ``path_offset``
     - 31 (30 samples at ss_cold, tt)
     - 20.7
     - 53 s
   * - ``model``
     - 1 at tt
     - 14.5
     - 873 s
   * - ``power_up``
     - 5
     - 14.2
     - 374 s
   * - ``testmode_droop``
     - 2 at ff_hot
     - 12.2
     - 385 s
   * - ``sampling_skew``
     - 35 (30 samples at ss_cold, five corners)
     - 8.8
     - 22 s
   * - ``opamp_loop``
     - 20
     - 5.0
     - 18 s
   * - ``sequencer_flow`` and ``noise``
     - 1 each
     - 0.7
     - 24 s
   * - fault ``boost_cap``
     - 1 at tt
     - 14.2
     - 851 s
   * - fault ``miller_tenth_hold``
     - 1 at tt
     - 13.0
     - 778 s
   * - faults ``miller_tenth``, ``miller_third``, ``miller_half`` and
       ``shared_edge_bypass``, and the opamp's ``input_drain``
     - 36
     - 10.4
     - 183 s
   * - The rest, below
     -
     - 2.9
     -
   * - Total sampled
     -
     - 244.7
     -

By its progress log, the ``model`` bench spent 763 s on the transistor
record of ``hold_thd``, 87 s on ``hold_steps``, which simulates the whole
top level with its phase gates and driver, 29 s in Icarus (26 s of them the
4096-sample record) and 29 s on its other block runs.

The rest is xschem, Magic, signoff's extraction, DRC and LVS, the
sequencer's synthesis and the tests.

The kit-cell runs of ``hold_thd`` and its copies in the model bench,
``boost_cap`` (711 s) and ``miller_tenth_hold`` take about 130 of the 245
sampled CPU-minutes. Only the power row's run (tt, no skew) reads the
sequencer's supply current; in every run its enables stay high, and
through d_cosim the other runs would take a third of the time or less
(Sequencer power in the README). The locked ``power`` row reads
``hold_thd.power_mw`` at tt, and the corners are in the locked file too,
so the project can give them no parameter. The two skew runs could be
told apart by ``skew_ns``, but one deck cannot run kit cells at tt alone
without telling tt from the other corners by its supply and temperature.
That cut has not been made.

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
