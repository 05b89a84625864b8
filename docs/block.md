# Column slice block

The column slice (SERAC architecture, section 8) in its first form: the three Schmitt inverters,
placed and routed by OpenROAD through ORFS on the ihp-sg13g2 platform (`make block`). It proves
that SERAC's cells route in a real block beside the kit's cells, and that the slice width of the
README holds in a routed layout. The block grows with the library: the central cells, VDDC and
VSSC on Metal5 and the DEF check of the counter's supply pins come with plan step 4 (pending row
`plan:block:slice`).

## Netlist

block/serac_slice.v, structural, SERAC cells only:

| instance | cell | input pin | output pin | role |
|---|---|---|---|---|
| u_fe | serac_stinv_r1_1 | DISC | HIT_N | front end: DISC idles low, HIT_N idles high and falls on a hit |
| u_spare0 | serac_stinv_r0p25_1 | SPARE0_A | SPARE0_Y | own path, so that the block uses the cell |
| u_spare1 | serac_stinv_r4_1 | SPARE1_A | SPARE1_Y | own path, so that the block uses the cell |

EN is a block pin with no load until the enable gate (serac_stnand2_1) exists.

## Flow settings (block/config.mk)

| item | value | why |
|---|---|---|
| SERAC views | ADDITIONAL_LEFS, ADDITIONAL_GDS, ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS from build/ | on ihp-sg13g2, LIB_FILES takes ADDITIONAL_TYP_LIBS and never ADDITIONAL_LIBS (design review, finding S1) |
| no exchange of a SERAC cell | MATCH_CELL_FOOTPRINT = 1 (each SERAC cell has a footprint of its own); dont_touch on every SERAC instance (block/dont_touch.tcl, POST_SYNTH_TCL); SERAC cells in DONT_USE_CELLS | a Schmitt inverter and sg13g2_inv_1 have the same function (finding S1) |
| port buffers | none (DONT_BUFFER_PORTS = 1) | a kit buffer in front of the front end would switch at its own threshold, with no loop |
| die | 55.68 um x 15.12 um | 4.80 um (10 sites) and one row height around the core, for the pins |
| core | 96 CoreSite sites x 2 rows, 46.08 um x 7.56 um, from (4.80, 3.78) um | the slice width of the README |
| PLACE_DENSITY | 0.50 | see the placement probe below |
| power grid | block/pdn.tcl: Metal1 followpins 0.44 um; Metal4 VDD/VSS pairs 1.0 um wide, 1.0 um apart, pitch 15.36 um from 3.84 um, to the die edge, as the block's pins | the platform's pdn.tcl needs a TopMetal1 pair 40 um wide plus a 13.6 um offset (PDN-0185) |
| fill | sg13g2_fill_1, _2, _4, _8 | the kit's decap cells fail Metal1 rule M1.b beside the rails; SERAC's own decap is still to come |
| seed and threads | OR_SEED = 1; NUM_CORES from nproc | |

The platform's own `make lvs` is not used (it fails as installed). signoff's routed check runs
DRC in the kit's KLayout deck and LVS against the cells' schematics on the final GDS.
block/check_pg.tcl runs `check_power_grid` on VDD and VSS of the final odb, which ORFS leaves out.

## Placement probe

Runs of the whole flow on 2026-12-22, one variable changed on the command line each, with
OR_SEED = 1 unless given. GPL-0305 is global placement's "RePlAce diverged".

| rows | PLACE_DENSITY | seed | result |
|---|---|---|---|
| 1 | 0.20 | 1 | GPL-0305 |
| 1 | 0.40 | 1 | GPL-0305 |
| 1 | 0.40, with GPL_TIMING_DRIVEN = 0 and GPL_ROUTABILITY_DRIVEN = 0 | 1 | GPL-0305 |
| 1 | 0.60 | 1 | GPL-0305 |
| 1 | 0.70 | 1 | routed |
| 1 | 0.70 | 7 | routed |
| 1 | 0.80 | 1 | routed |
| 2 | 0.20 | 1 | GPL-0305 |
| 2 | 0.30 | 1 | routed |
| 2 | 0.40 | 1 | routed |
| 2 | 0.40 | 7 | routed |
| 2 | 0.50 | 1 | routed |
| 2 | 0.65 | 1 | routed |

