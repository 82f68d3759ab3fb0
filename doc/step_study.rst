====================
drecl transient step
====================

1. Design
=========

Every timing run of the library is an ngspice transient. ngspice takes its largest internal step from the ``.tran`` line, from the output step when no ceiling is given and from the ceiling otherwise. The CPU time of a run falls steeply as this step grows (section 4). Each kind of run holds its step in one constant.

The table below gives the constant and the step of each kind.

.. list-table::
   :header-rows: 1

   * - Kind
     - Constant
     - Runs
     - Step
   * - Benches
     - ``drecl.bench.frame.STEP_PS``
     - cell and headroom benches of the buffer, MUX2 and latch
     - 0.1 ps
   * - Divider benches
     - ``drecl.bench.edges.DIVIDER_STEP_PS``
     - divider and headroom benches of the divide-by-2
     - 0.5 ps
   * - Liberty arcs
     - ``drecl.characterise.STEP_PS``
     - combinational arcs of the characteriser
     - 0.5 ps
   * - Liberty sequences
     - ``drecl.sequential.STEP_PS``
     - clock arcs, setup, hold and pulse width, as a ceiling under a 0.1 ps output step
     - 0.5 ps

A step is kept when every figure of its kind stays within 0.05 ps of the run at 0.1 ps for a time and within 1 % for any other figure (mV, %, GHz, fs/mV, V), at tt and at ss. The steps are tried in the order 0.2, 0.25, 0.5 and 1 ps, and a kind stops at its first step that fails. Liberty is judged on its delay and transition tables. The Liberty sequence decks hold a 0.1 ps output step with the studied step as their ceiling, so their reference is a 0.1 ps ceiling.

2. Method
=========

``python -m drecl.step_study`` runs every comparison of this document. It writes ``build/step_study/comparison.csv``, with every figure against its reference, and ``build/step_study/summary.txt``, with the chosen steps, the largest deviation of each figure and the CPU time of every task. Each task runs in its own folder ``build/step_study/STEP/KIND/JOB_CELL_PLACE``. The benches are called as sign-off calls them, on the extracted netlists in ``build/extracted`` and with sign-off's own headers, which are copied from its ``bias`` run. The Liberty tasks call the characteriser at the project's own corners. CPU time is the user and system time of a task's ngspice processes.

The runs behind every figure are listed in the table below. The headroom places are tt and ss, each at its nominal point and at the four pairs of -40 °C or 85 °C with 3.135 V or 3.465 V, as the headroom rows of ``signoff/drecl.limits.toml`` state them.

.. list-table::
   :header-rows: 1

   * - Kind
     - Runs
     - Cells
     - Places
     - Steps (ps)
   * - Benches
     - cell bench
     - buf_x1, mux2_x1, latch_x1
     - tt, ss
     - 0.1, 0.2
   * - Benches
     - headroom bench
     - buf_x1, mux2_x1, latch_x1
     - tt, ss and their extremes
     - 0.1, 0.2
   * - Divider benches
     - divider bench
     - div2_x1
     - tt, ss
     - 0.1, 0.2, 0.25, 0.5, 1
   * - Divider benches
     - headroom bench
     - div2_x1
     - tt, ss and their extremes
     - 0.1, 0.2, 0.25, 0.5, 1
   * - Liberty arcs
     - combinational arcs over the 3 by 3 grid in every held state
     - buf_x1, mux2_x1, latch_x1
     - tt, ss
     - 0.1, 0.2, 0.25, 0.5, 1
   * - Liberty sequences
     - clock arcs over the 3 by 3 grid
     - latch_x1, div2_x1
     - tt, ss
     - 0.1, 0.2, 0.25, 0.5, 1
   * - Liberty sequences
     - whole sequence tables (clock arcs, setup, hold, pulse width)
     - latch_x1, div2_x1
     - tt, ss
     - 0.1, 0.5, 1

Setup, hold and pulse width come from searches that bisect the separation or width. A setup or hold search resolves 0.098 ps and a pulse search about 0.07 ps. The latch's whole tables do not finish at a 0.1 ps ceiling (section 3.4), so a ceiling above 0.5 ps must keep its searched tables within 0.05 ps of those at 0.5 ps, the ceiling behind the committed Liberty.

