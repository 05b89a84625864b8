# SERAC: every view of every cell, and the column slice block.
#   make         all views of every cell: GDS, LEF, Magic's extraction, Liberty and Verilog, then
#                the routed column slice block (make block)
#   make lib     Liberty (and the extraction and characterisation it needs)
#   make block   the column slice through ORFS (block/), all flow output under build/block/
#   make test    unit tests, the schematic loop case, the second-run case, the arcs' second run, the
#                Liberty read by Yosys and OpenSTA (check-libtools), the load index check, the block's
#                own checks and the power-grid check's cases, then signoff run signoff/serac.toml, then
#                the counting bench's and the toggle bit's energy figures against hand calculations
#                (make check-count)
#   make case-count-ff, make check-count-charge, make -j2 case-count-full   one-off runs of the
#                counting bench outside signoff (not part of make test; see their rules)
# Each Magic step runs in batch mode with stdin from /dev/null; every script exits 1 on an error.

SHELL     := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2)
endif
export PDK_ROOT
NPROC     := $(shell nproc)
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC     := magic -dnull -noconsole -rcfile $(MAGICRC)
# The characterisation's jobs (char/char.tcl) read no layout: Magic starts without the kit's
# technology, 0.08 to 0.12 s of CPU a start against 0.31 to 0.41 s with $(MAGICRC) (three starts
# each, 2026-12-23), in 224 jobs a build of six cells at two corners.
CHARMAGIC := magic -dnull -noconsole -rcfile /dev/null
TCLSH     ?= tclsh

