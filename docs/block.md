# Column slice block

The column slice (SERAC architecture, section 8) with its central cells: the Schmitt front end,
the hit latch, an 8-bit ripple counter of serac_tcnt_1 on VDDC/VSSC, nine read-out drivers and
two spare Schmitt cells, placed and routed by OpenROAD through ORFS on the ihp-sg13g2 platform
(`make block`). Its first form held the three Schmitt inverters alone (commit 4b0b8da); figures
of that form are in the git history of this page.

## Netlist

block/serac_slice.v, structural, SERAC cells only, 21 instances:

| instances | cell | connections | role |
|---|---|---|---|
| u_fe | serac_stinv_r1_1 | DISC -> hit_n | front end: DISC idles low, hit_n idles high and falls on a hit |
| u_latch | serac_hitlatch_1 | HIT_N = hit_n, RST = RST, Q = hit | hit latch |
| u_cnt0 to u_cnt7 | serac_tcnt_1 | CLK of bit 0 = hit_n, CLK of bit k + 1 = Q_N of bit k; CLR = CLR; Q = q[k] | 8-bit ripple counter on VDDC/VSSC |
| u_drv0 to u_drv8 | serac_tbuf_2 | A = q[0..7] and hit, OE = SEL, Z = BUS[0..8] | read-out drivers onto the column bus |
| u_spare0, u_spare1 | serac_stinv_r0p25_1, serac_stinv_r4_1 | SPARE0_A -> SPARE0_Y, SPARE1_A -> SPARE1_Y | own paths, so that the block uses every row cell |

EN is a block pin with no load until the enable gate (serac_stnand2_1) exists. The README's
polarity section says how a hit is counted.

## Flow settings (block/config.mk)

| item | value | why |
|---|---|---|
| synthesis | none: SYNTH_NETLIST_FILES = block/serac_slice.v | the netlist is structural. ORFS's synthesis reads the library: see "Synthesis and power with the latch's enable form" below (with the hit latch's former preset and clear, Yosys refused it there, "no data_in and/or enable"; design review of plan step 4, finding T2) |
| SERAC views | ADDITIONAL_LEFS, ADDITIONAL_GDS, ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS of the six cells, from build/ | on ihp-sg13g2, LIB_FILES takes ADDITIONAL_TYP_LIBS (finding S1) |
| power activity | none set: no PLATFORM_TCL, no global activity; OpenSTA propagates the inputs' activity (block/constraint.sdc) through every cell | the hit latch's latch group has enable "(!HIT_N) \| RST" and data_in "!RST". With its former preset and clear, report_power stopped on signal 11 in the activity propagation, and block/activity.tcl set a global activity (now removed) |
| no exchange of a SERAC cell | MATCH_CELL_FOOTPRINT = 1; dont_touch on every SERAC instance (block/dont_touch.tcl); SERAC cells in DONT_USE_CELLS | finding S1 |
| supply pins of dont_touch instances | block/dont_touch.tcl joins VDD, VSS, VDDC and VSSC before it marks the instances | global_connect skips a dont_touch instance (ODB-0383; finding T3) |
| port buffers | none (DONT_BUFFER_PORTS = 1) | a kit buffer in front of the front end would switch with no loop |
| die | 55.68 um x 18.90 um | 4.80 um (10 sites) and one row height around the core |
| core | 96 CoreSite sites x 3 rows, 46.08 um x 11.34 um, from (4.80, 3.78) um | the slice width of the README |
| PLACE_DENSITY | 0.85 | see the placement probe below |
| fill | sg13g2_fill_1, _2, _4, _8 | the kit's decap cells fail M1.b beside the rails |
| seed and threads | OR_SEED = 1; NUM_CORES from nproc | |

## Power grid (block/pdn.tcl)

