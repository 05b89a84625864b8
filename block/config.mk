# ORFS configuration of serac_slice, the column slice block (SERAC architecture, section 8).
# Run from the project's root by `make block`:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<root>/block/config.mk WORK_HOME=<root>/build/block
# The flow writes only under WORK_HOME (build/block/); nothing in $FLOW_HOME.

SERAC_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
SERAC_CELLS := serac_stinv_r0p25_1 serac_stinv_r1_1 serac_stinv_r4_1 serac_hitlatch_1 serac_tcnt_1 \
               serac_tbuf_2

export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = serac_slice
export DESIGN_NICKNAME = serac_slice
export VERILOG_FILES   = $(SERAC_ROOT)/block/serac_slice.v
export SDC_FILE        = $(SERAC_ROOT)/block/constraint.sdc

# The netlist is structural and is not synthesised: ORFS's synth_preamble.tcl copies
# SYNTH_NETLIST_FILES to 1_2_yosys.v and exits before synth_stdcells.tcl; Yosys reads no Liberty in
# this flow, OpenROAD reads them. ORFS's synthesis can read them: with the hit latch's latch group
# of enable and data_in, a probe of the synth step without SYNTH_NETLIST_FILES read every Liberty
# twice, the second time without -lib, and kept the 21 SERAC instances (docs/block.md); with the
# former preset and clear Yosys refused the latch there (design review of plan step 4, finding T2).
export SYNTH_NETLIST_FILES = $(SERAC_ROOT)/block/serac_slice.v

# SERAC's cells: the views that `make` builds. On ihp-sg13g2 LIB_FILES is TYP_LIB_FILES, which
# takes ADDITIONAL_TYP_LIBS; it never takes ADDITIONAL_LIBS (design review, finding S1).
export ADDITIONAL_LEFS      = $(SERAC_CELLS:%=$(SERAC_ROOT)/build/lef/%.lef)
export ADDITIONAL_GDS       = $(SERAC_CELLS:%=$(SERAC_ROOT)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS  = $(SERAC_CELLS:%=$(SERAC_ROOT)/build/lib/typ_1p20V_25C/%.lib)
export ADDITIONAL_SLOW_LIBS = $(SERAC_CELLS:%=$(SERAC_ROOT)/build/lib/slow_1p08V_125C/%.lib)

# SERAC cells are instantiated, never inferred: out of ABC's mapping and out of the resizer's
# choices. The platform already sets MATCH_CELL_FOOTPRINT = 1; each SERAC cell has a footprint
# of its own, so no repair step can exchange one for a kit cell. block/dont_touch.tcl also marks
# every SERAC instance dont_touch as soon as the netlist is read (finding S1).
export DONT_USE_CELLS += $(SERAC_CELLS)
export MATCH_CELL_FOOTPRINT = 1
export POST_SYNTH_TCL = $(SERAC_ROOT)/block/dont_touch.tcl

# No global activity (no PLATFORM_TCL): the flow's report_power propagates the inputs' activity
# through every cell. serac_hitlatch_1's latch group has enable "(!HIT_N) | RST" and data_in
# "!RST", which OpenSTA's activity propagation evaluates; with the former preset and clear it
# stopped on signal 11 there, and a global activity stood in (docs/block.md).

# DISC comes from the discriminator with a slow, noisy edge; a kit buffer in front of the Schmitt
# front end would switch at its own threshold with no loop. No port is buffered.
export DONT_BUFFER_PORTS = 1

# Floor: the core is exactly 96 CoreSite sites wide (46.08 um, the slice width of the README)
# and three rows high (11.34 um); the 21 SERAC cells take 241 of its 288 sites. The core's
# lower-left corner lies on the 0.48 um site grid and the 3.78 um row grid, with 4.80 um (10
# sites) and one row height of die around it for the pins. Probes of the whole flow (docs/block.md,
# placement probe): three rows routed with no violation at PLACE_DENSITY 0.80, 0.85 and 0.95 and
# ended with 3 detailed-route violations at 0.90; four rows routed at 0.70 and left 4 and 7
# violations at 0.60 and 0.80. 0.85 lies between the two passing neighbours.
export DIE_AREA  = 0 0 55.68 18.90
export CORE_AREA = 4.80 3.78 50.88 15.12
export PLACE_DENSITY = 0.85

# The platform's pdn.tcl needs a TopMetal1 pair 40 um wide plus a 13.6 um offset (PDN-0185):
# block/pdn.tcl draws the slice's own grid.
export PDN_TCL = $(SERAC_ROOT)/block/pdn.tcl

# Kit fill cells only: the kit's decap cells fail Metal1 rule M1.b beside the rails, and SERAC's
# own decap (serac_decap_4) is still to come.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Fixed seed; NUM_CORES comes from `make block` (nproc).
export OR_SEED = 1
