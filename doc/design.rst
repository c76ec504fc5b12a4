How YOWL characterises a cell
=============================

A cell goes through five stages, each reading the files of the one before, so any stage can be run again alone.

.. list-table::
   :header-rows: 1

   * - Stage
     - Command
     - Writes
   * - kit facts
     - ``bin/yowl kit CELL...``
     - build/kit/header.tcl (units, thresholds, operating condition, voltage map of the shipped tt Liberty),
       build/kit/models.tcl (SHA-256 of every model file of the tt section), build/kit/CELL.tcl (area from the
       LEF, ports, the kit's index vectors) and build/netlists/CELL.spice (the cell's subcircuit)
   * - characterisation
     - ``bin/yowl characterise CELL ?--arc ARC?``
     - build/tables/CELL.tcl (the tables file) and build/reports/CELL.characterise.txt
   * - write
     - ``bin/yowl write CELL``
     - build/lib/cells/CELL.lib, a one-cell library written from the tables file and the kit header
   * - merge
     - ``bin/yowl merge OUT LIBNAME CELL.lib...`` (make ci-lib, make lib)
     - build/lib/ci/yowl_tt_025C_1v80.lib and build/lib/full/yowl_tt_025C_1v80.lib
   * - checks
     - ``signoff run``, ``bin/yowl verify histogram``, ``bin/yowl verify unseen CELL... ?--arc ARC?``
     - build/signoff/NAME/ and build/reports/

No table value of the shipped library is read. Only its header and its index vectors are.

Make runs the stages in order, and each rule depends only on the code of its own stage. A file of lib/yowl that
the Makefile does not name as kit, writer, merge or check code counts as measurement code, so a new measurement
kind is never left out of the rules. Editing the writer
(lib/yowl/liberty.tcl) writes the Liberty files again from the tables files without any simulation, and
editing the measurement code characterises again without reading the kit. The tables file is the contract
between measuring and writing: characterisation fills it, one section per measurement kind, and the
writer reads nothing else of the characterisation.

The measurement code is split by kind. lib/yowl/edge.tcl plans, batches and reads the edge points,
lib/yowl/refine.tcl refines the grid, lib/yowl/side.tcl knows the side states and how a ``when`` maps to
them, lib/yowl/pincap.tcl measures pin capacitance, and lib/yowl/characterise.tcl calls them in that
order. Deck text is built in lib/yowl/deck.tcl, except the control block of the bisection decks, which sits beside
its audit in lib/yowl/bisect_deck.tcl. The kit reader (lib/yowl/kit.tcl) uses the kit-header scan
(lib/yowl/liberty_header.tcl), the Liberty reader (lib/yowl/liberty_reader.tcl, which reads a whole library into a
tree of groups) and the model digest (lib/yowl/models.tcl).

Cell descriptions
-----------------

A cell is plain data in cells/SHORT.tcl: its inputs, outputs, clock pins, output functions, storage group and arcs.
An arc names its Liberty attributes (pin, related_pin, timing_type, timing_sense, when, sdf_cond) and a stimulus
sequence. The sequence gives every input a starting level and then a list of phases, each setting some pins and
optionally measuring one output edge. For dfrtp_4 CLK to Q it reads:

.. code-block:: tcl

   init {CLK 0 D 0 RESET_B 1}
   phases {
       {CLK 1} {CLK 0} {D 1}
       {CLK 1 measure {Q rise}} {CLK 0} {D 0}
       {CLK 1 measure {Q fall}}
   }

The first clock edge only writes the starting state. Side inputs that the arc's ``when`` leaves free are listed under
``free`` and written as ``@PIN`` in the phases. Every combination of their levels is simulated.

The latch dlxtn_1 has a ``latch`` storage group (enable ``!GATE_N``, data_in ``D``) and two arcs. GATE_N to Q
(falling_edge) stores Q through the open latch, closes it, moves D and then opens it again, so the measured edge is
GATE_N falling with Q moving to the new D. D to Q (combinational, positive_unate, when ``!GATE_N``) holds GATE_N low
from the start and moves D, which Q follows.

The clock gate dlclkp_2 is a latch on GATE, open while CLK is low, and GCLK is ``CLK&IQ``. Its description adds two
optional sections that the writer copies into the Liberty file: ``cell_attributes`` with
``clock_gating_integrated_cell : "latch_posedge"``, and ``pin_attributes`` with ``clock_gate_clock_pin`` on CLK,
``clock_gate_enable_pin`` on GATE and ``clock_gate_out_pin`` on GCLK, without which Yosys does not take the cell as a
clock gate (review R3). GCLK rises with CLK only where GATE was high while CLK was low, but it falls with CLK whatever
GATE did while CLK was high, so the two edges have different side states (second review S5). They are two arcs:
CLK to GCLK rise (combinational_rise, when ``GATE``) and CLK to GCLK fall (combinational_fall, GATE free), whose
phases raise CLK, move GATE to ``@GATE`` and then lower CLK. A Liberty timing group whose type names one edge holds
the tables of that edge only, and the tables check refuses any other.

