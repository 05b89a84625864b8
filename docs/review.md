# SERAC review table

Each finding of the *SERAC design review, first plan* with the test or run that covers it in this
repository, or the step of the plan (SERAC architecture, section 13) whose work will cover it. A finding
whose cover is not built yet has a row in `signoff/pending`, which CI prints.

| id | finding, in short | covered by | state |
|---|---|---|---|
| O1, L3 | The strong-inversion model conducts only in [VTN, VDD - abs(VTP)]; thresholds outside it cannot be placed. | Plan step 5: the all-region form as predictor, a test on r0p25 at ss, an undecided point failing the run. | open: `plan:study:thresholds` |
| O2, B1 | Characterisation and CI did not fit 2 cores. | `.ci/run` prints each stage's wall and CPU time (user + sys) and the total, with the characterisation (`make lib verilog`) as a stage of its own. docs/characterisation.md tables runs and CPU seconds per cell and corner (char/runs.tcl, from make's job timer): `make -j8 lib` from a clean build, 2026-12-22, 48 ngspice runs, 237.5 CPU-s for three cells at two corners, against the plan's 30 CPU-minutes for the full set. Constraint tables come with the sequential cells (plan step 4). | covered for the Schmitt cells |
| O3 | The block needed cells built last. | block/serac_slice.v started the column slice with the three Schmitt inverters (commit 4b0b8da) and now holds the central cells: the front end, the hit latch, eight serac_tcnt_1 on VDDC/VSSC, nine serac_tbuf_2 and the two spare Schmitt cells, 21 instances in 3 rows of 96 sites. `make block`, 2026-12-23: signoff's routed check passed 8 of 8 items (every row cell used as now drawn, LVS 345 devices, DRC in the kit's KLayout deck with no violation), and `make check-block` read 3 rows of 96 sites and every SERAC cell count as in the source (docs/block.md, section "Result"). EN still has no load: the enable gate comes in plan step 8. | covered for the central cells; the NAND2 front end comes with plan step 8 (`plan:cell:serac_stnand2_1`) |
| O4, L4 | Fault 1 halves the loop rather than collapsing it; layout faults had no build step. | The specification row `loop_r1` (at least 250 mV at every corner) is judged by signoff's spec check on benches/hyst.sp, the hysteresis bench on the extracted cells. Fault 1 is the [[fault]] `n2_drain_cut` (tests/faults/n2_drain_cut.patch): it cuts N2 off in the .mag and the CDL alike, and its build remakes the GDS, LEF and extraction of serac_stinv_r1_1. The cut is on N2's drain, not its source: in this floor plan N2's source shares its Activ and Cont with N1's first finger. In a copy with the patch (`make views extracted`, then `signoff run --only drc,lvs,lef,spec`, 2026-12-22), DRC, LVS and LEF passed and loop_r1 read 158.8 mV at typ and 137.0 mV at slow, against 345.1 and 300.1 mV clean; signoff's faults check reports it caught by spec:loop_r1. `clk_clr_swapped` comes with the toggle bit (plan step 4). | covered for fault 1; open: `plan:fault:clk_clr_swapped` |
| O5 | Liberty from a C-only extraction while users got an RC view. | `signoff/serac.toml` sets `parasitics = "rc"`; `scripts/magic/pex.tcl` writes Magic's extraction with resistance and capacitance. tests/unit/netcap.test compares the total capacitance of every net of build/pex/CELL.spice with build/extracted/CELL.spice within 5% (scripts/netcap.tcl), misses listed by net, with planted cases at 4.9% and 5.1% either way. Its first run found every net of all three cells 38 to 283% high in build/pex: Magic's extresist put each coupling capacitance on the net's rnodes again. pex.tcl now sets the rnode capacitances to 0; all 18 nets agree within 0.01% (`make test`, 2026-12-22). | covered |
| L1 | Magic and ngspice exit 0 on failure. | Every Magic script here (layout/draw.tcl, scripts/magic/gds.tcl, lef.tcl, pex.tcl) runs its body in `catch` and exits 1; tests/unit/draw.test and tests/unit/magic_scripts.test plant a missing input, a broken .mag line and an unknown cell name, and each must exit non-zero naming the file. char/spice.tcl scans each ngspice log for errors and failed measures; tests/unit/spice.test plants each. | covered for the views of this step |
| L2 | The hit latch was set with no photon. | The README states the polarity (DISC idles low, the front end idles high, HIT_N active low). serac_hitlatch_1 exists (HIT_N low sets Q, RST high clears it and dominates; signoff's logic check passed on it, `signoff run --only liberty,arcs,logic`, 2026-12-22). The slice bench that releases RST at idle and toggles EN needs a load on EN, which the enable gate (serac_stnand2_1, plan step 8) brings. | open: the slice bench (`plan:bench:slice_idle`) |
| L5 | The threshold check for fault 3 had no working reference. | Replaced by finding S3 of the second review: signoff's rebuilt check on the Liberty thresholds. Fault 3 is the [[fault]] `feedback_w_halved`: tests/faults/feedback_w_halved.tcl halves N2's and P2's W in the copy's build/extracted/serac_stinv_r1_1.spice and runs `make -j4 lib`, which characterises r1 again at both corners without extracting (16 jobs, no `signoff extract` line in its log). signoff's faults check reports it caught by rebuilt: 11 entries differ in each r1 Liberty file; at typ input_threshold_pct_rise 64.7124 against 61.2124 (VIH+ 776.5 to 734.5 mV) and _fall 35.9543 against 39.5293 (VIH- 431.5 to 474.4 mV). | covered |
| B2 | The noise bench ran twice per corner. | Plan step 6: benches run once, inside signoff; reports read report.json. | open: `plan:bench:noise` |
| B3 | The clean-edge bench on the whole slice had no bound. | Plan step 7: front ends alone, N = 20 ramps of 1 us, 3 amplitudes. | open: `plan:bench:edges` |
| B4 | The toggle-bit area goal was denser than any kit sequential cell. | serac_tcnt_1 is a static C2MOS master-slave of 26 devices. Two [[goal]] rows in signoff/serac.toml: `serac_tcnt_1.area_um2` at most 32.6592 um2 (18 sites, 0.6 of sg13g2_dfrbpq_1 + sg13g2_inv_1) and `tcnt_area_share` (the area over the pair's 54.432 um2) at most 0.5. The cell is 15 sites, 27.216 um2: `signoff run --only ...,goals` on 2026-12-22 passed both (tcnt_area_share = 0.5). The bit holds its count with the clock idle in either phase: spec row count_hold of the counting bench. | covered |
| B5 | The disturbance goal compared an ideal VDDC/VSSC with a resistive rail. | Plan step 6: the same rail and pad impedance on every supply net of either counter. | open: `plan:spec:noise_disturbance` |

Figures above name their run: the loop widths come from the schematic sweep of
tests/cases/stinv_loop.sp (two-direction DC sweep, tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V
125 C), driven by tests/cases/run_loop.tcl.

## Second review of the plan

Cases found by reading the plan and the specification; nothing in them was simulated.

| case | finding, in short | covered by | state |
|---|---|---|---|
| 1 | DISC enters serac_stnand2_1 in the slice, not a Schmitt inverter, yet no loop or clean-edge row names the NAND2. A small NAND2 loop at slow_1p08V_125C with noise on DISC would give several counts per hit while every inverter row passes. | The NAND2 is not drawn. Its pending row states that its feedback ratio and minimum loop come with it; a pending row puts it, with B high, into the hysteresis and exact-N clean-edge rows at every corner. | not built yet: `plan:cell:serac_stnand2_1`, `plan:spec:nand2_front_end` |

## Review of the issues for plan steps 2 and 3

Findings S1 to S5 of the *SERAC design review*, section "Review of the issues for plan steps 2
and 3".

| id | finding, in short | covered by | state |
|---|---|---|---|
| S1 | SERAC's Liberty never reached the block, and a resizer could swap a Schmitt cell for a kit inverter. | Footprint part: every Liberty file gives its cell a `cell_footprint` of its own (serac_stinv_r0p25, serac_stinv_r1, serac_stinv_r4; cells/CELL/cell.tcl, written by char/liberty.tcl, which refuses a footprint that does not start with serac_) under `in_place_swap_mode : match_footprint`; signoff's liberty check reads these files. Block part: block/config.mk adds SERAC's Liberty through ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS, sets MATCH_CELL_FOOTPRINT = 1 and puts the SERAC cells in DONT_USE_CELLS; block/dont_touch.tcl marks every SERAC instance dont_touch after synthesis. scripts/blockcheck.tcl (`make check-block`) fails when the final netlist lacks an instance of block/serac_slice.v or holds it in another cell; tests/unit/blockcheck.test plants u_fe exchanged for sg13g2_inv_1 and an instance missing. Fresh-clone `bash .ci/run` on commit 4b0b8da, 2026-12-22: 3 of 3 instances kept with their cells, none added by the flow. | covered |
| S2 | A fault's `says` text printed on a clean run refuses the fault. | No fault uses a command: n2_drain_cut fails spec:loop_r1 and feedback_w_halved fails rebuilt, both signoff's checks. A later fault that uses a command prints its `says` text only on a miss. | covered (no command fault) |
| S3 | The planned threshold check re-made signoff's rebuilt check. | No own threshold check is written, and plan:check:thresholds is gone from signoff/pending. lib/ is compared with the rebuilt Liberty by signoff's rebuilt check, input thresholds included; fault `feedback_w_halved` is caught there (see L5). | covered |
| S4 | `signoff extract` inside each characterisation job collides and overwrites. | One Make rule with build/extracted/CELL.spice of all cells as grouped targets and the GDS and CDL files as prerequisites; the jobs depend on those files. `make -j8 lib` from a clean build (`make clean`), 2026-12-22: one `signoff extract` line in its log, 48 jobs, 36.6 s wall. | covered |
| S5 | The second-simulation row named the schematic deck, but the comparison ran on the extracted netlist. | tests/cases/run_second.tcl (`make check-second`, in `make test`): a slow two-direction transient ramp, 10 us per edge, on the extracted netlist and on the CDL netlist of tests/cases/run_loop.tcl, each against its DC sweep within 5 mV; serac_stinv_r1_1 at tt, 2026-12-22: extracted +1.05 and -1.36 mV, CDL +1.02 and -1.33 mV. A threshold read on the wrong edge fails it. Listed miss: one read at 10% of VDD in place of 50% passes (+1.08 and -1.30 mV), since the output snaps through every level. tests/unit/second.test has the comparison at 4.9 and 5.1 mV. | covered, with the listed miss |

## Review of the issues for plan step 4

Findings T1, T2, T4 and T5 of the *SERAC design review*, section "Review of the issues for plan
step 4", and fault 2 of SERAC architecture, section 10, as the toggle bit, the hit latch and the
read-out driver cover them, and T3 as the column slice covers it.

| id | finding, in short | covered by | state |
|---|---|---|---|
| T1 | A new cell in [library] before the slice places it fails signoff's routed check. | signoff/pending held `serac:routed:uses/serac_tcnt_1`, `_hitlatch_1` and `_tbuf_2` until the slice placed them; block/serac_slice.v now holds all six row cells, and signoff's routed check passed every uses/ item (`signoff run --only routed`, 2026-12-23). The rows are gone. | covered |
| T2 | A latch with only preset and clear stops ORFS's synthesis. | Tried on lib/typ_1p20V_25C/serac_hitlatch_1.lib, 2026-12-22, with the two reads of ORFS's scripts/synth_stdcells.tcl: `read_liberty -overwrite -setattr liberty_cell -lib` imports the cell; the second, `read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses`, stops with "ERROR: Latch cell serac_hitlatch_1 has no data_in and/or enable attribute." The slice must skip synthesis: SYNTH_NETLIST_FILES = block/serac_slice.v, which ORFS's synth_preamble.tcl copies before it reads any Liberty. signoff's liberty check (Yosys with -lib, OpenSTA) and logic check read the latch: 74 of 74 and 29 of 29 items passed. | covered for the cell; the slice's config.mk takes the route |
| T3 | The counter bits' VDDC and VSSC stayed unconnected in the block. | block/dont_touch.tcl joins VDDC (-power) and VSSC (-ground) with VDD and VSS before it marks the instances dont_touch; block/pdn.tcl gives VDDC and VSSC a grid of their own (Metal3 over the straps, Metal4, Metal5 pins). `make block`, 2026-12-23: check_power_grid passed on VDD, VSS, VDDC and VSSC (block/check_pg.tcl; its planted cases in tests/block/check_pg.test); `make check-block`: 8 serac_tcnt_1 on VDDC and VSSC, no other instance on them, pins on Metal5; signoff's routed check passed, LVS matching with VDDC and VSSC as nets of their own and the kit's DRC deck finding no violation (docs/block.md, section "Result"). | covered |
| T4 | A 40-count bench never clocks bits 6 and 7 and never wraps. | benches/count.sp: a clear, then 296 rising edges at 5 ns (one full wrap, 255 to 0, where all eight bits ripple, and 40 more), then the clock held high for 1 us and low for 1 us; spec rows count_edges and count_hold, each exactly 40 at every corner. `bash .ci/run` on a fresh clone of commit e94ebca, 2026-12-22: spec passed 8 of 8, count_edges and count_hold 40 at typ_1p20V_25C and slow_1p08V_125C (build/signoff/serac/spec/values.csv); the ff run of docs/characterisation.md, section "Counting bench", also read 40 and 40. | covered |
| T5 | The power-up condition was written backwards. | The README (section "Operating condition of the counter supply") and datasheets/serac_tcnt_1.md (section "Operating condition") state VDDC <= VDD + 0.3 V at all times, at power-up too; char/datasheet.tcl writes the latter from the CDL's terminals, and tests/unit/datasheet.test (case 5.1) fails without it. | covered |
| fault 2 | Swapped CLK and CLR of serac_tcnt_1 must be caught by logic, not by LVS. | [[fault]] `clk_clr_swapped` (tests/faults/clk_clr_swapped.patch): the labels CLK and CLR trade places with their port numbers in the .mag, and every CDL device terminal on one moves to the other; its build remakes the GDS, LEF and extraction; `fails = "logic"`. `bash .ci/run` on a fresh clone of commit e94ebca, 2026-12-22: signoff's faults check passed 3 of 3; clk_clr_swapped was caught by logic (serac_tcnt_1 at typ_1p20V_25C, Q: 9 of 19 steps differ; after CLK = 0, CLR = 1 the cell's Q read 1.200 V where the model says 0), LVS of the patched copy still matching. | covered |

## Review of the issues after plan step 4

Findings of the *SERAC design review*, section "Review of the issues after plan step 4", as the
repairs to the central cells' views and costs cover them.

| id | finding, in short | covered by | state |
|---|---|---|---|
| U1 | A load index per output breaks the Verilog writer and skews every comparison of delay. | Every output's index holds 1 fF and 23.4 fF (setup::loads, char/setup.tcl; tests/unit/loadindex.test, cases loads-1.1 to loads-2.5 and out-1.1 to out-1.7), and the library's stated point is 0.3294 ns and 23.4 fF (setup::stated). char/verilog.tcl reads every delay table there and fails when a table's indices lack it, in place of its check of one middle point per cell (tests/unit/verilog.test, cases 1.4b, 3.19, 3.19b, 9.21 and 9.21b; tests/unit/libread.test, cases 2.18 to 2.21); the datasheets (tests/unit/datasheet.test, cases 5.1 and 7.1) and scripts/second_arcs.tcl read there too. The run "after" of docs/characterisation.md, section Runs and CPU time (`make -j3 lib` at e1f8e7c, 2026-12-23), then `make -j3 verilog datasheets`: serac_tcnt_1's Q ends at 65 fF and Q_N at 128.3 fF, and verilog/serac_tcnt_1.v gives CLK to Q 0.931244 / 0.505439 ns and CLK to Q_N 0.580578 / 0.611726 ns at 23.4 fF; `make check-loadindex`: 7 of 7 outputs passed; `signoff run signoff/serac.toml --only liberty,arcs,logic,rebuilt`: 33, 74, 29 and 166 items passed. | covered |
| U2 | The counter ratios cannot be [[goal]] rows and still carry three attempts' records. | [[spec]] rows count_peak_ratio (at most 0.30) and count_charge_ratio (at most 0.25), each with a stretch row at 0.15 (stretch = true), in signoff/serac.toml, judged at every corner on benches/count.sp, which holds SERAC's counter and the kit's (eight sg13g2_dfrbpq_1, each with sg13g2_inv_1 from Q to D, the inverter's output clocking the next bit; RESET_B for CLR) on one clock source, with the same loads, reads and measures, each counter on its own supply sources, and prints peak_ratio and charge_ratio (SERAC's over the kit's; -1, which fails the rows, when the kit's counter does not count). `signoff sim signoff/serac.toml count` on c6dd527, 2026-12-23: typ_1p20V_25C peak 0.5870 (147.255 / 250.841 uA), charge 0.4332 (46.059 / 106.327 fC); slow_1p08V_125C 0.5314 (110.821 / 208.527 uA) and 0.4372 (41.730 / 95.454 fC); both binding rows missed on today's bit and pending (serac:spec:count_peak_ratio, serac:spec:count_charge_ratio, with these figures; out_of_reach waits for the bit's three attempts, part 3 of the repair of serac_tcnt_1 against its counter goals). The row plan:goal:noise is gone; plan:spec:noise_disturbance keeps the disturbance goal (at most a tenth, plan step 6). The kit's window: the short window 255 through 16 holds the kit's largest peak_all at ss and one within 2.1e-4 of it at tt (docs/characterisation.md, section "The kit's counter beside SERAC's"); `make case-count-full-tt` and `-ss` (c6dd527, 2026-12-23) run both counters' full 10 ps run beside the deck: case (a) passes for the kit's peak_all and peak_neg (short / full 1.00024 at tt, 1.00794 at ss) and for SERAC's four peaks; case (b) fails for the kit's charge, which reads 1.1% (tt) and 1.2% (ss) high from run 1 at 100 ps, so charge_ratio reads about 0.7% low (0.4332 against 0.4363 from the 10 ps runs at tt): pending row plan:check:count_charge_kit. The kit's charge by hand (scripts/countcharge.tcl kit, in `make check-count`; tests/unit/countcharge.test, cases 6.1 to 6.10): 97.482 fC at tt, bench / hand 1.091. CPU: the kit's counter adds 233.5 s at typ and 219.0 s at slow to the bench. | covered; the binding rows pending on today's bit; open: the kit's charge at 100 ps (`plan:check:count_charge_kit`); .ci/run with the kit's counter about 2550 to 2650 CPU-s, above 40 CPU-minutes |
| U4 | The test of the short peak window either costs too much or goes stale. | benches/count.sp reads the peaks from a short run at 10 ps (from the count 247 by .ic, window 255 through the wrap to 16, chosen from a full 10 ps run's largest peaks) and the counts and the charge per count from its run at 100 ps; `signoff sim signoff/serac.toml count`, 2026-12-23: 191.0 CPU-s at typ_1p20V_25C, 207.4 at slow_1p08V_125C, against 663.3 and 696.9 before. Two one-off cases outside `make test`, `make -j2 case-count-full` (tests/cases/run_count.tcl -full; checks in tests/cases/countfull.tcl, tested by tests/unit/countfull.test): a full run at 10 ps beside the deck; (a) its peaks lie in the short window (the window's largest period within ngspice's reltol, 1e-3, of the run's largest), the short run reads them within 1% and counts 255 to 16; (b) its charge per count lies within 1% of the deck's. Run 2026-12-23, 06:32 to 06:44 UTC, at tt and ss: both pass; short run / full run 0.99938 to 1.00000, charge full / deck 0.99948 to 1.00295 (docs/characterisation.md, section "Counting bench"). The Makefile, tests/cases/run_count.tcl, benches/count.sp and that section say that whoever changes serac_tcnt_1 runs them again. At ff (`make case-count-full-ff`, not a signed-off corner) (a) passes and (b) fails, the charge from the 100 ps run 3% high: a listed miss, pending row plan:check:count_charge_ff.  With the kit's counter in the same deck (the counter repair, part 1), the cases at tt and ss pass (a) for both counters and SERAC's (b), and fail (b) for the kit's counter, whose charge from the 100 ps run reads 1.1% (tt) and 1.2% (ss) above its 10 ps run: a listed miss, pending row plan:check:count_charge_kit (docs/characterisation.md, section "The kit's counter beside SERAC's"). | covered for SERAC's counter at tt and ss; open for the kit's counter's charge (`plan:check:count_charge_kit`) and at ff (`plan:check:count_charge_ff`); the counter issue runs the cases again on its final bit |
| U5 | The latch's enable form needs a setup and hold that nothing makes, and the fallback misfiled a refusal as a tool's fault. | serac_hitlatch_1's Liberty is a latch group with enable "(!HIT_N) \| RST" and data_in "!RST" (cells/serac_hitlatch_1/cell.tcl); HIT_N's arc is falling_edge, RST's arcs combinational, the release with when "!HIT_N". char/arcs.tcl (arcs::constraint, jobs `setup` and `hold`, `make lib`) makes setup_rising and hold_rising of RST falling against HIT_N rising as 2 x 2 fall_constraint tables, by bisection to 1 ps from each neighbour's result, as the toggle bit's recovery and removal: at typ 117.2 / -116.4 ps at the smallest slews, 44 and 47 runs, 16.0 CPU-s each (`make -j3 lib verilog datasheets`, 2026-12-23; docs/characterisation.md). `signoff run --only liberty,arcs,logic,rebuilt` after that build, 2026-12-23: liberty 74 of 74, logic 29 of 29, arcs 176 of 176 (the setup "works at 123.2 ps and is disturbed at 82.04 ps", the hold "works at -110.4 ps and is disturbed at -151.3 ps" at typ), rebuilt 33 of 33; signoff asked for no entry the project lacked, and no 'tool:' row was needed for this form. `make check-libtools` (scripts/libtools.tcl, in `make test`): Yosys reads every file of lib/ as ORFS's synthesis does, without -lib the second time, and OpenSTA's report_power on block/serac_slice.v with no global activity exits 0 with a figure in each row, at both corners; tests/unit/libtools.test plants the former preset and clear group (tests/faults/hitlatch_preset_clear.patch) and both tools fail on it (Yosys's "no data_in and/or enable", sta exit 139), and has cases for a garbled, empty and missing input. The flow reports power from the Liberty: `make -j3 block`, 2026-12-23, with no PLATFORM_TCL (block/activity.tcl removed), 3.22 uW at typ (docs/block.md). Unit cases: tests/unit/arcs.test (cons-*: the stimulus in both orders, the 10% limit either way, the 2 x 2 bisection with a model trial, garbled input; gen-2.*: the 2 x 2 Liberty lines), tests/unit/verilog.test (10.*: the gated model, iverilog against the set-reset form), tests/unit/datasheet.test (7.23 to 7.26), tests/unit/char.test (runs-6, runs-7). | covered |
