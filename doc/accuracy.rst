Accuracy and cost of the CI sample
==================================

Each section names the run its figures come from. The starting states of the constraint tables, with the latest cold
CI run (32b824b), and the histories of recovery and SCE hold have a section of their own below. Sign-off, the kit
histogram, the unseen points and the clock gate come from the cold CI run of commit 6a085a4: ``bash .ci/run`` with
CI=true and an empty HOME on a fresh clone with shared/ beside it, 2026-12-23, on an 8-core machine with an empty
build/. A review of the change ran ngspice with two workers in a copy of its own during that run, so the machine was
not idle. The CI sample is the flops sky130_fd_sc_hd__dfrtp_4 and sky130_fd_sc_hd__edfxtp_1, the latch
sky130_fd_sc_hd__dlxtn_1 and the clock gate sky130_fd_sc_hd__dlclkp_2. That run was green: 514 unit tests, SIGNOFF
PASS, the kit, unseen-point, finer and leakage gates, 17 pending rows and the 5 gate tests. It took 30.7 minutes of
wall time and 114.7 CPU minutes (6628.0 s user, 254.2 s system), 3.7 cores on average. The latch section comes from
the cold CI run of commit 8ad4431, which took 24.4 minutes and 95.4 CPU minutes with three cells; the run of 6a085a4
wrote the same dlxtn_1 Liberty file to the byte. The constraint comparison below comes from the cold CI run of
commit 5534f83, with the two flops alone, which took 19.8 minutes and 81.0 CPU minutes.

Sign-off
--------

``signoff run signoff/yowl.toml`` ended SIGNOFF PASS, with lock, liberty, reference, logic, arcs (124 items, 29 of
them for dlxtn_1 and 25 for dlclkp_2) and faults passed. Its reference figure, the median error of the delay and
slew entries against the kit's tt tables, was 16.2 % (limit 25 % for plain netlists) over 1812 entries, with
edfxtp_1 furthest at 23.1 %. Both faults were caught on the items they name, in 53 s together. ``x26_length`` failed dfrtp_4 CLK to Q fall
(478.2 ps written against 343.2 ps from ngspice, +39.4 %). ``dlxtn_1_positive_sense`` failed the logic item of
dlxtn_1 Q, where 6 of 18 steps differ (Q at 0 V after D rose with GATE_N high, where enable "GATE_N" says 1).

Kit error by arc class
----------------------

``bin/yowl verify histogram`` read signoff's models/reference.tt.csv. The error is \|own - kit\| / kit.

.. list-table::
   :header-rows: 1

   * - Arc class
     - Entries
     - Delay median
     - Slew median
     - Both
   * - clock to output (CLK to Q of both flops)
     - 392
     - 29.9 %
     - 17.1 %
     - 22.7 %
   * - reset (RESET_B to Q of dfrtp_4, both groups)
     - 400
     - 15.6 %
     - 22.2 %
     - 18.5 %
   * - latch (GATE_N to Q and D to Q of dlxtn_1)
     - 392
     - 21.0 %
     - 13.9 %
     - 17.3 %
   * - gating (CLK to GCLK of dlclkp_2, its three groups)
     - 628
     - 12.4 %
     - 11.5 %
     - 12.1 %

The gate takes the median over the entries at the kit's own index points of each class, and of every clock edge
arc together (the flops' CLK to Q and the latch's GATE_N to Q, review L1), against the specification's 25 %: clock
to output 22.7 % (392 entries), reset 18.9 % (196), latch 17.3 % (392), gating 13.4 % (294) and clock edges 21.6 %
(588). signoff compares each of our three CLK to GCLK groups with the kit's one combinational group. The plain netlists have no wiring or diffusion capacitance, so our delays are shorter than the
kit's, which came from extracted layout. The delay-only median of 29.9 % is the figure the extraction release must
bring under 10 %.

Unseen points
-------------

``bin/yowl verify unseen`` ran ngspice on the kit's own netlist at the 36 points of tests/cases/unseen_points.tcl for
each arc, in every side state, and compared them with bilinear lookup of the written tables (bound 5 % or 2 ps,
whichever is larger), read from the written Liberty files. Refinement by axis (doc/design.rst, Grid refinement) took
RESET_B to Q to 10 by 10 where the centre rule had made it 14 by 18, CLK to Q of both flops and both latch arcs
stayed 7 by 7, and CLK to GCLK went to 9 by 8 (rise) and 11 by 11 (fall).

.. list-table::
   :header-rows: 1

   * - Arc class
     - Worst delay error
     - Worst slew error
     - Worst waveform crossing
   * - clock to output
     - 5.43 ps (2.16 %), edfxtp_1 rise at 1.136 ns, 0.96 fF
     - 1.00 ps (1.54 %), edfxtp_1 fall at 0.373 ns, 4.8 fF
     - 5.67 ps (2.32 %), edfxtp_1 rise at 1.136 ns, 6.7 fF
   * - reset
     - 4.11 ps (0.60 %), when !CLK at 0.860 ns, 36 fF
     - 0.91 ps (1.92 %), when CLK at 0.162 ns, 3.5 fF
     - 5.50 ps (1.87 %), when !CLK at 0.030 ns, 374 fF
   * - latch, GATE_N to Q
     - 5.77 ps (1.39 %), fall at 0.860 ns, 2.5 fF
     - 0.43 ps (0.74 %), fall at 0.093 ns, 12.4 fF
     - 5.87 ps (1.44 %), fall at 0.860 ns, 17.1 fF
   * - latch, D to Q
     - 3.45 ps (1.34 %), rise at 1.136 ns, 0.95 fF
     - 0.37 ps (0.64 %), fall at 0.093 ns, 12.4 fF
     - 3.64 ps (1.44 %), rise at 1.136 ns, 6.5 fF
   * - gating, CLK to GCLK
     - 2.46 ps (1.42 %), rise at 0.214 ns, 8.5 fF
     - 0.86 ps (4.63 %), fall when !GATE at 0.214 ns, 1.0 fF
     - 2.22 ps (1.74 %), rise at 0.214 ns, 8.5 fF

