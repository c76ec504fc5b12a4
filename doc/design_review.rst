Design review findings
======================

Findings R1 to R16 come from the first review of the plan ("Design review of the architecture"), held before any
design work against the specification. Each finding below has the case that fails, its severity, the fix, and the
test or run that covers it. Where the part is not built yet, the pending row that keeps it open is named instead, and
the fix stands as the rule that part must follow.

First review (R1 to R16)
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Decks pulled the netlist in with ``.include`` of the kit file, so an edited copy in build/netlists kept the
       deck hash and the X26 fault was served from the cache.
     - high
     - Every characterisation deck carries the copy's subcircuit inline, and a comment line per model file with
       its SHA-256 (lib/yowl/deck.tcl, build/kit/models.tcl).
     - ``spice-hash-1`` in tests/spice.test (one L edited in the build copy gives a new key and a cache miss
       through the characterisation's own deck path); the ``x26_length`` fault of
       ``signoff run``, which characterises CLK to Q again from the edited copy.
   * - R2
     - Leakage read as a transient average was 10 to 86 times too high, because stack nodes settle over hundreds of
       microseconds.
     - high
     - Write each state with a short transient, then ``.op`` with ``.nodeset`` from its final node voltages and gmin
       1e-15 (lib/yowl/leakage.tcl, templates/leakage.sp).
     - ``bin/yowl verify leakage`` against a fresh ``.op`` on the kit netlist (``gate-leakage``); ``leakage-op-2``
       in tests/leakage.test, a resistor cell against a hand calculation.
   * - R3
     - Yosys mapped the counter without the clock gate or the enable flop.
     - medium
     - Clock-gate pin attributes on dlclkp_2, and ``clockgate -liberty`` ahead of ``dfflibmap`` and ``abc``.
     - The attributes: ``gating-yosys-1`` in tests/gating.test (one dlclkp_2 on a gated register, none without
       clock_gate_enable_pin) and ``gate-clockgate`` in tests/gates.test (the same on the CI library). The counter
       is not built. Pending ``yowl-map:counter``.
   * - R4
     - ``write_path_spice`` failed on the kit netlist, taking ``l=150000u`` as a subcircuit name.
     - medium
     - A generated subcircuit file whose transistor lines end in a ``$`` comment and whose ``.ends`` names the cell.
     - Not built. Pending ``yowl-path:write_path_spice``.
   * - R5
     - A timed path through the kit's own gates misses 10 % for the kit's sake (extracted tables run 30 to 40 %
       above plain netlists).
     - medium
     - The path uses our cells only, dfrtp_4 CLK to Q into edfxtp_1 D.
     - Not built. Pending ``yowl-path:write_path_spice``.
   * - R6
     - An aborted transient inside a control loop printed zero for its measures and ngspice still exited 0.
     - high
     - A run fails on an abort, "Timestep too small", any error or warning line, a missing sentinel, an end time
       short of the stop time, or a missing measurement, and only a clean run is cached (lib/yowl/spice.tcl).
     - ``spice-run-1`` (tests/cases/abort.sp, a deck that really aborts) and ``spice-log-1`` to ``spice-log-7`` in
       tests/spice.test.
   * - R7
     - Unreachable leakage states (dfrtp_4 holding Q high with RESET_B low, dlxtn_1 holding Q unlike D while open,
       dlclkp_2 holding a value unlike GATE while CLK is low) would be simulated as if they existed.
     - medium
     - Only reachable states are simulated, the storage nodes are read back after the write and after ``.op``, and
       the build report lists the excluded ones. The health rule that lists them is not built yet.
     - ``leakage-states-1``, ``leakage-states-2``, ``leakage-readback-1`` and ``leakage-readback-2`` in
       tests/leakage.test; ``latch-states-1`` and ``latch-states-2`` in tests/latch.test (dlxtn_1 has 6 states, and
       GATE_N low with D unlike Q is never simulated); ``gating-states-1`` and ``gating-states-2`` in
       tests/gating.test (dlclkp_2 has 6 states, and the excluded state with CLK low and GCLK high, written as if
       it existed, fails its read-back); the health rule stands pending as ``yowl-health:written``.
   * - R8
     - A reversed voltage list passes as a falling waveform when a check reads the voltages from the group itself.
     - high
     - Every index must increase strictly and equal its template, and every check takes the voltages from the
       template.
     - ``reader-ecsm-13``, ``reader-ecsm-14`` and ``reader-ecsm-19`` in tests/reader.test (an index that does
       not increase, one other than the template's, a template index that does not increase);
       ``verify-waveforms-2`` in tests/verify.test (the crossings are paired on the template's voltages); the
       ``voltages_reversed`` fault of ``signoff run signoff/yowl.toml``. Playback, which must also take the
       voltages from the template, is pending (``yowl-ecsm:playback``).
   * - R9
     - For a falling output t(0.8) comes before t(0.2), so the plain difference is negative and an absolute value
       in the wrong place hides a swapped edge.
     - medium
     - The slew is the 20 to 80 % span taken in the direction of the edge, and a span of the wrong sign fails
       (``::yowl::edge::record`` in lib/yowl/edge.tcl).
     - ``measure-edge-1`` to ``measure-edge-3`` in tests/measure.test, a rise and a fall against hand-computed
       crossings and a rise read as a fall.
   * - R10
     - The flop pass rule applied to the latch found a 1.82 ns setup.
     - medium
     - For dlxtn_1 the delay held to 10 % is D to Q (setup cases carry the delay on the constrained edge), and Q
       must still be at its new rail at the end of the window, at least 1 ns after GATE_N closes
       (cells/dlxtn_1.tcl; doc/design.rst, Constraints).
     - ``latch-pass-1`` (D to Q push-out just inside and just past 10 %), ``latch-pass-2`` (a value lost after
       closing), ``latch-cases-1`` and ``latch-window-1`` in tests/latch.test; the finer bisection of one dlxtn_1
       setup and one hold in ``bin/yowl verify finer`` (tests/cases/finer_points.tcl).
   * - R11
     - A first bisection bracket with both ends passing converged on the edge of its range.
     - high
     - Both ends of the first bracket are probed and a pair that does not bracket is an error (the control loop of
       ``::yowl::deck::bisect_point``, and the audit of ``::yowl::bisect::audit``).
     - ``bisect-deck-1`` in tests/constraint.test (a first bracket of 0.5 to 1.5 ns whose ends both pass stops the
       run in ngspice) and ``bisect-audit-3`` (a point with no failing probe is refused).
   * - R12
     - The plan counted 340 constraint bisections where the side states give 519.
     - low
     - Neighbour brackets of 64 ps and a 1 ps stop; refinement points start 16 ps either side of their estimate.
       With both ends probed (S3) a bisection takes about 9 probes.
     - The cost line of every constraint in build/reports/CELL.characterise.txt (bisections, probes and seconds),
       summed in doc/accuracy.rst for the CI run.
   * - R13
     - The whole library does not fit CI's 60 minutes on a 2-core machine.
     - high
     - CI characterises a fixed sample of cells cold, and yowl-full.toml signs off all six before a release.
     - signoff/yowl.toml names the sample of four cells. The cold CI figures are in doc/accuracy.rst.
   * - R14
     - A finer bisection at every constraint point costs hours.
     - medium
     - A fixed sample of one setup and one hold per cell (and recovery and removal of dfrtp_4), bracketed 5 ps
       either side of the written value with both ends probed (S1).
     - ``bin/yowl verify finer`` in ``make verify-ci`` and ``gate-finer`` in tests/gates.test; the points are in
       tests/cases/finer_points.tcl.
   * - R15
     - The X26 fault rebuilt every table of dfrtp_4, about 10 CPU minutes for one group that changes.
     - low
     - ``bin/yowl characterise CELL --arc CLK-Q`` characterises one arc again and keeps the rest of the cell's
       tables file, and ``bin/yowl write CELL`` writes its Liberty file.
     - The ``x26_length`` fault of ``signoff run signoff/yowl.toml`` (43 s wall on 8 cores, caught on dfrtp_4
       CLK to Q fall at +39.4 %).
   * - R16
     - A 10 ps maximum step put 12 to 40 ps output transitions up to 18.5 % off.
     - high
     - A pilot run per arc gives the expected transition by load, and each point's step is a twentieth of it,
       between 1 and 10 ps.
     - Every characterisation repeats one point per arc at half the step and stops the cell when a delay or slew
       moves by more than a quarter of the arc bound; the result is the "half step" line of
       build/reports/CELL.characterise.txt.

Second review (cases S1 to S5)
------------------------------

These cases were found by reading the plan and the specification, and nothing was simulated for them. Each case
holds for the plan as written, and its rule below is what the part must do. S1, S3 and S4 are built with the
constraints, S2 and S5 with dlclkp_2, and the last column names what covers them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Rule for the part
     - Covered by, or pending row
   * - S1
     - The finer bisection starts 5 ps either side of the written value and never probes the ends, so a written
       setup of 40 ps against a true 70 ps converges on 45 ps and reports just under 5 ps.
     - high
     - Probe both ends of the fine bracket first, and fail the check unless one end passes and the other fails.
     - ``bin/yowl verify finer`` probes both ends of each case; ``bisect-audit-10`` and ``finer-value-2`` in
       tests/constraint.test (a claimed open end is checked against its end probes, and a case above the bracket or
       none inside it misses).
   * - S2
     - A dlclkp_2 hold probe where GATE falls slightly early lets GCLK rise with its normal delay and then collapse
       while CLK is still high. The new-value rule accepts the runt pulse.
     - high
     - Where GCLK must rise, it must also stay within 10 % of VDD from the end of its rise until CLK falls.
       As built, every new value of every cell must stay within 10 % of its new rail from its first crossing of
       that level to the end of the probe window, and CLK stays high to the end of a dlclkp_2 probe.
     - ``bisect-pass-5`` and ``bisect-kept-1`` in tests/constraint.test, ``gating-pass-2`` in tests/gating.test and
       ``audit-kept-1`` to ``audit-kept-3`` in tests/audit.test (a sag just inside and just past 10 %, in the pass
       rule, in the deck's own measure and in the audit); the GATE hold fall case of cells/dlclkp_2.tcl, which
       ``signoff run`` judges and ``bin/yowl verify finer`` bisects again, and the CLK low pulse with GATE low,
       the one dlclkp_2 case the rule decides (review G4).
   * - S3
     - Later constraint points search 64 ps either side of their neighbour without probing the ends. An input stage
       that switches 5 % of VDD from its midpoint moves the limit by 83 ps between the 0.5 and 1.5 ns slews, outside
       the bracket, and the search returns the bracket edge.
     - high
     - Probe both ends of every starting bracket and widen it until one end passes and the other fails. The two
       end probes are added to the budget of every point.
     - The control loop of ``::yowl::deck::bisect_point``; ``bisect-audit-2`` and ``bisect-audit-5`` (the result must
       sit on a passing probe with a failing one under 1 ps below, and no failing probe above a passing one).
   * - S4
     - Flop hold is probed only with Q already equal to the captured value, so a weak master that flips the slave
       late is never seen.
     - high
     - Probe each flop hold from both previous Q states. Where Q must change, apply the 10 % delay rule and check
       the final value, and write the larger hold.
     - The D-hold cases of cells/dfrtp_4.tcl and cells/edfxtp_1.tcl; ``constraint-split-1`` (cases of one state
       keep the larger value, in both orders).
   * - S5
     - The only CLK to GCLK group has when GATE, so the fall of GCLK after GATE has dropped (CLK high, latch at 1)
       has no timing group under its own condition.
     - medium
     - Write the rise and fall of CLK to GCLK as separate groups: the rise under when GATE, the fall under when "1",
       simulated with GATE high and low before CLK falls. As built, they are combinational_rise and
       combinational_fall groups, and the fall splits into when "GATE" and when "!GATE" because the two states
       differ by more than the arc bound.
     - The three CLK to GCLK groups of the CI library, which ``signoff run`` judges (a delay of each at the slowest
       state its when allows) and ``bin/yowl verify unseen`` checks at unseen points in both states;
       ``tables-check-14`` in tests/tables.test; ``gating-delay-1`` in tests/gating.test.

Review of the method as built (A1 to A7)
----------------------------------------

The characterisation method departed from the plan in six places: the side-state rule, pilot-planned steps and
windows, refinement on the written tables, the 50 ps side slew and the pin capacitance method, sixteen points a
process, and the unseen-point windows. One reviewer with no part in the work went through these changes against the
specification and the design notes. Where the review says a simulation was run, it used a copy of the code and the
cached runs under /tmp. No fault was found in the steps and windows (headroom of 0.98 ns or more after the 95 %
crossing in every pilot, and 0.42 ps or less at a tenth of the step), in the pin capacitance method, or in sixteen
points a process (points run alone matched to seven digits).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The split test and the slowest pick looked at delay only. RESET_B to Q at 0.528 ns and 0.67 fF had CLK states
       0.13 % apart in delay and 40.6 against 28.1 ps in fall transition, so a merged table would understate the
       transition by 31 % (found in the cached runs).
     - medium
     - States split when delay, transition or any waveform crossing differ by more than the arc bound
       (``::yowl::side::edges_agree`` in lib/yowl/side.tcl).
     - ``measure-split-6`` to ``measure-split-9`` in tests/measure.test, each just past the bound, in both orders.
   * - A2
     - ``@D`` was substituted inside ``@DE``, so free inputs D and DE on edfxtp_1 would give a phase ``{DE 0E}``.
     - low
     - Side levels are substituted for whole pin names only.
     - ``measure-states-1`` in tests/measure.test.
   * - A3
     - Refinement could stop after three rounds with a centre outside the full bound and write the arc anyway, and
       the centre check ignored waveform crossings, which the unseen gate holds to the bound. The unseen points
       covered 11 of the 36 kit intervals.
     - medium
     - Centres are checked on delay, transition and all eleven crossings. A centre outside the full bound after the
       last round stops the cell. tests/cases/unseen_points.tcl holds one point in every pair of kit intervals.
     - ``measure-refine-3`` to ``measure-refine-5`` in tests/measure.test; the unseen gate in CI.
   * - A4
     - RESET_B to Q of dfrtp_4 costs about 33 CPU minutes, because every point runs in four side states and every
       failing centre adds a whole row and column. Half of those runs simulate the two D states, which never differ
       by more than 0.43 ps.
     - medium
     - A free input whose levels agree within a tenth of the arc bound at every point of the first round is inert,
       and later rounds simulate only its slower level (``::yowl::side::inert`` in lib/yowl/side.tcl). Decks carry
       at least 50 points, so loading the models fell from 33.0 % to 14.6 % of ngspice time. The unseen-point gate
       still runs every side state.
     - ``measure-inert-1`` to ``measure-inert-6`` and ``measure-decks-1`` to ``measure-decks-3`` in
       tests/measure.test; the builds of doc/accuracy.rst, Cost of the cold build.
   * - A5
     - A cell description whose arc measures no edge was accepted, cost 92 runs, and left a tables file with empty
       tables beside the old Liberty file.
     - low
     - ``cells::check`` refuses an arc without a measured edge, the centre check fails when it has nothing to
       compare, and the tables file replaces the old one only after it passes the schema check of
       lib/yowl/tables.tcl, which refuses a timing group with no tables.
     - ``measure-cells-1`` and ``measure-refine-5`` in tests/measure.test; ``tables-check-7`` in tests/tables.test.
   * - A6
     - The unseen gate's step was described as half the characterisation step, but it is planned from the written
       table's transition, which grows with input slew, so the ratio was about 0.64 at one reset point.
     - low
     - The design notes now give the rule as it is: half of a twentieth of the table's transition at that point.
     - doc/design.rst, Checks.
   * - A7
     - The design notes gave the pin capacitance ramp as 100 ps, where 100 ps is its 20 to 80 % slew.
     - low
     - Corrected to a 167 ps ramp.
     - doc/design.rst, Tables file.

Review of the stage split (B1 to B9)
------------------------------------

Commit 1b72bd8 split characterisation from writing, made the tables file the contract between them and split the
measurement and kit code by kind. One reviewer with no part in that change worked cases through it on copies of
the tree under /tmp: make's dependency graph with each file touched in turn, the X26 fault build on a patched
copy, ``--arc`` on an unchanged tree, mutated tables files through the writer, and cut cache entries. The fault
build, ``--arc`` on an unchanged tree, the per-stage reruns and a warm build with no ngspice process held. The
reviewer did not run ``signoff``, the gates or a cold characterisation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - After an edit to lib/yowl/edge.tcl, ``characterise --arc CLK-Q`` rewrote the tables file, so make took the
       cell as current while RESET_B to Q and the pin capacitance still came from the old code.
     - medium
     - The tables file records a code digest per arc and for the pins (measurement code, templates and cell
       description, not the netlist copy), and a file whose digests differ is refused by every reader.
     - ``tables-digest-1``, ``tables-digest-2`` in tests/tables.test; ``measure-digest-1`` in tests/measure.test
   * - B2
     - A new lib/yowl file was loaded by every stage but named by no Makefile rule, so editing it reran nothing.
     - medium
     - Measurement code is every lib/yowl file that the Makefile does not name as kit, writer, merge or check code.
     - ``make-stages-1`` and ``make-stages-2`` in tests/make.test.
   * - B3
     - ``verify unseen`` judged the tables file, so a writer fault or a tables file written after the Liberty file
       never reached the gate, and ``verify-ci`` did not depend on the library.
     - medium
     - Delays and slews are read from build/lib/cells/CELL.lib with the Liberty reader, and ``verify-ci`` depends
       on ``ci-lib``.
     - ``verify-written-1`` to ``verify-written-3`` in tests/verify.test; the unseen gate in CI.
   * - B4
     - The schema passed a group written under two arc names, a delay table under ``setup_rising``, an output as
       related pin, a flop with a clock pin and no storage group, a quote inside ``when``, and an index whose
       entries meet after rounding to seven digits.
     - medium
     - Each is refused, the rounding by the writer. Negative delays are still allowed, because a slow input ramp
       can give one and Liberty takes it.
     - ``tables-check-8`` to ``tables-check-12`` in tests/tables.test; ``liberty-check-1b`` in tests/liberty.test.
   * - B5
     - The writer silently dropped keys of a group or pin that it does not write (``three_state`` on Q).
     - low
     - Unknown keys of a pin or group are refused. ``ecsm_waveform`` is written as ECSM groups inside the
       transition tables (W3 below).
     - ``tables-check-13`` in tests/tables.test; ``liberty-cell-11`` in tests/liberty.test.
   * - B6
     - A cache entry cut inside its last value (``p15_tend 1.0``) was served.
     - low
     - A cached entry must hold every end time equal to its stop time, as a fresh log must.
     - ``spice-cache-4`` in tests/spice.test.
   * - B7
     - make deleted the tables file of a cell outside CELLS as an intermediate.
     - low
     - ``.PRECIOUS: build/tables/%.tcl``.
     - Makefile. No test, since only a cell outside CELLS is affected.
   * - B8
     - ``make -n CELLS=...`` rewrote build/kit/cells, so the next build ran the kit stage again.
     - low
     - The cell list file is not written under ``-n``.
     - ``make-dry-1`` and ``make-dry-2`` in tests/make.test.
   * - B9
     - ``verify unseen`` paired written and fresh crossings by position without comparing their voltage lists.
     - low
     - The gate fails when the tables file's normalized_voltage, or the voltages of the written library's
       normalized_voltage template, differ from the list the fresh runs use.
     - ``verify-voltages-1`` to ``verify-voltages-3`` in tests/verify.test.

Review of the constraint bisection (C1 to C7)
---------------------------------------------

The constraints brought nine departures from the plan: one refinement round, a parabola that chose which axis to
split, 16 ps starting brackets for refinement points, a 10 ps step, pulse widths floored at the full ramp, the relaxed
delay at the top of the offset range, print-rounding tolerance in the audit, cases merged by maximum and split by state,
and the window layout. One reviewer with no part in the work read the code and the design notes against the plan and
the specification and ran small decks on a copy under /tmp. No fault was found in the 10 ps step (a dfrtp_4 hold point
at 1.5 ns clock slew agreed with a 1 ps step within 3.4 ps), the pulse floor, the window layout, the edges and
``when`` labels of every case, the index order or the units.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - After the one refinement round every constraint table still missed a bisected centre by more than 5 ps, up to
       10.4 ps on the optimistic side (edfxtp_1 D setup rise at 0.658 and 0.188 ns) and 55 ps on the pessimistic side
       (edfxtp_1 CLK pulse width).
     - high
     - Fixed. Probes got about twice as cheap (no ``reset``, a window per probe), which pays for four refinement
       rounds, and eight for pulse tables. See D1 for the cost.
     - The round lines of build/reports/CELL.characterise.txt; doc/accuracy.rst, Constraints.
   * - C2
     - ``verify finer`` sampled grid points only, so it could not see the error between points. A finer bisection at
       edfxtp_1 D setup rise, 0.658 and 0.188 ns, gave 108.57 ps against 99.24 ps from lookup, 9.3 ps apart.
     - high
     - Fixed. The sample gains one setup per cell between grid points, at one third and two thirds of the kit's
       log-space intervals, compared with bilinear lookup of the written table.
     - tests/cases/finer_points.tcl; ``finer-written-1`` in tests/constraint.test; ``gate-finer``.
   * - C3
     - The parabola blamed the related axis of RESET_B removal at (0.0707, 0.0707 ns), 21.4 against 1.12 ps, and no
       column was inserted, yet the next round's centre (0.027, 0.0707) still missed by 6.73 ps. The three-point
       parabola over 0.01 to 1.5 ns is concave where the table is convex below 0.5 ns.
     - medium
     - Removed. A missing centre inserts a row and a column, as for the delay grid.
     - ``::yowl::constraint::centre_check``; doc/design.rst, Constraints.
   * - C4
     - The plan allows 519 bisections and 45 CPU minutes for all six cells. The two CI cells take 965 bisections and
       about 38 CPU minutes, and the report's cost line prints 0 s on a warm build.
     - medium
     - The cold cost is reported in doc/accuracy.rst from the CI run, and the cost line says that cache hits are
       not counted. The budget for dlxtn_1 and dlclkp_2 must be planned before they are added.
     - doc/accuracy.rst, Constraints.
   * - C5
     - The audit kept a probe's printed verdict when either condition was within print rounding of its limit. A probe
       ending at 1.62002 V with a delay 50 % over the relaxed one passed the audit.
     - low
     - Each condition within rounding of its limit may go either way, and every other condition is applied as it
       stands (``::yowl::bisect::possible``).
     - ``bisect-audit-11`` and ``bisect-audit-12`` in tests/constraint.test.
   * - C6
     - The cell check took a D setup rise_constraint case that moves D to 0, and a setup_rising case whose related
       edge is CLK falling.
     - low
     - The constrained level must match the table (the first edge for a pulse) and the related level the timing type.
     - ``constraint-cases-2`` in tests/constraint.test.
   * - C7
     - The relaxed probe sat at the top of the range, so the upper end of a first bracket passed by definition and
       was never judged. A constraint past 1.5 ns would have come back as a value.
     - low
     - Fixed. The relaxed probe sits 1 ns past the range. With a window per probe this costs one longer probe, where
       it had doubled the cost of every probe (4.14 against 2.17 s a bisection, cold CI run of 6e6926e).
     - ``bisect-deck-2`` in tests/constraint.test.

Review of the probe windows and refinement rounds (D1 to D4)
-------------------------------------------------------------

The second constraint change dropped ``reset`` from the probes (the pair's sources are altered from control vectors),
gave each probe its own window, moved the relaxed probe past the range, raised the refinement to four rounds (eight
for pulse tables) and let ``verify finer`` take points between grid points. One reviewer with no part in it read the
diff against the plan and ran decks on a copy under /tmp. Altering a PWL without ``reset`` gave the same crossings as
fresh decks within 0.001 ps over 8 probes, and 62 bisections over all 14 dfrtp_4 cases agreed with the old decks
except the hold cases where Q must change (D2). No fault was found in the windows of setup, hold, recovery, removal
and pulse probes at either sign of offset, in six-digit printing, in the round caps or in the off-grid lookup.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Four rounds take the constraints from about 370 to 3815 bisections on dfrtp_4, and 6726 on edfxtp_1, against
       the plan's 519 for six cells. On a 2-core machine CI would miss 60 minutes.
     - high
     - Not fixed in the method. The cost is measured and reported (doc/accuracy.rst, Constraints). CI runs on this
       machine's 8 cores, where the cold run of 3ca6a2e took 41.7 minutes while sharing the machine with a second
       characterisation, and that of 10c640a 37.7 minutes and 224 CPU minutes alone. The 2 ns quiet time of D2
       roughly doubled the cost of a probe. dlxtn_1 and dlclkp_2 cannot join CI within 60 minutes until the
       constraint cost comes down, for example with one grid per table kind or cheaper probes.
     - The cost lines of build/reports/CELL.characterise.txt; the wall time of the CI run.
   * - D2
     - The pair started 0.6 ns after the last precondition edge. edfxtp_1 D hold fall where Q must rise, whose D rose in
       the last phase, moved by 0.7 to 1.5 ps against a later start, and ``verify finer`` uses the same layout so cannot
       see it.
     - medium
     - The pair starts 2 ns after the last precondition edge, the same for every probe. The result keeps drifting by
       about 0.5 ps for every doubling of that time (-107.35 ps at 0.6 ns, -108.35 at 2 ns, -109.86 at 16 ns), which no
       affordable quiet time settles.
     - ``bisect-quiet-1`` in tests/constraint.test, a listed miss.
   * - D3
     - The pending rows of the refinement were removed before a cold run of edfxtp_1 had shown its tables within the
       bound, and the accuracy report and rows C1, C2 and C7 still described one round.
     - low
     - The cold CI run of 3ca6a2e refined every table of both cells within 2.5 ps but dfrtp_4 removal (2.53 ps, inside
       5 ps). The report and the rows were updated from it.
     - doc/accuracy.rst, Constraints.
   * - D4
     - No test covered the fix of C7: a first bracket whose upper end fails.
     - low
     - Test added.
     - ``bisect-deck-2`` in tests/constraint.test.

Review of leakage and internal power (P1 to P3)
-----------------------------------------------

Leakage (commit 10c640a) and internal power (commit fbf52c0) were reviewed by one reviewer with no part in them. The
reviewer traced the storage-node expressions of dfrtp_4 and edfxtp_1 through the netlists for their 12 and 16 states.
It checked the signs and units of the energies and powers, the energy windows of 1929 table edges from the run logs,
and the Liberty syntax with OpenSTA, and ran one deck of its own. It found no fault in the leakage states, the write
sequences or the windows. It noted that the DC check reused the characterisation's ``op_job`` and ``power``, so a
fault in those would have passed it; the check now writes its own ``.op`` deck and converts its own supply
currents (``dc_job`` and ``dc_power`` in lib/yowl/verify_leakage.tcl). It did not check other cells or corners, the ``--arc`` path after a netlist edit,
``merge.tcl`` with a template name two libraries share, or input energies above 10 ps slew.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - dfrtp_4 D power was the mean over states with CLK high as well as low. With CLK high a D edge costs little and
       the master switches at the next CLK fall, 18.44 against 10.58 fJ, which no table held. D was written at 10.19 fJ
       a rise and fall against 18.37 fJ a pair in a deck with D changing while CLK is high and low.
     - high
     - A data pin counts only the states where its edge moves a storage node (``::yowl::power::counts``). D is
       now 18.34 fJ a pair, and signoff's own run gives 18.09 fJ.
     - ``power-counts-1`` in tests/power.test; signoff's energy item of D.
   * - P2
     - dfrtp_4 CLK power averaged in the states with RESET_B low, where each clock edge costs 17.3 to 17.6 fJ, and was
       written 25 % above a clock-only run with RESET_B high (21.78 against 17.34 fJ).
     - medium
     - Pins other than clear and preset skip states where either is asserted. CLK is now 17.44 fJ, signoff's run
       17.83 fJ.
     - ``power-counts-1``; signoff's energy item of CLK.
   * - P3
     - The CLK to Q groups hold the whole event, clock buffers included, and OpenSTA adds CLK's own power on every
       clock edge, so a CLK rise that switches Q is charged 40.1 fJ against 30.7 fJ simulated.
     - low
     - Not changed. The kit's own tables follow the same convention, and signoff's energy item of Q (63.46 against
       63.33 fJ) judges it this way. doc/design.rst, Internal power, states it.
     - No test.

Review of the constraint search (K1 to K5)
------------------------------------------

Before the snapshot start, the secant search, the shared relaxed probe and refinement by axis were built, one
reader worked cases through the plan with the bisection deck of dfrtp_4 D setup fall and its 28 refinement points at
hand. These findings are the plan's ("Review of the constraint search"), and the table gives
the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - An output that must stay scores about +1.62 V failing and -0.18 V passing whatever the offset, so a secant
       step lands near the passing end. Over 2000 random boundaries it took 20.4 probes against 14 for halving.
     - high
     - Outcomes low and high always halve (``search_lines`` in lib/yowl/bisect_deck.tcl). Every secant step is
       guarded: it halves after two steps that did not halve the bracket.
     - ``search-halving-1`` and ``search-guard-1`` in tests/search.test.
   * - K2
     - A relaxed probe shared by clock slew would be wrong for dlxtn_1, whose D to Q fall moves from 198 to 534 ps
       over the D slews.
     - high
     - The relaxed probe is keyed by the slews of both edges of the pair (``pair_slews``), which holds the
       carrying edge's, and the audit checks that a point and the owner of its relaxed probe have the same ones.
       The carrying slew alone moved dfrtp_4 recovery by 3.9 ps (doc/design.rst, Constraints).
     - ``audit-shared-1`` to ``audit-shared-7`` in tests/audit.test, a slew that differs on either edge in both
       orders; ``search-snapshot-1`` in tests/search.test. The audit of every dlxtn_1 setup point in the CI build.
   * - K3
     - For f = g(x) + h(y) the centre error is the sum of the two axes' edge errors, and a kink along the diagonal
       has no edge error at all, so a rule that adds only what an edge explains could add nothing.
     - medium
     - Each axis is judged against half the centre aim, and a cell whose centre misses while no edge does gains a
       row and a column (``additions`` in lib/yowl/refine.tcl).
     - tests/refine.test: curved along one axis only, along both, g(x) + h(y) at 1.5 ps an edge and 3 ps at the
       centre, and a pure cross term, each on tables whose corners all differ.
   * - K4
     - The first cost estimate stopped when the root estimate settled, with 22 of 28 final brackets wider than
       1 ps and written values up to 11 ps off.
     - high
     - The written value stays the least passing probe of a final bracket under 1 ps whose two ends were both
       probed, and the secant step aims 0.4 ps past its root on the side of the farther end, so that two probes
       close the bracket.
     - The audit (``bisect-audit-*`` in tests/constraint.test, tests/audit.test); ``search-secant-1`` and
       ``search-model-1`` in tests/search.test. ``search-secant-2`` (a score four times steeper above the
       boundary than below) is a listed miss: it ends right but takes 22 probes against 15 for halving.
   * - K5
     - The CPU budget of the constraints rested on 0.14 to 0.19 s a bisection, and the combined deck measured
       0.48 s with model loading.
     - medium
     - The budget is stated from measured process time, and the characterisation report gives bisections, probes,
       time points and ngspice time per constraint and in total.
     - doc/accuracy.rst, Constraints, from the cold CI run named there.

Review of the constraint search as built (K6 to K11)
----------------------------------------------------

One reader with no part in the built change (commit 4b18269) read its diff against the specification, the plan
and the plan's findings, with the deck templates, the cell descriptions and the kit's model file, and ran decks of
its own on a copy under /tmp, at most two ngspice processes at a time: snapshot against replay
probe by probe on three cases of dfrtp_4 and edfxtp_1 (every delay within 1e-15 s), five dfrtp_4 cases in round 0
with both searches, decks with ``.ic`` lines removed, 0.05 ps bisections of two hold cases, and synthetic scores
through the search harness of tests/search.test. No whole table was characterised, and cells other than dfrtp_4
and edfxtp_1 were not looked at. The reader found the snapshot node list, its six printed digits, the quiet time,
the control text's branches, the exact 24-probe limit and the cost accounting sound.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K6
     - Curvature of opposite sign along the two axes cancels at the centre. dfrtp_4 D hold rise where Q must
       fall, kit cell (0, 0): the centre is 2.76 ps off and passes, the four edge midpoints are 8.5 to 11.5 ps off,
       and the unseen point (0.136, 0.01 ns) reads 10.7 ps optimistic.
     - medium
     - Round 0 judges the edge midpoints of every cell of a two-axis constraint table, and a cell whose centre
       passed gains the axis whose edges miss (``judge_centres`` in lib/yowl/constraint.tcl, ``additions`` in
       lib/yowl/refine.tcl). Later rounds judge the edges of missed cells only. The delay grid keeps the
       centre-first rule, because its unseen-point gate samples every interval.
     - ``refine-axis-9`` and ``refine-axis-10`` in tests/refine.test; the point (0.136, 0.01 ns) of dfrtp_4 D hold
       rise in tests/cases/finer_points.tcl, checked by ``verify finer``.
   * - K7
     - The kit's first constraint interval spans a factor of 50, where the unseen error can reach 1.6 to 2.1 times
       the centre error, so a table can pass its centres at 2.48 ps and miss 5 ps at a third of the interval. The
       last round also accepts centres up to 5 ps with a report line.
     - medium
     - Round 0 judges every cell's edges as for K6, and on both cells every round-0 cell of a two-axis table was
       split in the run of doc/accuracy.rst. The last round is unchanged: a centre between 2.5 and 5 ps is
       reported, as for the delay grid.
     - The round-0 lines of build/reports/CELL.characterise.txt; ``verify finer`` on points between grid points.
   * - K8
     - A snapshot that leaves out one node passes the audit: without the ``.ic`` of the floating master node
       (``a_651_413#``) dfrtp_4 D setup fall moved by -3.5 to -4.9 ps, inside the finer check's 5 ps. The node list
       read only X lines, so a node on any other element line would be dropped without a word.
     - medium
     - A test holds every probe of a snapshot deck to the same probe of a replay deck within 0.01 ps (dropping that
       one ``.ic`` line gave 35 ps). ``internal_nodes`` reads the cell's own subcircuit and fails on an element
       line that reaches an internal node.
     - ``bisect-snapshot-1`` in tests/constraint.test; ``leakage-nodes-1`` and ``leakage-nodes-2`` in
       tests/leakage.test.
   * - K9
     - A written value is the least passing offset of a bracket under 1 ps, so neighbouring values carry up to
       1 ps of spread against the 2.5 ps centre aim and the 1.25 ps edge aim. Two valid searches of the same 13
       points put one centre at 2.67 and 2.20 ps.
     - low
     - Not changed. The written values carry the same spread, and the refinement judges what is written. A 0.1 ps
       bracket costs 16 % more time points on a 39-point refinement deck; doc/accuracy.rst gives its effect on
       the rounds.
     - doc/accuracy.rst, Constraints.
   * - K10
     - On scores eight times steeper above the boundary than below (1/160 and 1/20 ps, or 1/80 and 1/10 ps) the
       secant search ran out of its 24 probes where halving needs 15, and the cell stopped.
     - low
     - A secant step is taken only while the probes left cover the halvings still needed
       (``search_lines``).
     - ``search-budget-1`` in tests/search.test; ``search-secant-2`` stays a listed miss (22 probes against 15).
   * - K11
     - ``window_lines`` overwrote ``::yowl::bisect::settle`` with its six-digit text.
     - low
     - A local name.
     - No test; the value is unchanged at 1 ns.

Review of the latch (L1 to L3)
------------------------------

dlxtn_1 brought the latch description, the latch pass rule as setup cases carried by D, the stop of an edge
transient on the grid of its last input breakpoint, and the kit gate judged class by class. One reviewer with no
part in that change read it against the specification and the plan and swept latch setup probes on the kit netlist
in a copy under /tmp, with Q read at the window end and again 20 ns later. At every passing offset Q held for the
20 ns, and the written values matched the sweeps at four corners of the setup tables (137.2, 58.5, 198.6 and
455.3 ps). The reviewer did not run ``signoff``, a fault build or a cold characterisation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The latch class holds GATE_N to Q with D to Q, so no gated figure is the median over every clock-to-Q
       table. Flops at 20 and 26 % with GATE_N to Q at 40 % and D to Q at 10 % pass every class (23 % and 25 %)
       while the clock-to-Q median is 26 %.
     - medium
     - The gate also judges a clock-edge group: every rising_edge and falling_edge arc of every cell, the latch's
       GATE_N to Q among them (``kit_gate`` in lib/yowl/verify_histogram.tcl).
     - ``verify-gate-10`` (that case in both orders of rows) and ``verify-gate-11`` (just inside) in
       tests/verify.test.
   * - L2
     - Only edge transients pass through ``stop_time``. The others end a whole number of steps after their last
       edge because their constants do (leakage writes 260, input power 100, pin capacitance 500, bisection
       probes 100 and 1000), so a settle changed to a half step would bring the abort back.
     - low
     - A test holds each of those constants to a whole number of its deck's steps.
     - ``measure-stop-3`` in tests/measure.test.
   * - L3
     - ``stop_time`` skipped breakpoints after the stop, and moving the stop past one would restart ngspice's
       short steps a sliver before the new stop.
     - low
     - A breakpoint after the stop fails.
     - ``measure-stop-2`` in tests/measure.test.

Review of the clock gate (G1 to G7)
-----------------------------------

dlclkp_2 brought three changes to the plan: CLK to GCLK as a combinational_rise and a combinational_fall arc where
the plan had one combinational arc, the kept level in the pass rule of every new value, and the kit histogram
matching a reference row by timing_type as well. One reviewer with no part in the change read it against the
specification and the plan, traced the dlclkp_2 subcircuit device by device (the storage description, the leakage
node expressions, the excluded states and every constraint case match it), and worked in a copy under /tmp. That
work parsed the 29,589 probes of the cached bisection decks that print a kept level, swept GATE hold and setup and
the CLK low pulse at a 1 ps step on the kit netlist, ran a deck on ngspice's MIN and MAX windows, applied two
mutations to the kept lines, and timed a small gated design in OpenSTA 3.1.0, which read the CI library with no
warning, built the three arcs and reported GATE as a clock gating check end point. The reviewer did not run
``signoff``, a fault build or a cold characterisation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The kept lines of the deck had no test of their own: the first crossing taken as the last one (``RISE=LAST``)
       passed every test, yet the rule does work, since a CLK low pulse probe of dlclkp_2 at 170.7 ps fails only on
       a 0.214 V rebound.
     - medium
     - A test that runs the deck's own kept lines (``::yowl::bisect::kept_lines``) on outputs given by PWL sources.
     - ``bisect-kept-1`` in tests/constraint.test (sags just inside and past 10 % on both edges, a sag after a
       second crossing, a droop through the end, a crossing in the last step).
   * - G2
     - ngspice's MIN and MAX read time points only and print 0 over a window that holds none, so an output still
       leaving its rail at the end kept a level past its end, which the audit refuses, and a first crossing in the
       last step kept 0 V. Neither happened in the build (the nearest probe was 7.7 mV from the first).
     - low
     - The end is folded into the kept level, and a first crossing less than one step before the end keeps the
       end alone.
     - ``bisect-kept-1`` (the droop, whose last time point before the end lies 5 mV above it, and the crossing
       in the last step).
   * - G3
     - The kept window starts at the 90 % crossing, so an output that reaches 85 %, falls to 55 % and recovers
       crosses 50 % once and passes with a normal delay. None of the sweeps showed such a shape.
     - low
     - Accepted and written in doc/design.rst (Constraints). A rule on a single crossing of the delay threshold
       would close it.
     - Not built; the accepted shape is named in doc/design.rst.
   * - G4
     - doc/design.rst and case S2 named the GATE hold runt as the probe the kept level refuses, but in the sweeps
       the hold boundary was set by the 10 % push-out (at 0.5 ns CLK and 0.307 ns GATE, -138 ps rose with 250 ps
       of delay and -132 ps with 192.6 ps, against a limit of about 192.5 ps). The kept level decides the CLK low
       pulse with GATE low, whose fall delay does not depend on the width.
     - low
     - Both documents say where the rule decides, and S2 names the pulse case.
     - doc/design.rst (Constraints) and case S2 above.
   * - G5
     - The tables check keyed a timing group by pin, related pin, timing type and when, so a combinational and a
       combinational_rise group under one when both passed and gave STA two rise arcs.
     - low
     - Each output edge of a related pin and when comes from one group, whatever its timing type.
     - ``tables-check-15`` in tests/tables.test (that pair in both orders) and ``tables-check-14`` (a rise and a
       fall group pass).
   * - G6
     - GCLK carried two internal_power groups under related_pin CLK and when "GATE", one with rise_power and one
       with fall_power. OpenSTA combined them as expected (about 36 fJ a cycle), and other readers were not tried.
     - low
     - The writer puts one internal_power group on a pin for each related pin and when, each table on its own
       index.
     - ``tables-power-3`` (a rise and a fall arc in both orders) and ``tables-power-4`` (two rise tables fail)
       in tests/tables.test.
   * - G7
     - Every CLK to GCLK group has a when, where the kit has one arc with none, so a flow that keeps default arcs
       only would not propagate the clock through the cell. OpenSTA uses every conditional arc.
     - low
     - An unconditional group with the slower state of each edge would serve such flows.
     - Not built. It is named in the closing note of the change and not on the pending list, because the
       specification asks for a when on every arc.

Review of the starting state, inputs and waveform checks (W1 to W5)
-------------------------------------------------------------------

One reviewer read four changes to the plan: the starting state of constraint cases, the handling of cut or garbled
inputs, the waveform read-back and playback, and the fault form ("Review of the starting state, inputs and waveform
checks" in the design review of the architecture). W1, W3 and W4 are built, and W5 was found later by our own
bisection. W2 belongs to playback, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The latch and clock-gate cases started from DC (``phases {}``), and so did the recovery and removal of
       dfrtp_4. The off tristate inverters leave stack nodes floating, and each history leaves them elsewhere
       (a_644_413 of dlxtn_1 at 1.80 V at DC, 2.18 V after a data edge, 1.16 V after a close and reopen). A
       held-back check of 32 points found the close-and-reopen start largest for setup at 14 of 16 points, up to
       6.7 ps above a data-edge start, and the data-edge start largest for hold at all 16, up to 4.9 ps above the
       written tables.
     - high
     - Every case writes its starting state through the cell's inputs, and the description check refuses a case
       whose precondition writes nothing. Every setup and hold table of dlxtn_1 and dlclkp_2 has two cases, the
       latch closed and reopened with the data held and the data moved through the open latch, and keeps the
       larger value. Recovery and removal start from a clear written by RESET_B falling. The finer check replays
       each case's own precondition.
     - ``cells-write-1`` to ``cells-write-3`` in tests/cells.test (a case with ``phases {}`` refused, one with a clock edge or an
       enable edge accepted); ``constraint-history-1`` in tests/constraint.test (the larger of two histories in
       both orders, and the count of the case that decided each point); ``latch-history-1`` in tests/latch.test
       (one dlxtn_1 setup point from DC and from each history on the kit netlist, and the characterisation's own
       value); ``gate-finer`` of CI; the rebuilt tables, their moves and the held-back points in doc/accuracy.rst.
   * - W2
     - With the receiver's 2.30 fF in the load, 6 to 9 of 36 unseen points per arc could not be played back.
     - medium
     - The reference cell drives exactly the point's capacitor, and a unity controlled source copies its output to
       the receiver, whose stage is judged by itself.
     - Not built. Pending ``yowl-ecsm:playback``.
   * - W3
     - The writer refuses swapped or reversed waveforms before any check reads a library, a build that stops is no
       catch, and a ``says`` text naming the arc is printed by a passing run too.
     - medium
     - Command-form faults that write, merge and run the check that fires first, with a ``says`` prefix printed
       only on a miss. The swapped-waveform fault patches the writer after its checks, writes dfrtp_4, merges and
       runs ``verify unseen`` on dfrtp_4 CLK to Q, which reads the library and prints ``MISS dfrtp_4 CLK-Q``.
       Every result line of that check starts with ``pass`` or ``MISS``, and a check that judged no waveform
       fails.
     - The ``dfrtp_4_waveforms_swapped`` fault of ``signoff run signoff/yowl.toml``; ``ecsm-check-8`` in
       tests/ecsm.test (the writer's 0.5-crossing check refuses swapped tables); ``verify-unseen-arc-1`` to
       ``verify-unseen-arc-5`` in tests/verify.test (a hand-made swapped library misses on CLK to Q with the
       prefix, the clean one prints no ``MISS``, an empty selection fails); ``ecsm-second-2`` in tests/gates.test;
       ``gate-unseen-prefix`` in tests/gates.test (the clean CI report holds no ``MISS``). The reversed-voltage
       fault patches the writer the same way and is caught by the index rule as ``verify unseen`` reads the first
       waveform group of dfrtp_4 (the ``voltages_reversed`` fault). Its case reversed in one group alone belongs
       to playback (``yowl-ecsm:playback``).
   * - W4
     - The digest of a tables file was checked in ``write`` only, and before this change nowhere: a file cut after
       line 11 of dlxtn_1 was written as a Liberty file with rc 0 and no internal_power, and one changed digit
       gave a wrong value (a cell_rise of 0.234 ns written as 0.734 ns).
     - high
     - The tables file ends with the SHA-256 of its body, and ``::yowl::tables::read``, which every reader uses,
       refuses a file without it or with one that does not match. ``characterise --arc`` reads its file before any
       run. ``verify compare`` reads an older build only with ``--undigested``.
     - ``tables-seal-*`` in tests/tables.test (every cut at a line boundary, every digit changed, the digest line
       removed or damaged); ``liberty-write-7`` in tests/liberty.test (each refused by ``write``, with the earlier
       Liberty file byte-identical); a cut file refused by ``characterise --arc`` before any run; the
       ``compare-undigested-*`` tests in tests/compare.test.
   * - W5
     - dfrtp_4 recovery after a clock edge in reset, and sdfxtp_1 SCE hold rise after SCE fell last, were 24.5
       and 13.1 ps optimistic at the worst points bisected.
     - high
     - Both histories added as cases, the larger written.
     - ``full-history-1`` to ``-4`` in tests/full.test.

The same change repaired the handling of other damaged inputs:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failing case
     - Fix
     - Covered by
   * - An extra key in ``leakage`` was ignored, a level ``0.5`` was taken as 1, a level ``l`` printed a Tcl trace,
       and a measure direction ``rsie`` ran the pilot first.
     - Every level of a description is checked key by key, every level is 0, 1 or ``@NAME`` where that name is
       resolved, every expression names only the cell's pins, and every error names the file, the section and the
       key.
     - tests/cells.test, ``cells-command-1`` among them (bin/yowl on a damaged description prints one line and no
       trace).
   * - A cost file cut to ``rows 42 seco`` printed a Tcl trace, and an empty one stopped the cell without naming
       the deck.
     - A cost file that does not read whole makes its entry run again, as a cut results file does.
     - ``spice-cost-1`` to ``spice-cost-4`` in tests/spice.test.
   * - A killed ngspice was reported as a missing measurement, and "No such file" in a log passed.
     - A run is judged by its exit status and signal before its log, and "No such file" is an error line.
     - ``spice-kill-1``, ``spice-run-2`` and ``spice-log-8``.
   * - Six identical leakage decks of one batch shared one run folder, and each start deleted the folder the
       others used.
     - Identical decks of a batch run once, in one folder, and every job gets the values.
     - ``spice-batch-1`` to ``spice-batch-4``.
   * - A wrapper printing ngspice-44 ran with rc 0.
     - ``::yowl::spice::version`` refuses any version but 45, before a batch starts a process.
     - ``spice-version-1`` to ``spice-version-3``.

Review of the scan flop and the two-output flop (N1 to N3)
----------------------------------------------------------

One reviewer read the change that added sdfxtp_1 and dfxbp_1 (the mode split of CLK to Q, the data and SCE cases,
the two outputs measured apart, input power by the states where a pin moves a node, and the bisection probe's stop
a third of a step off its edge's grid), with the specification and the plan, and worked cases against the build of
ef76c4e in ngspice and OpenSTA. N1 and N3 are fixed. N2 stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - sdfxtp_1 D setup rise at 0.5736 ns CLK slew and 0.7549 ns D slew was written at 160.3 ps, where its four
       neighbours lie at 141.2 to 147.6 ps. The probe at 159.8 ps failed only the stay-at-rail rule: Q rose
       monotonically, but it crossed 1.62 V 2.25 fs after a time point, ngspice substituted the crossing time with
       six digits as that time point, and the MIN read its sample at 1.61997 V. Replayed, every offset from 175 ps
       down to 142.5 ps keeps the rail, and the 10 % push-out limit lies at about 144 ps.
     - high
     - The MIN or MAX window opens 1e-5 of the crossing time plus 0.1 ps after the crossing, and the guard for a
       crossing in the last step is taken from that opening. Every constraint table of every cell was bisected
       again.
     - ``bisect-kept-2`` in tests/constraint.test (a ramp that crosses 1.7 fs after a breakpoint, rise and fall;
       both read short of the rail with the old window). The cold build of 739166a bisected every table again: the
       new D setup table gives 144.3 ps at that point by interpolation, and every point shared with the build of ef76c4e in every other table
       was unchanged (doc/signoff_full.rst).
   * - N2
     - Input internal power carries no ``when``. sdfxtp_1's SCD is written as 17.24 fJ a rise and fall pair, the
       mean over the 16 states with SCE high, but with SCE low an SCD edge moves only the mux's off branch
       (under 0.1 fJ a pair). One sdfxtp_1 at 100 MHz with SCE low and SCD at activity 0.5 read 24 % more internal
       power in OpenSTA than with SCD split by mode. D has the same fault with SCE high, and edfxtp_1's D with DE
       low.
     - medium
     - Not built yet. The fix is one internal_power group per mode of the pin (for SCD, when ``SCE`` and when
       ``!SCE``), each the mean over that mode's states.
     - ``yowl-power:input-when`` in signoff/pending, and the listed miss ``full-energy-2`` in tests/full.test
   * - N3
     - dfxbp_1 wrote the whole clock event on both outputs. Q rise_power was 26.06 fJ and Q_N fall_power 26.12 fJ at
       10 ps and 0.5 fF, both the edge that stores 1, which takes 26.2 fJ with both outputs loaded. OpenSTA read 41 %
       more internal power than with Q_N's group left out.
     - medium
     - CLK to Q_N names CLK to Q under ``shares_event``, and keeps only its energy above the row's lightest load, so
       the event is written once, on Q.
     - ``full-energy-3`` in tests/full.test (Q plus Q_N against one run with both outputs loaded, within 5 %,
       which the library written before the fix missed by +94.8 %); ``power-shared-1`` and ``cells-arc-2``. signoff,
       which compares each output with the whole event, fails Q_N, and that item stands as a 'tool:' row. In ``make signoff`` on the build of 739166a, Q plus
       Q_N came within 0.5 % of the run with both outputs loaded, for both edges.

The reviewer also ran cases that held: the unselected scan pin at the opposite level moved CLK to Q by 0.11 ps at
most, loading Q by up to 159 fF moved Q_N by 3.5 ps (1.7 %), and every SCE case detects a wrong mux selection.

Review of the output waveforms (E1 to E4)
-----------------------------------------

The ECSM writer, its checks, the read-back in ``verify unseen`` and the swapped-waveform fault were read by one
reviewer with no part in them, against the specification and the plan. The reviewer worked on copies under /tmp
and planted one measurement bug there. No fault was found in the printed-precision limits (500,000 drawn triples,
200,000 of them with every rounding near half a unit, gave no false refusal), in the level-by-level pairing of a
fall, in the swapped-waveform fault (caught by ``MISS`` lines on the waveform tables alone, 253 % and 480 %, never
by a reader refusal), in the merged template or in the code lists of the Makefile and the code digest.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - ``make test`` ran the fresh-run gates before ``signoff run`` so that the fault would find their runs in the
       cache, but the kit histogram moved with them and read a models/reference.tt.csv that only ``signoff run``
       writes. On a fresh checkout it stopped with "cannot read", and on a warm tree it judged the previous run.
     - high
     - ``verify-ci`` runs the unseen, finer and leakage gates. ``make test`` runs it before ``signoff run`` and the
       histogram after.
     - ``make-order-1`` in tests/make.test; the CI run in doc/accuracy.rst.
   * - E2
     - Only the 0.2, 0.5 and 0.8 crossings were tied to anything outside the edge runs. With the edge deck planted
       to measure the other eight levels at 0.9 VDD, the writer's checks, the unseen gate (whose fresh runs use the
       same deck code) and the second simulation at 0.2, 0.5 and 0.8 all passed, while point 24 of dfrtp_4 CLK to Q
       rise had its 0.9 and 0.95 crossings 19 ps and 31 ps early.
     - medium
     - The second simulation, a deck of its own with a PULSE clock and ``wrdata``, compares all eleven crossings.
       The clean build agrees within 0.22 ps at every level, and the planted build missed by up to 29.7 ps.
     - ``ecsm-second-1`` in tests/gates.test.
   * - E3
     - The reversed-voltage fault stood pending as waiting for playback, but the strictly-increasing index rule it
       breaks was built with the read-back. A copy of dfrtp_4.lib with every ``ecsm_waveform`` index_1 reversed was
       refused by ``verify unseen`` before any run.
     - medium
     - The ``voltages_reversed`` fault, in command form, like the swapped one. Its case reversed in one group alone
       stays with playback.
     - The ``voltages_reversed`` fault of ``signoff run signoff/yowl.toml``; ``reader-ecsm-13``.
   * - E4
     - design_review.rst (R8, B5, W3) and the README described the state before the change.
     - low
     - Rewritten.
     - This file and README.md.

The review did not run ``make test``, ``signoff run`` or a cold build, nor the unseen points of the cells outside
dfrtp_4. A shape error in the tails of a waveform that stays within 5 % of the time from the input's edge passes
the unseen gate by the specification's own bound, and judging the shape the receiver sees is playback's work.
