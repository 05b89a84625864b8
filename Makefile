# SERAC: every view of every cell.
#   make         all views (GDS, LEF, extraction) of every cell
#   make test    unit tests, the schematic loop case, then signoff run signoff/serac.toml
# Each Magic step runs in batch mode with stdin from /dev/null; every script exits 1 on an error.

SHELL     := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2)
endif
export PDK_ROOT
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC     := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH     ?= tclsh

CELLS     := serac_stinv_r0p25_1 serac_stinv_r1_1 serac_stinv_r4_1
LAYOUT    := $(wildcard layout/*.tcl)

GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef)
PEX       := $(CELLS:%=build/pex/%.spice)

.PHONY: all views gds lef pex mag test unit check-centre signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: views

views: gds lef pex

gds: $(GDS)
lef: $(LEF)
pex: $(PEX)

build/gds/%.gds: cells/$$*/$$*.mag scripts/magic/gds.tcl scripts/magic/magcheck.tcl
	@mkdir -p $(@D)
	CELL=$* $(MAGIC) scripts/magic/gds.tcl </dev/null >build/gds/$*.magic.log 2>&1 || { cat build/gds/$*.magic.log; exit 1; }

build/lef/%.lef: cells/$$*/$$*.mag scripts/magic/lef.tcl scripts/magic/magcheck.tcl
	@mkdir -p $(@D)
	CELL=$* $(MAGIC) scripts/magic/lef.tcl </dev/null >build/lef/$*.magic.log 2>&1 || { cat build/lef/$*.magic.log; exit 1; }

build/pex/%.spice: cells/$$*/$$*.mag scripts/magic/pex.tcl scripts/magic/magcheck.tcl
	@mkdir -p $(@D)
	CELL=$* $(MAGIC) scripts/magic/pex.tcl </dev/null >build/pex/$*.magic.log 2>&1 || { cat build/pex/$*.magic.log; exit 1; }

# Layout sources: each cell's draw.tcl writes its .mag, which is committed.
# Run after changing the template or a draw.tcl; a unit test compares the committed .mag with a fresh draw.
mag:
	@mkdir -p build
	for c in $(CELLS); do \
	  CELL=$$c $(MAGIC) cells/$$c/draw.tcl </dev/null >/dev/null 2>build/draw.$$c.err || { cat build/draw.$$c.err; exit 1; }; \
	done

# Each step prints its own wall and CPU time (user + sys, children included).
STEPTIME = TIMEFORMAT="time $@: %R s wall, %U s user, %S s sys"; time

test: unit check-centre signoff

unit: views
	@$(STEPTIME) $(TCLSH) tests/unit/all.tcl

# Schematic loop of each Schmitt cell at tt, ss and ff; fails if the r1 loop is off VDD/2 by
# more than 20 mV at tt (tests/cases/stinv_loop.sp).
check-centre:
	@$(STEPTIME) $(TCLSH) tests/cases/run_loop.tcl tt ss ff

signoff: views
	@$(STEPTIME) signoff run signoff/serac.toml

clean:
	rm -rf build