Every table passed. The worst point of a table is the one closest to its limit. The GCLK fall transition there is
18.6 ps, so its limit is 2 ps, not 5 %.

Output waveforms
----------------

These figures come from the cold CI run of commit ffc3bcd (``bash .ci/run`` with CI=true and an empty HOME on a fresh
clone with shared/ beside it, 2026-12-24, 8 cores). That run was green: 648 unit tests, SIGNOFF PASS with all four
faults caught in 59 s together, every gate, 15 pending rows and the 15 gate tests. It took 38.4 minutes of wall time
and 152.2 CPU minutes (8786.1 s user, 348.8 s system). Its CI library is byte-identical to the local build.

``bin/yowl verify unseen`` took every waveform crossing from the ``ecsm_waveform`` groups of the written Liberty
files through the reader, on the template's voltages, and compared them with the fresh runs at the 36 unseen points
of each arc. The worst crossing of each arc class, over all eleven voltages, both edges and every when:

.. list-table::
   :header-rows: 1

   * - Arc class
     - Worst crossing error
     - Where
   * - clock to output
     - 5.67 ps (2.32 %)
     - edfxtp_1 rise at 1.136 ns, 6.7 fF
   * - reset
     - 5.50 ps (1.87 %)
     - RESET_B to Q when !CLK at 0.030 ns, 374 fF
   * - latch, GATE_N to Q
     - 5.87 ps (1.44 %)
     - fall at 0.860 ns, 17.1 fF
   * - latch, D to Q
     - 3.64 ps (1.44 %)
     - rise at 1.136 ns, 6.5 fF
   * - gating, CLK to GCLK
     - 2.22 ps (1.74 %)
     - rise when GATE at 0.214 ns, 8.5 fF

