Sign-off and cost of the whole library
=====================================

The full configuration, signoff/yowl-full.toml, names all six cells and reads build/lib/full/. ``make signoff``
builds every cell, runs ``signoff run signoff/yowl-full.toml`` whole, and then runs our own gates on all six cells
(the kit histogram on that run's reference CSV, the unseen points, the finer bisection and the DC leakage) and
``tclsh tests/all.tcl full``, the tests of sdfxtp_1 and dfxbp_1 that CI does not build. CI keeps its four-cell
sample (doc/accuracy.rst).

The figures below come from the cold build of 739166a in a fresh clone with an empty cache on this 8-core machine,
each stage run alone under ``/usr/bin/time`` with nothing else running, followed by signoff and our checks on what
it had built. The commits after it changed the pending list, tests/full.test and docs only, and the library that
``make signoff`` then wrote from the same cache is byte-identical to it. That ``make signoff``, with the pending list of
this change, ended SIGNOFF OPEN with only the two 'tool:' rows below open, all four gates passed, and
tests/all.tcl full passed 7 tests with the one listed miss (2.6 minutes of wall time, every deck taken from the cache).

74b8ae6 added a history to dfrtp_4 recovery and to sdfxtp_1 SCE hold rise (doc/accuracy.rst, Histories of recovery
and SCE hold). ``make signoff`` of that commit, on a library characterised from an empty cache in the same session,
gave the same results as below but for two figures. The constraints lie 27.4 % from the kit's at the median, and
``x26_length`` was caught in 67 s. tests/all.tcl full passed 11 tests with the same listed miss, the four
``full-history`` rows among them, in 15.3 minutes of wall time for the whole ``make signoff``.

Sign-off
--------

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - lock
     - pass, 1 item
   * - liberty
     - pass, 22 items. OpenSTA reads the library with no warning and Yosys reads it.
   * - reference
     - pass. The median error of delays and slews against the kit's tt tables is 17.3 % (limit 25 % for plain
       netlists). Constraints lie 26.7 % from the kit's at the median and are not judged.
   * - logic
     - pass, 7 items
   * - arcs
     - 194 of 196 items pass. The energies of sdfxtp_1 SCD and dfxbp_1 Q_N fail, and both stand in
       signoff/pending as 'tool:' rows (below).
   * - faults
     - pass. ``x26_length`` is caught on dfrtp_4 CLK to Q fall, in 70 s.

signoff gives SCD's rise plus fall energy as a range of 0.067 to 10.33 fJ at 10 ps slew, against our 17.24 fJ.
We take an input's energy as the mean over the states where its edge moves a node (doc/design.rst, Internal
power). For SCD those are the 16 states with SCE high. With CLK low the master follows SCD and an edge pair costs
24.5 to 25.3 fJ in our runs, and with CLK high only the mux output moves (9.3 to 9.9 fJ). None of the SCD edges in
the decks signoff wrote for sdfxtp_1 falls with CLK low and SCE high, so its range leaves those states out. A plain
deck of our own gives 25.4 fJ with CLK low and 10.0 fJ with CLK high, and full-energy-1 in tests/full.test holds
the written value to within 10 % of their mean (17.73 fJ, 2.8 % apart).

dfxbp_1's Q and Q_N switch on the same clock edge, and a reader adds the internal power of both. Q carries the
event, and Q_N only its energy above its lightest load (design review N3), which is 0 at the 0.5 fF that signoff
uses. signoff compares each output with the whole event of its own run (54.19 fJ), so Q passes and Q_N fails.
full-energy-3 holds Q plus Q_N to within 5 % of one run that loads both outputs.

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
rises. Its listed miss full-energy-2 shows design review N2: SCD's energy has no ``when`` and so also applies with
SCE low, where an edge pair costs under 0.1 fJ.

Cost of the cold build
----------------------

The first review of the plan (R13) put the whole library at about 110 CPU minutes cold, and the plan's budget
table, written after the constraint method grew, at 220 to 300 CPU minutes with the checks. The characterisation
alone took 233.4 CPU minutes, and the build with signoff and our checks 262.0 CPU minutes and 56.4 minutes of wall
time. The constraint searches dominate: 17290 bisections, 123564 probes and 34.1 million transient time points.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall (s)
     - CPU (s, user plus system)
     - ngspice processes
     - ngspice time (s)
     - loading the models
   * - kit facts
     - 7.4
     - 7.4
     -
     -
     -
   * - dfrtp_4
     - 446.9
     - 2059.4
     - 180
     - 2077.9
     - 35.9 %
   * - edfxtp_1
     - 485.1
     - 2731.8
     - 218
     - 2674.9
     - 33.1 %
   * - dlxtn_1
     - 245.3
     - 1166.6
     - 127
     - 1134.1
     - 44.2 %
   * - dlclkp_2
     - 366.5
     - 1519.9
     - 142
     - 1482.8
     - 40.2 %
   * - sdfxtp_1
     - 829.1
     - 5245.8
     - 451
     - 5133.9
     - 38.2 %
   * - dfxbp_1
     - 302.6
     - 1281.0
     - 119
     - 1253.9
     - 41.0 %
   * - write and merge
     - 1.5
     - 1.5
     -
     -
     -
   * - ``signoff run`` with its fault
     - 84.3
     - 169.0
     -
     -
     -
   * - kit histogram
     - 1.3
     - 1.3
     -
     -
     -
   * - unseen points
     - 499.0
     - 732.1
     -
     -
     -
   * - finer bisection
     - 61.3
     - 414.8
     -
     -
     -
   * - DC leakage
     - 56.5
     - 392.4
     -
     -
     -

The six characterisations ran 1237 ngspice processes for 13758 s of process time, 5205 s (37.8 %) of it loading the
netlist and the models. sdfxtp_1 costs most: 6094 bisections over its seven constraints, with eight SCE hold cases.
The histories of 74b8ae6 raise that to 6442 bisections with ten SCE hold cases, and dfrtp_4 from 1818 to 2155
bisections, 337 of them in recovery. The unseen-point check keeps few cores busy at its end, so its wall time is two
thirds of its CPU time. On this machine the whole library needs about an hour cold, past CI's 60 minutes once CI's
own tests are added, which is why CI builds the four-cell sample.

An earlier cold build of ef76c4e, before the fix of design review N1, took 235.6 CPU minutes to characterise and
55.9 minutes of wall time with the checks. Its sdfxtp_1 D setup table held the spike of N1 (160.3 ps at 0.5736 ns
and 0.7549 ns), and refinement spent 606 more bisections on the cells around it. ``bin/yowl verify compare``
found every point that the two builds share equal to the printed digit, in every constraint table of the six
cells. The D setup and hold tables of sdfxtp_1 lost the rows and columns that refinement had added around the
spike, and at those old points the new tables interpolate within 2.9 ps of the old values, the spike aside
(-15.96 ps).