The scan flop sdfxtp_1 stores D while SCE is low and SCD while it is high. Its CLK to Q arc has SCE free, set before
the first clock edge, and its phases move D and SCD together, so every clock edge stores the new value in either
mode. The pin the mode leaves out reaches the mux output only through two off transistors. Each data pin's setup
and hold hold SCE in the mode where that pin is stored (when ``!SCE`` for D, ``SCE`` for SCD), with the other data
pin at the level a wrong selection would store, so a case fails where the mux takes the wrong pin. SCE matters only
while D and SCD differ, so its cases run the two unlike pairs as states of their own (``D&!SCD`` and ``!D&SCD``).
Its setup must store the pin that the new SCE selects, and its hold must keep the one selected before, from a Q
that stays and from a Q that changes. The clock pulse width is taken in both modes. In the build of
doc/signoff_full.rst the two states of each SCE table differ by more than the bound (setup rise 47.0 to 268.0 ps for
``!D&SCD`` against 97.9 to 220.6 ps for ``D&!SCD``), so each is written as two groups, and the case where Q changes
decided all 121 points of SCE hold rise under ``!D&SCD``. The modes of CLK to Q agreed within 0.23 ps over the first
round, so SCE was found inert and one group under when 1 holds them.

dfxbp_1 has two outputs, Q and Q_N (function ``IQ_N``). Q_N is one inverter past the stage that drives Q, so CLK
to Q_N is an arc of its own, measured with the load on Q_N and Q unloaded. The clock edge that
stores 1 makes Q rise and Q_N fall.

Decks and runs
--------------

The related pin moves with a linear ramp whose 20 to 80 % time is the index slew, so the ramp lasts slew/0.6 and
crosses 50 % at its middle. That 50 % point is known exactly, so only the output crossings are measured. Other inputs
move with a 50 ps slew. Each phase lasts its ramp plus a settling time long enough for the output to reach its rail.
The crossing times at 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9 and 0.95 of VDD are recorded for every edge.
The delay is the 0.5 crossing, and the slew is the 0.2 to 0.8 span in the direction of the edge, divided by
slew_derate_from_library.

A deck holds many points, each set by ``alterparam`` and ``reset`` inside the control block, because loading the
models takes about 4 s and a point well under 1 s. A batch of runs (a round of refinement with all its side states)
is cut into decks of at least 50 points, or into one deck per worker when that gives more, and each side state's
points are spread evenly over its decks. Every deck asks ngspice for its netlist loading time (``rusage
netloadtime``), so the characterisation report gives the share of process time spent loading models, measured in
each run (see doc/accuracy.rst). The deck text is hashed with SHA-256, and a run whose every
measurement parsed is cached under build/cache/HASH/. The netlist copy is inline and the model digest is a comment,
so an edited netlist or kit gives a new hash. One ngspice process runs per core, each single-threaded, each in its
own folder build/runs/HASH/. A run fails on an abort, a "Timestep too small", any error or warning line, a missing
measurement, a missing sentinel (``yowl_done POINT``), or an end time short of the stop time. A failed run stops the
cell with the deck hash and the reason, and nothing is written.

An edge point's transient stops a whole number of maximum steps after the last input breakpoint, at or after its
timeline's end. After a breakpoint ngspice steps 0.1, 0.2, 0.4 and 0.8 of the maximum step and then whole steps, so
in a quiet tail its time points sit half a step off the breakpoint's grid. A stop that fell on them was reached a
sliver short, and ngspice aborted with "Timestep too small" at the stop itself: a dlxtn_1 pilot 585.5 steps of 5 ps
after its last GATE_N edge, and the X26 fault build of dfrtp_4 430.5 steps of 10 ps after its last CLK edge, once the
stop had been rounded to whole steps from zero. A stop on the breakpoint's own grid lies half a step from every such
time point.

A bisection probe's tail need not be quiet. Near its boundary the output and the master latch still move after the
later edge, ngspice halves its steps, and its time points can come back onto the edge's grid of whole steps. A
probe that stopped a whole number of steps after its later edge then aborted with "Timestep too small" at the stop
itself (a dfxbp_1 hold probe at 3.279 ns, with a last step of 1.25e-23 s). So a probe stops its settle time and a
third of a step after its later edge, off every point that halving reaches. The deck that aborted ran through with
the stop moved and gave the same 29 results to the printed digit.

Steps and windows
-----------------

Fast outputs need a fine step. With a 10 ps step, 12 to 40 ps transitions came out up to 18.5 % off. So every arc
starts with a pilot run at the fastest slew over every load, with a long settling time and a 5 ps step. It gives the
expected delay and transition by load. Each point then uses a maximum step of a twentieth of its expected transition,
between 1 and 10 ps, and a settling time of the expected delay plus six transitions, 0.3 ns and half the input ramp.
One point per arc (the middle kit slew at the lightest kit load, in the first side state) is run again at half the
step in the first round's batch, and the cell stops if a delay or slew moves by more than a quarter of the arc bound.

Grid refinement
---------------

The grid starts from the kit's own index of the cell (7 slews by 7 loads). Every grid cell's log-space centre is
simulated, and its delay, transition and eleven waveform crossings are compared with bilinear lookup of the tables
that will be written, which is linear in the raw index as OpenSTA does it. A centre within half the arc bound (2.5 %
or 1 ps, whichever is larger) passes. For a centre that misses, the four edge midpoints of its grid cell are
simulated in a second batch of the same round and compared with the lookup along each edge, against half the centre
aim (1.25 % or 0.5 ps). A miss on the slew edges inserts a row through the centre, and one on the load edges a
column. A cell whose centre misses while all four edges pass gains both, because its error is a cross term or a
kink along the diagonal (review K3). An edge midpoint is a grid point of the row or column it would add, so it is
kept and never simulated again, and the centre of a grid cell that no new row or column splits is not simulated
again either. lib/yowl/refine.tcl holds this rule once, and the constraint grids use the same code. This repeats at
most three times, and the last round simulates no edge midpoints, because nothing is added after it. If a centre still misses the full bound after the last round, the cell stops and nothing is
written for it. On the CI sample, CLK to Q of both flops passes in the first round, and RESET_B to Q of dfrtp_4 needs
more rows and columns because its fall transition bends at light loads and slow slews.