Every table passed. These are the figures that the section above read from the tables file, to the digit, because
the CI cells' delay runs have not changed since and the written times are the tables file's to seven significant
digits. In the same run the swapped-waveform fault missed on both waveform tables of dfrtp_4 CLK to Q (804.6 ps, 253 %, and 1766 ps, 480 %,
at 0.030 ns and 374 fF) while its delay and transition tables passed, and the reversed-voltage fault was refused
at the first waveform group (line 340 of dfrtp_4's file). The command, run alone on an empty cache,
took one ngspice process with 36 transient analyses and 319379 time points, 57.9 CPU seconds. In CI it found the
gate's runs in the cache.

The second simulation in tests/gates.test (``ecsm-second-1``) ran dfrtp_4 CLK to Q at slew 0.122 ns and 16.6 fF
with a PULSE clock and ``wrdata``, in a deck of its own. The written crossings agreed within 0.07 ps for the rise
and 0.22 ps for the fall at all eleven voltages (largest at 0.05 of the fall), against the bound of 0.5 ps. The run
wrote 7550 time points.

The waveforms made the CI library three times larger, from 138402 to 421045 bytes (1855 to 5483 lines), and the
six-cell library from 217231 to 591330 bytes. The CI run above took 38.4 minutes and 152.2 CPU minutes, against
42.5 minutes and 166.5 CPU minutes for the cold CI run of 84c894f, the last before the waveforms, so writing and
reading the larger library adds no time that shows next to the characterisation.

The latch dlxtn_1
----------------

These figures come from the cold CI run of 8ad4431 named at the top. Both delay arcs stayed on the kit's 7 by 7 grid,
with a worst centre error of 1.62 % (GATE_N to Q) and 1.50 % (D to Q) in the first round. Their kit error and unseen-point
errors are in the tables above.

The constraints took 956 bisections, 7039 probes (7.4 a bisection) and 1.90 million time points, 395.8 s of ngspice
process time in 52 decks. D setup was refined to 11 by 9, D hold to 11 by 10 and the GATE_N low pulse to 8 slews.

.. list-table::
   :header-rows: 1

   * - Table
     - Range
     - At 0.01 ns on both pins (kit)
     - At 1.5 ns on both pins (kit)
   * - D setup rise
     - 53.6 to 184.5 ps
     - 137.2 ps (159.5 ps)
     - 93.9 ps (91.1 ps)
   * - D setup fall
     - 68.3 to 455.3 ps
     - 79.0 ps (109.4 ps)
     - 455.3 ps (409.7 ps)
   * - D hold rise
     - -179.6 to -48.3 ps
     - -130.4 ps (-149.4 ps)
     - -88.4 ps (-82.2 ps)
   * - D hold fall
     - -438.2 to -62.1 ps
     - -73.2 ps (-96.9 ps)
     - -438.2 ps (-380.1 ps)
   * - GATE_N pulse width (low)
     - 159.9 to 2501.0 ps
     - 159.9 ps (139.0 ps)
     - 2501.0 ps (2500.0 ps)

Twenty of the pulse bisections ended at the shortest full-swing pulse (the ramp plus 1 ps), which the cell meets, as
the kit's own 0.833 and 2.5 ns at 0.5 and 1.5 ns do. ``bin/yowl verify finer`` re-bisected three dlxtn_1 points on
the kit's netlist with the whole precondition in every probe, a 1 ps step and a 0.05 ps bracket: D setup rise at
0.5 and 0.5 ns (-1.055 ps from the written 111.612 ps), D hold fall at 0.5 and 0.01 ns (-1.406 ps from -70.242 ps),
and D setup fall at 0.136 and 0.721 ns between grid points (-0.391 ps from 256.294 ps), all within 5 ps.
``signoff run`` judged the five dlxtn_1 constraint items at one grid point each and passed them: for example, setup
rise at 306.6 ps on GATE_N and 10 ps on D is 78.51 ps in the table, the cell works at 85.52 ps and is disturbed at
52.95 ps.

Six of the eight states are reachable. With GATE_N low the latch is open and Q equals D, so ``!D&!GATE_N&Q`` and
``D&!GATE_N&!Q`` are excluded and listed in the build report. cell_leakage_power is 9.183 pW. ``bin/yowl verify
leakage`` solved every state again on the kit's netlist and each agreed within 0.001 pW.

.. list-table::
   :header-rows: 1

   * - State (when)
     - Written (pW)
     - Fresh DC run (pW)
   * - ``!D&!GATE_N&!Q``
     - 9.942
     - 9.942
   * - ``!D&GATE_N&!Q``
     - 9.981
     - 9.981
   * - ``!D&GATE_N&Q``
     - 5.904
     - 5.904
   * - ``D&!GATE_N&Q``
     - 8.382
     - 8.382
   * - ``D&GATE_N&!Q``
     - 12.508
     - 12.508
   * - ``D&GATE_N&Q``
     - 8.382
     - 8.382

The cell took 165 s of wall time in the CI run, with 83 ngspice processes and 583.2 s of process time, of which
50.6 % went to loading the models, because its decks are small. The whole CI job grew from 19.8 to 24.4 minutes and
from 81.0 to 95.4 CPU minutes with the latch, within the 60 minutes CI may take.

The clock gate dlclkp_2
-----------------------

These figures come from the cold CI run of 6a085a4 named at the top. CLK to GCLK rise was refined to 9 by 8 and
CLK to GCLK fall to 11 by 11, from worst round-0 centre errors of 3.86 % and 12.16 %. GATE is not inert on the
fall (30.21 ps apart at the most), and the two states differ by more than the arc bound, so the fall is written under
when "GATE" and when "!GATE" beside the rise under when "GATE". The kit error of the three groups and their worst
unseen-point errors are in the tables above. ``signoff run`` judged each group at one grid point and one point
between grid points, every delay and slew within 1.3 ps of its own ngspice run (for example the fall when !GATE at
988 ps slew and 20.7 fF is 489.1 ps in the table and 489.0 ps in ngspice).

The constraints took 916 bisections, 6167 probes (6.7 a bisection) and 1.69 million time points, 386.3 s of ngspice
process time in 48 decks. GATE setup and hold were refined to 10 by 10 and the CLK low pulse to 9 slews.

.. list-table::
   :header-rows: 1

   * - Table
     - Range
     - At 0.01 ns on both pins (kit)
     - At 1.5 ns on both pins (kit)
   * - GATE setup rise
     - 56.2 to 279.4 ps
     - 91.3 ps (118.0 ps)
     - 279.4 ps (292.5 ps)
   * - GATE setup fall
     - 24.6 to 476.9 ps
     - 109.9 ps (126.5 ps)
     - 406.9 ps (307.2 ps)
   * - GATE hold rise
     - -168.5 to -27.5 ps
     - -38.1 ps (-54.2 ps)
     - -168.1 ps (-193.3 ps)
   * - GATE hold fall
     - -440.0 to -19.2 ps
     - -92.5 ps (-112.7 ps)
     - -398.1 ps (-298.3 ps)
   * - CLK pulse width (low)
     - 152.4 to 2501.0 ps
     - 152.4 ps (132.8 ps)
     - 2501.0 ps (2500.0 ps)

Twenty-two of the pulse bisections ended at the shortest full-swing pulse. ``bin/yowl verify finer`` re-bisected
three dlclkp_2 points on the kit's netlist: GATE setup rise at 0.5 and 0.5 ns (-0.898 ps from the written
145.388 ps), GATE hold fall at 0.5 and 0.01 ns (-0.977 ps from -29.328 ps), where GCLK must rise and stay high, and
GATE setup fall at 0.136 and 0.721 ns between grid points (-0.898 ps from 284.747 ps), all within 5 ps. ``signoff
run`` passed its five constraint items of the cell. For example, GATE hold fall at 500 ps on CLK and 306.6 ps on GATE
is -132.1 ps in the table, the cell works at -125.5 ps and is disturbed at -173.8 ps, and the CLK low pulse at 10 ps
is 152.4 ps, with the cell working at 160.1 ps and disturbed at 106.7 ps.

The stricter rule for a new value (doc/design.rst, Constraints) changed no setup or hold of the other three cells.
Against the last local build before the change, it raised the dfrtp_4 RESET_B low pulse width when !CLK by 0.7 to
2.2 ps at its written slews from 0.01 to 0.29 ns (both RESET_B pulse groups lost one refinement point), and the edfxtp_1 CLK
high pulse width by 0.2 to 1.2 ps at the slews from 0.01 to 0.115 ns. Every other table of the three cells, and the
whole of dlxtn_1, was written the same.

Six of the eight states are reachable. With CLK low the latch is open, its value equals GATE and GCLK is low, so
``!CLK&!GATE&GCLK`` and ``!CLK&GATE&GCLK`` are excluded and listed in the build report. cell_leakage_power is
11.936 pW. ``bin/yowl verify leakage`` solved every state again on the kit's netlist and each agreed within 0.001 pW.

.. list-table::
   :header-rows: 1

   * - State (when)
     - Written (pW)
     - Fresh DC run (pW)
   * - ``!CLK&!GATE&!GCLK``
     - 11.055
     - 11.055
   * - ``!CLK&GATE&!GCLK``
     - 12.696
     - 12.696
   * - ``CLK&!GATE&!GCLK``
     - 11.084
     - 11.084
   * - ``CLK&!GATE&GCLK``
     - 12.834
     - 12.834
   * - ``CLK&GATE&!GCLK``
     - 11.116
     - 11.117
   * - ``CLK&GATE&GCLK``
     - 12.833
     - 12.833

