Accuracy and cost of the CI sample
==================================

Every figure on this page comes from one run: ``bash .ci/run`` with CI=true on a fresh clone of commit 3f2811e,
2026-12-22, on an 8-core machine with an empty build/ (a cold build). The CI sample is sky130_fd_sc_hd__dfrtp_4 and
sky130_fd_sc_hd__edfxtp_1, with their delay arcs and pin capacitance.

Sign-off
--------

``signoff run signoff/yowl.toml`` ended SIGNOFF PASS, with lock, liberty, reference, logic, arcs and faults passed.
Its reference figure, the median error of every delay and slew entry against the kit's tt tables, was 19.8 % (limit
25 % for plain netlists) over 1400 entries. The ``x26_length`` fault was caught on the item it names, dfrtp_4 CLK to
Q fall, in 47 s.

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
     - 1008
     - 17.0 %
     - 21.1 %
     - 19.2 %

The gate is the median over every clock-to-output entry at the kit's own index points, which was 22.7 % against the
specification's 25 %. The plain netlists have no wiring or diffusion capacitance, so our delays are shorter than the
kit's, which came from extracted layout. The delay-only median of 29.9 % is the figure the extraction release must
bring under 10 %.

Unseen points
-------------

``bin/yowl verify unseen`` ran ngspice on the kit's own netlist at the 36 points of tests/cases/unseen_points.tcl for
each arc, in every side state, and compared them with bilinear lookup of the written tables (bound 5 % or 2 ps,
whichever is larger).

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
     - 0.69 ps (1.85 %), when CLK at 0.373 ns, 0.74 fF
     - 3.76 ps (0.68 %), when CLK at 0.860 ns, 3.5 fF

Every table passed. The worst point of a table is the one closest to its limit.

Cost of the cold build
----------------------

.. list-table::
   :header-rows: 1

   * - Step
     - ngspice processes
     - Process time
     - Wall time
   * - dfrtp_4 (CLK to Q 7 by 7, RESET_B to Q refined to 14 by 18 in four side states)
     - 154
     - 34.2 min
     - 347 s
   * - edfxtp_1 (CLK to Q 7 by 7)
     - 9
     - 2.1 min
     - 48 s
   * - whole CI job (apt, unit tests, both cells, signoff with its fault, gates)
     -
     - 45.9 min CPU (44.7 user, 1.1 system)
     - 584 s

Loading the sky130 models took 3.8 to 4.2 s per process (an op-only deck of dfrtp_4, timed three times with
/usr/bin/time on the idle machine). At 3.9 s for each of the 163 processes, loading was about 640 s, or 29 % of the
2180 s of ngspice process time. With eight points a deck it had been about half (297 processes in the cold CI run of
commit bf9f042), which is why a deck now carries sixteen.

RESET_B to Q of dfrtp_4 costs most of it. Its refinement took three rounds (85, 228 and 222 new points), each point
is simulated in four side states, and D does not change the result in any of them. On a 2-core machine the same
46 CPU minutes would need about 23 minutes of wall time. That is an estimate from the CPU figure and was not run. It
fits the 60 minutes that CI allows, but the architecture's two further CI cells (dlxtn_1 and dlclkp_2) will have to
fit beside it.