Side states
-----------

A free side input splits an arc into one timing group per level when two states that differ in that input alone
are further apart than the arc bound (5 % or 2 ps of the smaller value) in delay, transition or any waveform
crossing, at any simulated point. Delay alone is not enough, because two states of RESET_B to Q came within 0.13 % in
delay while their fall transitions were 40.6 and 28.1 ps. The other free inputs keep the
slowest state, point by point. RESET_B to Q of dfrtp_4 splits on CLK and not on D, which moves nothing, so it is
written as two clear groups under when "!CLK" and when "CLK". In the characterisation run of doc/accuracy.rst the
!CLK state was 7.4 % slower at 1.5 ns slew and the lightest load (815 against 759 ps).

A free input is inert when the two levels of every pair of states that differ in it alone agree within a tenth of
the arc bound (0.5 % or 0.2 ps) in delay, transition and every crossing, at every point of the first round. Later
rounds then simulate only the level whose delays summed over the first round are larger, and the report names each
free input with the largest difference seen. D on RESET_B to Q of dfrtp_4 is such an input, since the reset clears
the flop whatever D holds. An inert input cannot split an arc, because a split needs a difference ten times as large,
so every timing group still holds states at the kept level. The unseen-point gate runs every side state.

CLK to GCLK fall of dlclkp_2 splits on GATE, so it is written as two combinational_fall groups under when "GATE" and
when "!GATE". With GATE low the latch opens as CLK falls, and the falling stored value turns on the second pull-up
of the NAND that drives the output stage, so GATE high is the slower state at slow CLK edges: 752.2 against 725.9 ps
at 1.5 ns slew and 0.102 pF, and up to 30.21 ps apart in delay, transition or a crossing over the first round, in
the build whose figures doc/accuracy.rst reports.

Constraints
-----------

Setup, hold, recovery, removal and pulse width are found by bisection inside ngspice. A constraint in the cell
description lists, for its rise_constraint and fall_constraint tables, one or more cases. A case is a starting level
for every input, precondition phases that write the state (with the 50 ps side slew and 0.6 ns of settling each),
then the related edge and the constrained edge, and the outcome the output must show. For dfrtp_4 D setup with D
rising it reads:

.. code-block:: tcl

   {init {CLK 0 D 0 RESET_B 1} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {D 1} outcome {Q rise}}

Every case writes the state it starts from through the cell's own inputs, never from the DC solution alone, and the
description check refuses a case whose precondition writes nothing (a ``phases {}``, or phases that move no clock,
clear, preset or latch enable and no latch data while the latch is open). A flop's stored value is written by a
clock edge, and dfrtp_4's removal starts from a clear written by RESET_B falling after a clock edge has set Q. Its
recovery starts from that clear and also from a flop clocked while RESET_B is low. The floating nodes of a cell
settle where its history leaves them, so a DC start is a state of its own (dfrtp_4's master node sits at 1.075 V
after a clock cycle and at 1.8 V at DC).

The offset is measured between the 50 % points of the two edges. Setup and recovery put the constrained edge that
far before the related one, hold and removal after it, and a pulse width puts the pulse's second edge that far after
its first. Larger offsets always pass. The pass rule depends on the outcome:

