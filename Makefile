# YOWL library build and checks

YOWL    := bin/yowl
TCLSH   := tclsh
SIGNOFF := signoff
LIBNAME := yowl_tt_025C_1v80
PREFIX  := sky130_fd_sc_hd__

CI_CELLS := $(PREFIX)dfrtp_4 $(PREFIX)edfxtp_1 $(PREFIX)dlxtn_1 $(PREFIX)dlclkp_2
CELLS    := $(CI_CELLS) $(PREFIX)sdfxtp_1 $(PREFIX)dfxbp_1

KIT_STAMP  := build/kit/stamp
KIT_CELLS  := build/kit/cells
CI_LIB     := build/lib/ci/$(LIBNAME).lib
FULL_LIB   := build/lib/full/$(LIBNAME).lib
FULL_REFERENCE := build/signoff/yowl-full/models/reference.tt.csv
TEMPLATES  := $(wildcard templates/*.sp)

# The code each stage runs, so that editing one stage reruns only what follows it. A file that
# no other list names counts as measurement code, so a new measurement kind is never left out.
CODE        := $(wildcard lib/yowl/*.tcl) $(YOWL)
PACKAGE     := lib/yowl/yowl.tcl lib/yowl/pkgIndex.tcl lib/yowl/util.tcl $(YOWL)
KIT_ONLY    := lib/yowl/kit.tcl lib/yowl/liberty_reader.tcl lib/yowl/liberty_header.tcl lib/yowl/models.tcl
WRITER_ONLY := lib/yowl/liberty.tcl lib/yowl/liberty_ecsm.tcl
MERGE_ONLY  := lib/yowl/merge.tcl
CHECK_ONLY  := $(wildcard lib/yowl/verify*.tcl) lib/yowl/reader_ecsm.tcl
KIT_CODE     := $(PACKAGE) $(KIT_ONLY)
MEASURE_CODE := $(filter-out $(KIT_ONLY) $(WRITER_ONLY) $(MERGE_ONLY) $(CHECK_ONLY),$(CODE))
WRITER_CODE  := $(PACKAGE) lib/yowl/tables.tcl lib/yowl/tables_check.tcl lib/yowl/tables_power.tcl $(WRITER_ONLY)
MERGE_CODE   := $(PACKAGE) $(MERGE_ONLY)

cell_tables = $(patsubst %,build/tables/%.tcl,$(1))
cell_libs = $(patsubst %,build/lib/cells/%.lib,$(1))

.DEFAULT_GOAL := lib
.PHONY: kit tables cells ci-lib lib merge-ci merge-full verify-ci signoff unit test clean
.DELETE_ON_ERROR:

# characterise runs its own ngspice worker pool, so make runs one job at a time
.NOTPARALLEL:

# kit facts and netlist copies
kit: $(KIT_STAMP)

# The cell list is kept in a file that changes only with CELLS, so adding a cell reruns the
# kit reader. It is written while the Makefile is read, not by a rule, because make -n would
# take a rule that always runs as a change and list every stage after it. A dry run leaves it alone.
ifeq ($(findstring n,$(firstword -$(MAKEFLAGS))),)
$(shell mkdir -p $(dir $(KIT_CELLS)) && (echo '$(CELLS)' | cmp -s - $(KIT_CELLS) || echo '$(CELLS)' > $(KIT_CELLS)))
endif

$(KIT_CELLS):
	@mkdir -p $(@D) && echo '$(CELLS)' > $@

$(KIT_STAMP): $(KIT_CELLS) $(KIT_CODE)
	$(YOWL) kit $(CELLS)
	touch $@

# per-cell tables, then per-cell Liberty; a tables file is never removed as an intermediate
tables: $(call cell_tables,$(CELLS))

.PRECIOUS: build/tables/%.tcl

build/tables/$(PREFIX)%.tcl: cells/%.tcl $(TEMPLATES) $(MEASURE_CODE) $(KIT_STAMP)
	$(YOWL) characterise $(PREFIX)$*

cells: $(call cell_libs,$(CELLS))

build/lib/cells/$(PREFIX)%.lib: build/tables/$(PREFIX)%.tcl $(WRITER_CODE) $(KIT_STAMP)
	$(YOWL) write $(PREFIX)$*

# merged libraries
ci-lib: $(CI_LIB)

$(CI_LIB): $(call cell_libs,$(CI_CELLS)) $(MERGE_CODE)
	$(YOWL) merge $@ $(LIBNAME) $(call cell_libs,$(CI_CELLS))

lib: $(FULL_LIB)

$(FULL_LIB): $(call cell_libs,$(CELLS)) $(MERGE_CODE)
	$(YOWL) merge $@ $(LIBNAME) $(call cell_libs,$(CELLS))

# merge what is built without characterising again, for the fault builds
merge-ci:
	$(YOWL) merge $(CI_LIB) $(LIBNAME) $(call cell_libs,$(CI_CELLS))

merge-full:
	$(YOWL) merge $(FULL_LIB) $(LIBNAME) $(call cell_libs,$(CELLS))

# Accuracy gates on the CI sample. The fresh-run gates come first, so the swapped-waveform fault
# of signoff finds their runs in the cache; the kit histogram reads the CSV that signoff writes.
verify-ci: ci-lib
	$(YOWL) verify unseen $(CI_CELLS)
	$(YOWL) verify finer $(CI_CELLS)
	$(YOWL) verify leakage $(CI_CELLS)

# the whole library: signoff, then our own gates and the tests of the cells CI leaves out
signoff: lib
	$(SIGNOFF) run signoff/yowl-full.toml
	$(YOWL) verify histogram $(FULL_REFERENCE)
	$(YOWL) verify unseen $(CELLS)
	$(YOWL) verify finer $(CELLS)
	$(YOWL) verify leakage $(CELLS)
	$(TCLSH) tests/all.tcl full

unit:
	$(TCLSH) tests/all.tcl unit

# the CI job
test:
	$(TCLSH) tests/all.tcl unit
	$(MAKE) ci-lib
	$(MAKE) verify-ci
	$(SIGNOFF) run signoff/yowl.toml
	$(YOWL) verify histogram
	$(YOWL) verify pending signoff/pending
	$(TCLSH) tests/all.tcl gates

clean:
	rm -rf build

