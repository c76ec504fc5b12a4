# YOWL library build and checks

YOWL    := bin/yowl
TCLSH   := tclsh
SIGNOFF := signoff
LIBNAME := yowl_tt_025C_1v80
PREFIX  := sky130_fd_sc_hd__

CI_CELLS := $(PREFIX)dfrtp_4 $(PREFIX)edfxtp_1
CELLS    := $(CI_CELLS)

KIT_STAMP  := build/kit/stamp
KIT_CELLS  := build/kit/cells
CI_LIB     := build/lib/ci/$(LIBNAME).lib
FULL_LIB   := build/lib/full/$(LIBNAME).lib
PACKAGE    := $(wildcard lib/yowl/*.tcl)
TEMPLATES  := $(wildcard templates/*.sp)

cell_libs = $(patsubst %,build/lib/cells/%.lib,$(1))

.DEFAULT_GOAL := lib
.PHONY: kit cells ci-lib lib merge-ci merge-full verify-ci signoff unit test clean FORCE
.DELETE_ON_ERROR:

# characterise runs its own ngspice worker pool, so make runs one job at a time
.NOTPARALLEL:

# kit facts and netlist copies
kit: $(KIT_STAMP)

# The cell list is kept in a file that changes only with CELLS, so adding a cell
# reruns the kit reader without touching it on every make.
$(KIT_CELLS): FORCE
	@mkdir -p $(@D)
	@echo '$(CELLS)' | cmp -s - $@ || echo '$(CELLS)' > $@

$(KIT_STAMP): $(KIT_CELLS) $(PACKAGE) $(YOWL)
	$(YOWL) kit $(CELLS)
	touch $@

# per-cell Liberty
cells: $(call cell_libs,$(CELLS))

build/lib/cells/$(PREFIX)%.lib: cells/%.tcl $(TEMPLATES) $(PACKAGE) $(YOWL) $(KIT_STAMP)
	$(YOWL) characterise $(PREFIX)$*

# merged libraries
ci-lib: $(CI_LIB)

$(CI_LIB): $(call cell_libs,$(CI_CELLS))
	$(YOWL) merge $@ $(LIBNAME) $^

lib: $(FULL_LIB)

$(FULL_LIB): $(call cell_libs,$(CELLS))
	$(YOWL) merge $@ $(LIBNAME) $^

# merge what is built without characterising again, for the fault builds
merge-ci:
	$(YOWL) merge $(CI_LIB) $(LIBNAME) $(call cell_libs,$(CI_CELLS))

merge-full:
	$(YOWL) merge $(FULL_LIB) $(LIBNAME) $(call cell_libs,$(CELLS))

# accuracy gates on the CI sample
verify-ci:
	$(YOWL) verify histogram
	$(YOWL) verify unseen $(CI_CELLS)

signoff: lib
	$(SIGNOFF) run signoff/yowl-full.toml

unit:
	$(TCLSH) tests/all.tcl unit

# the CI job
test:
	$(TCLSH) tests/all.tcl unit
	$(MAKE) ci-lib
	$(SIGNOFF) run signoff/yowl.toml
	$(MAKE) verify-ci
	$(YOWL) verify pending signoff/pending
	$(TCLSH) tests/all.tcl gates

clean:
	rm -rf build

FORCE:
