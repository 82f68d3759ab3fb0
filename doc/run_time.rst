====================
drecl run time
====================

1. Budget
=========

CI runs ``make test`` through ``.ci/run``, and every step of it is timed by ``python -m drecl.steptime``. The CPU time of a step is the user and system time of its whole process tree, so a step keeps the same figure on a machine with more or fewer cores, while its wall time follows the cores that it may use. No run of the project is limited by seconds, and only ``signoff`` keeps a clock for the benches that it starts.

The table below gives the CPU time of each step in CPU-minutes, from a clean-clone run of ``.ci/run`` at f445112 held to four cores (``taskset -c 4-7``) while other work ran on the other four. That commit removed the project's time-outs and added the step table but changed no bench, so it is the measure against which the changes of section 2 are made.

.. list-table::
   :header-rows: 1

   * - Step
     - CPU-minutes
     - Wall time (s)
   * - environment
     - 0.5
     - 23
   * - views and extraction
     - 0.9
     - 57
   * - Liberty and Verilog
     - 32.6
     - 729
   * - pytest
     - 6.5
     - 303
   * - device study
     - 82.6
     - 1,490
   * - block
     - 0.3
     - 16
   * - signoff run drecl
     - 225.2
     - 4,113
   * - signoff run devices
     - 0.7
     - 18
   * - datasheets
     - 0.4
     - 26
   * - total
     - 349.7
     - 6,776

Of the 225.2 CPU-minutes of ``signoff run drecl`` at f445112, the project's own benches took 205.3 in 72 runs, summed from the CPU time that each bench prints in its log. The largest were the divide-by-2's upset bench (61.4), its edge bench at tt and ss (50.9) and its headroom bench at the eight extremes (44.3).

2. Changes and their comparisons
================================

Each change below keeps every criterion as it was. Each was compared with the runs that it replaces, as stated.

2.1 Kit DRC of the device study
-------------------------------

The device study ran the kit's DRC deck with ``--mp=2``, and ``run_drc.py`` then starts a KLayout process for each of its 38 rule tables and one for the extra rules. On a device cell every start costs more than the checks themselves. With ``--mp=1`` one KLayout process runs every table. The 21 DRC runs of the study, run again on the cells of the f445112 run with ``--mp=1``, took 516 CPU-s in all, where one split run of the ptap1 cell took 208 CPU-s, and every report held the same rules with the same marker counts as the split run of the same cell.

2.2 Operating point of the struck runs
--------------------------------------

A struck run of an upset bench first solves the DC operating point of its case. From zero the kit's HBT needs over a thousand Newton iterations for a latch (1,276 in the held latch struck on Q, where gmin stepping fails and source stepping succeeds), about four fifths of the run. The unstruck reference run of each case now writes its state at time zero, and every struck deck of that case carries it as ``.nodeset`` lines, which ngspice releases before it solves the final point. The same run then takes 7 iterations for its operating point, and its output waveform agrees with the run from zero within 0.1 nV at every one of its 144 time points. ``signoff sim`` of upset_latch_x1 and upset_buf_x1 at tt gave tables identical in every net, sense and case with and without the nodesets, and the latch bench took 207 CPU-s for 1,016 transients. ``tests/test_upset.py`` repeats the comparison on one latch case.

2.3 Charge search
-----------------

The charge search is a bisection in log space between 2.5 fC and 1000 fC, whose first step is the judged run at 50 fC, with six steps more. It replaced a search that ran the end of the range after the judged run and stopped a case that held at 1000 fC after two runs. The bisection costs more transients (1,016 against 668 on the latch), because a case that holds everywhere now takes seven runs, and it found upsets between 51 fC and 507 fC in eight latch cases that the end run had printed as >1000 fC. Every net's least charge stayed within the search's resolution, and no share changed.

2.4 Transient step
------------------

The divide-by-2's divider and headroom benches and the Liberty arcs run at a 0.5 ps step instead of 0.1 ps, which cuts their CPU time by a factor of three to four. Every figure stays within 0.05 ps (times) and 1 % (all others) of the 0.1 ps runs at tt and ss. The cell benches of the buffer, MUX2 and latch keep 0.1 ps, because a 0.2 ps step moves their ripple figure by up to 3.8 %, and the sequence decks keep their 0.5 ps ceiling. The document drecl transient step gives every comparison.

2.5 Waiting for a simulation slot
---------------------------------

A simulation that found every slot held used to wait on one slot chosen in turn, so it could wait for the whole of an upset search (one ngspice process for a net's every case) while other slots came free. It now tries every slot in each round, 50 ms apart. The change moves no figure. The two-core run of section 3 ran with the old wait.

3. Later runs
=============

The runs below were made on a later machine of the same kind (8 cores), on which the same commit takes far less CPU time than on the machine of section 1, so their figures compare with each other and not with that table. Each is ``.ci/run`` on a clean clone with an empty HOME, and each ended with SIGNOFF OPEN for both configurations and exit status 0.

.. list-table::
   :header-rows: 1

   * - Step
     - 4b5b177, two cores (CPU-min / wall s)
     - b6b1c14, four cores (CPU-min / wall s)
   * - environment
     - 0.3 / 15
     - 0.2 / 9
   * - views and extraction
     - 0.6 / 32
     - 0.4 / 21
   * - Liberty and Verilog
     - 8.2 / 257
     - 7.8 / 136
   * - pytest
     - 2.4 / 112
     - 2.4 / 94
   * - device study
     - 7.2 / 238
     - 6.2 / 107
   * - block
     - 0.1 / 5
     - 0.1 / 4
   * - signoff run drecl
     - 44.0 / 1,415
     - 53.1 / 892
   * - signoff run devices
     - 0.5 / 21
     - 0.2 / 6
   * - datasheets
     - 0.2 / 15
     - 0.1 / 7
   * - total
     - 63.5 / 2,108
     - 70.4 / 1,276

At 4b5b177 the project's benches inside ``signoff run`` took 35.1 CPU-minutes in 72 runs. At b6b1c14 they took 45.7, because the timing benches of the thermal start (design review, section 12) run every case from each held start as well as from the balanced start. Its edge benches alone took 1,880 CPU-s in the sign-off run of 0deb5d4, against 1,011 CPU-s at 4b5b177.

The output stage of the MUX2 and the latch, and the hardened storage of the latch and the divide-by-2, made the cells larger and the divide-by-2's devices of Nx = 2 slower to simulate. Clean-clone runs on eight cores (empty HOME): 44e8fed, with the output stage, took 1,247 s and 94.6 CPU-minutes, its benches inside ``signoff run`` 64.0 CPU-minutes in 72 runs and the upset benches 457 s of wall time summed; a25a773, with the hardened storage, took 1,523 s and 114.3 CPU-minutes (Liberty and Verilog 13.9, pytest 3.0, device study 6.5, signoff run drecl 89.3), its benches 77.3 CPU-minutes and the upset benches 469 s. The run of 44e8fed shared the machine with other simulations; that of a25a773 did not.