The fixes of the review that followed (G1 to G7 of doc/design_review.rst) changed no value. A local build after them
wrote the same Liberty files for the other three cells, and for dlclkp_2 the same tables with the GCLK internal
power of when "GATE" in one group.

The cell took 257 s of wall time in the CI run, with 94 ngspice processes and 779.7 s of process time, of which
42.0 % went to loading the models. The whole CI job grew from 24.4 to 30.7 minutes and from 95.4 to 114.7 CPU
minutes with the clock gate and the stricter rule, within the 60 minutes CI may take.

Starting states of the constraint tables
----------------------------------------

Every constraint case now writes the state it starts from through the cell's inputs (doc/design.rst,
Constraints). Two builds were compared. The old one is a cold ``make ci-lib`` of a1446d8 in a worktree of its own
on this 8-core machine (26.8 minutes of wall time, 111.1 CPU minutes of user time). The new one is ``make ci-lib``
of 5eb168f with the old build's cache, so only the decks that changed ran (8.9 minutes). ``bin/yowl verify compare
--undigested`` looked each table of one build up at every index point of the other. The table below gives the
largest move, new minus old, where the two grids share a point and at the points of the new grid alone, and the
case that gave the written value at how many of its grid points (the ``largest by case`` line of its report).

.. list-table::
   :header-rows: 1

   * - Table
     - Shared points
     - New points
     - Decided by
   * - dfrtp_4 RESET_B recovery
     - +0.915 ps at 0.307/0.071 ns
     - none
     - one case, a clear written by RESET_B falling after a clock edge (a second history since 74b8ae6, below)
   * - dfrtp_4 RESET_B removal
     - +14.824 ps at 1.5/1.5 ns
     - none
     - the same single case
   * - dlxtn_1 D setup rise
     - +1.956 ps at 1.5/0.188 ns
     - +2.703 ps at 0.016/0.188 ns
     - closed and reopened, 117 of 117
   * - dlxtn_1 D setup fall
     - +0.724 ps at 0.071/1.140 ns
     - -1.476 ps at 0.043/0.01 ns
     - closed and reopened, 117 of 117
   * - dlxtn_1 D hold rise
     - +5.146 ps at 0.866/1.140 ns
     - +3.154 ps at 0.188/0.115 ns
     - data edge, 121 of 121
   * - dlxtn_1 D hold fall
     - +4.015 ps at 1.140/1.140 ns
     - +1.291 ps at 1.5/0.115 ns
     - data edge, 121 of 121
   * - dlclkp_2 GATE setup rise
     - +1.797 ps at 0.01/0.071 ns
     - +1.900 ps at 0.01/0.027 ns
     - closed and reopened at 88, data edge at 44 of 132
   * - dlclkp_2 GATE setup fall
     - +2.536 ps at 1.140/0.01 ns
     - +3.328 ps at 1.5/0.027 ns
     - closed and reopened, 132 of 132
   * - dlclkp_2 GATE hold rise
     - +3.732 ps at 1.5/0.027 ns
     - +1.944 ps at 0.866/0.115 ns
     - data edge, 110 of 110
   * - dlclkp_2 GATE hold fall
     - +5.054 ps at 0.866/0.866 ns
     - +4.074 ps at 0.5/0.115 ns
     - data edge, 110 of 110

Slews are given as related/constrained. Every other table (all of edfxtp_1, the D setup, D hold and pulse tables
of dfrtp_4 and the pulse tables of the latch and the clock gate) kept its grid and moved by 0.000 ps at every
point, because its decks did not change. The latch and the clock gate follow the held-back check that found the
problem: the close-and-reopen start decides setup, the data-edge start decides hold, and the old holds were
optimistic by up to 5.1 ps. Removal rose by 7.3 ps at the fastest corner (171.39 to 178.71 ps) and by 14.8 ps at
the slowest (673.89 to 688.71 ps), where the slow edges turn a small shift of the floating master node into time.

``bin/yowl verify histories`` bisected the two held-back points of dlclkp_2 afresh on the kit netlist from DC and
from each history, against the tables of 5eb168f (replayed precondition, halving, 1 ps step, 0.05 ps bracket):

.. list-table::
   :header-rows: 1

   * - Point
     - Written before
     - Written now
     - From DC
     - Closed and reopened
     - Data edge
   * - GATE setup fall at 1.427/1.428 ns
     - 392.014 ps
     - 393.546 ps
     - 391.056 ps
     - 392.862 ps
     - 386.173 ps
   * - GATE hold fall at 1.205/1.39 ns
     - -372.964 ps
     - -368.014 ps
     - -372.897 ps
     - -374.068 ps
     - -367.916 ps

Each table now holds its larger history within 0.7 ps, where the old hold lay 5.05 ps below it. The "written
before" figures are lookups in the Liberty file of the old build. tests/latch.test (``latch-history-1``) repeats
the comparison at dlxtn_1 D setup rise at 0.5/0.5 ns: 110.57 ps from DC, 111.81 ps closed and reopened and 106.17 ps
after a data edge, against 113.11 ps from the characterisation's own decks for the case that decides.

The two histories double the setup and hold bisections of the latch and the clock gate. Their constraint decks
took 4.24 million transient time points for dlxtn_1 (1.90 million before) and 3.94 million for dlclkp_2 (1.69 million
before), with 1024.5 s and 1029.8 s of ngspice process time (499.3 s and 623.1 s before), as each cell's cost line
in its tables file reports.

