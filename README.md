# SERAC

SERAC is a cell library for the digital half of a photon-counting pixel column in IHP SG13G2. The
column sits beside a charge amplifier, so its cells must not kick the analog supply. SERAC builds
the column's critical cells at transistor level on sg13_lv_nmos and sg13_lv_pmos at 1.2 V, from
Magic layouts, one cell per file, each written by a draw.tcl beside it, and CDL schematics
written as sources, never extracted; it proves them in the column.

## Set-up

Two commands do all the set-up, from the project's root:

    make          # builds every view of every cell: GDS, LEF, Magic's extraction, Liberty, Verilog, datasheets, then the routed column slice block (build/)
    make test     # the unit tests, the schematic loop case, the second-run case, the arcs' second run, the Liberty read by Yosys and OpenSTA, the load index check, the block's own checks and the power-grid check's cases, signoff run signoff/serac.toml, then the energy checks

`make lib` builds the Liberty alone, with what it needs: `signoff extract` once, then the
characterisation (char/). `make block` runs the column slice block through OpenROAD-flow-scripts
(`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk`), with all flow output under
build/block/, and then `check_power_grid` on VDD, VSS, VDDC and VSSC of the final block. `make test` builds
what it needs first. The schematic loop case (tests/cases/stinv_loop.sp, run by
tests/cases/run_loop.tcl) sweeps each Schmitt cell's CDL up and down at tt, ss and ff and fails
when the r1 loop's centre is off VDD/2 by more than 20 mV at tt. The second-run case
(tests/cases/run_second.tcl) reads the r1 thresholds at tt again from a slow transient ramp, on the
extracted netlist and on the CDL, and fails when either differs from its DC sweep by more than
5 mV. The Liberty check (scripts/libtools.tcl, `make check-libtools`) fails when Yosys, reading
every file of lib/ as ORFS's synthesis does (the second time without -lib), stops with an error,
or when OpenSTA's report_power on block/serac_slice.v with block/constraint.sdc and no global
activity does not exit 0 with a figure in each row, at either corner. The load index check (char/loadindex.tcl, `make check-loadindex`) fails when an output's
index_2, its max_capacitance or its transition at the end of its index breaks the rule of
docs/characterisation.md, section "Load index by drive". The block's own checks (scripts/blockcheck.tcl, `make check-block`) fail when the final DEF's
rows are not 96 CoreSite sites wide, when the final netlist lacks an instance of
block/serac_slice.v, holds it in another cell or holds a SERAC cell more, or when a serac_tcnt_1's
VDDC or VSSC pin is off its net, another instance is on VDDC or VSSC, or their block pins lie
below Metal5. The power-grid check's cases (tests/block/check_pg.test, `make check-pg-cases`)
run block/check_pg.tcl on changed copies of the final odb, and each change must fail it. Outside
`make test`, `make -j2 case-count-full` runs the one-off cases of the counting bench's short peak
window at tt and ss (docs/characterisation.md, section "Counting bench"); whoever changes
serac_tcnt_1 runs them again. CI runs `bash .ci/run`, which installs what it
uses and then runs these two commands.

## Tools the project needs

Magic, ngspice, KLayout, Netgen, OpenROAD, Yosys, OpenSTA (`sta`, for the Liberty check), Icarus Verilog (iverilog, for a unit test of the Verilog models) and `signoff`, all on PATH, the ihp-sg13g2 kit in
`$PDK_ROOT`, and OpenROAD-flow-scripts with its ihp-sg13g2 platform in `$FLOW_HOME`. Tcl 8.6 with tcltest runs the unit tests; bash times the characterisation jobs; GNU patch applies the planted Liberty case of the Liberty check (.ci/run installs it where it is missing).