3. Results
==========

3.1 Benches
-----------

At 0.2 ps every figure holds except the supply-ripple figure of the buffer and the MUX2, so the benches keep 0.1 ps. This figure is small at both corners (0.031 fs/mV to 0.30 fs/mV against a limit of 20 fs/mV), and its largest change at 0.2 ps is 0.006 fs/mV.

The table below gives the largest deviation of each figure at 0.2 ps, with the run in which it occurs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Deviation
     - Run
     - 0.1 ps
     - 0.2 ps
   * - delay_ps
     - 0.0047 ps
     - mux2_x1 cell, ss
     - 11.2397
     - 11.2444
   * - dcd_ps
     - 0.0009 ps
     - mux2_x1 cell, tt
     - 1.6783
     - 1.6792
   * - skew_ps
     - 0.0205 ps
     - latch_x1 cell, ss
     - 3.9193
     - 3.9398
   * - swing_mv
     - below 0.001 %
     - latch_x1 headroom, ss
     - 273.717
     - 273.717
   * - tail_error_pct
     - below 0.001 %
     - latch_x1 headroom, ss, -40 °C, 3.465 V
     - -2.77732
     - -2.77733
   * - ripple_fs_per_mv
     - 3.80 % (fails)
     - mux2_x1 cell, tt
     - 0.15296
     - 0.15878
   * - ripple_fs_per_mv
     - 3.05 % (fails)
     - buf_x1 cell, ss
     - 0.07344
     - 0.07120
   * - ripple_fs_per_mv
     - 1.39 % (fails)
     - buf_x1 cell, tt
     - 0.03142
     - 0.03098
   * - toggle_ghz
     - 0
     - every cell bench
     -
     -
   * - vce_max_v
     - 0.021 %
     - buf_x1 headroom, ss, -40 °C, 3.135 V
     - 1.06879
     - 1.06857
   * - vbc_max_v
     - 0.052 %
     - latch_x1 headroom, ss, -40 °C, 3.465 V
     - 0.351331
     - 0.351147

3.2 Divider benches
-------------------

The divider benches hold up to 0.5 ps and fail at 1 ps on the ripple figure. The largest deviation of each figure at 0.5 ps and at 1 ps is given in the table below, with the run and the values at 0.1 ps and at the step.

.. list-table::
   :header-rows: 1

   * - Figure
     - At 0.5 ps
     - At 1 ps
   * - delay_ps
     - 0.0029 ps, divider ss, 24.4615 to 24.4644
     - 0.0106 ps, divider tt, 19.7950 to 19.8056
   * - dcd_ps
     - 0.0027 ps, divider ss, 0.6588 to 0.6616
     - 0.0033 ps, divider tt, 0.6769 to 0.6802
   * - skew_ps
     - 0.0082 ps, divider ss, 0.6096 to 0.6015
     - 0.0195 ps, divider tt, 0.5443 to 0.5248
   * - swing_mv
     - 0.006 %, divider tt, 284.756 to 284.774
     - 0.040 %, divider tt, 284.756 to 284.871
   * - tail_error_pct
     - 0.002 %, headroom ss, -40 °C, 3.135 V, -4.01932 to -4.01925
     - 0.010 %, divider tt, -1.38005 to -1.38019
   * - ripple_fs_per_mv
     - 0.62 %, divider ss, 1.0522 to 1.0456
     - 1.25 % (fails), divider tt, 0.7808 to 0.7711
   * - toggle_ghz
     - 0, both corners
     - 0, both corners
   * - vce_max_v
     - 0.028 %, headroom tt, -40 °C, 3.465 V, 1.27907 to 1.27871
     - 0.139 %, headroom tt, -40 °C, 3.465 V, 1.27907 to 1.27729
   * - vbc_max_v
     - 0.040 %, headroom ss, -40 °C, 3.465 V, 0.337431 to 0.337297
     - 0.031 %, headroom ss, -40 °C, 3.465 V, 0.337431 to 0.337326

3.3 Liberty arcs
----------------

The combinational arcs hold up to 0.5 ps. At 1 ps, 15 transition entries of the buffer, the MUX2 and the latch are more than 0.05 ps off, while the delays still hold. The table below gives the largest deviation of each table kind, in ps.