The cold CI run of commit 32b824b (``bash .ci/run`` with CI=true and an empty HOME on a fresh clone with shared/
beside it, 2026-12-23, 8 cores, with the two held-back ``verify histories`` runs and a removal probe on the
machine during its first minutes) was green: 582 unit tests with the two listed misses, SIGNOFF PASS (124 arcs
items, reference 16.2 % over 1812 entries, both faults caught in 69 s), the kit, unseen-point, finer and leakage
gates, 17 pending rows and the 5 gate tests. It took 44.6 minutes of wall time and 176.0 CPU minutes
(10170.6 s user, 392.1 s system), against 40.7 minutes and 148.9 CPU minutes for the run of a1446d8, within the
60 minutes CI may take. Its four Liberty files are byte-identical to those of the local build of 5eb168f above.
``bin/yowl verify finer`` replayed both histories at each latch and clock-gate point and kept the larger:

.. list-table::
   :header-rows: 1

   * - Point
     - Written
     - Finer, larger of two histories
     - Difference
   * - dlxtn_1 D setup rise at 0.5/0.5 ns
     - 112.904 ps
     - 111.810 ps
     - -1.094 ps
   * - dlxtn_1 D hold fall at 0.5/0.01 ns
     - -68.777 ps
     - -69.520 ps
     - -0.742 ps
   * - dlxtn_1 D setup fall at 0.136/0.721 ns
     - 256.669 ps
     - 256.044 ps
     - -0.625 ps
   * - dlclkp_2 GATE setup rise at 0.5/0.5 ns
     - 145.569 ps
     - 144.632 ps
     - -0.937 ps
   * - dlclkp_2 GATE hold fall at 0.5/0.01 ns
     - -25.919 ps
     - -26.661 ps
     - -0.742 ps
   * - dlclkp_2 GATE setup fall at 0.136/0.721 ns
     - 286.131 ps
     - 285.232 ps
     - -0.899 ps

dfrtp_4 recovery and removal at 0.5/0.5 ns came within 0.000 and -0.469 ps, and every point of the check within
1.094 ps. Its report lines now name how many cases each point replayed (``largest of 2 cases``), a change made
after this run and tried with a local ``verify finer`` on the same tables.

Histories of recovery and SCE hold
----------------------------------

dfrtp_4 RESET_B recovery now also starts from a clock edge while RESET_B is low, and sdfxtp_1 SCE hold rise from
SCE moved last (doc/design.rst, Constraints). The figures come from ``make lib`` and ``make signoff`` of 74b8ae6 in
a working copy on this 8-core machine, 2026-12-24, whose build/ started empty in the same session. The old tables
are those of the descriptions of 0855d75, characterised from the same cache in a worktree of their own (every deck
from the cache). ``bin/yowl verify compare`` looked each table of one build up at every index point of the other,
new minus old:

.. list-table::
   :header-rows: 1

   * - Table
     - Shared points
     - Points of one grid alone
     - Decided by
   * - dfrtp_4 RESET_B recovery
     - +24.279 ps at 1.5/0.01 ns
     - +21.503 ps at 0.392/0.01 ns
     - clocked in reset, 110 of 110
   * - sdfxtp_1 SCE hold rise when !D&SCD
     - +13.445 ps at 0.016/1.5 ns
     - +1.925 ps at 1.5/0.027 ns
     - SCE fell last, 110 of 110
   * - sdfxtp_1 SCE hold rise when D&!SCD
     - +5.279 ps at 1.140/0.01 ns
     - +6.110 ps at 0.027/0.027 ns
     - SCE fell last at 103, D rose last at 7 of 110

Slews are given as related/constrained. Every other constraint table of the two cells moved by 0.000 ps at every
shared point. The SCE hold fall tables share the new grid of their rise tables and interpolate within 0.767 ps of
the old ones elsewhere. A build with the matching fall cases (SCE rising last) moved no shared point of those tables
by more than 0.895 ps, inside the 1 ps bracket, so they were left out.

