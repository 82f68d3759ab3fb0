=======================
drecl design review
=======================

1. Scope
========

The plan of drecl was reviewed before any design work by reviewers who saw only the brief and the plan. Each finding below was worked with numbers against the plan, and the plan was fixed. A second review of the plan and the specification followed, also without simulation. This document keeps the result, with the test or run that covers each finding. A finding whose part is not built yet names the part that will carry its test.

2. First review
===============

The first review reported the findings in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A one-level cell with its tail straight under the pair puts VCC - VB across the tail: 1.92 V at tt and up to 2.10 V at 3.465 V and 85 C, over the 1.5 V limit and the model's vce_max of 1.6 V. The AND2's branch that skips the upper level fails the same way.
     - high
     - One-level cells put a diode-connected npn13G2 between the pair emitters and the tail. A skipped upper level gets a device with its base on VCC.
     - drecl_buf_x1 has the diode (QD in its schematic). Operating point at tt on the extracted netlist: tail Vce 1.04 V, diode 0.88 V, conducting pair device 0.58 V. headroom_buf_x1 at the four extremes gives a largest Vce of 1.35 V and a largest forward Vbc of 0.35 V, and tests/test_bench.py compares its nominal point with the stack budget. headroom_efls_x1 and headroom_and2_x1 come with their cells.
   * - R2
     - The bias cell's VB follower, with its collector on VCC, sees 1.68 V to 2.10 V. A beta-helper reference sits at up to 2.0 V.
     - high
     - The follower collector hangs from a diode-connected npn13G2 and the reference side is a stack of diodes.
     - headroom_bias at the four extremes: largest Vce 1.41 V (QF at tt, 85 C, 3.465 V) and largest forward Vbc 0.11 V in the run that the datasheet of drecl_bias names.
   * - R3
     - A level-1 output on a level-2 input saturates the lower device with 0.88 V of forward Vbc and puts 1.9 V across its tail. drecl_div8 first joined the level-1 buffer to the divide-by-2 clock.
     - high
     - Every port has a stated level. Whatever joins cells refuses a mismatch, and drecl_div8 uses the level shifter.
     - Every topology states the level of each signal port, and the sign-off configuration states the same levels. drecl/join.py refuses an output joined to an input of the other level, and tests/test_levels.py refuses a level-1 output of each drawn cell on a level-2 input (buffer Y on the MUX2's S, MUX2 Y_N on the latch's CLK, latch Q on the MUX2's S_N). Inside a cell, a pair whose base takes a port of the wrong level is refused (section 5, V1). The case of the buffer on the divide-by-2 clock comes with the divide-by-2, and headroom_div8 with the demonstrator.
   * - R4
     - A reference current taken from VCC across a resistor moves about three times the relative supply change and drops about 25 % from 27 C to -40 C. At 3.135 V and -40 C the swing falls to about 225 mV, under the 255 mV floor.
     - high
     - A self-biased Vbe-referenced rppd source with a start-up branch. The specification holds supply sensitivity to 0.3 and judges swing and tail current at the four extremes.
     - bias_supply (0.007 at tt, 0.217 at ss), bias_tail and the swing and tail rows of headroom_buf_x1 and headroom_bias, all met in the run that the datasheets name. The bias cell differs from the plan's self-biased source (section 4).
   * - R5
     - The upset rule never struck Q and Q_N, and judged a held latch after the next edge, which loads fresh data. No upset was counted.
     - high
     - Every net but the supplies, VB and driven inputs is struck. An upset is a wrong output sign for over 5 ps before the output is next rewritten.
     - tests/test_upset.py strikes the extracted drecl_latch_x1 holding Q = 1 with 200 fC on Q and finds an upset, and compares the held Q with the hand estimate of 57 fC: the search gives 40.4 fC, inside the test's band of 0.6 to 1.5 times the hand value. upset_latch_x1 finds Q and Q_N at 40.4 fC at tt, under the 50 fC target, and stands on the pending list (section 10).
   * - R6
     - The upset search printed its ends as numbers (998 fC for a net that never upsets) and never tried 50 fC, so a non-monotonic window went unseen.
     - medium
     - The share is judged by one run at exactly 50 fC, which is the first step of a bisection in log space between 2.5 fC and 1000 fC. Six more steps follow, no run is spent on an end, and a search that upset or held at every step prints <2.5 fC or >1000 fC.
     - tests/test_upset.py: a net that always upsets prints <2.5 fC after seven runs and one that never does prints >1000 fC, a response that upsets only between 40 fC and 60 fC is a miss at the judged run, and a printed run at an end or off the bisection fails the replay.
   * - R7
     - The hardening deck found no storage pair in the divide-by-2, ran outside sign-off, and could not tell an unreadable input from a violation. Removing a ptap segment also changed the LVS device count.
     - high
     - Storage pairs are found by cross-coupling. The deck runs as a sign-off bench whose counts are held by locked rows, an unreadable input prints no figures, and the ring fault keeps LVS unchanged.
     - The faults ring-gap and spacing with ``fails = "spec:ROW"``, and a divide-by-2 with its hold pair at 3.9 um, with the hardening deck.
   * - R8
     - Garbled YAML was accepted: a key given twice kept its last value, ``yes`` loaded as Nx = 1, and the Nx fault in YAML counted as caught on any exit status.
     - medium
     - Strict types, duplicate keys refused, hardening values may only tighten. Two Nx faults, each caught by its own message.
     - tests/test_spec.py has one case for each form (duplicate key, ``yes`` for Nx, Nx of 0 and 11, wrong unit, spacing under the rule). tests/test_layout.py checks that a refused specification writes nothing. The two Nx fault entries come with the device study.
   * - R9
     - A lone latch cannot divide, so its toggle figure had no verdict.
     - medium
     - The latch's toggle figure is the D rate while transparent that keeps 80 % of the swing.
     - latch_x1_toggle: the D rate while CLK is held high, judged on the settled eye. drecl_latch_x1 gives 17.4 GHz at tt and 14.0 GHz at ss against the 20 GHz floor, so the row stands pending with these values.
   * - R10
     - CI did not close: the planned steps summed to 58 of 60 minutes on 8 cores and benches ran twice.
     - high
     - Each bench runs once inside ``signoff run``. Characterisation is Liberty only, and the upset search is one ngspice process per net.
     - The closing note of each issue gives the measured CI time. With drecl_buf_x1 alone, ``make`` took 31 s and ``signoff run`` 8 s on 8 cores.

3. Second review
================

The second review reported the cases below from the plan and the specification. Each held for the plan as written. Where the part is built, the table gives the run that covers the case. Otherwise the rule is written here for the part that will carry it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - No.
     - Failing case
     - Severity
     - Rule for the part
     - Test or run
   * - S1
     - The upset search fixes no data state. A latch holding Q = 1 with D = 1 is only reinforced by a strike on Q_N or on the data pair's emitters, so weak nets count as holding and the table prints a false charge.
     - high
     - Every strike runs for both stored values and both values of D, and for every input state of a combinational cell. A net holds only if it holds in all of them, and its lowest charge is printed.
     - The upset benches run every strike in both stored values and both values of D (the latch), both clock levels and the loading edge (the divide-by-2), and every input state (buffer and MUX2). tests/test_upset.py has a synthetic Q_N that upsets only with Q = 0, in both orders of the cases, and strikes Q_N of the extracted latch with 60 fC, which upsets it with Q = 0 only. In drecl_latch_x1, e0, e0_qd and e0_qdn upset at 42.9 fC only when D is opposite to the stored value.
   * - S2
     - No strike is ever placed in the bias cell, though a strike on the VB follower's base moves every tail of a row at once.
     - high
     - An upset bench in which the bias cell feeds latches holding both values strikes every bias net and VB and judges the latch outputs against 50 fC.
     - upset_bias_row: drecl_bias feeds a ring of eight drecl_latch_x1 that hold 0, 0, 1, 1, 0, 0, 1, 1, each D on the latch before, and every bias net and VB is struck in both senses. The project's row bias_row_qcrit holds every bias net to 50 fC at tt and ss; every one holds beyond 1000 fC at tt.
   * - S3
     - Bias start-up is tested only with a 1 ns supply ramp, whose displacement current can start a loop with a dead start-up branch, and not at -40 C and 3.135 V.
     - high
     - The bias cell has a DC start-up path. Start-up is tested from a forced zero-current state with a slow ramp at the four temperature and supply extremes, and the bench fails when VB does not settle.
     - drecl_bias has no zero-current state (RT is its DC path). The project's own row bias_slow_start starts it from zero (``uic``) with a 100 us ramp at -40 C and 85 C, 3.135 V and 3.465 V, at tt and ss: VB is within 1 % at the end of the ramp at every point. The bench fails when VB ends at zero or is still moving.
   * - S4
     - With ``row = false`` no cell but those of drecl_div8 ever meets a neighbour in a check, so a width- or net-dependent spacing across a boundary, or a rail that stops short, goes unseen.
     - medium
     - A test row in which every cell meets every other cell in both orientations, with a schematic written from the specifications, is listed as a cell so that DRC and LVS judge it.
     - Every cell is a row cell on drecl_site, and the abutment check of ``signoff run`` places every pair of cells side by side in every flip, in rows that share rails, and runs the kit's DRC deck on them. A short between two nets across a junction is not seen there, so the outline test of section 7 and the routed block's LVS stand for it.
   * - S5
     - The matched-delay figures do not say which input switches or what sign they take. The AND2's B arc and a negative duty-cycle distortion or ripple figure pass unseen.
     - high
     - Every input-to-output arc is measured in every sensitising state, select, clock and lower-level inputs included. Skew, duty-cycle distortion and ripple are magnitudes, and the worst arc is reported.
     - The benches measure every arc that a topology lists, in every held state, and report the slowest delay and the largest skew and duty-cycle distortion. tests/test_bench.py checks magnitudes in both orders and the slowest of two arcs in both orders. drecl_mux2_x1's select arc gives the largest skew (1.65 ps at tt, 1.94 ps at ss) and distortion (1.17 ps at tt, 1.06 ps at ss), over the limits of 1.0 ps, and stands on the pending list.
   * - S6
     - The hardening deck passes when it finds one pair, so a missed slave storage pair or a level shifter with no pair found passes every row.
     - high
     - The expected number of pairs and storage pairs is counted from each cell's schematic, and the bench fails unless the deck finds exactly those numbers.
     - The rows NAME_pairs_unexpected and NAME_storage_pairs_unexpected of signoff/drecl.toml hold the deck's counts to those of the schematic and of the extracted netlist. The deck finds 1, 3, 3 and 6 pairs and 0, 0, 1 and 2 storage pairs in the buffer, MUX2, latch and divide-by-2, as their schematics hold.

4. Change to the bias cell
==========================

The plan asked for a self-biased Vbe-referenced source with a start-up branch. A self-biased loop needs a device that sources current from VCC, and the library has only npn13G2, rppd and taps, so drecl_bias was drawn instead as two Vbe multipliers fed from VCC through RT, with a resistor RC from VCC into the upper multiplier's base that cancels most of the supply dependence. VB = P - Vbe is about 1.57 Vbe and every tail with 500 ohm carries about 0.57 Vbe / 500 ohm. The stack has no zero-current state, so RT is its DC start-up path. The change was reviewed once by a reviewer who saw only the brief, the plan and the change, and who ran schematic simulations of it. The findings are listed in the table below, with the values that the cell now has.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - Supply sensitivity 0.315 with HBT wcs, resistors typical, 85 C and 32 x2 tails, and 0.278 at the ss corner, against the limit of 0.3. The cancellation by RC was tuned at one point, and a tail held at a fixed collector voltage hid its own Early effect.
     - medium
     - RC lowered from 5.5 kohm to 5.0 kohm and RA raised to 1.06 kohm to re-centre the tail. The figure is measured on a real stack: the bias bench mirrors into a drecl_buf_x1.
     - bias_supply: 0.007 at tt and 0.217 at ss. The mixed corner (HBT wcs, resistors typical) is not one of the specification's corners and was not rerun, so it stays open.
   * - B2
     - The hand equation for P left out the drop that RC's current makes across RA1, 0.18 V at tt, so a hand check built on it would be 34 % off.
     - low
     - P = (1 + RA/RB)(Vbe1 + Vbe2) - RA1 (VCC - V(N1)) / RC.
     - tests/test_bench.py compares the tail current with this equation (Vbe of 0.86 V) within 20 %.
   * - B3
     - 50 fC into N1 drops every tail of a row from 0.90 mA to 0.36 mA and every swing to 115 mV for 160 ps (wcs, 85 C, 3.135 V, eight x1 tails). No logic upset was seen in four divide-by-2 stages, but output edges moved by up to 2.4 ps.
     - low
     - Judge strikes on the bias nets on a row, as second-review case S2 asks. A capacitor of about 1 pF from VB to VEE limits the dip to -8 %, but needs cmim in the device set.
     - upset_bias_row (S2): no latch output turns at 50 fC at tt or ss, and no bias net upsets a latch below 1000 fC at tt. The output edges were not measured.
   * - B4
     - 32 x2 tails switched in phase at 5 GHz dip VB by 45 mV at the far end of a row (an assumed 2 ohm and 4 fF per tail of rail), a 7.6 % tail drop for about 15 ps.
     - low
     - State the rail resistance and put a row load into the bias bench.
     - Not built: needs the row of the demonstrator.

The reviewer found these claims to hold: the tail current (1.030 mA at tt, within 15 % at every matched corner and with 32 x2 tails), Vce in the bias cell under 1.5 V, tail headroom with a real stack, row loading (VB falls by at most 20 mV with 32 x2 tails), start-up within 1.2 ns after a 100 ps or 1 ns ramp with no ringing, and the supply current of about 1.1 mA. bcs corners, extracted parasitics and mismatch were not checked in that review.

5. Review of the first three cells
==================================

The first three cells were run again from a fresh clone, their published figures were simulated a second time with decks written apart from the project, and the faults and the pending list were read. The items below were repaired. The figures in the last column come from ``signoff run signoff/drecl.toml`` on the work tree of these repairs, before they were committed.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The MUX2 fault planted a select-polarity inversion, not the specification's fault of select and data swapped. The literal swap stopped ngspice at its first time point inside the logic check, and a crash is no catch.
     - medium
     - Every topology checks, when its schematic is built, that an upper-pair base takes a level-1 port and a lower-pair base a level-2 port, and refuses the cell with one line naming the pair, the port and both levels. ``drecl check`` builds the schematic, so the refusal shows there.
     - tests/test_levels.py (a level-2 port on an upper pair and a level-1 port on a lower pair refused, the drawn MUX2 and buffer accepted). Fault ``mux2_select_swap`` is caught by the refusal line, and ``mux2_select_inverted`` by the logic check. Both passed.
   * - V2
     - The buffer's skew of 0.081 ps held only for the bench's own 16.7 ps ramp. With a 5 ps ramp it was 0.76 ps, because the load sets the rising output and the pair the falling one, and the two errors cancel near one ramp.
     - high
     - Skew and duty-cycle distortion are taken over two like drivers ahead of a level-1 pair and over ideal ramps straight on the pins at the Liberty slews of 5 ps, 15 ps and 40 ps. The largest magnitude is reported. The bench log lists every arc, state and edge.
     - tests/test_bench.py: a skew that changes sign with the ramp gives the larger magnitude in both orders, and +9 mV and -9 mV of input offset on a 9 mV/ps edge give +1.0 ps and -1.0 ps within 10 %. drecl_buf_x1 now gives 1.33 ps of skew at tt and 1.42 ps at ss, and 1.07 ps and 0.91 ps of distortion, so both rows stand pending with these values.
   * - V3
     - The toggle figure judged peak-to-peak swing, and at 20 GHz the buffer peaks at 104 % of its DC swing, so the rate was flattered by about 6 %.
     - medium
     - The settled eye is read at the centre of each output bit, clipped to the resting levels, and the least high level less the greatest low level must keep 80 % of the DC swing.
     - tests/test_bench.py: a peaking stage gets a lower rate from the eye than from peak-to-peak, overshoot opens no more than the resting swing, and 79.9 % and 80.1 % fall either side. The buffer's hand comparison is now 1 - exp(-T / 4 tau). drecl_buf_x1 gives 41.3 GHz at tt and 33.3 GHz at ss (55.7 GHz and 42.5 GHz before).
   * - V4
     - The log reader failed on error and fatal lines only and dropped every warning. The kit's rppd model printed vmax warnings on every instance.
     - medium
     - Every distinct warning is counted over a bench or characterisation run and printed with its count in the bench's log. The device study explains the rppd warning (section 4 of the device study).
     - tests/test_spice.py. The MUX2 bench at tt printed 40 distinct warnings, all from the operating-point search.
   * - V5
     - The pending row ``drecl:spec:buf_x1_*`` covered every buffer row, so a regression in swing, delay or headroom stood as open instead of failing.
     - medium
     - The row is narrowed to the rows that are unmet: skew, distortion, upset and hardening.
     - The pending list. Every other buffer row is judged as a pass or a failure.
   * - V6
     - The Makefile took Python from one machine's pyenv path.
     - low
     - It falls back to ``python3.12`` on PATH and stops with one line when neither exists.
     - ``make`` with a missing pyenv path and no python3.12 prints that line and exits 1.
   * - V7
     - The locked limit on arc errors was 0.5 ps, which let a delay table 15 % off pass on the fastest arcs.
     - medium
     - The lock now holds 0.25 ps and was copied into the project.
     - The arcs check passed all 396 items at 0.25 ps.

Two causes were found while measuring V2, each shown by a diagnostic run on the extracted buffer at tt with the kit's self-heating switched off (``selft=0`` on every npn13G2). The distortion on ideal ramps grows with the ramp (1.07 ps at 40 ps and 8.4 ps at 300 ps) and falls to 0.00 ps without self-heating. After the DC start the pair device that was on is warmer, and its thermal time constant (about 5 ns) is much longer than the pulse, so one edge is late and the other early. A DC sweep of the same netlist shows no static offset. The skew stays at 1.27 ps without self-heating. It comes from the common-emitter node, which dips as the inputs cross, and whose capacitance moves the output common mode by up to 17 mV while the single-ended outputs cross. Section 6 takes up the skew. The distortion from self-heating stands pending: the same 40 ps edges from a thermally balanced start, as in a running clock, give 0.01 ps in the buffer.

6. Emitter resistors in every pair
==================================

The skew of section 5 comes from the pair's common emitter node, which dips by about 130 mV as the inputs cross. Its capacitance moves the output common mode, and the single-ended crossings of the true and complement outputs move apart. Every switching pair now has an rppd emitter resistor of 0.1 V over the tail current (100 ohm at 1 mA, 2 um by 0.5 um) on each device, mirrored between the two devices inside the pair's ring. A storage pair keeps its emitters joined. The stack budget changes as shown in the table below, with Vbe = 0.877 V.

.. list-table::
   :header-rows: 1

   * - Device
     - Vce at 3.3 V and 27 C before (V)
     - Vce at 3.3 V and 27 C now (V)
   * - Upper pair, conducting
     - 0.58
     - 0.58
   * - Upper pair, off
     - 0.88
     - 0.98
   * - Lower pair of the MUX2, conducting
     - 0.88
     - 0.78
   * - Tail
     - 1.05
     - 0.95

In ``signoff run signoff/drecl.toml`` on the work tree of this change, the buffer's skew fell from 1.33 ps to 0.59 ps at tt and from 1.42 ps to 0.55 ps at ss, and the MUX2's data arcs from 1.38 ps and 1.54 ps to at most 0.67 ps. The MUX2's select arc fell from 1.66 ps and 2.22 ps to 1.18 ps and 1.68 ps. Delay rose from 3.22 ps to 3.79 ps in the buffer and from 7.32 ps to 9.28 ps on the MUX2's select arc at tt. The largest Vce at the four extremes is 1.25 V and the largest forward Vbc 0.39 V.

The change was reviewed once by a reviewer who saw only the brief, the plan and the change, and who ran schematic simulations of it. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The hardening deck finds a pair as two devices whose emitters share a net. With a resistor on every emitter no two emitters share a net, so the deck would find no pair and leave the ring, spacing and orientation rules unchecked.
     - high
     - A pair is two npn13G2 whose emitters reach one net directly or through one resistor each.
     - rules/hardening.drc finds 1 pair in drecl_buf_x1 and 3 in drecl_mux2_x1, each through its two emitter resistors. tests/test_hardening.py finds a pair through one resistor each and none when both resistors end on the substrate.
   * - D2
     - An emitter resistor on a latch's storage pair lowers the charge that flips a held node from 41 fC to 23 fC at tt and from 33 fC to 18 fC at ss, and lowers the top clock of a divide-by-2 from 65 GHz to 45 GHz at tt (schematic runs of the reviewer).
     - high
     - A storage pair, whose collectors hold both stored nets, keeps its emitters joined and takes no resistor.
     - tests/test_degeneration.py (a storage pair keeps its emitters joined). upset_latch_x1 gives 40.4 fC on a held Q at tt, near the review's 41 fC for joined emitters.
   * - D3
     - The tail's forward Vbc at 3.135 V and -40 C is 0.47 V by hand with the plan's Vbe values, over the 0.45 V limit, and 0.43 V in the reviewer's schematic with an ideal bias mirror.
     - medium
     - None yet. With the library's own bias cell on the extracted cells the largest forward Vbc is 0.39 V (drecl_buf_x1, ss, -40 C, 3.135 V), so the margin is 0.06 V. Lowering the tail's degeneration drop to 0.4 V would restore the margin but raise the tail's sensitivity to Vbe, whose error at ss is already -14 %.
     - The vbc rows of every headroom bench at the four extremes.
   * - D4
     - The small-signal gain at the crossing falls from 3.55 to 1.62 at tt and from 2.91 to 1.50 at ss, and the reviewer's buffer chain keeps 80 % of its swing only to 22 GHz at tt and 17 GHz at ss.
     - medium
     - Kept at 100 ohm. A diagnostic run of the extracted buffer with 50 ohm resistors added to its netlist and self-heating off gave 0.82 ps of skew, too near the limit once the layout adds its own parasitics. On the extracted cells the toggle figure did not fall (drecl_buf_x1 42.5 GHz at tt and 32.4 GHz at ss, drecl_mux2_x1 28.3 GHz and 22.8 GHz).
     - The toggle rows of each cell.
   * - D5
     - The MUX2's swing at ss settles at 267 mV in a chain, 12 mV above the 255 mV floor.
     - low
     - None. The swing row takes the least swing over every arc, state and edge, the two like drivers included, and gave 271.8 mV at ss.
     - mux2_x1_swing and mux2_x1_swing_extreme.
   * - D6
     - The specification has no key for the resistor, and the upset search gains two nets a pair.
     - low
     - The drop is a generator constant beside the tail's own degeneration, as for the tail. The upset bench counts the added nets.
     - upset_buf_x1 strikes 7 nets and upset_mux2_x1 12, the emitter-resistor nets among them, and every one holds 50 fC (least 61.7 fC and 67.8 fC, on the outputs).

The reviewer found these claims to hold: every Vce under 1.5 V (1.30 V at most, on the off lower device), full switching of the lower pair at a 300 mV swing (at most 0.79 % of the tail in the off device at ss), regeneration of a latch with the resistor (loop gain 1.50 at ss), and a resistor mismatch of 2.0 ohm (sigma), 1.0 mV of offset against 3.6 mV from the HBTs.

7. Row cells
============

A trial turned the first three cells into row cells in a scratch copy, placed them in rows and routed them with OpenROAD. Its findings were faults of the drawn cells, listed below with the fix and the test that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - Rail vias 0.095 um from the cell's side put Via1 arrays of abutted or mirrored rails 0.19 um apart (V1.b, V1.b1).
     - high
     - Every via keeps 0.3 um from the left and right sides.
     - tests/test_outline.py checks every via of every built cell, with cases at 0.30 um (passes) and 0.295 um (found) and one at the right side. The abutment check runs the kit's DRC on every junction.
   * - W2
     - drecl_bias was drawn out to x = 32.74 um against its 31.68 um outline, because its last resistor slid right with no bound. In a row its VB metal merged with the neighbour's VEE rail. The LEF check passes such an overhang, because it lies on pin nets.
     - high
     - The bias cell is widened until its resistor row ends 0.6 um inside the outline.
     - tests/test_outline.py holds every shape of every layer of every built cell inside its outline, with a shape 0.005 um outside on each side found, a garbled GDS and a missing one failing.
   * - W3
     - No buffer pin and 6 of 8 MUX2 signal pins lay on a routing track in either flip.
     - high
     - Pin centres lie on multiples of 0.48 um in x and 0.42 um in y. Channel tracks with pins sit on the row unit and are lengthened at one end to centre on the Metal2 pitch, and Metal2 pins are centred on the grid point nearest their wire.
     - tests/test_outline.py checks that every signal port has a pin and that each pin centre is on the grid in all four flips, with a case 0.01 um off in x and one off in y.
   * - W4
     - OpenROAD spaced its wires 0.21 um from OBS, while the wide Metal2 under it needs 0.24 um (M2.e).
     - medium
     - Each OBS metal of a cell's LEF carries DESIGNRULEWIDTH of the widest metal of that layer in the cell.
     - tests/test_outline.py finds the widest metal of two unequal strips in either order and of two touching boxes as one. The routed block's DRC judges the router's spacing.

8. Review of the row cells and the routed block
===============================================

The plan's sections on row cells, benches and the routed block were reviewed once by a reviewer who read the brief and the whole plan. Its findings, the fix in the plan and the test or run that covers each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - A termination on the block output leaves an x1 buffer 43 mV of swing (300 ohm beside 50 ohm), and nothing judged it.
     - high
     - drecl_term goes on the block's clock and data inputs only, with its pins at level 1.
     - The block netlist writer refuses a termination on a net that a cell drives, with a case in tests/test_block.py. The block bench that measures the output swing is not built yet.
   * - T2
     - The PRBS source as first written is refused by the level rule, because a DFF tap cannot feed both the next D (level 1) and the XOR2's B (level 2).
     - medium
     - A level shifter takes the tap to B, and each cell joins the block in the issue that draws it.
     - The writer's level refusal has cases in tests/test_block.py. The PRBS form comes with the DFF, the XOR2 and the level shifter, which are not drawn yet.
   * - T3
     - A row of eight 1 mA slices fed from its ends puts 8 mA into a rail rated for 2.7 mA, and the last tail loses 55 uA because VB does not follow VEE.
     - high
     - Straps at a pitch set by current, and the project's rail check on the placed DEF.
     - drecl/rails.py reads the placed DEF and the technology LEF and holds every rail segment to the kit's DC limit and the VEE difference between the bias cell and any tail to 5 mV. tests/test_rails.py has a segment just over and just under the limit, two segments in both orders, a garbled DEF, a missing strap, a cell with no current and a hand calculation of one segment. The div8 bench with wire resistance comes with the demonstrator.
   * - T4
     - drecl_div8 listed as a row cell is missing from the serializer, so the routed check fails, and as a block its LEF was never judged.
     - medium
     - drecl_div8 is a block with a CLASS BLOCK LEF judged by the LEF check.
     - Comes with the demonstrator.
   * - T5
     - Duty-cycle distortion reads near zero on any symmetric cell, so a bench that measured one edge twice would pass.
     - medium
     - It is compared with an offset source at the input.
     - tests/test_bench.py drives the extracted buffer with +9 mV and -9 mV of offset on a 9 mV/ps edge and finds +1.0 ps and -1.0 ps within 10 %.

9. Select arc of the MUX2
=========================

The MUX2 misses skew and duty-cycle distortion on its select arc. A simulation of the extracted cell with zero-volt probes in the emitter paths gave the cause: the deselected upper pair's common emitter node sits 0.30 V above the selected one (2.624 V against 2.323 V on E1 at tt), and the newly selected pair reaches half its current 1.39 ps after the old pair has fallen to half (1.36 ps at ss), while the select devices themselves hand over within 0.5 ps. The output released by the old pair therefore moves first. The candidates below were simulated on copies of the extracted netlist, with skew and distortion taken as the worst over the nominal edge and the 5, 15 and 40 ps ramps.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Candidate
     - Select skew tt / ss (ps)
     - Select distortion tt / ss (ps)
     - Data distortion tt / ss (ps)
     - Least swing tt / ss (mV)
   * - drawn cell
     - 1.18 / 1.68
     - 1.68 / 1.54
     - 1.23 / 1.15
     - 293 / 272
   * - 50 uA keep-alive from E0 and E1 to VEE (two rppd of 97 um)
     - 0.27 / 0.40
     - 1.56 / 1.40
     - 3.46 / 3.43
     - 291 / 272
   * - 20 kohm from each emitter node to the tail
     - 0.35 / 0.37
     - 1.45 / 1.29
     - 3.58 / 3.69
     - 262 / 244
   * - lower-pair emitter resistors 150 ohm
     - 0.38 / 0.75
     - 1.57 / 1.40
     - 1.59 / 1.69
     - 287 / 266
   * - upper-pair emitter resistors 61 ohm
     - 0.97 / 1.43
     - 1.72 / 1.57
     - 1.20 / 1.11
     - 294 / 275
   * - output buffer stage, the extracted drecl_buf_x1 on the outputs with no wiring added (section 11)
     - 0.44 / 0.40
     - 2.43 / 2.22
     - 2.02 / 1.87
     - 294 / 274

Every candidate that keeps the deselected node down does so with a current through the deselected data pair, which flows into the load that the deselected data selects and moves the output by about 300 ohm times that current. That offset follows data which the MUX2 does not pass on, so the data arcs' distortion grows. No candidate brings the select distortion under 1.0 ps, and the drawn cell's data arcs already miss it at 40 ps ramps.

The lower-pair resistors of 150 ohm were reviewed once by a reviewer who saw only the brief, the plan and the change. The review's findings are in the table below. The change is not adopted, and the skew and distortion rows of the MUX2 stay on the pending list with the values of the drawn cell.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - M1
     - At ss a level-2 input driven by a real cell swings about 266 mV, not 300 mV. With 150 ohm the MUX2 then swings 254.1 mV with 300 mV data and 251.1 mV with 266 mV data, under the 255 mV floor, and a latch holding against the opposite D swings 254.2 mV (269.9 mV at 100 ohm). In a chain where each clock comes from the stage before, the swing falls stage by stage to 177 mV after 12 stages; at 100 ohm it settles at 266.6 mV.
     - high
     - Not adopted. It would need the ss tail held near 1 mA, and swing benches that drive S and CLK from a like level-2 cell.
     - Hand decks of the review. The divide-by-2 now gives a level-2 driver, and its bench already drives its clock through two like dividers.
   * - M2
     - The current left in the tracking pair opposes a held state: the held-Q critical charge falls 3 % to 10 % (43.2 fC to 39.7 fC at tt with a 266 mV clock, 33.6 fC to 30.3 fC at ss).
     - medium
     - Not adopted. A change in the lower pair must be judged by the upset search of every sequential cell.
     - The lower-pair change is not adopted; upset_latch_x1 and upset_div2_x1 judge the drawn cells.
   * - M3
     - The data-arc delay comes to depend on the deselected input: 0.20 ps at tt and 0.34 ps at ss (0.035 ps and 0.09 ps at 100 ohm), which is data-dependent jitter in a serializer, and no figure measures it.
     - low
     - Not adopted. A fix that puts no current through the deselected data pair is still wanted.
     - None yet.
   * - M4
     - The current left in the deselected side was stated too low: 15.9 uA at 85 C and 35 uA at ss with a 266 mV drive.
     - low
     - Recorded here.
     - Hand decks of the review.

The reviewer found these claims to hold: the resistor values (151.4 ohm at l = 0.9 um), T 49 mV lower, the tail current within 0.1 %, the largest forward Vbc (0.370 V at wcs, -40 C, 3.135 V) and Vce (1.19 V), the float of 0.24 V, and the direction and size of the skew gain.

10. Upset benches
=================

The upset benches strike every net of the extracted cell but the supplies, VB and the inputs that the bench drives, with the double-exponential pulse of 2 ps rise and 50 ps fall. The current leaves the net towards VEE and, on a net that holds a base or an emitter, also enters it. Each strike runs in every state of the cell, each state as its own circuit, and one ngspice process runs a net's whole search over both senses and every state. A state upsets when a differential output's sign differs from the unstruck run for more than 5 ps (11 points of a 0.5 ps grid). The share at tt comes from one run of each state at exactly 50 fC. That run is the first step of a bisection in log space between 2.5 fC and 1000 fC, whose log midpoint is 50 fC, and six more steps give a resolution of 4.8 %, so a net that upsets at 50 fC is always searched below it. At ss each state runs at 50 fC alone.

The search first tried the end of the range on the side of the judged run (1 fC or 1000 fC) and six midpoints, so a state that held at 50 fC and at 1000 fC ended after two runs. The full bisection, run on the extracted latch at tt, found upsets between 51 fC and 507 fC in eight such states (e0_qd and e0_qdn at 51.2 fC, e1, t_qc and t_qcn struck inwards from 81.7 fC to 507 fC), so the response is not monotonic up to 1000 fC. None of them lies below its net's least charge, and the share is unchanged. The bisection costs more runs than the end run did (1,016 transients against 668 on the latch), because a state that holds everywhere now takes seven runs instead of two. The table below is from the search with end runs.

The results at tt are given in the table below, from ``signoff sim`` of each bench on the extracted netlists.

.. list-table::
   :header-rows: 1

   * - Bench
     - Nets
     - Share at 50 fC
     - Least charge
     - Transients
   * - upset_buf_x1
     - 7
     - 100 %
     - 61.7 fC (Y, Y_N)
     - 146
   * - upset_mux2_x1
     - 12
     - 100 %
     - 67.8 fC (Y, Y_N)
     - 816
   * - upset_latch_x1
     - 10
     - 50 %
     - 40.4 fC (Q, Q_N)
     - 668
   * - upset_div2_x1
     - 22
     - 50 %
     - 38 fC (qi, qi_n)
     - 1284
   * - upset_bias_row
     - 6
     - 100 %
     - above 1000 fC
     - 25

Three choices of the benches depart from an ideal current source into every net, and each is printed in the bench's log.

* Nets that touch only wiring capacitors (Magic's floating pieces of metal) carry no junction and are not struck.
* A current driven into a net that only emitters and an off collector share has nowhere to go short of breakdown, which the kit's HBT model lacks. Such a net rose to 33 V at 900 fC and stopped the transient, so a diode from the struck net to VCC takes the current above about VCC + 0.7 V. The runs at 50 fC of the nets that upset when current enters them give the same verdicts without the diode.
* A transient that ngspice aborts counts as an upset at that charge, and every aborted analysis must match a run that the control loop reports as cut short. With a diode of 10 ohm in series, one run of 1000 fC into Q of the divide-by-2 stopped so; with none, no run of these tables stops short.

In the divide-by-2, Q, Q_N, se0_qsd and se0_qsdn upset at 50 fC by holding back the output change just after the loading edge by 6 ps to 8.5 ps, which the 5 ps rule counts, while the storage nets of the master and the slave flip the stored value outright.

11. Output buffer of the divide-by-2
====================================

The divide-by-2 missed its skew limit by the mechanism of the MUX2's select arc. A simulation of the extracted latch at tt, with zero-volt probes in every collector of the data, storage and clock pairs and a clock of 10 ps slew, shows it on a loading edge. While the latch holds, the data pair's common emitter sits at 2.603 V, 0.29 V above its level while tracking (2.318 V). When the clock pair hands the tail to the data pair, the tail current first discharges that node, and the tail node dips as the clock crosses, so the current drawn from the loads falls from 0.99 mA to 0.66 mA for about 10 ps. Both outputs rise by up to 16 mV, the released output crosses early and the output that the data pair pulls down crosses late. The slave of the divide-by-2 does the same on every rising clock edge, and its followers passed the common-mode step on to Q and Q_N.

The candidates below were simulated on copies of the extracted divide-by-2 with the divider bench, skew taken as the worst over the edge from two like dividers and the 5, 15 and 40 ps ramps.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Candidate
     - Skew tt / ss (ps)
     - Delay tt / ss (ps)
     - Toggle tt / ss (GHz)
   * - cell without a buffer (sign-off run of 534bb39)
     - 3.65 / 5.18
     - 13.98 / 17.19
     - 29.06 / 25.38
   * - 4 fF from CLK_N to QI and QI_N, and from CLK to M and M_N
     - 2.42 / 3.75
     - 15.35 / 18.74
     - not run
   * - the same with 6 fF
     - 1.67 / 2.91
     - 16.02 / 19.51
     - not run
   * - the same with 8 fF
     - 1.26 / 1.98
     - 16.69 / 20.27
     - not run
   * - the extracted drecl_buf_x1 between the slave and the followers, with no wiring added
     - 0.51 / 0.58
     - 17.61 / 22.06
     - 44.8 / 32.4
   * - the buffer as drawn (sign-off run of cf0f88c)
     - 0.54 / 0.61
     - 19.80 / 24.46
     - 38.10 / 29.06

The capacitors put the charge that the data pair's emitter takes back onto the outputs from the clock, but the charge needed depends on the clock edge, and with 8 fF the 15 ps ramp was over-compensated (rise and fall skew +0.60 ps and -1.26 ps) while the 5 ps ramp was not (-0.83 ps and -0.01 ps). Coupled from CLK_N alone, they put 16 fF more on the next divider's CLK_N than on its CLK, and with 8 fF the driving divider's Q crossed 1.6 ps before Q_N on both edges. On the latch, 6 fF from CLK_N to Q and Q_N gave 0.96 ps at tt and 1.24 ps at ss, while 2 fF to 8 fF from CLK_N to the data pair's emitter made its skew worse (3.30 ps to 3.59 ps at tt against 3.19 ps).

The divide-by-2 now has a one-level buffer stage between the slave and the followers, drawn as drecl_buf_x1 with its own ring, diode, tail and loads at 1 mA. Its pair sees only the difference of the slave's outputs, so the common-mode step of the loading edge does not reach Q and Q_N. The loop from the slave back to the master is unchanged. The cell grows from 84.00 um to 107.52 um and its supply current from 4 mA to 5 mA.

Extraction of the drawn cell found two layout effects on the way, each from a load on BQ that BQ_N lacked. With the followers where they stood, between the latches, BQ and BQ_N ran about 50 um from the buffer to them, and 4 fF more on BQ skewed Q against Q_N by about 1 ps on every edge (1.43 ps at tt). The followers now stand at the junction of the slave and the buffer. BQ's track then still ran 10.9 um further than BQ_N's, to the farther follower, which gave 0.86 ps at tt and 0.92 ps at ss. The output channel now holds six tracks at 0.72 um in mirror order (BQ, QI, M_N, M, QI_N, BQ_N), each true net has the same kind of neighbour as its complement, the two BQ tracks span the same length, and of each pair of stubs to the two tracks the shorter runs on, unconnected, to the farther track. The skew of the drawn cell is 0.54 ps at tt and 0.61 ps at ss.

The same buffer, inserted on the outputs of copies of the extracted latch and MUX2, removes their skew as well, but not their duty-cycle distortion, which comes from self-heating after the DC start and which a second stage adds to. The latch gives 0.34 ps and 0.35 ps of skew on the clock arc and 0.43 ps and 0.44 ps on the D arc (tt and ss), with the D arc's distortion rising from 1.16 ps and 0.97 ps to 1.97 ps and 1.73 ps. The MUX2's figures are in the table of section 9. In the buffer, pair devices of Nx = 2 at the same 1 mA halve the distortion (0.60 ps at tt and 0.50 ps at ss) but raise the skew to 1.32 ps and 1.41 ps and the delay at tt from 3.80 ps to 5.83 ps. Neither change is made to those cells.

The change was reviewed once by a reviewer who saw only the brief, the plan and the change, with the extracted netlists, and who ran schematic and extracted simulations of it. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - B1
     - The buffer's outputs BQ and BQ_N fail 50 fC when struck just after the loading edge. In the review's bench a strike on BQ 10 ps after the rising clock crossing turns Q for 9.4 ps, at 33 fC, and BQ_N fails at 37.5 fC. Held, BQ holds (58.9 fC at tt, 51.6 fC at ss).
     - medium
     - Not fixed. The upset bench of the drawn cell gives 29.7 fC (BQ_N) and 31.6 fC (BQ) just after the edge. The share at tt rises from 50 % (11 of 22 nets) to 62 % (18 of 29), and the least charge falls from 38 fC to 29.7 fC, because qi and qi_n now also miss at 29.7 fC and 31.6 fC just after the edge. The review's remedy, a stage of drive x2 (2 mA, Nx = 2, half the load), held 50 fC in its schematic estimate but costs 1 mA more and needs a specification key for a stage of its own drive.
     - upset_div2_x1 in the sign-off run of cf0f88c; the pending row of the divide-by-2's critical charge.
   * - B2
     - The plan finds a pair as two devices whose emitters share a net, and with emitter resistors no two devices of the buffer's pair share one, so the ring, spacing and orientation rules would not reach it.
     - medium
     - Already fixed by D1 of section 6: a pair is two npn13G2 whose emitters reach one net directly or through one resistor each.
     - hardening_div2_x1 finds 7 pairs, 2 of them storage pairs, and tests/test_hardening.py counts 7 pairs from the schematic.
   * - B3
     - The divide-by-2's share of nets that hold 50 fC is far under the 90 % target with or without the change.
     - high
     - Not caused by the change and not fixed; it stands on the pending list with its misses.
     - upset_div2_x1.

The reviewer found these claims to hold: the largest Vce of the added stage at the four extremes (1.264 V, its tail at 3.465 V and 85 C) and its largest forward Vbc (0.358 V, 0.377 V with the wcs models), the levels of QI, BQ and the follower bases (level 1) and of Q (level 2), the unchanged loop, the skew (at most 0.64 ps at tt and 0.72 ps at ss in the review's benches), the ss swing of 261.5 mV to 264.8 mV, the buffer's tail current at the four extremes (-6.9 % to +5.2 %), the ripple figure and the supply current of about 5 mA. It warned that the ss delay of the inserted buffer was within 5.4 fF a net of the 25 ps limit, and the drawn cell gives 24.46 ps, so the margin is 0.54 ps. The tail error at ss is -14.67 % against the -15 % limit, from the shared bias design, as before the change (-14.3 %).

12. Thermal state of the benches
================================

The kit's npn13G2 heats itself. A pair device on at 1 mA dissipates about 0.58 mW and, with rth = 11.35 kK/W at Nx = 1, sits 6.5 K above its partner. In ngspice-45 the heat settles with a time constant of 11.25 ns at Nx = 1 and 6.03 ns at Nx = 2, not the 4.87 ns of the model card, because ngspice raises a cth under 1 pJ/K to 1 pJ/K (device study, section 3.6). Every timing transient used to start from the DC point with its input held, which is the state after an unbounded run of one value, so the first edges of each run carried that offset. The duty-cycle distortion misses of the buffer, the MUX2 and the latch came from it.

The timing benches now take delay, skew, distortion, swing, tail current and ripple from a thermally balanced start, and print the offset as its own figure, thermal_ps. Each case first runs from the DC point with its input held at each value, up to the first output edge. The first point of those runs gives every HBT's temperature, in the device, its like load and its like drivers. The balanced run then starts from the DC point with the input low while every thermal node is held, during the operating point only, at the mean of its held-state temperatures. thermal_ps is the largest shift of a held start's first edge against the same output edge of the balanced run. A combinational arc has two held starts. The latch's clock arc has four (clock high or low, each stored value), and so has the divide-by-2 on every clock edge. Through like dividers the source rests high or low and each divider's clock rests at its driver's output, so over the four starts every divider of the deck, the load too, visits all four resting states. Toggle and headroom runs keep the DC start.

The plan sets a sequential cell's stored nets with a .nodeset. At ss the operating point of the latch with its clock held low, and of the divide-by-2, needs gmin stepping, which drops every .nodeset, and both landed on their metastable points (an output difference of 0.6 mV), so the first edge went the wrong way. The stored nets are therefore held by an initial condition during the operating point, from the stated power-up nets of the divide-by-2 and on the outputs of the latch, and released at time zero, 300 ps before the first edge. Only the nets that hold at a divider's resting clock are set (all four with the clock low, the master's with the clock high). A first version set all four in every start, which held QI against the transparent slave with the clock high, and the comparison with 70 ns of clock found it. That start put the slave's data device at 9.79 K, about 3 K over what its heating in the running clock gives, and the balanced start 0.73 K over the temperature that the clock settles to. The divide-by-2's held-high shift on 40 ps ramps was -1.16 ps at tt against -0.59 ps now. A held start whose output is already at the value its first clock edge loads, or moves on no edge within one clock period, fails the bench.

The table below gives each start of the change with the run that made it. All figures are at tt and ss on the extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Figure
     - Run
   * - DC start, buffer on 40 ps ramps
     - distortion 1.16 / 0.97 ps
     - sign-off run of cf0f88c
   * - DC start, MUX2 select arc, latch D arc, divide-by-2
     - distortion 1.68 / 1.54, 1.16 / 0.97 and 0.68 / 0.66 ps
     - sign-off run of cf0f88c
   * - balanced start, buffer, MUX2, latch and divide-by-2
     - distortion at most 0.015, 0.197, 0.072 and 0.064 ps (tt or ss, whichever is larger)
     - sign-off run of 0deb5d4
   * - balanced start against 70 ns of clock
     - every skew, distortion and delay within 0.013 ps of the balanced start's (20 figures: the buffer on 40 ps ramps and through two like drivers, the divide-by-2 on 5 ps and 40 ps ramps and through two like dividers, at tt)
     - ``python -m drecl.thermal_study`` of 0deb5d4
   * - thermal time constant of one npn13G2
     - 11.25 ns at Nx = 1, 6.03 ns at Nx = 2
     - device study, section 3.6
   * - thermal shift of the buffer on 40 ps ramps, held low, at tt
     - 0.583 ps simulated, 0.607 ps by hand (6.531 K x 0.837 mV/K over 9.0 mV/ps) and 0.607 ps with self-heating off and a -5.47 mV input offset
     - the thermal hand cases of the benches' tests

The plan's review of this change found the cases below. Each is fixed in the plan, and the table gives the test or run of the project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - U1
     - A balanced DC point leaves a latch or divider at its metastable point, so the first edge waits 11 ps to 24 ps or never comes, and a held latch may start with the value its clock edge would load.
     - high
     - Balance is thermal only, on a held electrical state. Stored nets are set from the stated power-up nets, or the latch's outputs, by an initial condition (a .nodeset is lost in gmin stepping, as found at ss), and both stored values run. A start with no output edge fails.
     - latch_x1 and div2_x1 benches from four held starts each, at tt and ss; the unit cases of a held start with no output edge, a clocked cell that already holds its first value and a divider with no edge within one period. The block bench's divider phase comes with that bench, which is not built yet.
   * - U2
     - CI could not end within 60 minutes: the upset search alone took about 15 minutes of four cells, and a block rate search of six serial steps costs 25 to 50 minutes a corner.
     - high
     - The budget is rebuilt from measured CPU time, the judged 50 fC run is the search's first step, no run is limited by seconds, and the block rate comes from a fixed grid of parallel runs.
     - ``.ci/run``'s CPU table in every closing note and the two-core run of the CI repair. The block rate grid comes with the block bench.
   * - U3
     - The planned thermal_ps checks were ratios, so a bench that printed twice the shift, half of it or the other edge's shift would pass them.
     - medium
     - A signed hand value (the pair's temperature difference times dVbe/dT over the input slope, within 20 % and late), and a second simulation with self-heating off and that offset at the input.
     - The thermal hand cases of the benches' tests, with a case that refuses twice the shift and one that refuses the other edge's sign.
   * - U4
     - One tail current and one Nx per role cannot state a latch with a 1.5 mA storage stack and a 1 mA output stage.
     - medium
     - The specification lists each stage with its role, tail current and Nx, and tail_error_pct is the worst stage against its own value.
     - Not built yet. It comes with the hardened storage of the latch and the divide-by-2, with loader cases for a stage list and an unknown role.
   * - U5
     - The corrected critical-charge estimate did not follow from its inputs (31.2 fC plus C times V against 40.4 fC simulated).
     - low
     - One method: the charge above the static flip current equals the storage node's extracted capacitance times its swing, within 20 %.
     - Not built yet. It comes with the hardened storage, as the hand case of the upset tests.

The change was reviewed once by a reviewer who saw only the brief, the plan and the change with the extracted netlists, and who ran simulations of it. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - H1
     - The latch's held-low start holds Q and Q_N at the logic check's levels (3.05 V and 3.25 V at tt) rather than its own (3.004 V and 3.299 V), and the divide-by-2's stated nets sit 26 mV under its own low level at ss, so a hold device starts about 1 K too warm. The latch's clock bench is also high for 52.4 % of its pattern, which the four-state mean weighs as 50 %. The divider's headroom run reports the forced point at time zero as its largest forward Vbc (0.300 V at 85 C and 3.465 V, 0.281 V from 50 ps on).
     - low
     - Not fixed. At the cells' own levels the reviewer's runs moved the latch's thermal_ps from 1.081 ps to 1.084 ps at tt and from 0.954 ps to 0.961 ps at ss, the divider's from 1.351 ps to 1.339 ps at ss, and balanced delays by at most 0.024 ps. Against 70 ns of the latch's clock pattern the balanced start agrees within 0.011 ps on delay. The forced Vbc lies on the safe side of the 0.45 V limit.
     - The reviewer's runs; the pending rows of the latch's and the divide-by-2's thermal shift.
   * - H2
     - No test reached the resting-clock logic. Forcing all four divider nets at either resting clock, as the first version did, doubles the held-high shift (-0.585 ps to -1.164 ps) and changes no figure, since the held-low start sets thermal_ps.
     - low
     - Tests added.
     - tests/test_bench.py: the resting clock of every divider of the chain in all four starts, the nets set in each instance, and a divider without resting nets refused.
   * - H3
     - The pending rows gave 6.5 K (the buffer's pair) for the clock devices of the latch and the divide-by-2, which sit 9.3 K and 9.8 K above their partners after a stopped clock.
     - low
     - Rows corrected.
     - signoff/pending

The reviewer found these to hold: the buffer's shift against P x rth by hand (0.577 mW x 11.35 K/mW = 6.55 K), the edge and sign pairing of every shift, the thermal initial conditions at the balanced run's first point, the resting clock and stored value of every divider of the chain in all four starts at tt and ss (the step at release settles within 100 ps, before the first edge at 300 ps), the four-state mean against a 70 ns run on the data pairs (within 0.11 K), the latch's clock arc against 70 ns of its pattern (within 0.011 ps), the ripple runs at the nominal temperatures (a 10 mV step moves device power by under 2 %) and the divider's toggle rate, which is 38.10 GHz at tt from the DC and from the balanced start. The reviewer did not simulate the MUX2, any long run at ss, or the upset benches.

13. Output stage of the MUX2 and the latch
==========================================

The MUX2's select arc and the latch's clock and D arcs missed the 1.0 ps skew limit by the mechanism of sections 9 and 11: a lower-pair edge hands the tail to an upper pair whose common emitter floated about 0.3 V high, the current drawn from the loads dips, both outputs rise, and the released output crosses first. The plan now gives both cells the divide-by-2's one-level output stage (drecl architecture, section 3).

Both cells now draw their stack and an output stage from the topology code of the divide-by-2's stage: the stack's outputs become inner nets (YI and YI_N in the MUX2; QI and QI_N in the latch, which are its stored nets), and the stage's pair takes them and drives Y and Y_N, or Q and Q_N, with a tail, a diode and loads of its own at 1 mA. The stack sits on the left of the slice and the stage on the right, sharing the rows and both channels. Each cell grows by one buffer slice (MUX2 from 46.08 um to 69.60 um wide, latch from 42.24 um to 65.76 um) and draws 2 mA where it drew 1 mA. The latch's benches and the bias row's latches set a stored value on QI and QI_N, since its outputs are now driven by the stage.

Two layout and circuit choices came from simulation of the extracted cells:

- The first output channel put the stack's outputs on the two middle tracks, true beside complement at 0.84 um, with Y and Y_N outside them. Extraction gave 6.21 fF between QI and QI_N, which a differential signal sees twice, and the latch's clock arc took 20.33 ps at ss against the 20 ps limit. The tracks now run YI, Y, Y_N, YI_N (and QI, Q, Q_N, QI_N): each stack output beside the stage output in phase with it, mirror order, 1.52 fF between QI and QI_N and 1.25 fF between Q and Q_N.
- With the buffer's 100 ohm emitter resistors in the stage, the latch's toggle rate was 23.4 GHz at tt and 17.4 GHz at ss. At 20 GHz and ss its stored nets opened 68 % of the swing and Q 74 %, against the limit's 80 %. Without the storage pair (a netlist copy) QI opened 82 %, so the storage pair's bases and collectors on QI and QI_N are what slows it. The stage with its emitters joined restores the swing by its gain: Q opened 89.5 % at 20 GHz, and the toggle rate is 33.3 GHz at tt and 24.7 GHz at ss. The MUX2 takes the same stage. This departs from the plan's "drawn as the buffer": the stage keeps the buffer's geometry and pitch and leaves out its emitter resistors.

The table gives the worst over each arc's edges (the nominal edge and 5, 15 and 40 ps ramps), tt / ss, from the sign-off run of 0deb5d4 (before) and a sign-off run of the change (after); delay is that of the arc's nominal edge. Distortion and thermal_ps are taken as architecture section 7.2 defines them.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Arc
     - Skew before / after (ps)
     - Distortion before / after (ps)
     - Delay before / after (ps)
     - thermal_ps before / after (ps)
   * - MUX2 A0 and A1
     - 0.59 / 0.66 and 0.54 / 0.59
     - 0.09 / 0.20 and 0.10 / 0.21
     - 5.04 / 6.28 and 9.85 / 12.38
     - 0.60 / 0.50 and 1.01 / 0.88
   * - MUX2 S
     - 0.99 / 1.46 and 0.51 / 0.53
     - 0.13 / 0.12 and 0.14 / 0.13
     - 9.24 / 11.22 and 14.21 / 17.47
     - 0.86 / 0.78 and 1.26 / 1.14
   * - latch D
     - 2.10 / 2.45 and 0.51 / 0.56
     - 0.06 / 0.06 and 0.03 / 0.03
     - 6.92 / 8.65 and 11.83 / 14.86
     - 0.59 / 0.50 and 1.03 / 0.90
   * - latch CLK
     - 3.25 / 4.18 and 0.49 / 0.52
     - 0.06 / 0.07 and 0.05 / 0.05
     - 9.63 / 11.88 and 14.59 / 18.13
     - 1.08 / 0.95 and 1.40 / 1.27

Every skew and distortion row of both cells now passes, and so do the latch's toggle rate (16.9 / 13.6 GHz before, 33.3 / 24.7 GHz after) and every delay (the slowest, the latch's clock arc, 18.13 ps at ss against 20 ps). The thermal shift after a long held run does not: the stage's held pair sits 6.5 K warm, and its offset over the stack's slow output edge adds to the stack's own. The MUX2's row, which passed before, is now pending with the latch's. Tried on copies of the extracted MUX2 at tt, select arc on 40 ps ramps: stage devices of Nx = 2 gave 1.10 ps for 2.4 ps more delay; the stage with the buffer's emitter resistors gave the same 1.26 ps; data pairs without emitter resistors gave 1.32 ps with 1.24 ps of skew. Of the upset bench, the MUX2 holds 50 fC on every net (17 of 17) and the latch on 10 of 15, with misses on qi and qi_n (40.5 fC) and e0, e0_qd, e0_qdn (42.4 fC); Q and Q_N, now the stage's outputs, hold to 64.7 fC.

The timing benches now read each tail's collector current and judge the worst against the specified 1 mA, where they took the supply current over one tail. The routed block draws three more tails and the two cells are 47 um wider: the core grows from 240 um to 288 um, so its utilisation is 71.7 % (86 % at 240 um, where the router still held 2 violations after 60 iterations and the run was stopped); the router reports 8 violations after the first pass and 0 at the end, and the rail check passes (15.39 mA in all, worst segment 2.163 mA against 2.773 mA, worst VEE drop 2.448 mV).

The change was reviewed once by a reviewer who saw only the brief, the plan and the change with the extracted netlists, and who ran simulations of it at the four extremes, at tt and at ss. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - K1
     - Stack budget at the four extremes: every HBT of both cells meets Vce 1.5 V and forward Vbc 0.45 V. The stage's tail is now the device of highest Vce, 1.343 V (MUX2) and 1.355 V (latch) at 85 C and 3.465 V; joining the emitters adds about 0.09 V to it against a stage with emitter resistors and takes 0.05 V off its forward Vbc when cold, as the plan's stack table (section 2.2, which leaves out that drop) expects.
     - none
     - Holds.
     - headroom_mux2_x1 and headroom_latch_x1 in the sign-off run of the change: largest Vce 1.341 V and 1.351 V, largest forward Vbc 0.347 V and 0.348 V.
   * - K2
     - The datasheets' hand stack budget gave the stage's tail 0.95 V, the value of a stage with emitter resistors; the joined stage's tail sits at 1.05 V at 3.3 V and 27 C. Two rows stood on one line of the source.
     - low
     - Fixed: rows of their own, with 1.05 V for the joined stage's tail.
     - The datasheets' stack tables.
   * - K3
     - Swing 279 mV to 315 mV and both tails within -7.0 % to +5.4 % of 1 mA at the four extremes.
     - none
     - Holds.
     - headroom benches.
   * - K4
     - The block hangs 12 tails on its bias cell, not 11 (9 before the change, not 8). From 8 to 11 tails VB moves by -0.52 mV at tt and -0.25 mV at -40 C and 3.135 V, the tail current by under 0.1 %. At ss the tails already sit at -14.7 % to -14.8 % with 11 and 12 tails, less margin than the 5 mV of VEE drop allowed costs (about 1 %).
     - medium
     - The load step is harmless. The ss margin comes from the shared bias design and stands as it stood; the cell benches, with three tails on the bias cell, report -14.2 % to -14.3 %. Centring the bias at ss is not done here.
     - The reviewer's DC runs of one bias cell with 8, 9, 11 and 12 tail equivalents; the block bench, which is not built yet, will see the block's own load.
   * - K5
     - The stage's sense is right, and joined emitters do not worsen skew on slow inputs (about 0.54 ps either way on 40 ps ramps). The plan's "at most 0.44 ps" was measured with a stage with emitter resistors.
     - low
     - The plan's figure is not rewritten here; this section gives the cells' own figures.
     - mux2_x1 and latch_x1 benches: skew at most 0.54 / 0.59 ps and 0.51 / 0.56 ps.
   * - K6
     - The stage adds 0.27 ps to 0.31 ps to the shift after a long held run, with or without emitter resistors, so the MUX2 gains a thermal miss. The reviewer's own decks, with a buffer as load, gave 0.62 ps to 0.78 ps at tt on 40 ps ramps, one held value per arc.
     - medium
     - Not fixed; pending with the candidates tried above. The benches' 1.01 ps to 1.40 ps, with a like cell as load and both held values, were neither confirmed nor contradicted by the review, and the difference from the review's decks was not traced.
     - The pending rows of the MUX2's and the latch's thermal shift.
   * - K7
     - The toggle gain is at the pins: at 25 GHz and ss Q opens 80 % of its swing with joined emitters and 61 % with emitter resistors, while QI opens only 61 % either way.
     - low
     - The latch's datasheet says that its toggle rate is taken through a limiting stage.
     - latch_x1 bench, toggle_ghz.
   * - K8
     - The stored nets moved inside consistently in the code; the pending row of the latch's critical charge and the plan's hand comparison still named Q and Q_N. QI flips at 39.6 fC to 41.5 fC and Q holds to 63 fC in the review's runs.
     - medium
     - The pending row is rewritten from the sign-off run (qi and qi_n at 40.5 fC, Q and Q_N hold to 64.7 fC). The hand comparison on QI comes with the hardened storage.
     - upset_latch_x1; tests/test_upset.py strikes qi and qi_n.
   * - K9
     - The hardening test netlists drew the stage with emitter resistors, unlike the cells.
     - low
     - Fixed: QB and QBN join on be.
     - tests/test_hardening.py.
   * - K10
     - Datasheet texts and code comments said the stage is drawn as drecl_buf_x1 and that every pair has 100 ohm emitter resistors, and the plan was not updated for the joined emitters.
     - medium
     - Texts fixed. The departure is written in this section; the plan is the specification's own document and is not edited here.
     - The datasheets of both cells; drecl/topologies/mux2.py and latch.py.
   * - K11
     - The updated fault patches match the new text; the reviewer did not apply them.
     - none
     - Holds.
     - The faults check of signoff run: 8 of 8 faults caught.
   * - K12
     - tail_error_pct judges every tail against the cell's single tail current, where the plan judges each stage against its own.
     - low
     - Harmless while every stage runs at 1 mA; it comes with the stage list of the hardened storage.
     - tests/test_bench.py: the worst of two tails in both orders.

14. Hardened storage of the latch and the divide-by-2
=====================================================

The upset benches measure what the library exists for, and both storage cells missed the specification's 90 % of struck nets holding 50 fC at tt: the latch held 10 of 15 nets (least 40.5 fC, on its stored nets qi and qi_n) and the divide-by-2 18 of 29 (least 29.7 fC, on qi and bq_n just after the loading edge). The master-slave DFF and the divide-by-8 will inherit whatever storage the latch has.

The specification now lists a cell's stages, each with its role (logic, storage or output), tail current and Nx (drecl architecture, section 2.4). A cell that lists none runs every stage at tail_ma with the devices of npn_nx, as before. The stages must name exactly the topology's roles in order; an unknown role, a stage Nx outside 1 to 10, a tail current outside 0.25 mA to 4 mA, a list of the wrong roles and an unknown key are each refused with one line (tests/test_spec.py). Each stage is drawn with the devices of its own drive: load, tail degeneration and pair emitter resistors are sized from its tail current (the emitter resistor widens with the current, so its 0.1 V stays drawable), and its pairs, tail and diode take its Nx. Stages of one cell share the rows, which make room for the tallest resistors. The timing and headroom benches judge each tail against its own stage's current, and the rail check sums the stages.

The candidates were simulated on copies of the extracted cells (netlist edits) before any was drawn; the share and least charge are the upset bench's at tt.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Candidate
     - Latch (15 nets)
     - Divide-by-2 (29 nets)
   * - as drawn before the change, 1 mA and Nx = 1 in every stage
     - 67 %, least 40.5 fC
     - 62 %, least 29.7 fC
   * - storage stacks at 1.5 mA and Nx = 2, output stage as before
     - 100 %, least 64.7 fC; skew 1.03 ps at tt
     - 79 %, least 30.6 fC (bq_n)
   * - every stage at 1.5 mA and Nx = 2
     - 100 %, least 67.8 fC
     - 76 %, least 44.5 fC (qi)
   * - every stage at 2 mA, Nx = 2, half the load (drive x2)
     - not run
     - 93 %, least 46.6 fC (Q and Q_N)
   * - drive x2 and the followers at 2 mA
     - not run
     - 100 %, least 71 fC

The latch now runs its storage stack at 1.5 mA with Nx = 2, the least current that holds every net, and its output stage at 2 mA with Nx = 2. With the output stage at 1 mA and Nx = 1 the skew reached 1.03 ps; at 1.5 mA and Nx = 2, as first drawn, the clock-to-Q delay at ss was 19.78 ps on the bench's nominal clock edge but 20.09 ps on 40 ps clock ramps (finding P4 below); at 2 mA it is 19.08 ps and 19.40 ps on the drawn cell (bench runs at ss on its extracted netlist), with 100 % of nets holding 50 fC at tt. The divide-by-2 runs every stage at drive x2, because at 1.5 mA the nets struck just after the loading edge still flip at 44 fC to 49 fC. Its followers stay at 1 mA: at 2 mA they held every net, but they would add 2 mA to a cell that already grows by 3 mA, and the two follower outputs stand as the printed misses. The cells keep their locked names, drecl_latch_x1 and drecl_div2_x1, though neither now runs at drive x1.

Before and after, from the sign-off run of 44e8fed and the benches of the drawn cells of this change (the latch with its output stage at 2 mA) at tt / ss:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Latch before / after
     - Divide-by-2 before / after
   * - share at 50 fC, least charge (tt)
     - 67 %, 40.5 fC / 100 %, 67.8 fC
     - 62 %, 29.7 fC / 93 %, 44.5 fC
   * - supply current (mA)
     - 2 / 3.5
     - 5 / 8
   * - width and area
     - 65.76 um, 2761.9 um2 / 92.16 um, 3870.7 um2
     - 107.52 um, 4515.8 um2 / 154.08 um, 6471.4 um2
   * - delay (ps, tt / ss)
     - 14.59 / 18.13 and 15.36 / 19.08
     - 19.49 / 24.08 and 17.62 / 21.87
   * - skew (ps, tt / ss)
     - 0.51 / 0.56 and 0.49 / 0.51
     - 0.50 / 0.56 and 0.58 / 0.71
   * - thermal_ps (ps, tt / ss)
     - 1.40 / 1.27 and 1.27 / 1.18
     - 1.43 / 1.35 and 1.47 / 1.39
   * - toggle (GHz, tt / ss)
     - 33.3 / 24.7 and 32.4 / 24.0
     - 38.1 / 29.1 and 44.8 / 33.3

The hand comparison of architecture section 7.3 is now a test of each storage cell (tests/test_upset.py): the static flip current by a DC sweep of a current drawn from the held high stored net, the net's extracted capacitance from the netlist, and its swing from the same sweep's first point give the charge whose excess over the flip current equals C x V. On the latch's qi, held, it gives 67.56 fC against 67.78 fC simulated (0.874 mA, 12.54 fF, 0.304 V); on the divide-by-2's qi with the clock low, 87.89 fC against 89.76 fC. On the latch of 44e8fed the same method gives 42.84 fC (0.536 mA, 9.59 fF, 0.295 V) against 40.5 fC simulated.

The routed block grows to a core of 374.4 um (68.4 % used; at 355.2 um, with the latch's output stage at 1.5 mA, the router left two Metal4 shorts between a VEE strap and half_clock), the router ends with no violation, and its rails carry 21.39 mA, the worst segment 2.430 mA against 2.773 mA and the worst VEE drop 2.768 mV.

Four things changed on the way. Devices of Nx = 2 are wider than their Nx = 1 strips, so every collector and base stub now lands a fixed distance beyond its own terminal strip rather than a fixed distance from the device's origin; at Nx = 1 every view is unchanged, byte for byte. In the divide-by-2 the output stage's first base stub can fall on the base stub of the follower beside it, so the stage's strip widens until the two clear (by nothing at Nx = 1). And the sign-off run's arcs check refused one hold of the hardened latch (2.29 ps in the table, where the cell works at 0.29 ps): the characteriser judged a held output's excursion against the logic check's 200 mV output band instead of the output's own swing, so a 55 mV excursion read as 27 %. The swing is now the settled difference of the output and its complement during the run (tests/test_sequential.py), and the latch's holds come out between -4.6 ps and -0.4 ps at tt and between -3.3 ps and 0.2 ps at ss (with the output stage at 1.5 mA). Last, with the output stage at 2 mA the arcs check found the latch's clock-to-Q fall delay at tt, 15 ps clock slew and 2 fF, 5.2 % under its own run (14.42 ps against 15.21 ps), which starts from a DC point with the clock held low. The characteriser took the clock arc from a sequence in which the latch held for only 250 ps, so its clock device was cooler than after a long hold; the arc now starts, as the arcs check's does, from a DC point with the clock low and the stored nets holding the complement of the data that the edge loads, one run for each value (15.58 ps at that point).

The change was reviewed once by a reviewer who saw only the brief, the plan and the change with the extracted netlists before and after, and who ran 51 simulations of it. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - P1
     - Stack budget at the four extremes with the typ, wcs and bcs models: nothing fails. The largest Vce is 1.405 V (the latch's output-stage tail, bcs, 85 C, 3.465 V) and the largest forward Vbc 0.375 V, on the divider's tails when a real divider drives the clock at -40 C and 3.135 V; ideal level-2 inputs give 50 mV to 75 mV less there.
     - low
     - Holds. The headroom bench keeps its ideal clock inputs; its divide-by-2 run reports 0.375 V at the extremes.
     - headroom_latch_x1 and headroom_div2_x1 in the sign-off run of the change: Vce 1.371 V and 1.288 V, forward Vbc 0.359 V and 0.375 V.
   * - P2
     - At ss the latch's qi still holds 50 fC (57 fC held, 60 fC flips; 52.4 fC by hand), but its margin falls from about 40 % to about 15 %, because the flip current falls by 25 % to 29 % where the tail falls by about 12 %. The divider's qi gives 66 fC at ss by hand, not simulated.
     - medium
     - Not changed. The specification states the target at tt; no ss row of critical charge exists, and none is added to the locked specification here.
     - The reviewer's runs.
   * - P3
     - The hand estimate reproduces (0.870 mA, 303.5 mV and 12.54 fF give 67.3 fC against the stated 67.56 fC), but the comparison within 20 % cannot catch a factor of two in the capacitance alone (half and twice C give 61.1 fC and 77.2 fC), since the flip current carries most of the charge. The plan's own figure for the x1 latch does not follow from its stated inputs (47.7 fC, not 41.0 fC).
     - medium
     - Left as it is: the test catches a factor of two in the critical charge and in the flip current, not in the capacitance term. The plan's figure is the specification's own text and is not edited here; the method on the x1 latch of 44e8fed gives 42.84 fC against 40.5 fC simulated.
     - tests/test_upset.py, the latch's and the divide-by-2's hand comparison.
   * - P4
     - The latch's clock-to-Q delay at ss is 19.78 ps on the bench's nominal clock edge, but 20.53 ps to 20.58 ps with 40 ps clock ramps and 20.28 ps when the library's own divider drives the clock, over the 20 ps limit.
     - high
     - Fixed: the output stage runs at 2 mA, which gives 19.08 ps on the nominal edge and 19.40 ps on 40 ps clock ramps at ss, for 0.5 mA more. delay_ps is still taken at each arc's nominal edge (a straight 10 ps clock), so a slower clock edge is seen only in the bench's log; the clock from the library's own divider was not rerun.
     - latch_x1 bench at ss on the drawn cell; its log gives every edge's delay.
   * - P5
     - The divider's outputs give the next divider's clock 262 mV to 269 mV at ss rather than 300 mV, with edges of 14.7 ps to 16.6 ps, faster than before; a chain still divides a 20 GHz input.
     - low
     - Holds.
     - div2_x1 bench, which clocks the divider from two like dividers.
   * - P6
     - The latch draws 3.0 mA, not the plan's example of 2.5 mA, and the divide-by-2 8 mA; the block's core grows by 30 %.
     - medium
     - The reasons stand in this section: the output stage at 1 mA gave 1.03 ps of skew, at 1.5 mA the delay of P4, and the divide-by-2 at 1.5 mA held 76 %. With the output stage at 2 mA the latch draws 3.5 mA. The block's rails pass with the larger currents.
     - rails check of make block; tests/test_rails.py.
   * - P7
     - The stage list and the top-level tail_ma and npn_nx can disagree without a message; a stage may ask 4 mA at Nx = 1, beyond the device's range; the per-stage tail error is not tested with unequal stages; the followers' current is not measured; the DFF and later cells have no stage roles yet.
     - medium
     - Partly: the per-stage tail error is tested with two unequal tails in both orders (frame.worst_tail_error). The other points stand open; the DFF's roles come with the DFF.
     - tests/test_bench.py, tests/test_spec.py.
   * - P8
     - The two misses of the divide-by-2 are its follower outputs, which clock the next divider and the latches, so an upset there spreads; they pass inside the 93 % share. The reviewer could not reproduce 44.5 fC at the strike times tried.
     - medium
     - Not fixed. Followers at 2 mA held every net (71 fC) on a copy of the extracted cell, for 2 mA more; the misses are printed by the bench.
     - upset_div2_x1.

15. Not reached
===============

Neither review reached the Liberty thresholds for 300 mV pins, start states of the latch and DFF, coupling into the VB rail, IR drop along a long row, follower rise and fall skew, or memory. The first of these is settled for drecl_buf_x1: its Liberty delays are taken at 50 % of the drive levels and of the output's own swing, and the arcs check of ``signoff run`` passes on them at tt and ss.
