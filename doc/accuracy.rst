Accuracy and cost of the CI sample
==================================

The accuracy figures on this page come from one run: ``bash .ci/run`` with CI=true and an empty HOME on a fresh
clone of commit 0cc4280, 2026-12-22, on an 8-core machine with an empty build/ (a cold build). The CI sample is
sky130_fd_sc_hd__dfrtp_4 and sky130_fd_sc_hd__edfxtp_1, with their delay arcs and pin capacitance. The clone had
no shared/ folder beside it, so signoff's lock check had nothing to compare and reported N/A in that run. The cost
figures also name two ``make lib`` builds, described under Cost of the cold build.

Sign-off
--------

``signoff run signoff/yowl.toml`` ended SIGNOFF PASS, with liberty, reference, logic, arcs and faults passed. Its
reference figure, the median error of every delay and slew entry against the kit's tt tables, was 19.8 % (limit
25 % for plain netlists) over 1400 entries. The ``x26_length`` fault was caught on the item it names, dfrtp_4 CLK to
Q fall (478.2 ps written against 343.2 ps from ngspice, +39.4 %), in 53 s.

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
whichever is larger). In this run the delay and slew tables were read from the tables files. Later commits read
them from the written Liberty files, and the final CI run of the closing note covers that.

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

Every deck asks ngspice for its netlist loading time (``rusage netloadtime``), which is almost all model loading,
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

The constraint figures come from the cold CI run of commit 3ca6a2e (``bash .ci/run``, CI=true, empty HOME, a fresh
clone with shared/ beside it, 8 cores), which was green: 369 unit tests, SIGNOFF PASS, the kit, unseen-point and
finer gates and the 3 gate tests.

``signoff run`` judged 24 constraint items, at one grid point each, and passed all of them. For example, dfrtp_4 D
setup with D falling gives 331.7 ps at 26.6 ps on CLK and 658 ps on D, and signoff found the cell working at 348.3 ps
and disturbed at 232.2 ps. The pulse items at 10 ps slew (CLK high 120.9 ps, CLK low 126.1 ps, RESET_B low 249.8 and
202.2 ps on dfrtp_4, CLK 200 and 159.8 ps on edfxtp_1) passed the same way, so our pulse definition needs no
``differs`` entry.

.. list-table::
   :header-rows: 1

   * - Cell
     - Constraint
     - Written range (rise table; fall table)
     - Grid
     - Worst centre error
   * - dfrtp_4
     - D setup
     - 10.1 to 152.1 ps; 1.2 to 551.3 ps
     - 17 by 15
     - 1.90 ps
   * - dfrtp_4
     - D hold
     - -112.9 to -3.4 ps; -451.6 to 39.9 ps
     - 17 by 12
     - 2.10 ps
   * - dfrtp_4
     - RESET_B recovery
     - -230.3 to 554.7 ps
     - 15 by 17
     - 2.30 ps
   * - dfrtp_4
     - RESET_B removal
     - 171.4 to 674.1 ps
     - 19 by 13
     - 2.53 ps
   * - dfrtp_4
     - CLK pulse width (high; low)
     - 118.9 to 2501 ps; 126.1 to 2501 ps
     - 7
     - 2.27 ps
   * - dfrtp_4
     - RESET_B pulse width (when !CLK; when CLK)
     - 249.8 to 2501 ps; 202.2 to 2501 ps
     - 12
     - 2.08 ps
   * - edfxtp_1
     - D setup
     - 50.0 to 251.5 ps; 88.8 to 620.9 ps
     - 17 by 13
     - 2.15 ps
   * - edfxtp_1
     - D hold
     - -215.9 to -35.5 ps; -522.7 to -45.7 ps
     - 17 by 13
     - 1.92 ps
   * - edfxtp_1
     - DE setup (when D; when !D)
     - 51.4 to 243.0 and 64.8 to 553.2 ps; 113.0 to 244.9 and 81.1 to 434.3 ps
     - 17 by 16
     - 1.40 ps
   * - edfxtp_1
     - DE hold (when D; when !D)
     - -239.7 to -47.9 and -535.9 to -57.7 ps; -211.3 to -82.8 and -432.1 to -76.9 ps
     - 17 by 15
     - 1.60 ps
   * - edfxtp_1
     - CLK pulse width (high; low)
     - 191.6 to 2501 ps; 159.8 to 2501 ps
     - 8
     - 1.42 ps

The pulse tables reach 2501 ps because a full-swing pulse at 1.5 ns slew lasts 2.5 ns plus its 1 ps flat top. The
last column is the largest difference between bilinear lookup of a written table and a bisected grid-cell centre
after the last refinement round. Every table but one ends within the 2.5 ps aim. dfrtp_4 removal stops after its
fourth round with one centre 2.53 ps off, inside the 5 ps bound, which is reported as the delay grid reports such
centres.

``bin/yowl verify finer`` re-bisected the eight sample points on the kit's own netlist with a 1 ps step and a 0.05 ps
bracket. The differences from the written values were -0.078 ps (dfrtp_4 D setup rise), +0.156 ps (D hold fall),
+0.156 ps (recovery), -0.898 ps (removal), +0.039 ps (edfxtp_1 D setup fall) and -0.352 ps (D hold rise) at grid
points, and -0.703 ps (dfrtp_4 D setup fall at 0.136 and 0.721 ns) and +0.039 ps (edfxtp_1 D setup rise at 0.721
and 0.037 ns) between them, all within 5 ps. The histogram prints the constraint rows of signoff's reference CSV
beside the arc classes, ungated: 4466 entries, with a median |own - kit| of 53.3 ps and a largest of 324.7 ps.

The constraints took 10541 bisections and 83218 probes (7.9 a bisection), 3815 of the bisections for dfrtp_4 and
6726 for edfxtp_1. The ngspice process time of that run is not a clean figure, because a second characterisation of
both cells ran on the same machine for about 17 of its minutes. It printed 1.01 s a bisection for dfrtp_4 and 1.46 s
for edfxtp_1, and the whole job took 41.7 minutes of wall time and 213 CPU minutes. The cold CI run of 10c640a, alone
on the machine and with the same constraint decks, printed 0.88 to 1.01 s a bisection for the tables of dfrtp_4 and
1.11 s for those of edfxtp_1. Before the 2 ns quiet time (review D2), a build of 5468991 in the working copy printed
0.46 to 0.54 s a bisection for the dfrtp_4 tables. The architecture's budget of 519
bisections and 45 CPU minutes for the constraints of all six cells is far too small for tables refined to 2.5 ps
(review D1).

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