tests/full.test bisects each point below from the added history alone (``full-history-1`` to ``full-history-4``,
the finer check's settings, a bracket 50 ps either side of the written value). The "written before" figures come from
the same test on the build of 0855d75, where all four failed, and the others from the ``make signoff`` of 74b8ae6:

.. list-table::
   :header-rows: 1

   * - Point
     - Written before
     - Written now
     - From the added history
     - Time points
   * - dfrtp_4 recovery at 0.01/0.01 ns
     - -100.199 ps
     - -79.063 ps
     - -79.600 ps
     - 88732
   * - dfrtp_4 recovery at 1.5/0.01 ns
     - -230.216 ps
     - -205.937 ps
     - -205.693 ps
     - 121176
   * - sdfxtp_1 SCE hold rise under !D&SCD at 0.01/1.5 ns
     - -202.289 ps
     - -189.068 ps
     - -189.214 ps
     - 101890
   * - sdfxtp_1 SCE hold rise under D&!SCD at 0.01/0.01 ns
     - -111.851 ps
     - -106.850 ps
     - -106.362 ps
     - 69699

Removal keeps its one case. At 0.01/0.01 ns its written 178.711 ps lies above the 119.629 ps that
``::yowl::verify::history_values`` bisected from a clock edge in reset (86999 time points, a one-off run of this
session). ``bin/yowl verify finer`` put recovery at 0.5/0.5 ns at +0.273 ps, now the largest of 2 cases.

The added cases cost, by each cell's cost lines:

.. list-table::
   :header-rows: 1

   * - Table
     - Bisections
     - Probes
     - Time points
   * - dfrtp_4 RESET_B recovery
     - 526 (189 before)
     - 2869 (1066)
     - 834170 (310941)
   * - sdfxtp_1 SCE hold
     - 2420 (2072)
     - 17715 (15190)
     - 4864206 (4087010)
   * - dfrtp_4, all constraints
     - 2155 (1818)
     - 14452 (12649)
     - 4051684 (3528455)
   * - sdfxtp_1, all constraints
     - 6442 (6094)
     - 46458 (43933)
     - 12950422 (12173226)

Probe windows of the full build
-------------------------------

The change that added sdfxtp_1 and dfxbp_1 moved a bisection probe's stop a third of a step off its edge's grid, and
opened the window of the level kept after a crossing just past the printed crossing time (design review N1). Both
change every bisection deck, so every constraint table of the CI sample was bisected again, in the cold builds of
ef76c4e and 739166a (doc/signoff_full.rst). ``bin/yowl verify compare`` found every table of dfrtp_4, edfxtp_1,
dlxtn_1 and dlclkp_2 in both builds equal to the build of fce582f at every point, and the four Liberty files of
739166a are byte-identical to those of ef76c4e. The figures of this report therefore stand for the new decks.

Cost of the cold build
----------------------

This section and the next come from older runs, before the constraints were built, and each names its run. Every
deck asks ngspice for its netlist loading time (``rusage netloadtime``), which is almost all model loading,
and the characterisation report sums it. To measure the old method the same way, commit 1b72bd8 was built cold with
``make lib`` after adding that one line to both templates. Its Liberty files were byte-identical to those of
de09ca8, so the line changes no result. The new method is commit 0cc4280, which simulates inert side inputs at one
level and puts at least 50 points in a deck.

.. list-table::
   :header-rows: 1

   * - Build
     - ngspice processes
     - Process time
     - Loading models
   * - 1b72bd8 with the loading time reported (``make lib``, cold)
     - 163
     - 2327.4 s
     - 767.5 s (33.0 %)
   * - 0cc4280 (``make lib``, cold)
     - 36
     - 1123.3 s
     - 164.1 s (14.6 %)
   * - 0cc4280 (the CI run above)
     - 36
     - 1135.8 s
     - 155.6 s (13.7 %)

The whole CI job (apt, unit tests, both cells, signoff with its fault, gates) took 25.6 CPU minutes (1500.9 s user,
37.7 s system) and 517 s wall in the run of 0cc4280, against 45.9 CPU minutes (44.7 user, 1.1 system) and 584 s
wall in the cold CI run of 3f2811e that this page reported before. That older run gave no loading time of its own.
An estimate of 29 % was made then from an op-only deck timed on the idle machine, and the method of that time,
measured as above, spent 33.0 %.

The saving comes mostly from RESET_B to Q of dfrtp_4. In the first round D moved no quantity by more than 0.13 ps,
so rounds 1 and 2 (228 and 222 new points) simulated two side states instead of four. CLK moved a quantity by up to
111.5 ps and is not inert, so the arc is still split into when "!CLK" and when "CLK". The grids, 7 by 7 for CLK to
Q and 14 by 18 for RESET_B to Q, did not change.

Liberty change of the new method
--------------------------------

Compared with the cold build of 1b72bd8 above, only the two RESET_B to Q groups of dfrtp_4 changed. Each table of
one build was looked up bilinearly at every index point of the other. The largest change of a delay was 0.040 ps
(0.005 %, cell_fall when !CLK at 0.0152 ns and 0.551 pF), and the largest relative change was 0.037 % (0.010 ps,
fall_transition when CLK at 0.988 ns and 1.2 fF). These are the D states that the old method kept as the slower
one and the new one no longer simulates. CLK to Q of both flops is unchanged to the last digit.

On a 2-core machine the same 25.6 CPU minutes would need about 13 minutes of wall time. That is an estimate from the
CPU figure and was not run.

Constraints
-----------

The constraint figures come from the cold CI run of commit 5534f83 named at the top, against a cold build of commit
5b777b9, the last one before the snapshot start and the secant search. That build ran ``make tables`` and ``bin/yowl
verify finer`` on a fresh clone with YOWL_JOBS=6, sharing the machine with other work, so only its counts are used
here, never its times. Time points are the sum of the "No. of Data Rows" of every analysis in a bisection deck's log,
counted the same way for both builds from build/runs, and they match the cost lines of the new characterisation
report to the row.

.. list-table::
   :header-rows: 1

   * - Cell
     - Constraint
     - Bisections (5b777b9; 5534f83)
     - Probes
     - Time points
     - Grid
     - ngspice time (5534f83)
   * - dfrtp_4
     - D setup
     - 990; 488
     - 8245; 3441
     - 4777959; 983941
     - 11 by 10
     - 252.2 s
   * - dfrtp_4
     - D hold
     - 1680; 860
     - 13232; 6226
     - 8067461; 1704782
     - 11 by 9
     - 456.6 s
   * - dfrtp_4
     - RESET_B recovery
     - 495; 189
     - 4107; 1060
     - 1808143; 307742
     - 10 by 8
     - 87.4 s
   * - dfrtp_4
     - RESET_B removal
     - 552; 182
     - 3993; 1329
     - 1734526; 363476
     - 10 by 8
     - 96.9 s
   * - dfrtp_4
     - CLK pulse width
     - 52; 52
     - 272; 260
     - 172363; 77028
     - 7
     - 86.9 s
   * - dfrtp_4
     - RESET_B pulse width
     - 46; 50
     - 322; 338
     - 166299; 88401
     - 13
     - 73.6 s
   * - edfxtp_1
     - D setup
     - 890; 484
     - 7386; 3403
     - 4283865; 983575
     - 11 by 10
     - 254.9 s
   * - edfxtp_1
     - D hold
     - 1716; 892
     - 13460; 6521
     - 8163198; 1785536
     - 10 by 10
     - 468.6 s
   * - edfxtp_1
     - DE setup
     - 2080; 1228
     - 16284; 8823
     - 11157284; 2426540
     - 13 by 11
     - 630.9 s
   * - edfxtp_1
     - DE hold
     - 1980; 976
     - 15561; 7265
     - 10584977; 1978603
     - 11 by 10
     - 508.2 s
   * - edfxtp_1
     - CLK pulse width
     - 60; 60
     - 356; 336
     - 219821; 93405
     - 8
     - 105.0 s
   * - both
     - ``verify finer``
     - 10; 12
     - 91; 112
     - 456767; 555468
     -
     -

In all, with the finer check, 10551 bisections, 83309 probes and 51.59 million time points became 5473 bisections,
39114 probes and 11.35 million time points, 22.0 % of the time points of 5b777b9. The characterisation spent 3021.2 s of
ngspice process time on constraint decks (0.55 s a bisection, model loading included), where the cold CI run of
5b777b9 spent 12819 s. A characterisation probe now averages 277 time points against 614, because it starts from the
snapshot, and a D setup point of dfrtp_4 takes 7.1 probes against 8.3, because of the secant step. The rest comes from
refinement by axis: about half the bisections for the same tables. The finer check costs a little more, because it
gained the dfrtp_4 D hold point of review K6 and keeps the whole precondition in every probe.

The whole CI job took 19.8 minutes of wall time and 81.0 CPU minutes, against about 43 minutes and 250 CPU minutes
for the cold CI run of 5b777b9. The machine was busy for only 4.1 cores on average, because each refinement round of
a cell waits for its slowest deck, and a third of the ngspice time (34.7 % for dfrtp_4, 32.1 % for edfxtp_1) went to
loading the models, since later rounds and the edge batches run small decks.

A 0.1 ps final bracket was measured on dfrtp_4 alone, in a working copy of 727058c with ``::yowl::bisect::tolerance``
at 0.1 ps, against the cold CI run of 727058c, the two sharing the machine. It refined every table in the same rounds
and to the same grid but RESET_B pulse width (12 points against 13), with 1896 against 1903 bisections, but took
16076 against 12250 probes and 4.27 against 3.28 million time points. It saves no round, so the bracket stays at
1 ps.

``bin/yowl verify compare`` looked every constraint table of both builds up bilinearly at every index point of the
other. The largest differences, new minus old, were:

.. list-table::
   :header-rows: 1

   * - Cell
     - Table
     - At shared points (1 ps)
     - Elsewhere (5 ps)
   * - dfrtp_4
     - D setup rise; fall
     - -0.910; -0.717 ps
     - -1.499; -1.348 ps
   * - dfrtp_4
     - D hold rise; fall
     - -0.878; -0.775 ps
     - -1.370; -1.348 ps
   * - dfrtp_4
     - RESET_B recovery
     - -0.818 ps
     - +2.059 ps
   * - dfrtp_4
     - RESET_B removal
     - +0.701 ps
     - -3.140 ps
   * - dfrtp_4
     - CLK pulse width high; low
     - -0.666; +0.227 ps
     - none
   * - dfrtp_4
     - RESET_B pulse width when !CLK; when CLK
     - +0.000; -0.731 ps
     - -0.024; -2.431 ps
   * - edfxtp_1
     - D setup rise; fall
     - -0.815; -0.817 ps
     - +1.871; +1.831 ps
   * - edfxtp_1
     - D hold rise; fall
     - +0.540; -0.937 ps
     - -1.992; -1.977 ps
   * - edfxtp_1
     - DE setup when D rise; fall
     - -0.877; +0.000 ps
     - -1.253; +1.346 ps
   * - edfxtp_1
     - DE setup when !D rise; fall
     - -0.896; +0.000 ps
     - -1.279; +1.138 ps
   * - edfxtp_1
     - DE hold when D rise; fall
     - +0.000; -0.828 ps
     - +1.229; +1.334 ps
   * - edfxtp_1
     - DE hold when !D rise; fall
     - +0.000; -0.814 ps
     - +2.000; -1.450 ps
   * - edfxtp_1
     - CLK pulse width high; low
     - +0.000; -0.536 ps
     - none

"None" means the two grids hold the same points. Every table is within its limits. An earlier build, which shared
the relaxed probe by the slew of the carrying edge alone, put dfrtp_4 recovery 3.9 ps under the old value at 0.01
and 1.5 ns, so the relaxed probe is now shared only by points with the same slews on both edges (doc/design.rst,
Constraints).

``signoff run`` judged 24 constraint items, at one grid point each, and passed all of them. Its figure for the
constraints against the kit's tables, which it does not judge, was a median of 29.8 %. ``bin/yowl verify finer``
re-bisected the nine sample points on the kit's own netlist, replaying the precondition in every probe and halving
to a 0.05 ps bracket with a 1 ps step. The differences from the written values were -0.391 ps (dfrtp_4 D setup
rise), +0.234 ps (D hold fall), +0.000 ps (recovery), -0.898 ps (removal), +0.156 ps (edfxtp_1 D setup fall) and
-0.273 ps (D hold rise) at grid points, and -0.078 ps (dfrtp_4 D setup fall at 0.136 and 0.721 ns), -0.625 ps
(dfrtp_4 D hold rise at 0.136 and 0.01 ns, review K6) and -0.156 ps (edfxtp_1 D setup rise at 0.721 and 0.037 ns)
between them, all within 5 ps. Every table ended its refinement within the 2.5 ps centre aim, the worst being dfrtp_4
CLK pulse width at 2.42 ps. The histogram prints the constraint rows of signoff's reference CSV beside the arc classes,
ungated: 2066 entries, with a median \|own - kit\| of 57.2 ps and a largest of 324.6 ps.

Leakage
-------

The leakage figures come from the cold CI run of commit 10c640a (``bash .ci/run``, CI=true, empty HOME, a fresh clone
with shared/ beside it, 8 cores), which was green and took 37.7 minutes of wall time and 224 CPU minutes with
nothing else running on the machine. dfrtp_4 has 12 reachable states and 4 excluded ones (RESET_B low with Q high),
with cell_leakage_power 23.47 pW. edfxtp_1 has all 16 states, with cell_leakage_power 15.73 pW. ``bin/yowl verify
leakage`` solved every state again on the kit's netlist with ``.nodeset`` on the storage nodes only, and every state
agreed within 0.001 pW, far inside 5 % or 1 pW.

.. list-table::
   :header-rows: 1

   * - Cell
     - State (when)
     - Written (pW)
     - Fresh DC run (pW)
   * - dfrtp_4
     - ``!CLK&!D&!RESET_B&!Q``
     - 24.805
     - 24.805
   * - dfrtp_4
     - ``!CLK&!D&RESET_B&!Q``
     - 24.838
     - 24.838
   * - dfrtp_4
     - ``!CLK&!D&RESET_B&Q``
     - 18.829
     - 18.829
   * - dfrtp_4
     - ``!CLK&D&!RESET_B&!Q``
     - 26.408
     - 26.408
   * - dfrtp_4
     - ``!CLK&D&RESET_B&!Q``
     - 26.440
     - 26.440
   * - dfrtp_4
     - ``!CLK&D&RESET_B&Q``
     - 20.278
     - 20.277
   * - dfrtp_4
     - ``CLK&!D&!RESET_B&!Q``
     - 20.618
     - 20.618
   * - dfrtp_4
     - ``CLK&!D&RESET_B&!Q``
     - 20.672
     - 20.672
   * - dfrtp_4
     - ``CLK&!D&RESET_B&Q``
     - 16.600
     - 16.600
   * - dfrtp_4
     - ``CLK&D&!RESET_B&!Q``
     - 28.740
     - 28.740
   * - dfrtp_4
     - ``CLK&D&RESET_B&!Q``
     - 28.794
     - 28.794
   * - dfrtp_4
     - ``CLK&D&RESET_B&Q``
     - 24.567
     - 24.567
   * - edfxtp_1
     - ``!CLK&!D&!DE&!Q``
     - 11.079
     - 11.079
   * - edfxtp_1
     - ``!CLK&!D&!DE&Q``
     - 14.455
     - 14.455
   * - edfxtp_1
     - ``!CLK&!D&DE&!Q``
     - 13.606
     - 13.606
   * - edfxtp_1
     - ``!CLK&!D&DE&Q``
     - 12.762
     - 12.762
   * - edfxtp_1
     - ``!CLK&D&!DE&!Q``
     - 11.139
     - 11.139
   * - edfxtp_1
     - ``!CLK&D&!DE&Q``
     - 16.864
     - 16.864
   * - edfxtp_1
     - ``!CLK&D&DE&!Q``
     - 17.936
     - 17.936
   * - edfxtp_1
     - ``!CLK&D&DE&Q``
     - 19.392
     - 19.392
   * - edfxtp_1
     - ``CLK&!D&!DE&!Q``
     - 11.138
     - 11.138
   * - edfxtp_1
     - ``CLK&!D&!DE&Q``
     - 18.680
     - 18.680
   * - edfxtp_1
     - ``CLK&!D&DE&!Q``
     - 13.665
     - 13.665
   * - edfxtp_1
     - ``CLK&!D&DE&Q``
     - 14.622
     - 14.622
   * - edfxtp_1
     - ``CLK&D&!DE&!Q``
     - 11.197
     - 11.197
   * - edfxtp_1
     - ``CLK&D&!DE&Q``
     - 21.089
     - 21.090
   * - edfxtp_1
     - ``CLK&D&DE&!Q``
     - 20.464
     - 20.464
   * - edfxtp_1
     - ``CLK&D&DE&Q``
     - 23.616
     - 23.616

``signoff run`` judged three states of each cell within its factor of 1.35 and passed them. At gmin 1e-15 its own runs
gave the written values to 0.01 pW, and at its configured gmin 58 to 83 pW, three to five times the written values.
The kit's tables hold 7.0 to 13.5 pW for the same dfrtp_4 states, 0.30 to 0.56 times ours. signoff does not hold
leakage to the kit, and we have not found which currents the kit's figures leave out.

The cold CI run of 05511d2, which added internal power, wrote the same leakage values and its DC check gave the same
figures.

Internal power
--------------

The internal power figures come from the cold CI run of commit 05511d2 (``bash .ci/run``, CI=true, empty HOME, a
fresh clone with shared/ beside it, 8 cores, nothing else running), which was green: 396 unit tests, SIGNOFF PASS
with 70 arcs items, the kit, unseen-point, finer and leakage gates and the 4 gate tests. It took 43.2 minutes of wall
time and 257 CPU minutes, 6.5 minutes more than the run of 10c640a, for the energy measures in every edge deck and
the input toggles. ``signoff run`` compares each pin's rise plus fall energy at 10 ps slew and 0.5 fF with its own
run and passed every item:

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin (related pin)
     - Written rise plus fall (fJ)
     - signoff's ngspice run (fJ)
   * - dfrtp_4
     - Q (CLK, when RESET_B)
     - 63.46
     - 63.33
   * - dfrtp_4
     - CLK
     - 17.44
     - 17.83
   * - dfrtp_4
     - D
     - 18.34
     - 18.09
   * - dfrtp_4
     - RESET_B
     - 0.2039
     - 0.02417
   * - edfxtp_1
     - Q (CLK, when DE)
     - 40.88
     - 40.82
   * - edfxtp_1
     - CLK
     - 17.44
     - 17.52
   * - edfxtp_1
     - D
     - 23.95
     - -0.35 to 24.55
   * - edfxtp_1
     - DE
     - 31.46
     - 6.08 to 32.03

RESET_B of dfrtp_4 toggles with Q low, where its rise returns charge to VPWR and its fall takes about as much, so its
sum is a small difference of two edges of about 2.7 fJ each, and the factor of 8 between the two figures is
0.18 fJ. signoff gives a range where its states differ; our D and DE of edfxtp_1 count only the states where the
master follows the pin (design.rst, Internal power), which sit at the top of that range. The energy of a delay run
was compared with a hand calculation (``power-hand-1`` in tests/power.test): a 0.5 pF load charged from the supply
takes C V2 = 1.62 pJ, and the edge energy came within 1 % of it.
