Accuracy and cost of the CI sample
==================================

Every figure on this page comes from one run: ``bash .ci/run`` with CI=true on a fresh clone of commit 1b359cb,
2026-12-22, on an 8-core machine with an empty build/ (a cold build). Two ngspice processes of another task ran on the
same machine for part of that time, so the wall times are a little long. The CI sample is sky130_fd_sc_hd__dfrtp_4 and
sky130_fd_sc_hd__edfxtp_1, with their delay arcs and pin capacitance.

Sign-off
--------

``signoff run signoff/yowl.toml`` ended SIGNOFF PASS, with lock, liberty, reference, logic, arcs and faults passed.
Its reference figure, the median error of every delay and slew entry against the kit's tt tables, was 20.0 % (limit
25 % for plain netlists) over 1344 entries. The ``x26_length`` fault was caught on dfrtp_4 CLK to Q fall in 54 s.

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
     - 952
     - 17.0 %
     - 21.4 %
     - 19.6 %

The gate is the median over every clock-to-output entry at the kit's own index points, which was 22.7 % against the
specification's 25 %. The plain netlists have no wiring or diffusion capacitance, so our delays are shorter than the
kit's, which came from extracted layout. The delay-only median of 29.9 % is the figure the extraction release must
bring under 10 %.

Unseen points
-------------

``bin/yowl verify unseen`` ran ngspice on the kit's own netlist at the 12 points of tests/cases/unseen_points.tcl for
each arc and compared them with bilinear lookup of the written tables (bound 5 % or 2 ps, whichever is larger).

.. list-table::
   :header-rows: 1

   * - Arc class
     - Worst delay error
     - Worst slew error
     - Worst waveform crossing
   * - clock to output
     - 8.01 ps (1.76 %), dfrtp_4 fall at 1.136 ns, 24.5 fF
     - 0.94 ps (1.44 %), edfxtp_1 fall at 0.040 ns, 4.8 fF
     - 5.71 ps (2.27 %), edfxtp_1 rise at 1.136 ns, 12.8 fF
   * - reset
     - 4.93 ps (0.63 %), when !CLK at 1.136 ns, 24.5 fF
     - 3.18 ps (1.13 %), when !CLK at 0.860 ns, 253 fF
     - 5.58 ps (1.93 %), when !CLK at 0.017 ns, 374 fF

Every table passed. The worst point of a table is the one closest to its limit.

Cost of the cold build
----------------------

.. list-table::
   :header-rows: 1

   * - Step
     - ngspice processes
     - Process time
     - Wall time
   * - dfrtp_4 (CLK to Q 7 by 7, RESET_B to Q refined to 14 by 17 in four side states)
     - 150
     - 38.2 min
     - 379 s
   * - edfxtp_1 (CLK to Q 7 by 7)
     - 9
     - 2.4 min
     - 58 s
   * - whole CI job (apt, unit tests, both cells, signoff with its fault, gates)
     -
     - 46.0 min CPU (44.9 user, 1.1 system)
     - 594 s

Loading the sky130 models took 3.8 to 4.2 s per process (an op-only deck of dfrtp_4, timed three times with
/usr/bin/time on the idle machine). At 3.9 s for each of the 159 processes, loading was about 620 s, or 25 % of the
2438 s of ngspice process time. With eight points a deck it had been about half (297 processes in the run of commit
bf9f042), which is why a deck now carries sixteen.

RESET_B to Q of dfrtp_4 costs most of it. Its refinement took three rounds (85, 209 and 219 new points), each point
is simulated in four side states, and D does not change the result in any of them. On a 2-core machine the same
46 CPU minutes would need about 23 minutes of wall time. That is an estimate from the CPU figure and was not run. It
fits the 60 minutes that CI allows, but the architecture's two further CI cells (dlxtn_1 and dlclkp_2) will have to
fit beside it.