| net | shapes | pins |
|---|---|---|
| VDD, VSS | Metal1 followpins 0.44 um on the cells' rails, extended to the die's side edges; one Metal4 pair, 1.0 um wide, 0.8 um apart, at x = 1.4 um (VDD) and 3.2 um (VSS) in the die's left margin, from the die's bottom to its top edge | Metal4 |
| VDDC, VSSC (secondary nets of the core domain, a grid of their own) | Metal3 stripes 0.20 um wide over the counter cells' straps on every row (VSSC 0.84 and 6.72 um, VDDC 2.94 and 4.62 um above the core's bottom edge, pitch 7.56 um: rows R0 and MX alternate); Metal4 stripes 1.0 um wide, VDDC at x = 4.8, 19.5, 34.2 and 48.9 um and VSSC at 6.8, 21.5, 36.2 and 50.9 um, so that the first and last cross the core's edges; Metal5 stripes 1.0 um wide across the die, VDDC at y = 6.06 and 13.62 um, VSSC at y = 8.06 um | Metal5 |

Stripe positions from the final DEF's SPECIALNETS (`make block`, 2026-12-23, the run of the
Result section).

block/check_pg.tcl runs `check_power_grid` on VDD, VSS, VDDC and VSSC of the final odb; each
passed (`make block`, 2026-12-23, the run of the Result section). The platform's own `make lvs`
is not used.

## Placement probe

Runs of the whole flow with the central cells, 2026-12-23, OR_SEED = 1, rows and PLACE_DENSITY
set on the command line, the grid with Metal4 VDD/VSS pairs across the core; result from the
route log (DRT-0199).

| rows | PLACE_DENSITY | detailed-route violations |
|---|---|---|
| 3 | 0.80 | 0 |
| 3 | 0.85 | 0 |
| 3 | 0.90 | 3 |
| 3 | 0.95 | 0 |
| 4 | 0.60 | 4 |
| 4 | 0.70 | 0 |
| 4 | 0.80 | 7 |

The block uses three rows at 0.85. The 21 cells take 241 of the 288 sites.

## Result

From `make block` on 2026-12-23 (8 cores), with the LEF views that carry their via cuts and the
VDD/VSS pair at x = 1.4 and 3.2 um, then `make check-block` and `signoff run --only routed`.

| item | figure | from |
|---|---|---|
| core | 3 rows of 96 CoreSite sites, 46.08 um, from x = 4.80 um | `make check-block` |
| instances | 41: 21 SERAC (serac_tcnt_1 x 8, serac_tbuf_2 x 9, serac_hitlatch_1, serac_stinv_r1_1, serac_stinv_r0p25_1, serac_stinv_r4_1 x 1 each), 20 kit fill (sg13g2_fill_1 x 9, _2 x 5, _4 x 5, _8 x 1) | final DEF; `make check-block`: every instance kept with its cell, SERAC cell counts as in the source |
| utilisation | 83.7% (437.27 um2 of cells) | floorplan log, IFP-0103 and IFP-0104 |
| counter supply | 8 serac_tcnt_1 on VDDC and VSSC, no other instance on them; VDDC and VSSC block pins on Metal5 | `make check-block` |
| power grid | check_power_grid passed on VDD, VSS, VDDC and VSSC | block/check_pg.tcl |
| detailed routing | 0 violations after 27 iterations; 0 antenna violations | route log, DRT-0199, ANT-0001, ANT-0002 |
| timing | worst slack 8.95 ns against the 10 ns virtual clock, typ | final report (6_finish.rpt) |
| signoff routed | PASS, 8 of 8: every row cell used as now drawn; LVS 345 devices match, with VDDC and VSSC as nets of their own; DRC in the kit's KLayout deck: no violation | `signoff run --only routed` |
| flow time | 111.8 s wall, 399.4 s user + 16.9 s sys (`make block`: the flow and check_pg.tcl, NUM_CORES 8) | bash's time of the run |

