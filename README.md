# YOWL

YOWL (Your Own Waveform Library) characterises sequential cells of sky130_fd_sc_hd at the typical
corner (tt, 1.80 V, 25 C) and writes a Liberty library, yowl_tt_025C_1v80. Every value in it comes
from our own ngspice runs on the kit's SPICE netlists. The characteriser is written in Tcl 8.6. It
renders SPICE decks from templates, runs them in ngspice in batch mode, caches each run under the
SHA-256 of its deck text, and writes one tables file per cell. A separate stage writes each tables
file as a one-cell Liberty file, and make merges those into the library.

The library is being built up in steps. The current build characterises the flops sky130_fd_sc_hd__dfrtp_4,
sky130_fd_sc_hd__edfxtp_1, the scan flop sky130_fd_sc_hd__sdfxtp_1 and sky130_fd_sc_hd__dfxbp_1 (with Q and Q_N),
the latch sky130_fd_sc_hd__dlxtn_1 and the integrated clock gate sky130_fd_sc_hd__dlclkp_2 with their delay arcs, pin capacitance, constraints (setup, hold, recovery, removal,
pulse width and the clock gating checks, found by a search inside ngspice whose probes start from one snapshot of
the precondition), state-dependent leakage and internal power. Every delay arc carries its output voltage waveforms
as ECSM groups (`ecsm_waveform`), the crossing times at eleven fractions of VDD for every slew and load, inside its
transition tables (doc/design.rst, Output waveforms). The clock gate carries the clock_gate pin
attributes that Yosys needs to take it as a clock gate. Everything of the specification
that is not built yet stands in the pending list, signoff/pending, one row each with its reason.

## Running it

| Command | What it does |
|---|---|
| `make lib` | the main job, which writes build/lib/full/yowl_tt_025C_1v80.lib from all six cells |
| `make test` | the CI job: unit tests, the CI sample library, our gates that run ngspice afresh, `signoff run signoff/yowl.toml`, the kit histogram, the pending-list check and the gate tests |

CI builds a sample of four cells (dfrtp_4, edfxtp_1, dlxtn_1 and dlclkp_2), because all six take about an hour
cold on our 8-core machines (doc/signoff_full.rst). `make signoff` builds the full library, runs
`signoff run signoff/yowl-full.toml` on it, then our accuracy gates on all six cells and
`tclsh tests/all.tcl full`. `make clean` removes build/.

The sign-off command is `signoff`. Its last line decides, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Tools

| Tool | Notes |
|---|---|
| ngspice 45 | from the machine image, because Debian serves ngspice 44 only; bin/yowl refuses any other version |
| OpenSTA (`sta`) | from the machine image |
| Yosys | from the machine image |
| `signoff` | the project's sign-off command, from the machine image |
| tclsh 8.6 with tcllib | Debian packages tcl8.6 and tcllib (tcllib supplies `sha256`) |
| GNU make, GNU patch | Debian packages |

.ci/run installs the Debian packages and fails if any of ngspice, sta, yosys or signoff is missing
from PATH. The next release adds Magic for layout extraction.

The kit is read from $PDK_ROOT/sky130A. We read its tt Liberty header for units, thresholds and
index ranges, and copy each cell's netlist from its SPICE file into build/netlists/, so every
deck carries the netlist text inline. The models are loaded from libs.tech/combined/sky130.lib.spice.

## Repository layout

| Path | Contents |
|---|---|
| bin/yowl | the command line, with one subcommand per stage (`kit`, `characterise`, `write`, `merge`, `verify`, `interp`) |
| lib/yowl/ | the Tcl package `yowl` |
| cells/ | one description per cell: pins, storage group, arcs and side states |
| templates/ | SPICE deck templates, one per kind of measurement |
| signoff/ | yowl.toml (CI sample), yowl-full.toml (every cell), yowl.limits.toml (locked copy, never edited) and pending |
| tests/ | tcltest suites (`tclsh tests/all.tcl unit`), with our own inputs in tests/cases/ and deliberate test bugs in tests/faults/. Files taken from elsewhere would go in tests/fixtures/, but no test uses one yet |
| doc/ | design notes (design.rst), the design review (design_review.rst), the accuracy report of the CI sample (accuracy.rst) and the sign-off and cost of the whole library (signoff_full.rst) |
| .ci/run | installs what CI uses and runs `make test` |
| build/ | everything generated (never committed) |

## Tests and the pending list

Each tests/NAME.test runs alone with `tclsh tests/NAME.test`. `tclsh tests/all.tcl unit` runs every
file but gates.test and full.test in its own tclsh, `tclsh tests/all.tcl gates` runs gates.test, and
`tclsh tests/all.tcl full` runs full.test, which needs the full library. A file that
crashes, exits non-zero or prints no tcltest summary counts as a failure, and skipped tests are named
but not counted as passed. A known miss is a test with the constraint `listedMiss`. The runner
switches that constraint on and reports the outcome under "listed misses" without failing.

In signoff/pending, rows keyed yowl or yowl-full are judged by `signoff`, and the other rows are our
own. An accuracy gate (the kit median, the unseen points and the timed path) must never stand on the
list, and `bin/yowl verify pending signoff/pending` fails CI when one does.