.. list-table::
   :header-rows: 1

   * - Table
     - At 0.5 ps
     - At 1 ps
   * - delay
     - 0.0313, mux2_x1 ss, S to Y_N when !A0 & A1, fall, 5 ps and 2 fF, 10.6706 to 10.7019
     - 0.0492, latch_x1 ss, D to Q when CLK, fall, 5 ps and 2 fF, 6.1493 to 6.1985
   * - transition
     - 0.0285, latch_x1 ss, D to Q_N when CLK, rise, 5 ps and 2 fF, 12.6530 to 12.6815
     - 0.0735 (fails), latch_x1 tt, D to Q when CLK, rise, 5 ps and 2 fF, 10.4839 to 10.5575

3.4 Liberty sequences
---------------------

The clock arcs hold at every step up to 1 ps against the 0.1 ps ceiling. The largest deviations are given in the table below, in ps.

.. list-table::
   :header-rows: 1

   * - Table
     - At 0.5 ps
     - At 1 ps
   * - delay
     - 0.0228, latch_x1 ss, CLK to Q_N, rise, 5 ps and 2 fF, 8.4417 to 8.4188
     - 0.0367, latch_x1 tt, CLK to Q, fall, 5 ps and 2 fF, 9.2466 to 9.2832
   * - transition
     - 0.0184, div2_x1 ss, CLK to Q_N, rise, 40 ps and 2 fF, 21.7410 to 21.7226
     - 0.0447, latch_x1 tt, CLK to Q, rise, 5 ps and 2 fF, 12.1921 to 12.2368

The whole sequence tables of the latch stop at a 0.1 ps ceiling, at tt and at ss, in the same hold run (rising data, 5 ps clock and 15 ps data transition). ngspice ends it with ``Timestep too small`` at 391 ps in the latch's device XQD. The divider's tables finish at all three ceilings. Between 0.1 ps and 0.5 ps their delays and transitions move by 0.018 ps at most, and their low pulse width at tt moves by 0.0695 ps (14.8797 ps to 14.9492 ps), one step of its search.

At 1 ps the latch's setup and hold tables move far beyond 0.05 ps from those at 0.5 ps, so the sequence decks keep their 0.5 ps ceiling. The largest moves are given in the table below, in ps.

.. list-table::
   :header-rows: 1

   * - Table
     - Corner
     - Entry
     - 0.5 ps
     - 1 ps
   * - setup
     - tt
     - falling data, 40 ps clock and 5 ps data transition
     - 17.5195
     - 16.7383
   * - setup
     - ss
     - falling data, 40 ps clock and 5 ps data transition
     - 24.4531
     - 25.1367
   * - hold
     - tt
     - falling data, 5 ps clock and 40 ps data transition
     - 29.3359
     - 28.9453
   * - hold
     - ss
     - falling data, 15 ps clock and 40 ps data transition
     - 30.8984
     - 30.7031

4. Run time
===========

The CPU time of one task at 0.1 ps and at its kind's chosen step is given in the table below. A sequence task at 0.5 ps runs as the committed Liberty did, because 0.5 ps was already its ceiling.

.. list-table::
   :header-rows: 1

   * - Task
     - Corner
     - 0.1 ps
     - Chosen step
   * - cell bench, buf_x1
     - tt
     - 96.9 s
     - 96.9 s at 0.1 ps (51.1 s at 0.2 ps, which fails)
   * - divider bench, div2_x1
     - tt
     - 1404.2 s
     - 411.2 s at 0.5 ps
   * - divider bench, div2_x1
     - ss
     - 1861.9 s
     - 600.9 s at 0.5 ps
   * - headroom bench, div2_x1
     - tt
     - 272.6 s
     - 91.6 s at 0.5 ps
   * - Liberty arcs, mux2_x1
     - tt
     - 225.4 s
     - 62.6 s at 0.5 ps
   * - Liberty arcs, mux2_x1
     - ss
     - 247.0 s
     - 87.3 s at 0.5 ps
   * - Liberty clock arcs, div2_x1
     - tt
     - 570.0 s
     - 136.1 s at 0.5 ps
   * - whole sequence tables, latch_x1
     - tt
     - stopped after 1166.0 s
     - 277.0 s at 0.5 ps (159.5 s at 1 ps, which fails)