`signoff` is the project's sign-off command (`signoff help`). It judges what the project builds:
DRC and LVS in the kit's decks, abutment with the kit's cells, extraction, LEF, originality,
Liberty against fresh ngspice runs, and the specification. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`; that list is what is not done yet, and CI prints it.

## Row conventions

| item | value |
|---|---|
| cell height | 3.78 um |
| site | CoreSite, 0.48 um; every cell is a whole number of sites wide |
| Metal1 rails | 0.44 um wide, centred on y = 0 (VSS) and y = 3.78 um (VDD), full width |
| NWell edge | NWell from y = 1.75 um to y = 4.17 um, 0.24 um past both side edges |
| ptap1 under VSS | P+ Activ from y = -0.15 um to 0.15 um, full width |
| ntap1 under VDD | N+ Activ from y = 3.63 um to 3.93 um, full width |
| tap contacts | Cont 0.16 um square, one on every site centre (x = 0.24 um + k x 0.48 um) |
| counter supply straps | serac_tcnt_1 only: VSSC and VDDC on Metal3, 0.20 um wide, full width, centred at y = 0.84 um (VSSC) and y = 2.94 um (VDDC); LEF pins USE GROUND and USE POWER |
| column slice width | 96 sites, 46.08 um |
| column slice core | 96 CoreSite sites by 3 rows, 46.08 um x 11.34 um (block/config.mk) |

Tap policy: every cell carries its own ntap1 under VDD and ptap1 under VSS, drawn with Magic's
plain tap types (nsd/nsc and psd/psc). The types ntap/ptap of the kit's Magic tech write nBuLay
(GDS 32/0), and extraction then sees a pnpMPA in place of the PMOS, so they are not used. One tap
contact sits on each site centre, so a cell abuts any kit cell in every flip with the kit's
contact spacing. `layout/template.tcl` draws all of this, and every cell uses it.

The slice width of 96 sites is fixed for the column block (SERAC architecture, section 8). The
routed block (block/, docs/block.md) has a core of exactly 96 sites in each of its 3 rows, and
the cells in it keep the NWell edge and the tap policy above: its GDS, with SERAC cells beside
each other and beside the kit's fill cells, passes LVS and the kit's DRC deck in signoff's routed
check (docs/block.md). Each cell's LEF carries its via cuts (scripts/magic/lefcuts.tcl), so that
the router keeps the kit's via space from them. The block has no tap cell; the platform has none
either.

## Polarity in the column

The discriminator output DISC idles low and rises for each hit. The Schmitt front end inverts it:
its output idles high and falls on a hit. That output drives the hit latch's HIT_N (active low)
and the first counter bit's CLK, which counts on the rising edge at the end of the hit. Gated by
the enable (Schmitt NAND2, A = DISC, B = EN), the front end stays high while EN = 0, so a masked
pixel neither sets its latch nor counts.

How a hit is counted in the column slice (block/serac_slice.v): DISC rises, and the front end's
output hit_n falls; hit_n low sets the hit latch (serac_hitlatch_1, HIT_N). When DISC falls at the
end of the hit, hit_n rises and clocks the first bit of the 8-bit ripple counter (serac_tcnt_1),
which counts on that rising edge; each bit's Q_N clocks the next. While SEL is high, nine
serac_tbuf_2 drive the count Q[7:0] onto BUS[7:0] and the latch's Q onto BUS[8]. RST clears the
latch and CLR the counter, each from a block pin. EN is a block pin with no load until the enable
gate exists.

## Operating condition of the counter supply

The counter cells take their switching current from VDDC and VSSC, on Metal3 straps, apart from the
shared rails. VDDC may never exceed VDD by more than 0.3 V, at power-up too: VDDC above an
unpowered VDD forward-biases the PMOS sources into the NWell and back-powers VDD.

## Cells

| cell | function | width | state |
|---|---|---|---|
| serac_stinv_r0p25_1 | Y = !A, Schmitt, I1/I2 = 1/4 (wide loop) | 12 sites, 5.76 um | layout, LEF, extraction, Liberty (typ, slow), Verilog, datasheet, routed in the slice block |
| serac_stinv_r1_1 | Y = !A, Schmitt, I1/I2 = 1 | 6 sites, 2.88 um | layout, LEF, extraction, Liberty (typ, slow), Verilog, datasheet, routed in the slice block |
| serac_stinv_r4_1 | Y = !A, Schmitt, I1/I2 = 4 (narrow loop) | 6 sites, 2.88 um | layout, LEF, extraction, Liberty (typ, slow), Verilog, datasheet, routed in the slice block |
| serac_tcnt_1 | toggle bit: Q toggles on each rising CLK; CLR (asynchronous, active high) holds Q = 0; Q_N clocks the next bit; switches from VDDC and VSSC | 15 sites, 7.20 um | layout, LEF, extraction, Liberty (typ, slow), Verilog, datasheet, routed in the slice block (8 bits on VDDC/VSSC) |
| serac_hitlatch_1 | hit latch: HIT_N low sets Q; RST high clears Q and dominates | 7 sites, 3.36 um | layout, LEF, extraction, Liberty (typ, slow), Verilog, datasheet, routed in the slice block |
| serac_tbuf_2 | read-out driver: Z = A while OE = 1, Z floats while OE = 0 | 10 sites, 4.80 um | layout, LEF, extraction, Liberty (typ, slow), Verilog, datasheet, routed in the slice block (9 drivers) |

The kit's sg13g2_inv_1 is 3 sites wide; sg13g2_dfrbpq_1 + sg13g2_inv_1, the kit's pair that does
serac_tcnt_1's job, is 30 sites. serac_tcnt_1 is a static C2MOS master-slave of 26 devices, all
W 0.15 um, L 0.13 um (cells/serac_tcnt_1/serac_tcnt_1.cdl). Its Liberty has an ff group
(next_state IQN, clocked_on CLK, clear CLR), clock and clear arcs, recovery, removal and minimum
pulse widths, leakage per state, and energies counted from all four supplies (char/seq.tcl,
char/libff.tcl). serac_hitlatch_1 (11 devices, all W 0.15 um) has a Liberty latch group with
enable "(!HIT_N) | RST" and data_in "!RST" (the same state function: HIT_N rising closes the
latch), with setup and hold of RST falling against HIT_N rising; serac_tbuf_2 (12 devices, a NAND/NOR pre-driver and
one output device on each side) has three_state "!OE" with enable and disable arcs and Z's
capacitance with the driver off (char/arcs.tcl, char/libgen.tcl). The kit's counterparts are
sg13g2_dlhrq_1 (15 sites) and sg13g2_ebufn_2 (10 sites). Yosys reads the latch's Liberty without
-lib, as ORFS's synthesis does, and OpenSTA's report_power runs on the slice with it and no global
activity (`make check-libtools`); the slice still skips synthesis (SYNTH_NETLIST_FILES), since
its netlist is structural. The remaining cells of the plan are rows of
`signoff/pending`.

Each Schmitt cell has a Liberty file of its own per corner, lib/CORNER/CELL.lib, whose
`input_threshold_pct_rise` is VIH+ and `input_threshold_pct_fall` is VIH-, measured on the
extracted netlist at that corner; delays run from those thresholds to the output's 50%. Each cell
has a `cell_footprint` of its own (serac_stinv_r1, ...), never the kit's "inv". Figures, runs and
CPU time: docs/characterisation.md.

## Specification

signoff's spec check runs benches/hyst.sp, benches/count.sp and benches/tbuf.sp on the cells it
extracts (the kit's cells too, for the counting bench's second counter and the read-out driver's
rival), at typ_1p20V_25C and slow_1p08V_125C, and holds each row at every corner; stretch rows are
printed and gate nothing, and rows that today's cells miss stand in signoff/pending. The loop
minima are the noise, peak to peak, that each front end must turn into one edge per hit; the
reasons are in signoff/serac.toml.

| row | figure | limit |
|---|---|---|
| loop_r1 | loop of serac_stinv_r1_1, the slice's front end | at least 250 mV |
| loop_r0p25 | loop of serac_stinv_r0p25_1, wide loop | at least 375 mV |
| loop_r4 | loop of serac_stinv_r4_1, narrow loop | at least 100 mV |
| centre_r0p25, centre_r1, centre_r4 | (VIH+ + VIH-)/2 - VDD/2 | within 25 mV |
| count_edges | count of an 8-bit ripple counter of serac_tcnt_1 after a clear and 296 rising edges: one full wrap and 40 more (benches/count.sp) | exactly 40 |
| count_hold | the same count after the clock is held high for 1 us and low for 1 us | exactly 40 |
| count_peak_ratio | peak supply current of that counter over the kit's counter (eight sg13g2_dfrbpq_1, each with sg13g2_inv_1 from Q to D) in the same deck, under the same clock, loads and measures; each counter's larger of the current drawn from its positive supplies and the current returned into its ground supplies, over the short run's window | at most 0.30 (stretch row: 0.15); pending, 0.587 at typ and 0.531 at slow |
| count_charge_ratio | charge per count drawn from the positive supplies, SERAC's counter over the kit's, over the same 256 counts | at most 0.25 (stretch row: 0.15); pending, 0.433 at typ and 0.437 at slow |
| tbuf_delay_ratio | serac_tbuf_2's A to Z delay over sg13g2_ebufn_2's at 0.0966 ns and 23.4 fF, the worse edge (benches/tbuf.sp) | at most 1.0 |

Area goals ([[goal]] in signoff/serac.toml): serac_tcnt_1 at most 32.6592 um2 (18 sites, 0.6 of
the kit's pair), and at most half of the pair's 54.432 um2 as the stretch; serac_hitlatch_1 at
most 16.3296 um2 (9 sites, 0.6 of sg13g2_dlhrq_1), and 0.4 of it as the stretch, which stands in
signoff/pending; serac_tbuf_2 no larger than sg13g2_ebufn_2, 18.144 um2.

Three planted faults (SERAC architecture, section 10) must each make a check fail: n2_drain_cut
cuts N2 of serac_stinv_r1_1 off in layout and schematic alike and fails loop_r1;
clk_clr_swapped swaps CLK and CLR of serac_tcnt_1 in layout and schematic alike and fails logic;
feedback_w_halved halves N2's and P2's W in r1's extracted netlist, remakes the Liberty, and
fails the rebuilt check on the input thresholds. Each Schmitt cell has a datasheet,
datasheets/CELL.md, with its thresholds, loop and VTC per corner beside sg13g2_inv_1;
serac_tcnt_1's page gives its clock and clear delays, constraints, leakage and energy per count beside
sg13g2_dfrbpq_1 + sg13g2_inv_1, and states the operating condition VDDC <= VDD + 0.3 V.

## Layout of the repository

| path | what |
|---|---|
| cells/CELL/ | CELL.mag (layout, written by draw.tcl beside it), CELL.cdl (the schematic, written as source, never extracted), cell.tcl (function, pins, sizes and their reasons), draw.tcl |
| layout/ | template.tcl (the row template), stinv.tcl (the Schmitt inverter's drawing procedure), tcnt.tcl, hitlatch.tcl and tbuf.tcl (the toggle bit's, the hit latch's and the driver's), draw.tcl |
| scripts/magic/ | gds.tcl, lef.tcl, pex.tcl: the batch views; lefcuts.tcl puts the via cuts, which Magic leaves out, into the LEF |
| scripts/ | cell.tcl (reads a cell.tcl), rowcheck.tcl (row numbers), netcap.tcl (capacitance per net, pex against signoff's extraction), blockcheck.tcl (the routed block's rows and instances), countcharge.tcl (the counting bench's charge per count of each counter, SERAC's and the kit's, against a hand calculation), second_arcs.tcl (a second simulation of the figures that signoff's arcs check leaves out), libtools.tcl (Yosys's and OpenSTA's reads of lib/) |
| char/ | the characteriser, Magic Tcl jobs: char.tcl (one job), dc.sp and row.sp (the decks of a combinational cell), seq.tcl (the jobs and decks of a flip-flop), arcs.tcl (those of a latch or a tri-state driver, one table at a time), write_lib.tcl, liberty.tcl, libff.tcl and libgen.tcl (Liberty), libread.tcl (the Liberty reader), write_verilog.tcl and verilog.tcl (Verilog), datasheet.tcl (datasheets), runs.tcl (runs and CPU), setup.tcl (corners and grid) |
| lef/, lib/CORNER/, verilog/, datasheets/ | committed views, written by the scripts above (datasheets by char/datasheet.tcl) and compared with the rebuilt ones by signoff's rebuilt check |
| benches/ | hyst.sp (the hysteresis bench), count.sp (the counting bench) and tbuf.sp (the driver against the kit's), which signoff runs on the extracted cells at every corner |
| block/ | the column slice block: serac_slice.v (structural, SERAC cells only), config.mk (ORFS), constraint.sdc, pdn.tcl (its power grid), dont_touch.tcl, check_pg.tcl |
| signoff/ | serac.toml and pending |
| tests/ | unit tests (tests/unit), the power-grid check's cases (tests/block), stimulus decks (tests/cases), files from elsewhere (tests/fixtures), planted faults (tests/faults: n2_drain_cut.patch, feedback_w_halved.tcl, clk_clr_swapped.patch; hitlatch_preset_clear.patch, the planted case of tests/unit/libtools.test) |
| docs/review.md | each design finding and the test or run that covers it |

`make mag` writes every cell's .mag again from its draw.tcl; a unit test fails when a committed
.mag differs from a fresh drawing.