# Combinational cells (char/jobs.tcl) and flip-flops (char/seq.tcl) are characterised apart.
COMB_CELLS := serac_stinv_r0p25_1 serac_stinv_r1_1 serac_stinv_r4_1
FF_CELLS   := serac_tcnt_1
# Cells whose arcs cell.tcl lists one table at a time (char/arcs.tcl): each names its tables, its
# pulse widths and, for a tri-state output, the job of its capacitance with the driver off.
ARC_CELLS  := serac_hitlatch_1 serac_tbuf_2
# CONS_: its setup and hold jobs (2 x 2 tables by bisection, as the toggle bit's recovery and removal).
TABLES_serac_tbuf_2 := a_rise a_fall en_rise en_fall dis_rise dis_fall
PULSES_serac_tbuf_2 :=
CONS_serac_tbuf_2   :=
OFFCAP_serac_tbuf_2 := offcap
TABLES_serac_hitlatch_1 := preset clear release
PULSES_serac_hitlatch_1 := mpw_hit_n mpw_rst
CONS_serac_hitlatch_1   := setup hold
OFFCAP_serac_hitlatch_1 :=
CELLS     := $(COMB_CELLS) $(FF_CELLS) $(ARC_CELLS)
CORNERS   := typ_1p20V_25C slow_1p08V_125C
ROWS      := 1 2 3 4 5 6 7
LAYOUT    := $(wildcard layout/*.tcl)

GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef)
PEX       := $(CELLS:%=build/pex/%.spice)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS      := $(foreach k,$(CORNERS),$(CELLS:%=build/lib/$k/%.lib))
VERILOG   := $(CELLS:%=build/verilog/%.v)
COMB_DATASHEETS := $(COMB_CELLS:%=build/datasheets/%.md)
# Flip-flops, latches and tri-state drivers: Markdown only, from their Liberty and the kit's.
FF_DATASHEETS   := $(FF_CELLS:%=build/datasheets/%.md) $(ARC_CELLS:%=build/datasheets/%.md)
DATASHEETS := $(COMB_DATASHEETS) $(FF_DATASHEETS)

# The column slice block (block/): ORFS writes everything under BLOCK_WORK.
BLOCK_WORK    := build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/serac_slice/base
BLOCK_FINAL   := $(addprefix $(BLOCK_RESULTS)/6_final.,odb gds def v)
BLOCK_SRC     := block/serac_slice.v block/constraint.sdc block/config.mk block/pdn.tcl block/dont_touch.tcl \
                 block/check_pg.tcl

.PHONY: all views gds lef pex extracted lib verilog char-runs block mag test unit check-centre \
        check-second check-block datasheets signoff clean case-count-ff check-count-charge check-count \
        check-arcs check-pg-cases check-libtools check-loadindex case-count-full case-count-full-tt \
        case-count-full-ss case-count-full-ff
.DELETE_ON_ERROR:
# Keep every built file, the characteriser's intermediate results too (dc.dict).
.SECONDARY:
.SECONDEXPANSION:

all: views lib verilog datasheets block

views: gds lef pex

gds: $(GDS)
lef: $(LEF)
pex: $(PEX)
extracted: $(EXTRACTED)
lib: $(LIBS) char-runs
verilog: $(VERILOG)
datasheets: $(DATASHEETS)

build/gds/%.gds: cells/$$*/$$*.mag scripts/magic/gds.tcl scripts/magic/magcheck.tcl
	@mkdir -p $(@D)
	CELL=$* $(MAGIC) scripts/magic/gds.tcl </dev/null >build/gds/$*.magic.log 2>&1 || { cat build/gds/$*.magic.log; exit 1; }

build/lef/%.lef: cells/$$*/$$*.mag scripts/magic/lef.tcl scripts/magic/lefcuts.tcl scripts/magic/magcheck.tcl
	@mkdir -p $(@D)
	CELL=$* $(MAGIC) scripts/magic/lef.tcl </dev/null >build/lef/$*.magic.log 2>&1 || { cat build/lef/$*.magic.log; exit 1; }

build/pex/%.spice: cells/$$*/$$*.mag scripts/magic/pex.tcl scripts/magic/magcheck.tcl
	@mkdir -p $(@D)
	CELL=$* $(MAGIC) scripts/magic/pex.tcl </dev/null >build/pex/$*.magic.log 2>&1 || { cat build/pex/$*.magic.log; exit 1; }

# signoff extract writes every cell's netlist at once (build/extracted/CELL.spice), the netlist
# that the characteriser simulates. One rule with all of them as its grouped targets, run once;
# never once per job (a second extract at the same time stops on signoff's lock, and each extract
# rewrites every netlist), and never from a phony target, so that a netlist changed after
# extraction is characterised as it is (design review of plan steps 2 and 3, finding S4).
$(EXTRACTED) &: $(GDS) $(foreach c,$(CELLS),cells/$c/$c.cdl)
	@mkdir -p build/extracted
	signoff extract signoff/serac.toml >build/extracted/extract.log 2>&1 || { cat build/extracted/extract.log; exit 1; }

# Characterisation (char/): one Magic job a run folder, one ngspice process a job, one thread a
# run. A job's stem is CELL/CORNER; its log is the run folder's name + .log and its CPU time
# (user and sys seconds, Magic and ngspice together) the run folder's name + .cpu.
cellof   = $(word 1,$(subst /, ,$1))
cornerof = $(word 2,$(subst /, ,$1))
CHARSRC  := char/char.tcl char/jobs.tcl char/seq.tcl char/arcs.tcl char/setup.tcl char/spice.tcl \
            char/thresholds.tcl scripts/cell.tcl
define charjob
	@mkdir -p $(@D)
	@echo "char: $1 $(call cellof,$*) $(call cornerof,$*) $2$3"
	@TIMEFORMAT='%U %S'; { time JOB=$1 ROW=$2 KIND=$3 CELL=$(call cellof,$*) CORNER=$(call cornerof,$*) \
	    $(CHARMAGIC) char/char.tcl </dev/null >$(@D).log 2>&1; } 2>$(@D).cpu || { cat $(@D).log; exit 1; }
endef

build/char/%/dc/dc.dict: build/extracted/$$(call cellof,$$*).spice cells/$$(call cellof,$$*)/cell.tcl \
                         char/dc.sp $(CHARSRC)
	$(call charjob,dc,)

# Row N of the 7 x 7 tables: input slew N of index_1, the seven loads of index_2 in one run.
define rowrule
build/char/%/row$1/row.dict: build/char/%/dc/dc.dict char/row.sp
	$$(call charjob,row,$1)
endef
$(foreach r,$(ROWS),$(eval $(call rowrule,$r)))

# A flip-flop's jobs (char/seq.tcl): leakage in each state, then a clock row and a clear row for
# each input slew of the grid, which read the mean leakage, and one job for each constraint kind.
SEQ_KINDS := recovery removal mpw_clk_high mpw_clk_low mpw_clear
build/char/%/leak/leak.dict: build/extracted/$$(call cellof,$$*).spice cells/$$(call cellof,$$*)/cell.tcl $(CHARSRC)
	$(call charjob,leak,,)

define seqrowrule
build/char/%/clk$1/row.dict: build/char/%/leak/leak.dict
	$$(call charjob,clk,$1,)
build/char/%/clr$1/row.dict: build/char/%/leak/leak.dict
	$$(call charjob,clr,$1,)
endef
$(foreach r,$(ROWS),$(eval $(call seqrowrule,$r)))

define seqconsrule
build/char/%/$1/cons.dict: build/extracted/$$$$(call cellof,$$$$*).spice cells/$$$$(call cellof,$$$$*)/cell.tcl $(CHARSRC)
	$$(call charjob,cons,,$1)
endef
$(foreach k,$(SEQ_KINDS),$(eval $(call seqconsrule,$k)))

# A latch's or tri-state driver's jobs (char/arcs.tcl): leakage (the rule above), one row job for
# each table and input slew, one job for each pulse width, one for each setup or hold (JOB=cons
# NAME=...), and the off capacitance.
define arcjob
	@mkdir -p $(@D)
	@echo "char: $1 $4 $5 $3$2"
	@TIMEFORMAT='%U %S'; { time JOB=$1 ROW=$2 NAME=$3 CELL=$4 CORNER=$5 \
	    $(CHARMAGIC) char/char.tcl </dev/null >$(@D).log 2>&1; } 2>$(@D).cpu || { cat $(@D).log; exit 1; }
endef
define arctablerule
build/char/$1/$2/$3$4/row.dict: build/char/$1/$2/leak/leak.dict
	$$(call arcjob,table,$4,$3,$1,$2)
endef
define arcpulserule
build/char/$1/$2/$3/pulse.dict: build/extracted/$1.spice cells/$1/cell.tcl $(CHARSRC) char/arcs.tcl
	$$(call arcjob,pulse,,$3,$1,$2)
endef
define arcconsrule
build/char/$1/$2/$3/cons.dict: build/extracted/$1.spice cells/$1/cell.tcl $(CHARSRC) char/arcs.tcl
	$$(call arcjob,cons,,$3,$1,$2)
endef
define arcoffcaprule
build/char/$1/$2/offcap/offcap.dict: build/extracted/$1.spice cells/$1/cell.tcl $(CHARSRC) char/arcs.tcl
	$$(call arcjob,offcap,,,$1,$2)
endef
$(foreach c,$(ARC_CELLS),$(foreach k,$(CORNERS),\
  $(foreach t,$(TABLES_$c),$(foreach r,$(ROWS),$(eval $(call arctablerule,$c,$k,$t,$r))))\
  $(foreach u,$(PULSES_$c),$(eval $(call arcpulserule,$c,$k,$u)))\
  $(foreach u,$(CONS_$c),$(eval $(call arcconsrule,$c,$k,$u)))\
  $(if $(OFFCAP_$c),$(eval $(call arcoffcaprule,$c,$k)))))
arcjobs = build/char/$1/$2/leak/leak.dict $(foreach t,$(TABLES_$1),$(ROWS:%=build/char/$1/$2/$t%/row.dict)) \
          $(PULSES_$1:%=build/char/$1/$2/%/pulse.dict) $(CONS_$1:%=build/char/$1/$2/%/cons.dict) \
          $(if $(OFFCAP_$1),build/char/$1/$2/offcap/offcap.dict)
ARC_LIBS  := $(foreach k,$(CORNERS),$(ARC_CELLS:%=build/lib/$k/%.lib))
$(ARC_LIBS): build/lib/%.lib: $$(call arcjobs,$$(call libcell,$$*),$$(call libcorner,$$*)) \
                              char/write_lib.tcl char/liberty.tcl char/libff.tcl char/libgen.tcl
	@mkdir -p $(@D)
	CELL=$(call libcell,$*) CORNER=$(call libcorner,$*) OUT=$(@D) $(MAGIC) char/write_lib.tcl </dev/null \
	    >$(@D)/$(notdir $*).log 2>&1 || { cat $(@D)/$(notdir $*).log; exit 1; }

# Liberty of one cell at one corner (stem CORNER/CELL), from its dc and row results, or a
# flip-flop's from its leak, clk, clr and constraint results.
libcell   = $(notdir $1)
libcorner = $(patsubst %/,%,$(dir $1))
COMB_LIBS := $(foreach k,$(CORNERS),$(COMB_CELLS:%=build/lib/$k/%.lib))
FF_LIBS   := $(foreach k,$(CORNERS),$(FF_CELLS:%=build/lib/$k/%.lib))
$(FF_LIBS): build/lib/%.lib: $$(foreach j,leak/leak $(ROWS:%=clk%/row) $(ROWS:%=clr%/row) $(SEQ_KINDS:%=%/cons),\
                               build/char/$$(call libcell,$$*)/$$(call libcorner,$$*)/$$j.dict) \
                             char/write_lib.tcl char/liberty.tcl char/libff.tcl
	@mkdir -p $(@D)
	CELL=$(call libcell,$*) CORNER=$(call libcorner,$*) OUT=$(@D) $(MAGIC) char/write_lib.tcl </dev/null \
	    >$(@D)/$(notdir $*).log 2>&1 || { cat $(@D)/$(notdir $*).log; exit 1; }

$(COMB_LIBS): build/lib/%.lib: $$(foreach r,$(ROWS),build/char/$$(call libcell,$$*)/$$(call libcorner,$$*)/row$$r/row.dict) \
                 char/write_lib.tcl char/liberty.tcl
	@mkdir -p $(@D)
	CELL=$(call libcell,$*) CORNER=$(call libcorner,$*) OUT=$(@D) $(MAGIC) char/write_lib.tcl </dev/null \
	    >$(@D)/$(notdir $*).log 2>&1 || { cat $(@D)/$(notdir $*).log; exit 1; }

# Runs and CPU seconds of the characterisation, per cell and corner (docs/characterisation.md).
char-runs: $(LIBS)
	@$(TCLSH) char/runs.tcl $(CELLS) -- $(CORNERS)

# Verilog from the typical Liberty, specify delays at the library's stated point (0.3294 ns, 23.4 fF).
build/verilog/%.v: build/lib/typ_1p20V_25C/%.lib char/write_verilog.tcl char/verilog.tcl char/libread.tcl char/setup.tcl
	@mkdir -p $(@D)
	CELL=$* LIB=$< OUT=$(@D) $(MAGIC) char/write_verilog.tcl </dev/null >$(@D)/$*.log 2>&1 \
	    || { cat $(@D)/$*.log; exit 1; }

# The column slice block through ORFS, from a clean folder each time (the flow's own make does not
# see a changed SERAC view). The flow's `make lvs` is not used: signoff's routed check runs DRC and
# LVS on the final GDS. ORFS leaves check_power_grid out; block/check_pg.tcl runs it on VDD, VSS, VDDC and VSSC
# of the final odb. OR_SEED is fixed in block/config.mk; NUM_CORES is what nproc gives. ORFS's
# Makefile runs its steps one after another (-j1): under make -j it stopped on a missing
# 2_1_floorplan.sdc; each OpenROAD step takes NUM_CORES threads.
block: $(BLOCK_FINAL)

$(BLOCK_FINAL) &: $(BLOCK_SRC) $(LEF) $(GDS) $(LIBS)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set: it must name ORFS's flow folder"; exit 1; }
	rm -rf $(BLOCK_WORK)
	@mkdir -p $(BLOCK_WORK)
	$(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	    WORK_HOME=$(CURDIR)/$(BLOCK_WORK) NUM_CORES=$(NPROC) >$(BLOCK_WORK)/flow.log 2>&1 \
	    || { tail -n 60 $(BLOCK_WORK)/flow.log; exit 1; }
	ODB=$(BLOCK_RESULTS)/6_final.odb openroad -exit -no_init block/check_pg.tcl >$(BLOCK_WORK)/check_pg.log 2>&1 \
	    || { cat $(BLOCK_WORK)/check_pg.log; exit 1; }
	@grep 'check_pg.tcl:' $(BLOCK_WORK)/check_pg.log

# Datasheet of one cell (Markdown and its VTC picture in SVG), from the Liberty of both corners, the
# characteriser's DC sweeps and the kit's Liberty; it runs no simulation (char/datasheet.tcl).
# dc.dict stands for the sweeps: the dc job writes it after up.dat and down.dat.
KITLIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell
build/datasheets/%.md build/datasheets/%.svg: $(foreach k,$(CORNERS),build/lib/$k/%.lib build/char/%/$k/dc/dc.dict $(KITLIB)_$k.lib) \
                                              cells/%/cell.tcl char/datasheet.tcl char/libread.tcl char/thresholds.tcl \
                                              char/setup.tcl scripts/cell.tcl
	@mkdir -p $(@D)
	$(TCLSH) char/datasheet.tcl $* $(@D) >$(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }

# A flip-flop's datasheet (cell.tcl: kind ff), Markdown only, beside the kit's sg13g2_dfrbpq_1 +
# sg13g2_inv_1: from its Liberty of both corners, its definition and CDL netlist (devices and
# supply terminals), and the kit's Liberty and CDL netlist (the pins of the kit's two cells).
KITCDL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
KITLEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
$(FF_DATASHEETS): build/datasheets/%.md: $(foreach k,$(CORNERS),build/lib/$k/%.lib $(KITLIB)_$k.lib) \
                                         cells/%/cell.tcl cells/$$*/$$*.cdl $(KITCDL) char/datasheet.tcl \
                                         char/libread.tcl char/thresholds.tcl char/setup.tcl scripts/cell.tcl
	@mkdir -p $(@D)
	$(TCLSH) char/datasheet.tcl $* $(@D) >$(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }

# Layout sources: each cell's draw.tcl writes its .mag, which is committed.
# Run after changing the template or a draw.tcl; a unit test compares the committed .mag with a fresh draw.
mag:
	@mkdir -p build
	for c in $(CELLS); do \
	  CELL=$$c $(MAGIC) cells/$$c/draw.tcl </dev/null >/dev/null 2>build/draw.$$c.err || { cat build/draw.$$c.err; exit 1; }; \
	done

# Each step prints its own wall and CPU time (user + sys, children included).
STEPTIME = TIMEFORMAT="time $@: %R s wall, %U s user, %S s sys"; time

test: unit check-centre check-second check-arcs check-libtools check-loadindex check-block check-pg-cases signoff check-count

# Unit tests; tests/unit/netcap.test compares build/pex with build/extracted per net.
unit: views extracted
	@$(STEPTIME) $(TCLSH) tests/unit/all.tcl

# Schematic loop of each Schmitt cell at tt, ss and ff; fails if the r1 loop is off VDD/2 by
# more than 20 mV at tt (tests/cases/stinv_loop.sp).
check-centre:
	@$(STEPTIME) $(TCLSH) tests/cases/run_loop.tcl tt ss ff

# Second simulation of the r1 thresholds at tt: a slow transient ramp on the extracted netlist and
# on the CDL netlist of the loop case, each against its DC sweep within 5 mV (design finding S5).
check-second: check-centre build/extracted/serac_stinv_r1_1.spice \
              build/char/serac_stinv_r1_1/typ_1p20V_25C/dc/dc.dict
	@$(STEPTIME) $(TCLSH) tests/cases/run_second.tcl

# A second simulation, at one grid point each, of the Liberty figures of the hit latch and the
# read-out driver that signoff's arcs check does not simulate (scripts/second_arcs.tcl), at both
# corners: delays within 5% or 2 ps, energies within a factor of 1.35.
check-arcs: $(foreach k,$(CORNERS),$(ARC_CELLS:%=build/lib/$k/%.lib)) $(ARC_CELLS:%=build/extracted/%.spice) \
            scripts/second_arcs.tcl
	@for k in $(CORNERS); do $(STEPTIME) $(TCLSH) scripts/second_arcs.tcl $$k || exit 1; done

# The committed Liberty (lib/) as its users' tools read it (scripts/libtools.tcl), at both corners:
# Yosys reads every file as ORFS's synthesis does, the second time without -lib; OpenSTA runs
# report_power on block/serac_slice.v with block/constraint.sdc and no global activity, so that the
# activity propagates through the hit latch, and must exit 0 with a figure in each row. Its cases,
# the planted latch group of preset and clear (tests/faults/hitlatch_preset_clear.patch) among
# them, are in tests/unit/libtools.test (make unit). Logs in build/libtools/CORNER/.
check-libtools: scripts/libtools.tcl block/serac_slice.v block/constraint.sdc
	@$(STEPTIME) $(TCLSH) scripts/libtools.tcl lib build/libtools $(CORNERS)

# Each output's load index against the typical Liberty (char/loadindex.tcl; SERAC architecture,
# section 6): every table of the pin has the index_2 that cell.tcl's load_end gives, its
# max_capacitance is the last point, and its greatest transition there at 0.3294 ns lies within
# 5% of 2.5074 ns (at 0.3 pF: at most 5% above it). It prints the end that the Liberty gives.
check-loadindex: $(CELLS:%=build/lib/typ_1p20V_25C/%.lib) $(CELLS:%=cells/%/cell.tcl) char/loadindex.tcl \
                 char/setup.tcl char/libread.tcl
	@$(STEPTIME) $(TCLSH) char/loadindex.tcl build/lib/typ_1p20V_25C $(CELLS)

# Own checks of the routed block (scripts/blockcheck.tcl): the core is 96 sites wide in the final
# DEF's ROW lines; the final netlist holds every instance of block/serac_slice.v with the very
# SERAC cell that it names (design review, finding S1) and no SERAC cell more; every serac_tcnt_1
# has its VDDC and VSSC pins on the nets VDDC and VSSC, no other instance is on them, and their
# block pins lie on Metal5 or above (SERAC architecture, section 8).
check-block: $(BLOCK_FINAL) scripts/blockcheck.tcl
	@$(STEPTIME) $(TCLSH) scripts/blockcheck.tcl $(BLOCK_RESULTS)/6_final.def block/serac_slice.v \
	    $(BLOCK_RESULTS)/6_final.v $(LEF) $(KITLEF)

# Planted cases of block/check_pg.tcl (tests/block/check_pg.test): seven openroad runs on copies of
# the final odb in build/unit/check_pg/ (a floating VSSC shape, a VSSC stripe removed, VDDC as a
# signal net, no VSSC net, a missing and a garbled odb, and the unchanged copy); the final odb is
# only read.
check-pg-cases: $(BLOCK_FINAL) block/check_pg.tcl tests/block/check_pg.test
	@ODB=$(BLOCK_RESULTS)/6_final.odb $(STEPTIME) $(TCLSH) tests/block/check_pg.test

# The counting bench (benches/count.sp) outside signoff (tests/cases/run_count.tcl): a one-off run
# at ff (mos_ff, 1.32 V, -40 C), not part of make test. It runs on serac_tcnt_1's extracted netlist,
# build/extracted/serac_tcnt_1.spice, and fails without it; COUNT_NETLIST=cdl runs it on the CDL
# schematic. Run folder: build/cases/count/<netlist>/ff/.
COUNT_NETLIST ?= extracted
# The kit's cells of the counting bench's second counter, as `signoff extract` writes them (the
# extraction that signoff's own runs of the bench use): the one-off cases and the kit counter's
# hand figure read them.
KIT_CELLS := sg13g2_dfrbpq_1 sg13g2_inv_1
KIT_NETS  := $(KIT_CELLS:%=build/kit/%.spice)
$(KIT_NETS) &:
	@mkdir -p build/kit
	signoff extract signoff/serac.toml $(KIT_CELLS) --to build/kit --out build/kit/log >build/kit/extract.log 2>&1 || { cat build/kit/extract.log; exit 1; }
COUNT_CELLNET := $(if $(filter cdl,$(COUNT_NETLIST)),cells/serac_tcnt_1/serac_tcnt_1.cdl,build/extracted/serac_tcnt_1.spice)
case-count-ff: $(KIT_NETS)
	@$(STEPTIME) $(TCLSH) tests/cases/run_count.tcl -netlist $(COUNT_NETLIST) ff

# The charge per count by hand (scripts/countcharge.tcl) against the bench's charge_fc at tt: runs
# the counting bench at tt on the same netlist, then the check (band 0.7 to 1.4). Not part of
# make test, which makes the same check on signoff's own run (check-count).
check-count-charge: $(KIT_NETS)
	@$(STEPTIME) $(TCLSH) tests/cases/run_count.tcl -netlist $(COUNT_NETLIST) tt
	@$(STEPTIME) $(TCLSH) scripts/countcharge.tcl $(COUNT_NETLIST) $(COUNT_CELLNET) \
	    build/cases/count/$(COUNT_NETLIST)/tt/count_case.log
	@if [ "$(COUNT_NETLIST)" = extracted ]; then $(TCLSH) scripts/countcharge.tcl kit $(KIT_NETS) \
	    build/cases/count/extracted/tt/count_case.log; fi

# The one-off cases of the counting bench's short run (design review, finding U4), at tt and ss,
# one process a corner (make -j2 case-count-full): each runs the bench and a full run of its
# circuit, both counters, at a 10 ps maximum step (0 to 1478 ns, about 950 to 1000 s of CPU; with
# the deck about 1400 s a corner, 2026-12-23), and checks (a) that the full
# run's peaks lie in the short run's window and that the short run reads them within 1%, and (b)
# that the full run's charge per count is within 1% of the bench's (tests/cases/run_count.tcl
# -full, tests/cases/countfull.tcl). Not part of make test. Whoever changes serac_tcnt_1 (its
# layout, its netlist or its devices) runs them again and names the runs in the counting-bench
# section of docs/characterisation.md. Run folders: build/cases/count/<netlist>/<corner>/.
# make case-count-full-ff runs them at ff (mos_ff, 1.32 V, -40 C), a corner that signoff does not
# run yet: a listed miss there, (b) fails (docs/characterisation.md, section "Counting bench").
case-count-full: case-count-full-tt case-count-full-ss
case-count-full-tt case-count-full-ss case-count-full-ff: case-count-full-%: $(KIT_NETS)
	@$(STEPTIME) $(TCLSH) tests/cases/run_count.tcl -netlist $(COUNT_NETLIST) -full $*

signoff: all
	@$(STEPTIME) signoff run signoff/serac.toml

# Figures that signoff does not re-simulate, each against a hand calculation (scripts/countcharge.tcl),
# with no simulation of their own: the counting bench's charge per count of each counter (SERAC's
# and the kit's), read from signoff's own run of benches/count.sp at typ_1p20V_25C; and the
# Liberty's energy per clock cycle of one serac_tcnt_1 bit (signoff's arcs check does not simulate
# its CLK energy), at both corners.
COUNT_LOG := build/signoff/serac/spec/count/typ_1p20V_25C/run.log
check-count: signoff $(KIT_NETS)
	@$(TCLSH) scripts/countcharge.tcl extracted build/extracted/serac_tcnt_1.spice $(COUNT_LOG)
	@$(TCLSH) scripts/countcharge.tcl kit $(KIT_NETS) $(COUNT_LOG)
	@$(TCLSH) scripts/countcharge.tcl liberty build/extracted/serac_tcnt_1.spice build/lib/typ_1p20V_25C/serac_tcnt_1.lib 1.20
	@$(TCLSH) scripts/countcharge.tcl liberty build/extracted/serac_tcnt_1.spice build/lib/slow_1p08V_125C/serac_tcnt_1.lib 1.08

clean:
	rm -rf build