signoff's routed check does not judge the block's timing, antennas or density ("the block's
timing, antennas and density are not checked here").

## Synthesis and power with the latch's enable form

The hit latch's Liberty now has a latch group with enable "(!HIT_N) | RST" and data_in "!RST"
(docs/characterisation.md), and block/config.mk sets no global activity.

`make -j3 block` on 2026-12-23 (NUM_CORES 8, the machine shared with two other characterisation
and CI runs, load average about 8), with block/activity.tcl and PLATFORM_TCL removed: the flow ran
to the end, and every step's report_power and the final IR-drop analysis ran without a global
activity. 246.1 s wall, 628.9 s user + 11.6 s sys (bash's time of `make -j3 block`: the flow and
check_pg.tcl). Detailed route: 0 violations; 0 antenna violations; worst slack 8.95 ns; check_power_grid
passed on VDD, VSS, VDDC and VSSC.

| figure | this run (activity propagated) | fresh-clone `.ci/run` of 31bd60f, 2026-12-23 (block/activity.tcl: 1e7 transitions/s, duty 0.5, on every pin) | from |
|---|---|---|---|
| total power, typ_1p20V_25C | 3.22 uW | 9.84 uW | 6_finish.rpt, "finish report_power"; 6_report.log, "Total power" of the IR report |
| internal / switching / leakage | 1.80 uW / 1.43 uW / 2.47 nW | 3.65 uW / 6.19 uW / 2.46 nW | 6_finish.rpt |
| sequential cells (hit latch, counter bits) | 0.128 uW | 1.86 uW | 6_finish.rpt, row Sequential |

With the load index by drive merged in (the Liberty as committed now), `make block` in a clone
of the merged work, 2026-12-23 06:42 UTC (NUM_CORES 8; 152.6 s wall, 602.1 s user + 14.6 s sys),
gave 3.28 uW in all (internal 1.85 uW, switching 1.43 uW, leakage 2.47 nW; Sequential 0.129 uW),
0 detailed-route violations, worst slack 8.95 ns; check_power_grid passed on the four nets, and
`make check-block` passed (no instance added by the flow).

The inputs' activity is OpenSTA's default where no set_power_activity is given, on the virtual
clock of block/constraint.sdc (10 ns), propagated through the cells; the figure is a static
estimate from the Liberty, not a simulated workload (the counting bench, benches/count.sp, is the
simulated one).

ORFS's synthesis reads the library. A probe of the synth step alone (`make -f
$FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk SYNTH_NETLIST_FILES= synth`, work folder
build/try/synth/, 2026-12-23, 4.2 s wall) ran yosys on block/serac_slice.v with every Liberty of
the platform and of SERAC read twice, as scripts/synth_stdcells.tcl does, the second time without
-lib: no error, and 1_2_yosys.v holds the 21 SERAC instances (1 serac_hitlatch_1, 8
serac_tcnt_1, 9 serac_tbuf_2, 3 Schmitt cells). The slice keeps SYNTH_NETLIST_FILES: its
netlist is structural. `make check-libtools` (in `make test`) reads every committed Liberty the
same way and runs report_power on the slice with no global activity at both corners
(scripts/libtools.tcl).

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
- **Via stacks on the counter cells.** With three Metal4 VDD/VSS pairs across the core, each
  Metal1-to-Metal4 via stack put a Metal2 pad on the rails, and the kit's DRC deck found six M2.b
  violations (Metal2 space 0.21 um) where pads landed on serac_tcnt_1 cells: their Metal2 tracks
  lie within 0.21 um of the rails. OpenROAD's detailed route reported none. The pair now lies in
  the die's left margin, outside the core, with the followpins extended to it.
- **M3.b at the left-margin via stack.** With the VDD stripe at x = 1.2 um, the kit's DRC deck
  found M3.b twice at (0.78, 7.38) um: the Metal3 pads of the stripe's Metal1-to-Metal4 via stack
  came 0.14 to 0.20 um from the block's signal pins on Metal3 at the die's left edge. The pair now
  lies at x = 1.4 and 3.2 um (0.8 um apart), and the deck finds none there.
- **V1.a and M2.c1 at (25.20, 10.82) um.** Magic's `lef write` writes a contact's metal but not
  its cut, so serac_tcnt_1's LEF had no Via1 or Via2. The router put its own Via1 on Q's Metal1
  pad beside the cell's cut, closer than the kit's via space. scripts/magic/lefcuts.tcl now puts
  every cut into the LEF, in its pin's PORT or in OBS, as the kit's sg13g2_stdcell.lef does
  (tests/unit/lefcuts.test). lef/serac_tcnt_1.lef holds 29 Via1 and 9 Via2 cuts, the GDS's count;
  the hit latch's and the driver's LEFs hold 4 Via1 cuts each. With both mends the deck finds no
  violation (the run of the Result section). The detailed router needed 27 iterations to reach 0
  violations (route log); the flow took 111.8 s wall, against 111.9 s in the run before the
  mends (the earlier revision of this page).
- **Still in the cell.** serac_tcnt_1's Metal2 tracks lie within 0.21 um of its rails, so a
  Metal4 VDD/VSS pair across the core would again put via-stack pads too close to them. The grid
  keeps its pair in the margin; the cell's Metal2 clearance comes with its redraw (the repair of
  serac_tcnt_1 against its counter goals).

## Own checks

scripts/blockcheck.tcl, run by `make check-block` in `make test`; tests in
tests/unit/blockcheck.test (41 cases; each writes its own DEF, Verilog and LEF inputs):

| check | fails on | planted cases |
|---|---|---|
| rows | a ROW line not 96 CoreSite sites of 0.48 um, unequal row origins, no ROW line, no UNITS line, a ROW line it cannot read, a missing DEF | 97 and 95 sites; 96 then 97 and 97 then 96; unequal x; STEP 490; site CoreSite2; `DO ninety`; a vertical row; no ROW; no UNITS; missing DEF |
| instances | an instance of block/serac_slice.v missing from the final netlist, or there in another cell; a source with no instance; a statement it cannot read; a missing file | u_fe as sg13g2_inv_1; u_spare1 missing; a source with no instance; a garbled statement; no module; a missing netlist. An added sg13g2_buf_1 passes and is listed |

| SERAC cell counts | a SERAC cell (serac_*) more or fewer in the final netlist than in block/serac_slice.v | one serac_stinv_r4_1 more; a kit fill cell added passes |
| counter supply | a serac_tcnt_1 whose VDDC or VSSC pin is off its net; another instance on VDDC or VSSC, also through "( * PIN )", whose masters' pins it reads from the LEFs; no block pin, or one below Metal5; a section without its END; a component it cannot read | VSSC of one bit on VSS; u_fe on VDDC; a pin on Metal4; TopMetal1 passes; no VDDC pin; no VSSC net; "( * VDDC )" with and without LEFs, with another master that has VDDC, with a master no LEF holds |

What the checks do not do: they do not compare the signal connections of the netlist; the row
check reads only the ROW and UNITS lines.

block/check_pg.tcl has seven planted cases in tests/block/check_pg.test (`make check-pg-cases`, in
`make test`). Each copies the final odb, changes the copy in openroad, runs the check on it and
reads its status and messages:

| case | change to the copy | expected |
|---|---|---|
| 1 | none | passes on VDD, VSS, VDDC and VSSC |
| 2 | one floating Metal5 box on VSSC, one shape more than the passing grid | fails, PSM-0038 names the box |
| 3 | the lowest VSSC Metal3 stripe removed, one shape fewer | fails, PSM-0039 names u_cnt0, the counter bit under no VSSC Metal4 stripe on that row |
| 4 | VDDC of type SIGNAL | fails, "not POWER or GROUND" |
| 5 | net VSSC removed | fails, "has no net VSSC" |
| 6 | no odb | fails |
| 7 | an odb of 11 bytes of text | fails |

All seven passed on the final odb of the Result section's run (2026-12-23), in 1.6 s wall.