.. list-table::
   :header-rows: 1

   * - Outcome
     - Used for
     - A probe passes when
   * - rise, fall
     - setup, recovery, pulse width, hold where Q must change
     - the output ends within 10 % of its new rail, stays within 10 % of it from its first crossing of that level to
       the end of the window (read with a MIN or MAX measure from that crossing, second review S2), and the delay
       from the edge that carries it (the related edge, or the pulse's second edge for a low clock pulse) is at
       most 10 % above the relaxed delay (violation_delay_degrade_pct of the kit's cell)
   * - low, high
     - hold, removal, DE setup with DE falling
     - the output stays within 10 % of its rail from the end of the precondition to the end of the window, read
       with a MAX or MIN measure

The latch dlxtn_1 closes on GATE_N rising, so D has setup_rising and hold_rising to GATE_N. A flop's rule holds
the delay from the clock edge, but Q follows D while the latch is open, and that rule found a setup of 1.82 ns
(review R10). A latch
setup case therefore names D as the edge that carries the delay (``carrier constrained``):

.. code-block:: tcl

   {init {D 0 GATE_N 0} phases {{GATE_N 1} {GATE_N 0}} related {GATE_N 1} constrained {D 1} outcome {Q rise} carrier constrained}

A probe passes when Q follows D with a D to Q delay at most 10 % above the relaxed one and Q is still within 10 % of
its new rail at the end of the window. The window ends 1 ns after the later edge, so at least that long after GATE_N
closes, and a value that reached Q and was lost when the latch closed fails. Hold keeps the stay rule. While the
latch is open Q equals D, so each hold table has one earlier Q level, not two as for a flop.

The off tristate inverters of the latch leave stack nodes floating, and each history leaves them at another level.
Every setup and hold table of dlxtn_1 and dlclkp_2 therefore has two cases, which end their preconditions at the
same input levels, and the table keeps the larger value at each point, as a flop's hold does with its two earlier
Q levels:

.. list-table::
   :header-rows: 1

   * - History
     - Precondition of dlxtn_1 D setup rise
     - a_644_413 at the pair start
   * - the latch closed and reopened with D held, as in a running design
     - ``{init {D 0 GATE_N 0} phases {{GATE_N 1} {GATE_N 0}}}``
     - 1.16 V
   * - D moved through the open latch
     - ``{init {D 1 GATE_N 0} phases {{D 0}}}``
     - 2.18 V
   * - DC, no longer used
     - ``{init {D 0 GATE_N 0} phases {}}``
     - 1.80 V

The node levels are those of the check that found the problem (review W1). The characterisation report of each
such table says which case gave the written value at how many grid points (``rise_constraint largest by case``).

The GATE_N
pulse is its low pulse (fall_constraint): the first edge opens the latch, GATE_N to Q is the delay held to 10 %, and
Q must keep its new value after the second edge closes it. The kit writes no rise_constraint for it, and neither do
we.

The clock gate dlclkp_2 closes its latch on CLK rising, and GATE has setup_rising and hold_rising to CLK, the clock
gating checks. Where GATE is high as the latch closes (setup with GATE rising, hold with GATE falling), GCLK must
rise with CLK, with a CLK to GCLK delay at most 10 % above the relaxed one, and stay within 10 % of VDD to the end of
the window; CLK stays high to the end, so that covers the whole pulse the probe makes. Where GATE is low as the latch
closes (setup with GATE falling, hold with GATE rising), GCLK must stay within 10 % of 0 V. A hold probe whose GATE
falls a little early could let GCLK rise with its normal delay and then sag while CLK is still high (second review
S2). The stay-at-rail part of the rise rule refuses such a runt, and it applies to every cell, since a flop's Q or a
latch's Q that sags after its crossing is no more a stored value than GCLK is. Of the 29,589 probes of the build of
6a085a4 that printed a kept level, no GATE setup or hold was decided by it, because there GCLK either stays low or rises late enough to fail the 10 %
push-out first. It decides the CLK low pulse with GATE low, where the CLK to GCLK fall delay does not depend on the
width and a GCLK that falls and then rebounds to 0.21 V must fail, and it raised one pulse table of each flop by 0.2
to 2.2 ps at its written points (the RESET_B low pulse of dfrtp_4 when !CLK and the CLK high pulse of edfxtp_1,
doc/accuracy.rst). It moved no setup, hold, recovery or removal value. ngspice's MIN and MAX read time points only,
so the deck folds the end value into the kept level, and a first crossing inside the last step keeps the end alone.
The window of the MIN or MAX opens 1e-5 of the crossing time plus 0.1 ps after the crossing, because ngspice
substitutes a time into a measure with six digits. A rising Q that crossed 90 % 2.25 fs after a time point had its
crossing printed as that point, so its MIN read the sample at 1.61997 V, and a D setup point of sdfxtp_1 was written
at 160.3 ps where its neighbours lie at 141 to 148 ps (design review N1).
The rule accepts an output that never reaches 90 % of its swing before it dips and recovers, if it crosses 50 % only
once (review G3). While CLK is low the stored value equals GATE, so each table has one earlier state, started from
the two histories of the latch: CLK pulsed high and back with GATE held, and GATE moved while CLK is low. The CLK pulse is its low pulse
(fall_constraint), in which the latch opens and takes GATE: with GATE high GCLK must rise at CLK's second edge (the
edge that carries the delay), and with GATE low a GCLK that was high falls with CLK's first edge and must stay low.
The kit writes no rise_constraint for it: while CLK is high the latch is closed and stores nothing.

The relaxed delay comes from a probe 1 ns past the top of the offset range (2.5 ns, or the shortest pulse plus
2.5 ns), so the top end of a first bracket is a probe of its own and is judged (review C7). A point reuses the
relaxed probe of an earlier point of its deck only where both edges of the pair have the same slews, and it prints
the point whose probe it used (``p5_relaxed_from = 2``). The audit checks that the two points' slews match and that
the delays agree. The plan keys the shared probe by the slew of the carrying edge alone (the clock for a flop, D for
the latch's D to Q, review K2), but that is not enough: on dfrtp_4 recovery at 0.01 ns on CLK the relaxed delay fell
from 222.373 to 222.119 ps as the RESET_B slew went from 0.01 to 1.5 ns, and the shallow push-out of a slow RESET_B
edge turned that into 3.9 ps of recovery. Every point of a grid has its own pair of slews, so in practice each point
runs its own relaxed probe, as before.

A case holds one table, and one deck holds the points of that table in order, so each point can start from its
neighbour's result. The first point is bracketed over the whole range (-1.5 to 1.5 ns), later points in the first
round start 64 ps either side of a neighbour's value, and refinement points start 16 ps either side of their
bilinear estimate. Both ends of every starting bracket are probed and a failing end is moved out by a doubling step
until the bracket holds one passing and one failing end. A first bracket that does not bracket is an error, and so
is a bracket that reaches the range limit. A point may take at most 24 probes. The result is the least passing
offset of a final bracket under 1 ps whose two ends were both probed.

Inside the bracket a point whose output must change steps by secant on a continuous score,

.. math::

   s = \ln \frac{d - d_\mathrm{relaxed}}{0.1\,d_\mathrm{relaxed}}

which is zero at the 10 % limit and negative where the probe passes. The plain push-out is too convex for a secant
step, and its log is nearly straight. Each step is Illinois regula falsi on the scores of the two ends, aimed
0.4 ps past the root on the side of the farther end, so that two probes close the bracket from both sides under
1 ps. The search halves instead where an end has no score (the output never switched, or the delay was not above
the relaxed one), where the aim falls outside the bracket, and after two steps that did not halve the bracket.
A point whose output must stay always halves, because its score is nearly flat on both sides of the boundary (a
failing peak at about 1.62 V, a passing one at about -0.18 V), and a secant step there takes more probes than
halving (review K1).

Every probe starts from a snapshot. A deck first solves the DC state as a plain transient would, runs the
precondition once and stops 0.1 ns short of the old pair start, then sets the voltage of every internal node and
output at that time as the ``.ic`` of every probe (``alterparam`` of one parameter per node, then a ``reset``).
The probes then run from zero, with every input held at its last precondition level and the pair starting at
0.1 ns, so the quiet time before the pair is unchanged. The ``.ic`` of a node also clamps the operating point of
the precondition transient, so the clamps are first set from an ``.op``, which ignores them. A DC start alone
would be a different state: after the precondition the master feedback node of dfrtp_4 (``a_651_413#``) floats at
1.075 V, and at DC it sits at 1.8 V, which moved setup by 3 to 4 ps. The two ``reset`` calls cost about 0.1 s
each.

The loop runs in the deck's control block, written by lib/yowl/bisect_deck.tcl with its phases named
(``ph_relaxed``, ``ph_upper``, ``ph_lower``, ``ph_search``, ``ph_done``). The two pins of the pair are
piecewise-linear sources whose breakpoints are also held in control vectors (``pwl_clk``, ``pwl_d``); before each
probe the loop sets the four edge times and ``alter``\ s the sources from the vectors, so no probe needs a
``reset``, which re-expands the whole netlist. Each probe has its own window, which stops 1 ns after the later edge
ends (``::yowl::bisect::window``, worked out again in the deck by ``window_lines``). Every probe echoes its offset,
its verdict, the output at the start and end of the window, the delay or the extreme, its stop time, its end time
and a sentinel (``yowl_done p3_k7``). A point prints its probe count, and the runner requires every probe up to
that count, and the snapshot, to have its sentinel and to have ended at its own printed stop time. Then
lib/yowl/bisect.tcl audits each point: it applies the pass rule again to every probe's printed values, checks that
each probe's stop time is the one its offset gives, the relaxed probe as above, that the snapshot left the output
at the old rail at the start of every probe, that every passing offset lies above every failing one, and that the
reported result is the least passing offset with a failing one less than 1 ps below it. The rail share (10 %) and
the delay threshold (the kit's 50 %) come from ``::yowl::bisect::levels``, which the deck and the audit both call.
A disagreement stops the cell. The deck prints six digits, so a probe within print rounding of the 10 % limit
keeps the deck's own verdict, and the final bracket may print wider than 1 ps by the rounding of its two ends.

The quiet time before the pair is the same for every probe, because the result depends on it. After a D edge in the
last precondition phase an internal node of edfxtp_1 settles slowly, and its hold where Q must change moves by about
0.5 ps for each doubling of the quiet time (-107.35 ps at 0.6 ns, -108.35 ps at 2 ns, -109.86 ps at 16 ns, at 10 ps
slews). No affordable quiet time reaches a settled value, so we take 2 ns and keep the test that asks for more as a
listed miss (``bisect-quiet-1``).

Cases cover the states that change the result. Flop hold is bisected from both earlier Q levels, one keeping its
value and one that must change, and the larger hold is written. A history that moves another pin last can leave
the floating master or mux nodes elsewhere, so two tables take another history, and doc/accuracy.rst gives what
they moved:

.. list-table::
   :header-rows: 1

   * - Table
     - Added history
   * - dfrtp_4 RESET_B recovery
     - a clock edge while RESET_B is low, as in a power-on reset held across clock edges
   * - sdfxtp_1 SCE hold rise, both states, where Q must change
     - SCE falls last, so the mux turns to D just before the capture edge (a scan-capture cycle)

The same start for SCE hold fall (SCE rising last) moved no point by more than 0.9 ps, inside the 1 ps bracket of
the search, so those tables keep their earlier cases. Removal keeps its one case, because its clear gives the
larger removal.

DE of edfxtp_1 matters only while D differs from Q, so its cases hold D at either level against the other Q,
labelled with the state D or !D. A pulse width has one case per output edge. Cases of one label take the largest
value. Two labels split into groups of their own (``when "D"`` and ``when "!D"``) where they differ by more than 5 ps
anywhere, otherwise the largest is written under the constraint's own ``when``. RESET_B pulse width of dfrtp_4 splits
on CLK this way.

A pulse must reach its rail, so the shortest pulse probed is its full ramp plus a 1 ps flat top. Where the cell meets
that, the table holds the full-swing minimum (0.834 ns at 0.5 ns slew), as the kit's own pulse tables do, and the
report counts these points.

The grid starts from the kit's 3 by 3 constraint index (related pin slew by constrained pin slew; pulse widths use
the first axis only). The log-space centres of the grid cells are bisected as well and compared with bilinear lookup
of the tables that will be written, and a grid cell whose centre is more than 2.5 ps off has its edge midpoints
bisected and judged against 1.25 ps, by the same rule and code as the delay grid. Edge midpoints start 16 ps
either side of their bilinear estimate. In round 0 the edges of every cell are judged, whether its centre missed
or not, because the kit's first interval spans a factor of 50 in slew and curvature of opposite sign along the two
axes can cancel at the centre: dfrtp_4 D hold where Q must fall had its kit cell's centre 2.8 ps off and its edges 8
to 11 ps off (review K6). A cell whose centre passed gains only the axis whose edges miss. A pulse table has one
axis, so a centre that misses adds its row. The delay grid starts from 7 by 7 and stops after three rounds; a constraint table
starts from 3 by 3, one round behind, and stops after four. A pulse table has one axis, and its floor (the shortest
full-swing pulse, linear in slew) meets the cell's own minimum at a kink that each round narrows by about half, so it
stops after eight; a round there adds one or two points a case. After the last round, as for the delay grid, a
centre more than 5 ps off stops the cell, and centres between 2.5 and 5 ps are reported.

Probes use a 10 ps maximum step, a 0.5 fF load (the first load index of the output) and a window that ends 1 ns after
the later edge of the pair. ``bin/yowl verify finer`` checks the step, the snapshot and the search, so it shares
none of them: at the fixed points of tests/cases/finer_points.tcl it bisects every case again on the kit's own
netlist, replaying the whole precondition in every probe, with plain halving and a 1 ps step down to a 0.05 ps
bracket, starting 5 ps either side of the value in the written Liberty file. Both ends are probed first. A case whose
ends both pass lies more than 5 ps below the written value, one whose upper end fails lies more than 5 ps above it
and misses, and the largest case inside the bracket must lie within 5 ps of the written value. The cases are the
description's own, so the check replays both histories of a latch or clock gate table in decks of its own.

``bin/yowl verify histories CELL CONSTRAINT KIND RELATED CONSTRAINED`` bisects one point afresh from DC and from
each history of the table, with the finer check's settings and a bracket 25 ps either side of the written value,
and prints each beside the written value. It is not part of CI. tests/latch.test runs the same procedure on one
dlxtn_1 setup point. Because the finer check and ``verify histories`` replay only the histories that the
description holds, they cannot find a worse one that no case describes. The same procedure also takes histories
from its caller, and tests/full.test (``full-history-1`` to ``full-history-4``) holds dfrtp_4 recovery and
sdfxtp_1 SCE hold rise at four points to 5 ps of a bisection from the two added histories alone, with a bracket
50 ps either side of the written value.

Leakage
-------

Leakage is written for every reachable combination of the inputs and the stored value, with a ``when`` such as
``CLK&!D&RESET_B&Q`` (the inputs in the description's order, then the output that carries the stored value).
The cell description's ``leakage`` section names the stored value, a write sequence with ``@Q`` for its level, the
pins that move to their level first, an ``unreachable`` expression and every storage node with its level as a
function of the state. For dfrtp_4 it reads:

.. code-block:: tcl

   leakage {
       state Q
       write {init {CLK 0 D @Q RESET_B 1} phases {{CLK 1}}}
       order {CLK}
       unreachable {!RESET_B&Q}
       nodes {Q Q a_1108_47# Q a_1283_21# !Q a_761_289# (CLK&Q)|(!CLK&D) a_543_47# !((CLK&Q)|(!CLK&D))}
   }

Each state takes two ngspice runs. The first writes the state: the clock edge stores Q with D at its level, the
clock moves to the state's level, the other inputs follow, and after 2 ns every node of the cell is read. The second
holds the state's levels as DC sources and runs ``.op`` with ``.nodeset`` on every node from the first run's values
and gmin 1e-15. signoff's own ``.op`` at its configured gmin read 75 to 83 pW for dfrtp_4 states that are 17 to
29 pW at 1e-15, so the gmin conductances would outweigh the leakage. The leakage is the power of
every DC source, -V I summed over the supplies and the inputs. The storage nodes are read back after the write and
after ``.op``, and a node more than 10 % of VDD from the level its expression gives stops the cell, so a state that
the sequence did not reach is never written (review R7). States the ``unreachable`` expression selects (dfrtp_4 with
RESET_B low and Q high, dlxtn_1 with GATE_N low and D unlike Q, dlclkp_2 with CLK low and GCLK high) are not simulated and the build report lists them. cell_leakage_power is the mean of the
states. A transient average is never used, because stack nodes take hundreds of microseconds to settle (R2).

``bin/yowl verify leakage`` checks every state of the written Liberty file against a fresh ``.op`` on the kit's own
netlist, with ``.nodeset`` on the storage nodes only, at the levels the state gives, so it does not start from the
characterisation's node voltages. Each state must agree within 5 % or 1 pW, whichever is larger. The check also
requires the written states to be exactly the reachable ones and cell_leakage_power to be their mean.

Internal power
--------------

Internal power comes from the same transients as the delays. Each measured edge also integrates the current of
every supply above 0 V (VPWR and VPB) over its phase, from the related edge's start to one step before the next phase,
and the energy is -V times that charge, summed. On a rising output the load's C V2 comes off, because the supply
charges the load with it. The cell's leakage over the window comes off every edge; at about 20 pW over a few ns it
is below 1e-7 pJ, far under the energies of 1e-3 to 1e-1 pJ. An internal_power group on the output sits beside each
timing group, with the same related_pin, when and index, and with the energy of the same side state that the timing
group keeps, so rise_power and fall_power of CLK to Q are the slowest state's. Values are in pJ, the header's
capacitive_load_unit times voltage_unit squared, under a ``power_lut_template``.

An input's internal power is the energy of an edge that changes no output. Every reachable leakage state is written
as for leakage, and the input then moves to its other level and back, each edge with 1 ns to settle, at every slew of
the output's delay index. Not every state counts. A clock or an asynchronous control (the pins of the storage
group's clear and preset) counts in every state, and the other pins skip states where clear or preset is asserted,
since there the master fights the reset on every edge (17.3 to 17.6 fJ a CLK edge of dfrtp_4 against 6.5 to 11.3 fJ,
review P2). A data pin counts only where its edge moves a storage node by the description's expressions: while the
master is closed a D edge costs little, and its cost comes at the next clock edge, which no table holds (review P1).
The latch lists its D input inverter (``a_299_47#`` at ``!D``) among its nodes, so D counts in every state, and of
those only the closed ones (GATE_N high) leave Q still. The clock gate's GATE drives the latch's clocked inverter
directly, so it counts only where CLK is low, and CLK counts where it leaves GCLK still, which is where the latch holds 0.
The scan flop lists its mux output (``a_556_369#``) among its nodes, so D counts in the 16 states with SCE low and SCD
in the 16 with SCE high, whether the master is open or not. SCD's edge pair costs 24.5 to 25.3 fJ with CLK low and
9.3 to 9.9 fJ with CLK high at 10 ps slew, and the mean of 17.24 fJ is written. signoff's range for it leaves out the
states with CLK low, so that item stands in signoff/pending (doc/signoff_full.rst).
Of the states that count, those where every output stays within 10 % of one rail over both edges are kept, and the
input's rise_power and fall_power are their mean, with no ``when``. The supplies' energy is taken as for outputs, so
the charge the input source puts into the pin is not included, as it is the driver's.

dfxbp_1's two outputs switch on the same clock edge, and each run, with its own output loaded, draws the whole
event from the supplies (26.1 fJ for Q rising and 26.1 fJ for Q_N falling at 10 ps and 0.5 fF). A reader adds the
internal power of every output that switches, so CLK to Q_N names CLK to Q under ``shares_event``, and its
rise_power and fall_power keep only the energy above the row's lightest load, the part that Q_N's own load adds
(design review N3). The event's energy is then written once, on Q. signoff compares each output's energy with the
whole event of its own run, so its Q_N item stands in signoff/pending as a 'tool:' row, and full-energy-3 in
tests/full.test compares the sum of the two outputs with one run that loads both.

An output carries one internal_power group for each related pin and ``when``. The rise and fall arcs of dlclkp_2
each give one table of the group under when "GATE", each table on its own arc's index, since two groups under one
condition would leave a reader to guess how to combine them (review G6).

An output group holds the whole event, clock buffers included, as the kit's own tables do. A tool that adds the clock
pin's internal power on every clock edge, as OpenSTA does, counts the buffers twice when Q switches (review P3).

Tables file
-----------

build/tables/CELL.tcl is one Tcl dict, a section a line, whose keys are Liberty's names. lib/yowl/tables.tcl owns
it: it reads and writes the file, lib/yowl/tables_check.tcl and lib/yowl/tables_power.tcl hold its schema checks, and the writer and the checks
read it only through that module. A
file with a section missing, an unknown section, a value that is not a finite number or a table whose rows do not
match its indices is refused, whoever reads it.

The file ends with a line ``# sha256 HEX``, the SHA-256 of every byte above it, written last. Every reader goes
through ``::yowl::tables::read``, which refuses a file whose last line is not that line (a file cut at a line
boundary, or one from before the digest) or whose digest does not match its body (one changed digit). So a damaged
file is never written as a Liberty file, and ``characterise --arc`` never extends and seals one again. A refused
``write`` leaves the earlier Liberty file as it was, because the writer renames its output into place only after the
tables file has been read and checked. ``bin/yowl verify compare --undigested OLD NEW`` reads an OLD build from
before the digest, and only then.

.. list-table::
   :header-rows: 1

   * - Section
     - Filled by
     - Contents
   * - cell, area, storage, cell_attributes, pin_attributes
     - the cell description and the kit LEF
     - full cell name, area in um2, the ff or latch group (kind, names, clocked_on, next_state, clear) and any
       extra cell or pin attributes
   * - normalized_voltage
     - edge points
     - the output levels, as fractions of VDD, at which every waveform crossing is recorded
   * - pins
     - pin capacitance, then the outputs' limits from the timing groups
     - per pin: direction, capacitance, rise_capacitance, fall_capacitance, max_transition, clock; on outputs
       function, max_capacitance (the largest load index) and max_transition (the largest transition written)
   * - timing
     - edge points, refinement and side states
     - per arc name (for example ``CLK-Q``), a list of timing groups, each with pin, related_pin, timing_type,
       timing_sense, when, sdf_cond, index_1 (ns), index_2 (pF), tables and ecsm_waveform
   * - report
     - every kind
     - per arc, the characterisation report lines
   * - code_digest
     - characterisation
     - per arc and for the pins, the SHA-256 of the measurement code, the deck templates and the cell description
       that made it. A file whose digests differ was partly rewritten by ``--arc`` after a code change, and it is
       refused, because the cell must be characterised whole again
   * - leakage_power, cell_leakage_power
     - leakage
     - one ``{when W value V}`` per reachable state and their mean, in the header's leakage_power_unit (nW)
   * - internal_power
     - edge points and input toggles
     - per arc, one group for each timing group (pin, related_pin, when, index_1, index_2 and rise_power and
       fall_power in pJ), and under ``inputs`` one group per input pin on its slews alone

A timing group's ``tables`` holds cell_rise, rise_transition, cell_fall and fall_transition for a delay arc, or
rise_constraint and fall_constraint for a constraint (setup, hold, recovery, removal and min_pulse_width groups
sit on the constrained pin and may have one index). Its ``ecsm_waveform`` holds, under the name of the
transition table the waveforms belong to, one row per slew and one list of crossing times per load, in ns from
the input's 50 % point, one time per normalized voltage.

Pin capacitance is the charge drawn from the input source over its ramp (100 ps from 20 to 80 %, so 167 ps in all)
and 0.5 ns after it, divided by VDD, for each edge in every state of the other inputs. The larger of the rise and fall values is the capacitance.

Output waveforms
----------------

Every delay timing group carries its output waveforms in ECSM form, inside its rise_transition and
fall_transition groups. A group counts as a delay group when its tables file entry holds delay tables, whatever
its timing_type, so CLK to Q, RESET_B to Q, GATE_N to Q, D to Q and CLK to GCLK (combinational_rise and
combinational_fall) all carry them. Each transition table holds one ``ecsm_waveform ("N")`` group per index point,
N being the point's row-major number (slew index times the number of loads, plus the load index). Its index_1
holds the normalized voltages and its values the crossing times in ns from the input's 50 % crossing. For a fall
the times decrease along the index, because the voltages are listed in increasing order for both edges. The
dfrtp_4 CLK to Q fall at slew 0.01 ns and load 0.5 fF, for example, is point 0:

.. code-block:: text

    fall_transition ("del_dfrtp_4_7x7") {
        ...
        ecsm_waveform ("0") {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.3172793, 0.3120723, 0.3054293, 0.2993483, 0.2933543, 0.2873473, ...");
        }

The voltages come from the tables file's normalized_voltage, and the header declares them once, in the
lu_table_template ``ecsm_voltage_11`` whose variable_1 is normalized_voltage. The ECSM group's only argument is
its point, so the group cannot name the template the way an NLDM table does. A reader finds it as the one
template of the library with that variable, whose voltages must increase strictly and lie between 0 and 1 (fractions
of VDD), and every group's index_1 must equal it. OpenSTA 3.1.0 and Yosys 0.69 read
the groups with no warning (OpenSTA has no ECSM delay calculation and passes over them), so the waveforms stay in
the Liberty file and no companion file is written. They make the CI library three times larger (138402 to 421045
bytes, and the six-cell library 217231 to 591330 bytes, in the build of this change).

Before a cell is written, lib/yowl/liberty_ecsm.tcl checks every waveform against its own tables, on the numbers
as they will be printed (seven significant digits):

- the crossing at the header's output threshold (0.5) equals the cell_rise or cell_fall entry, within one unit in
  the last printed digit;
- the crossings at the slew thresholds (0.2 and 0.8), divided by slew_derate_from_library, span the transition
  entry, within half a printed digit of each of the three numbers;
- the times run with the edge along the voltages (an equal time passes, a time that goes back fails);
- every transition table of a delay group has a waveform for every point, and no other group has any.

The tables check also requires one time per voltage and the voltages to increase strictly. A cell that fails is
not written, the earlier file stays, and the message names the cell, arc, when, edge and point.

Since these checks read the tables file, damage done as the groups are printed gets past them. Two faults of
signoff/yowl.toml plant such damage: dfrtp_4 written with its rise and fall waveforms swapped, and every
ecsm_waveform index_1 written from 0.95 down to 0.05. Each writes dfrtp_4, merges and runs ``bin/yowl verify unseen
sky130_fd_sc_hd__dfrtp_4 --arc CLK-Q``, which reads the library. The swap is caught by its ``MISS`` lines on the
waveform tables, and the reversed list by the reader's index rule on the first waveform group, before any run.

Checks
------

``signoff run`` reads the library with OpenSTA and Yosys, compares it with the kit's tables, and simulates delays,
slews and capacitance again. Our own gates cover what it does not judge. ``bin/yowl verify histogram`` reads
signoff's models/reference.tt.csv and prints the kit error of each arc class, and its gate judges each delay arc class
(clock to output, reset, latch, gating) on its own, and every clock edge arc of every cell together (the flops'
CLK to Q and the latch's GATE_N to Q): the median over the entries at the kit's own index points, which refinement
cannot move, must be within the specification's 25 %. ``bin/yowl verify unseen`` runs
ngspice afresh on the kit's own netlist at the points of tests/cases/unseen_points.tcl (one point in every pair of
kit intervals, at one third or two thirds of each in log space, never simulated during characterisation) and compares
delays, slews and every waveform crossing with bilinear lookup of the written tables. Delays, slews and the
waveform crossings are all read from the written Liberty file with the Liberty reader (lib/yowl/reader_ecsm.tcl
finds each point's ecsm_waveform group by its number and the voltages in the template), so the gate judges what
the library holds. The reader refuses a group that is missing, repeated, garbled or on another voltage list than
the template, and a run that judges no waveform fails. Every result line starts with ``pass`` or ``MISS``, so the
prefix ``MISS dfrtp_4 CLK-Q`` appears only when that arc misses. Its windows and steps come from the written
table. The step is half of a twentieth of the table's transition at that point, and the window after the edge is
1.5 times the table's delay plus six transitions and 0.3 ns, so that a table wrong by far more than the bound still
gives a complete run and the gate reports the error rather than a window failure.

When the constraint method changes, ``bin/yowl verify compare OLD NEW`` holds the constraint tables of two builds'
tables files to each other. Each table of one is looked up bilinearly at every index point of the other, within
1 ps where the two grids share a point and 5 ps elsewhere, and a group or table kind that only one build has is an
error. It is not part of CI, because CI keeps no earlier build; doc/accuracy.rst gives its last result.