One row holds the three cells, but it places only in a narrow band of densities. Two rows place
over 0.30 to 0.65; the block uses two rows at 0.50.

## Result

From `bash .ci/run` on a fresh clone of commit 4b0b8da, 2026-12-22, 8 cores (stage flow,
`make -j8 block`, then `make test`).

| item | figure | from |
|---|---|---|
| die | 55.68 um x 15.12 um | final DEF, DIEAREA |
| core | 2 rows of 96 CoreSite sites, 46.08 um, from x = 4.80 um | `make check-block` (final DEF's ROW lines) |
| instances | 28: 3 SERAC, 25 kit fill | final DEF, COMPONENTS; signoff's figure routed_instances = 28 |
| SERAC cells | serac_stinv_r0p25_1 x 1, serac_stinv_r1_1 x 1, serac_stinv_r4_1 x 1, each kept under its name and cell | `make check-block` |
| kit cells | sg13g2_fill_8 x 20, sg13g2_fill_2 x 3, sg13g2_fill_1 x 2; no buffer, tie or decap cell | final DEF, COMPONENTS; final netlist (no instance added by the flow) |
| utilisation | 12.5% (43.55 um2 of cells in 348.37 um2 of core) | floorplan log, IFP-0103 to IFP-0104 |
| detailed routing | 0 violations; 0 antenna violations | route log, DRT-0199, ANT-0001, ANT-0002 |
| timing | worst slack 8.96 ns against the 10 ns virtual clock (typ_1p20V_25C Liberty) | final report, report_worst_slack |
| power grid | check_power_grid passed on VDD and VSS | block/check_pg.tcl, build/block/check_pg.log |
| signoff routed | PASS, 5 of 5: each Schmitt cell used as now drawn; LVS, 18 devices match; DRC in the kit's KLayout deck, no violation | `signoff run signoff/serac.toml` |
| flow time | 43.1 s wall, 48.8 s CPU (user + sys), the flow and check_power_grid | .ci/run, stage flow |

The utilisation is low because the slice holds only the Schmitt cells so far; the central cells
of plan step 4 fill the rows. signoff's routed check does not judge the block's timing,
antennas or density; the flow's figures above are its own reports, read here and not checked
again.

## Found on the way

- **dont_touch cuts the power pins.** The first run marked the SERAC instances dont_touch and left
  global connection to the platform's power grid step. global_connect skips a dont_touch instance
  (ODB-0383), so the three SERAC cells' VDD and VSS stayed unconnected, and signoff's routed LVS
  failed: "15 nets in the layout, 21 in the schematic", with u_fe/vss, u_spare0/vdd and the others
  unmatched. block/dont_touch.tcl now joins every instance's power pins to VDD and VSS before it
  marks them; the LVS then matched 18 devices.
- **ORFS's Makefile does not run under make -j.** Called with the jobserver of `make -j8`, it
  stopped on a missing 2_1_floorplan.sdc. `make block` calls it with -j1; each OpenROAD step still
  takes NUM_CORES threads.

## Own checks

scripts/blockcheck.tcl, run by `make check-block` in `make test`; tests in
tests/unit/blockcheck.test (24 cases; each writes its own DEF and Verilog inputs):

| check | fails on | planted cases |
|---|---|---|
| rows | a ROW line not 96 CoreSite sites of 0.48 um, unequal row origins, no ROW line, no UNITS line, a ROW line it cannot read, a missing DEF | 97 and 95 sites; 96 then 97 and 97 then 96; unequal x; STEP 490; site CoreSite2; `DO ninety`; a vertical row; no ROW; no UNITS; missing DEF |
| instances | an instance of block/serac_slice.v missing from the final netlist, or there in another cell; a source with no instance; a statement it cannot read; a missing file | u_fe as sg13g2_inv_1; u_spare1 missing; a source with no instance; a garbled statement; no module; a missing netlist. An added sg13g2_buf_1 passes and is listed |

What the instance check does not do: it lets any added instance pass (the flow may add kit
buffers and tie cells), so a SERAC cell or a kit inverter added under a new name would pass; it
does not compare connections. The row check reads only the ROW and UNITS lines.
