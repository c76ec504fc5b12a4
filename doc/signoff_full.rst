Sign-off and cost of the whole library
=====================================

The full configuration, signoff/yowl-full.toml, names all six cells and reads build/lib/full/. ``make signoff``
builds every cell, runs ``signoff run signoff/yowl-full.toml`` whole, and then runs our own gates on all six cells
(the kit histogram on that run's reference CSV, the unseen points, the finer bisection and the DC leakage) and
``tclsh tests/all.tcl full``, the tests of sdfxtp_1 and dfxbp_1 that CI does not build. CI keeps its four-cell
sample (doc/accuracy.rst).

The figures below come from one cold build of ef76c4e in a fresh clone with an empty cache on this 8-core
machine, each stage run alone under ``/usr/bin/time``, followed by signoff and our checks on what it had built.
The later commits of this change touched only the pending list, tests, the Makefile's signoff target, the
sample lists of the checks and docs, so no characterisation deck differs from that build. RUN_FINAL

Sign-off
--------

``signoff run signoff/yowl-full.toml`` on the cold build ended SIGNOFF FAIL, on two kinds of item. The two
pending rows that still stood for sdfxtp_1 and dfxbp_1 (nothing failed under them, so signoff asks for their
removal, and they are gone), and one energy item:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - lock
     - pass, 1 item
   * - liberty
     - 22 of 24 items pass (the two stale pending rows above). OpenSTA reads the library with no warning and Yosys
       reads it.
   * - reference
     - pass. The median error of delays and slews against the kit's tt tables is 17.3 % (limit 25 % for plain
       netlists). Constraints lie 26.7 % from the kit's at the median and are not judged.
   * - logic
     - pass, 7 items
   * - arcs
     - 195 of 196 items pass. sdfxtp_1 SCD energy fails (see below).
   * - faults
     - pass. ``x26_length`` is caught on dfrtp_4 CLK to Q fall, in 62 s.

signoff gives SCD's rise plus fall energy as a range of 0.067 to 10.33 fJ at 10 ps slew, against our 17.24 fJ.
We take an input's energy as the mean over the states where its edge moves a node (doc/design.rst, Internal
power). For SCD those are the 16 states with SCE high. With CLK low the master follows SCD and an edge pair costs
24.5 to 25.3 fJ in our runs, and with CLK high only the mux output moves (9.3 to 9.9 fJ). None of the SCD edges in
the decks signoff wrote for sdfxtp_1 falls with CLK low and SCE high, so its range leaves those states out. A plain
deck of our own gave 25.5 fJ with CLK low and 10.0 fJ with CLK high. The item stands in signoff/pending as a
'tool:' row, and tests/full.test (full-energy-1) compares the written value with the mean of those two runs
(17.73 fJ, 2.8 % apart, bound 10 %).

Our gates on all six cells
--------------------------

All four passed on the cold build.

.. list-table::
   :header-rows: 1

   * - Gate
     - Result
   * - kit median by arc class
     - clock to output 24.1 % over 980 entries (dfrtp_4, edfxtp_1, sdfxtp_1 and dfxbp_1 Q and Q_N), reset 18.9 %,
       latch 17.3 %, gating 13.4 %, every clock edge 22.6 % over 1176 entries, each against 25 %
   * - unseen points
     - pass on every arc. Of the new arcs, sdfxtp_1 CLK to Q lies within 5.55 ps and 2.20 %, dfxbp_1 CLK to Q
       within 5.63 ps and 2.13 %, and CLK to Q_N within 5.39 ps and 1.78 % (delay, transition and every waveform
       crossing, worst at 1.136 ns slew), against 5 % or 2 ps
   * - finer bisection
     - worst -1.406 ps (sdfxtp_1 SCD setup fall between grid points), bound 5 ps
   * - DC leakage
     - all 81 states pass, the 32 of sdfxtp_1 and 8 of dfxbp_1 among them

tests/full.test compares one written value of each new arc with a deck of its own at the middle grid point
(0.122474 ns, the middle load): sdfxtp_1 CLK to Q in scan mode within 0.13 ps (the modes agree within 0.23 ps, so
one group under when 1 holds them), and dfxbp_1 Q and Q_N within 0.28 ps, with Q_N falling at the edge where Q
rises.

Cost of the cold build
----------------------

The plan's budget (design review R13) put the whole library at about 110 CPU minutes cold. The characterisation
alone took 235.6 CPU minutes, and the build with signoff and our checks 263.6 CPU minutes and 55.9 minutes of wall
time. The constraint searches dominate: 17896 bisections, 127736 probes and 35.2 million transient time points.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall (s)
     - CPU (s, user plus system)
     - ngspice processes
     - ngspice time (s)
     - loading the models
   * - kit facts
     - 6.9
     - 6.9
     -
     -
     -
   * - dfrtp_4
     - 489.3
     - 2303.3
     - 180
     - 2371.2
     - 36.3 %
   * - edfxtp_1
     - 530.5
     - 2978.7
     - 218
     - 2918.3
     - 34.7 %
   * - dlxtn_1
     - 247.0
     - 1145.1
     - 127
     - 1112.7
     - 46.8 %
   * - dlclkp_2
     - 346.8
     - 1408.1
     - 142
     - 1373.5
     - 41.4 %
   * - sdfxtp_1
     - 784.9
     - 5068.6
     - 475
     - 4968.6
     - 37.3 %
   * - dfxbp_1
     - 292.6
     - 1233.0
     - 119
     - 1235.1
     - 41.3 %
   * - write and merge
     - 1.5
     - 1.5
     -
     -
     -
   * - ``signoff run`` with its fault
     - 74.0
     - 150.9
     -
     -
     -
   * - kit histogram
     - 1.5
     - 1.5
     -
     -
     -
   * - unseen points
     - 445.7
     - 656.6
     -
     -
     -
   * - finer bisection
     - 58.6
     - 379.6
     -
     -
     -
   * - DC leakage
     - 75.6
     - 483.9
     -
     -
     -

The six characterisations ran 1261 ngspice processes for 13979 s of process time, 5326 s (38.1 %) of it loading
the netlist and the models. sdfxtp_1 costs most: 6700 bisections over its seven constraints, with eight SCE hold
cases. The unseen-point check keeps few cores busy at its end, so its wall time is two thirds of its CPU time.
On this machine the whole library needs about an hour cold, past CI's 60 minutes with CI's own tests added, which is
why CI builds the four-cell sample.
