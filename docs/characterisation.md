# Characterisation

How SERAC's Liberty is made (SERAC architecture, section 6), what it gives, and what it costs.
The characteriser is char/: Magic Tcl jobs under `magic -dnull -noconsole`, one ngspice process a
job, one thread a run, one run folder a job (build/char/CELL/CORNER/dc/ and .../row1/ to row7/).
It simulates only build/extracted/CELL.spice, the netlist that `signoff extract` writes with
resistance and capacitance (`parasitics = "rc"`), with the kit's OSDI PSP model and its
cornerMOSlv.lib (mos_tt, mos_ss).

## Jobs

| job | deck | what it gives | runs per cell and corner |
|---|---|---|---|
| dc | char/dc.sp | VIH+ and VIH- from two DC sweeps of the input (0 to VDD and back, 0.1 mV steps), read by char/thresholds.tcl from the sweep data; leakage with the input at 0 and at VDD, from every source (the input's gate leakage included), gmin 1e-15 S | 1 |
| row1 to row7 | char/row.sp | one row of the 7 x 7 tables: one input slew of the kit's index_1 (0.0186 to 2.5074 ns, a straight ramp of slew / 0.6), seven copies of the cell on one input source with the seven loads of the output's own index_2 (section Load index by drive), each with its own supply source; delays from VIH+ (rising input) or VIH- (falling input) to the output's 50%, transitions 20 to 80%, energy per edge from the copy's supply less the mean leakage and, on the rising output, the load's CV^2; pin capacitance from the input source's charge over each edge | 7 |

char/write_lib.tcl writes lib/CORNER/CELL.lib from these results (char/liberty.tcl); the pin
capacitance comes from row 4 (0.3294 ns). char/write_verilog.tcl writes verilog/CELL.v from the
typical Liberty, with specify delays read at the library's stated point (0.3294 ns, 23.4 fF).

## Load index by drive

Each output's load index (the index_2 of its tables) follows its drive, as the kit's do (SERAC
architecture, section 6; design review after plan step 4, finding U1). The kit's `_1` index ends
at 0.3 pF whatever the output. On it, Q of serac_tcnt_1, the slave's storage node pulled through
two 0.15 um devices in series, had a rise_transition of 10.99 ns at 0.3 pF and 0.3294 ns
(typ_1p20V_25C), and the toggle bit's jobs had windows of 45 ns (typ_1p20V_25C) and 70 ns
(slow_1p08V_125C) after each switching edge.

- **Rule.** An output's index ends at the load at which its transition at the grid's middle input
  slew (0.3294 ns) is about the grid's largest input slew (2.5074 ns) at typ_1p20V_25C, or at
  0.3 pF, the kit's `_1` end, if that comes first. The same index serves both corners, as in the
  kit's Liberty; at slow_1p08V_125C the transition at the last point is larger (table below).
- **Points.** Seven: 1 fF, 23.4 fF, then five up to the end, spread as the kit's `_1` index spreads
  its own between 23.4 fF and 0.3 pF: each at the same share of the way on a log scale (0.2002,
  0.3993, 0.5995, 0.7998 and 1), rounded to 0.1 fF (setup::loads, char/setup.tcl). An end of
  0.3 pF gives the kit's `_1` index itself. Every index holds 1 fF and 23.4 fF. An end above
  0.3 pF, at or below 23.4 fF, not stated to 0.1 fF, or one whose points repeat at 0.1 fF
  (below 23.9 fF) fails.
- **The end.** Each cell's definition states it for each output (cells/CELL/cell.tcl, `load_end`,
  pF), with the probe that found it. max_capacitance of the pin is the last point (char/liberty.tcl
  and char/libff.tcl write it; char/libgen.tcl takes it from the word MAXCAP in cell.tcl's
  `liberty` description and refuses any other value).
- **The check.** `make check-loadindex` (in `make test`; char/loadindex.tcl) reads the typical
  Liberty and fails when a table of the pin has another index_2, when max_capacitance is not the
  last point, or when the greatest of the pin's rise_transition and fall_transition at the last
  point and 0.3294 ns lies more than 5% off 2.5074 ns (with the end at 0.3 pF: more than 5% above
  it). A three_state_disable arc's transitions are left out: they are those of the 10 kohm
  resistor outside the cell. It prints the end that the Liberty's own tables give: the load
  where that transition reaches 2.5074 ns, linear between the two neighbouring points, or on from
  the last two, at most 0.3 pF.
- **The probe.** A Liberty built on any index is the probe. A new cell states 0.3 first (the kit's
  `_1` index), and `make lib check-loadindex` prints the end to state; a second build confirms
  it. A cell of a kind the library has needs no code in char/. The ends below were read from the
  Liberty of `make -j3 lib` at 31bd60f (2026-12-23, the "before" run of section Runs and CPU
  time), built on the kit's `_1` index, between its two points around 2.5074 ns.
- **The stated point.** 0.3294 ns and 23.4 fF, a point of every index. The Verilog specify delays
  (char/verilog.tcl), the datasheets (char/datasheet.tcl), `make check-arcs`
  (scripts/second_arcs.tcl) and every comparison with the kit in this file are read there. The
  outputs of one cell no longer share a middle point; char/verilog.tcl reads each table at the
  stated point and fails when its indices lack it, in place of its check of one middle point
  per cell.

Each output's index, from `load_end`, and the greatest transition at its last point and 0.3294 ns
in the committed Liberty (the run "after" of section Runs and CPU time; `make check-loadindex`
for typ_1p20V_25C, the same reading of the slow Liberty for slow_1p08V_125C):

| cell | output | index_2, fF | max_capacitance pF | transition at the end, typ_1p20V_25C ps | slow_1p08V_125C ps |
|---|---|---|---|---|---|
| serac_stinv_r0p25_1 | Y | 1.0, 23.4, 37.3, 59.3, 94.6, 150.9, 240.7 | 0.2407 | 2510.2 | 3910.8 |
| serac_stinv_r1_1 | Y | 1.0, 23.4, 37.9, 61.1, 98.9, 160.1, 259.1 | 0.2591 | 2510.0 | 3910.0 |
| serac_stinv_r4_1 | Y | 1.0, 23.4, 38.1, 61.7, 100.3, 163.1, 265.3 | 0.2653 | 2509.1 | 3909.5 |
| serac_tcnt_1 | Q | 1.0, 23.4, 28.7, 35.2, 43.2, 53.0, 65.0 | 0.065 | 2506.7 | 4611.9 |
| serac_tcnt_1 | Q_N | 1.0, 23.4, 32.9, 46.2, 64.9, 91.3, 128.3 | 0.1283 | 2505.8 | 4487.4 |
| serac_hitlatch_1 | Q | 1.0, 23.4, 33.1, 46.7, 66.0, 93.4, 132.0 | 0.132 | 2507.2 | 4492.6 |
| serac_tbuf_2 | Z | 1.0, 23.4, 39.0, 64.8, 108.0, 180.0, 300.0 (the kit's `_1` index) | 0.3 | 899.7 | 1388.9 |

Every end lies within 0.2% of the 2.5074 ns target at typ_1p20V_25C (the check allows 5%), and
`make check-loadindex` found from the same tables the ends that cell.tcl states, within 0.5 fF.
serac_tbuf_2 reaches 0.3 pF at 0.90 ns and keeps the kit's `_1` index (sg13g2_ebufn_2's own
ends at 0.6045 pF).

## Windows and steps

Each job's transient is as long as its slowest point needs at the new index, and each run fails
when it is cut short: every copy must sit within 1% of its rail at the end of each window (the
toggle bit's, the hit latch's and the driver's table runs checked 10% before; 1% keeps the charge
a load still draws after its window, at most 1% of C VDD, small beside the edge's energy). The
settling figures come from runs with the old windows on the new index, 2026-12-23: the time after
the input's ramp at which the slowest copy came within 1% of its rail, over rows 1, 4 and 7 of
serac_tcnt_1's clk and clr jobs and rows 1 and 7 of every other table.

| job | before | after | slowest point at the new index |
|---|---|---|---|
| row1 to row7 (Schmitt cells) | window ramp + 20 ns; a fixed 10 ps step | ramp + 10 ns (typ_1p20V_25C), 15 ns (slow_1p08V_125C); a 200 ps maximum step, breakpoints every 20 ps through each ramp and 2 ns after it; KLU | 7.1 ns (typ), 10.8 ns (slow): serac_stinv_r0p25_1 at 240.7 fF |
| clk1 to clk7 (serac_tcnt_1) | ramp + 45 ns (typ), 70 ns (slow) after each rising clock; breakpoints every 40 ps through each of the four ramps and 2 ns after it | ramp + 10 ns (typ), 16 ns (slow); breakpoints through the two rising clocks and 1 ns after them, and through the first falling clock and 0.5 ns after it; none on the last; KLU | 6.5 ns (typ), 11.5 ns (slow): Q at 65 fF, Q_N at 128.3 fF |
| clr1 to clr7 | ramp + 45 ns (typ), 70 ns (slow) after the rising clear; breakpoints through all four ramps; four windows | ramp + 10 ns (typ), 16 ns (slow); breakpoints through the rising clear and 1 ns after it alone; three windows (the fourth was read by no figure); KLU | 6.3 ns (typ), 11.1 ns (slow) |
| recovery, removal | the event at 3 ns + both ramps + abs(d), the end both ramps + abs(d) + 4 ns after it; each point's first guess its neighbour in the order run | no edge before 1 ns, the end abs(d) + both half ramps + 4 ns after the event; each point's first guess from both neighbours (seq::start_for); KLU | the same constraints within 1 ps, the bisection's resolution, at both corners (15 of 16 points within 0.1 ps); 87 runs against 96 at typ, 91 against 100 at slow |
| mpw_clk_high, mpw_clk_low, mpw_clear, leak | | KLU alone | |
| tables of serac_hitlatch_1 and serac_tbuf_2 | ramp + 20 ns (typ), 30 ns (slow); breakpoints through both ramps | ramp + 10 ns (typ), 16 ns (slow), or, with a pull resistor, six time constants of the resistor and the last load if longer (18 ns for the driver's disable); breakpoints through window 1 and 2 ns after it alone; KLU | 6.3 ns (typ), 11.3 ns (slow): the latch's Q at 132 fF; the driver's Z 3.5 ns; its disable at 0.3 pF through its 10 kohm resistor 13.3 and 13.7 ns |
| pulse widths, leak, offcap (latch and driver) | | KLU alone | |

Steps, each from a run while the change was written (2026-12-23; char/seq.tcl, char/jobs.tcl):

- Magic starts each job without the kit's technology (`-rcfile /dev/null`, the Makefile's
  CHARMAGIC): a job reads no layout. 0.08 to 0.12 s of CPU a start against 0.31 to 0.41 s (three
  starts each), in 224 jobs a build.
- KLU (`.option klu`) is faster wherever it was measured, and gave the same time points and the
  same measures to the last digit printed. ngspice's rusage on clk row 4 of serac_tcnt_1 at
  slow_1p08V_125C (14 copies): factor time 1.04 s against 3.16 s with its own sparse solver,
  8.97 s against 12.48 s in all; on one recovery trial (one copy): 0.98 against 1.19 s (mean of
  three runs). Device evaluation (the load time, 6.1 of 9.0 s) takes most of the rest.
- Breakpoints. Away from its output edges a run follows tran's own step (at most 200 ps); the
  fine breakpoints exist for the fast edges of the light loads, whose 20 to 80% transition the
  measures read between time points. On clk row 4 at slow, without breakpoints in window 2 (the
  falling clock), Q's fall transition at the next edge read 1.2% (2.5 ps) off; with breakpoints
  through that ramp and 0.3 ns or more after it, 0.03%, as with all four windows. Window 4 is
  followed by nothing but integrals. In the toggle bit's rows, cutting the span after each ramp
  from 2 ns to 1 ns moved delays by at most 0.08% and transitions by at most 0.94% (the heavier
  loads, whose edges end after the span; at 23.4 fF at most 0.84%) on clk rows 1 and 7 at slow,
  row 1 at typ and clr row 1 at slow, against runs with breakpoints in all four windows and 70 ns
  windows. The latch's and driver's tables and the Schmitt rows keep 2 ns: with 1 ns the driver's
  rise_power at 0.3 pF moved by up to 10.9% (0.6 fJ), where the load's C V^2 (432 fJ) dwarfs the
  cell's own 6 fJ.
- The Schmitt rows' breakpoints are every 20 ps: on row 4 of serac_stinv_r0p25_1 at typ, at 1 fF,
  they gave a fall transition of 56.6 ps and a fall delay of 159.2 ps, against 56.9 and 159.1 ps
  at the former fixed 10 ps step and 58.0 and 158.3 ps with breakpoints every 40 ps.

The Liberty before and after, at the points that both indices hold (1 fF and 23.4 fF, every
slew; serac_tbuf_2 at all 49, its index unchanged): the largest relative change of each kind of
figure, the run "after" against the run "before" (section Runs and CPU time), both corners.

| cell | delays | transitions | energies | constraints |
|---|---|---|---|---|
| serac_stinv_r0p25_1 | 1.67% | 1.39% | 1.41% | |
| serac_stinv_r1_1 | 0.75% | 2.98% (0.7 ps: 25.1 against 24.4 ps) | 3.75% (0.14 fJ) | |
| serac_stinv_r4_1 | 0.33% | 3.95% (0.8 ps: 19.7 against 18.9 ps) | 9.1% (0.09 fJ) | |
| serac_tcnt_1 | 0.07% | 0.84% | 2.86% | 0.27% (0.7 ps, within the bisection's 1 ps) |
| serac_hitlatch_1 | 0.00% | 1.09% | 0.07% | the same |
| serac_tbuf_2 | 0.00% | 0.03% | 1.57% | |

The Schmitt cells' largest changes all lie at 1 fF, mostly in row 1, where the output's edge
lasts 19 to 150 ps: the former fixed 10 ps step against breakpoints every 20 ps (a step near
4 ps). signoff's arcs check, which simulates the tables again, passed every item of the new
Liberty (section Runs and CPU time).

## Figures

From the committed lib/ files, written by the run "after" of section Runs and CPU time
(2026-12-23); the kit's sg13g2_inv_1 from its own Liberty (sg13g2_stdcell typ_1p20V_25C and
slow_1p08V_125C) at the same grid point. Delays, transition and energy at input slew 0.0966 ns
and load 23.4 fF. SERAC's delays run from VIH+ or VIH-; the kit's from 50%. Energy is
rise_power plus fall_power. Capacitance is that of pin A.

| cell | corner | VIH+ V | VIH- V | loop mV | cell_rise ps | cell_fall ps | rise_transition ps | A fF | energy fJ | leakage pW |
|---|---|---|---|---|---|---|---|---|---|---|
| serac_stinv_r0p25_1 | typ_1p20V_25C | 0.8449 | 0.3631 | 481.9 | 399.9 | 252.7 | 307.0 | 6.57 | 77.10 | 201.3 |
| serac_stinv_r1_1 | typ_1p20V_25C | 0.7765 | 0.4315 | 345.1 | 271.9 | 182.3 | 252.9 | 6.54 | 29.47 | 98.8 |
| serac_stinv_r4_1 | typ_1p20V_25C | 0.7103 | 0.5165 | 193.9 | 242.7 | 167.4 | 240.1 | 6.48 | 14.78 | 70.9 |
| sg13g2_inv_1 (kit) | typ_1p20V_25C | | | | 127.4 | 117.8 | 110.2 | 2.87 | 3.46 | 63.0 |
| serac_stinv_r0p25_1 | slow_1p08V_125C | 0.7558 | 0.3429 | 413.0 | 616.6 | 413.4 | 477.5 | 6.36 | 61.11 | 1783.5 |
| serac_stinv_r1_1 | slow_1p08V_125C | 0.6983 | 0.3983 | 300.1 | 412.8 | 284.1 | 393.8 | 6.33 | 22.23 | 688.1 |
| serac_stinv_r4_1 | slow_1p08V_125C | 0.6381 | 0.4698 | 168.4 | 363.4 | 255.0 | 374.1 | 6.24 | 10.89 | 383.2 |
| sg13g2_inv_1 (kit) | slow_1p08V_125C | | | | 172.2 | 162.2 | 159.3 | 2.70 | 2.97 | 306.5 |

The Schmitt cells are 1.4 to 3.6 times as slow as the kit's inverter at this point: each output
is pulled through two devices in series (N0 and N1, or P0 and P1), and the feedback device holds
the output until the input reaches VIH+ or VIH-. Pin A carries
four gates (N0, N1, P0, P1), so its capacitance is 2.3 times the kit's. The energy per edge is
3.7 to 22 times the kit's at this slew: while the input lies between VTN and VIH+ (or between VIH-
and VDD - abs(VTP)), the feedback device N2 (or P2) and the input device N0 (or P0) conduct from
rail to rail, the more so the stronger the feedback. signoff's arcs check simulates each of these
kinds of figure again at its own grid points (section Runs and CPU time: every item passed).

## Runs and CPU time

Three runs of `make -j3 lib` on this machine (8 cores as nproc reports them, a KVM guest shared
with other jobs), each after a build that had extracted the cells, so that every job and no
extraction ran. CPU seconds are user plus sys of a job's Magic process and its ngspice runs, from
make's job timer (the .cpu file beside each run folder; char/runs.tcl sums them per cell and
corner and writes build/char/runs.md). The load average is uptime's, at the start and at the end
of each run, and as seen between.

| run | characteriser | date, UTC | wall s | CPU s of the jobs | load average |
|---|---|---|---|---|---|
| before | 31bd60f | 2026-12-23 05:24 to 05:35 | 647.3 | 1708.0 | 4.7 at the start, 11.7 and 8.5 between, 5.0 at the end |
| after | e1f8e7c | 2026-12-23 06:25 to 06:29 | 251.9 | 748.9 | 2.0 at the start, 4.0 at the end |
| again | e1f8e7c, the same jobs again (`touch char/spice.tcl`) | 2026-12-23 06:32 to 06:37 | 285.2 | 772.2 | 1.1 at the start, 9.6 between, 10.1 at the end |

The runs "after" and "again" wrote the same Liberty byte for byte, the committed lib/. After the
run "after": `make -j3 verilog datasheets`; `make check-loadindex`, 7 of 7 outputs passed;
`signoff run signoff/serac.toml --only liberty,arcs,logic,rebuilt` (18.1 s wall), rebuilt 33,
liberty 74, logic 29 and arcs 166 items passed, every one; `make check-arcs`, 6 of 6 points
within their tolerance at each corner. Their CPU seconds for the same
job differ by up to 1.7 times (serac_tbuf_2's dis_rise rows at slow_1p08V_125C: 13.0 and 7.6 s),
and by up to 1.4 times for a cell at a corner (serac_stinv_r0p25_1 at typ_1p20V_25C: 21.2 and
30.4 s): other jobs on the machine move these figures by more than the smaller changes of the
characteriser.

The characteriser as merged with the hit latch's enable form (its setup and hold jobs added, 91
runs a corner) ran once more: `make -j5 views extracted` then `make -j5 lib verilog datasheets` in a
fresh clone, 2026-12-23 06:34 to 06:38 UTC, 231.9 s wall for both, with a counting-bench run of
another worker on the machine. char/runs.tcl: 724 runs and 737.8 CPU-s for the six cells at two
corners, serac_tcnt_1 195.7 CPU-s at typ_1p20V_25C and 201.9 at slow_1p08V_125C, serac_hitlatch_1
71.4 and 69.8.

In `.ci/run` on a fresh clone of 4d6250a with an empty HOME (2026-12-23, 8 cores, two other
workers' simulations on the machine), the characterisation stage (`make -j8 lib verilog
datasheets`) took 107.1 s wall and 784.0 CPU-s; char/runs.tcl: 724 runs and 770.8 CPU-s for the
six cells at two corners, serac_tcnt_1 207.1 CPU-s at typ_1p20V_25C and 224.6 at slow_1p08V_125C.
The whole run took 612.2 s wall and 2056.2 CPU-s (31bd60f: 1284.0 s and 3739.2 CPU-s); its
stages and the budget row are in signoff/pending (plan:budget:ci_cpu).

Runs and CPU seconds of each job (a row job's seven rows together; ngspice runs: one per table
row, one per leakage state, and for a constraint or pulse width job the count of its trials):

| cell | corner | job | runs before | runs after | CPU s before | CPU s after | CPU s again |
|---|---|---|---|---|---|---|---|
| serac_stinv_r0p25_1 | typ_1p20V_25C | dc | 1 | 1 | 6.6 | 4.1 | 4.1 |
| serac_stinv_r0p25_1 | typ_1p20V_25C | row1-7 | 7 | 7 | 36.2 | 17.0 | 26.3 |
| serac_stinv_r0p25_1 | typ_1p20V_25C | **all** | 8 | 8 | 42.8 | 21.2 | 30.4 |
| serac_stinv_r0p25_1 | slow_1p08V_125C | dc | 1 | 1 | 5.4 | 3.8 | 6.3 |
| serac_stinv_r0p25_1 | slow_1p08V_125C | row1-7 | 7 | 7 | 42.7 | 19.4 | 17.4 |
| serac_stinv_r0p25_1 | slow_1p08V_125C | **all** | 8 | 8 | 48.1 | 23.2 | 23.7 |
| serac_stinv_r1_1 | typ_1p20V_25C | dc | 1 | 1 | 3.3 | 2.8 | 4.2 |
| serac_stinv_r1_1 | typ_1p20V_25C | row1-7 | 7 | 7 | 21.1 | 10.5 | 14.4 |
| serac_stinv_r1_1 | typ_1p20V_25C | **all** | 8 | 8 | 24.4 | 13.3 | 18.6 |
| serac_stinv_r1_1 | slow_1p08V_125C | dc | 1 | 1 | 4.3 | 2.9 | 2.5 |
| serac_stinv_r1_1 | slow_1p08V_125C | row1-7 | 7 | 7 | 24.3 | 10.7 | 11.4 |
| serac_stinv_r1_1 | slow_1p08V_125C | **all** | 8 | 8 | 28.6 | 13.7 | 13.9 |
| serac_stinv_r4_1 | typ_1p20V_25C | dc | 1 | 1 | 2.8 | 2.6 | 3.2 |
| serac_stinv_r4_1 | typ_1p20V_25C | row1-7 | 7 | 7 | 21.7 | 10.8 | 11.8 |
| serac_stinv_r4_1 | typ_1p20V_25C | **all** | 8 | 8 | 24.5 | 13.4 | 15.0 |
| serac_stinv_r4_1 | slow_1p08V_125C | dc | 1 | 1 | 3.8 | 2.3 | 4.0 |
| serac_stinv_r4_1 | slow_1p08V_125C | row1-7 | 7 | 7 | 23.3 | 12.7 | 11.3 |
| serac_stinv_r4_1 | slow_1p08V_125C | **all** | 8 | 8 | 27.1 | 15.0 | 15.3 |
| serac_tcnt_1 | typ_1p20V_25C | clk1-7 | 7 | 7 | 153.1 | 56.1 | 59.1 |
| serac_tcnt_1 | typ_1p20V_25C | clr1-7 | 7 | 7 | 315.9 | 66.8 | 73.5 |
| serac_tcnt_1 | typ_1p20V_25C | leak | 6 | 6 | 1.4 | 1.6 | 1.8 |
| serac_tcnt_1 | typ_1p20V_25C | mpw_clear | 13 | 13 | 13.2 | 11.7 | 10.1 |
| serac_tcnt_1 | typ_1p20V_25C | mpw_clk_high | 13 | 13 | 12.9 | 8.0 | 9.4 |
| serac_tcnt_1 | typ_1p20V_25C | mpw_clk_low | 13 | 13 | 11.9 | 11.0 | 10.5 |
| serac_tcnt_1 | typ_1p20V_25C | recovery | 49 | 44 | 50.2 | 31.4 | 34.6 |
| serac_tcnt_1 | typ_1p20V_25C | removal | 47 | 43 | 49.8 | 29.3 | 31.0 |
| serac_tcnt_1 | typ_1p20V_25C | **all** | 155 | 146 | 608.3 | 215.8 | 229.9 |
| serac_tcnt_1 | slow_1p08V_125C | clk1-7 | 7 | 7 | 185.2 | 72.7 | 61.4 |
| serac_tcnt_1 | slow_1p08V_125C | clr1-7 | 7 | 7 | 363.2 | 75.6 | 77.0 |
| serac_tcnt_1 | slow_1p08V_125C | leak | 6 | 6 | 1.7 | 1.7 | 1.9 |
| serac_tcnt_1 | slow_1p08V_125C | mpw_clear | 13 | 13 | 10.6 | 9.9 | 14.1 |
| serac_tcnt_1 | slow_1p08V_125C | mpw_clk_high | 13 | 13 | 12.4 | 11.0 | 10.3 |
| serac_tcnt_1 | slow_1p08V_125C | mpw_clk_low | 13 | 13 | 11.8 | 8.7 | 11.4 |
| serac_tcnt_1 | slow_1p08V_125C | recovery | 51 | 46 | 49.2 | 27.5 | 33.1 |
| serac_tcnt_1 | slow_1p08V_125C | removal | 49 | 45 | 49.3 | 30.6 | 38.5 |
| serac_tcnt_1 | slow_1p08V_125C | **all** | 159 | 150 | 683.3 | 237.6 | 247.7 |
| serac_hitlatch_1 | typ_1p20V_25C | clear1-7 | 7 | 7 | 9.8 | 7.5 | 6.8 |
| serac_hitlatch_1 | typ_1p20V_25C | leak | 5 | 5 | 0.9 | 1.2 | 1.2 |
| serac_hitlatch_1 | typ_1p20V_25C | mpw_hit_n | 13 | 13 | 3.1 | 4.6 | 4.9 |
| serac_hitlatch_1 | typ_1p20V_25C | mpw_rst | 13 | 13 | 3.0 | 4.7 | 5.0 |
| serac_hitlatch_1 | typ_1p20V_25C | preset1-7 | 7 | 7 | 10.0 | 6.4 | 6.0 |
| serac_hitlatch_1 | typ_1p20V_25C | release1-7 | 7 | 7 | 9.8 | 7.5 | 7.9 |
| serac_hitlatch_1 | typ_1p20V_25C | **all** | 52 | 52 | 36.4 | 32.0 | 31.8 |
| serac_hitlatch_1 | slow_1p08V_125C | clear1-7 | 7 | 7 | 10.0 | 8.7 | 6.5 |
| serac_hitlatch_1 | slow_1p08V_125C | leak | 5 | 5 | 0.9 | 1.0 | 1.2 |
| serac_hitlatch_1 | slow_1p08V_125C | mpw_hit_n | 13 | 13 | 3.1 | 4.2 | 5.3 |
| serac_hitlatch_1 | slow_1p08V_125C | mpw_rst | 13 | 13 | 3.2 | 3.6 | 5.1 |
| serac_hitlatch_1 | slow_1p08V_125C | preset1-7 | 7 | 7 | 10.6 | 8.3 | 6.6 |
| serac_hitlatch_1 | slow_1p08V_125C | release1-7 | 7 | 7 | 10.7 | 8.4 | 6.9 |
| serac_hitlatch_1 | slow_1p08V_125C | **all** | 52 | 52 | 38.5 | 34.2 | 31.5 |
| serac_tbuf_2 | typ_1p20V_25C | a_fall1-7 | 7 | 7 | 11.8 | 10.7 | 9.5 |
| serac_tbuf_2 | typ_1p20V_25C | a_rise1-7 | 7 | 7 | 11.6 | 9.2 | 12.1 |
| serac_tbuf_2 | typ_1p20V_25C | dis_fall1-7 | 7 | 7 | 11.7 | 9.8 | 10.6 |
| serac_tbuf_2 | typ_1p20V_25C | dis_rise1-7 | 7 | 7 | 11.8 | 11.4 | 11.1 |
| serac_tbuf_2 | typ_1p20V_25C | en_fall1-7 | 7 | 7 | 11.6 | 10.6 | 9.3 |
| serac_tbuf_2 | typ_1p20V_25C | en_rise1-7 | 7 | 7 | 11.0 | 9.3 | 10.9 |
| serac_tbuf_2 | typ_1p20V_25C | leak | 4 | 4 | 0.8 | 0.9 | 1.1 |
| serac_tbuf_2 | typ_1p20V_25C | offcap | 1 | 1 | 0.4 | 0.3 | 0.4 |
| serac_tbuf_2 | typ_1p20V_25C | **all** | 47 | 47 | 70.7 | 62.3 | 65.1 |
| serac_tbuf_2 | slow_1p08V_125C | a_fall1-7 | 7 | 7 | 13.0 | 11.1 | 8.0 |
| serac_tbuf_2 | slow_1p08V_125C | a_rise1-7 | 7 | 7 | 13.0 | 10.0 | 8.2 |
| serac_tbuf_2 | slow_1p08V_125C | dis_fall1-7 | 7 | 7 | 12.6 | 9.1 | 7.9 |
| serac_tbuf_2 | slow_1p08V_125C | dis_rise1-7 | 7 | 7 | 11.5 | 13.0 | 7.6 |
| serac_tbuf_2 | slow_1p08V_125C | en_fall1-7 | 7 | 7 | 11.4 | 10.8 | 7.9 |
| serac_tbuf_2 | slow_1p08V_125C | en_rise1-7 | 7 | 7 | 12.4 | 12.2 | 8.1 |
| serac_tbuf_2 | slow_1p08V_125C | leak | 4 | 4 | 0.8 | 0.7 | 1.1 |
| serac_tbuf_2 | slow_1p08V_125C | offcap | 1 | 1 | 0.4 | 0.4 | 0.5 |
| serac_tbuf_2 | slow_1p08V_125C | **all** | 47 | 47 | 75.1 | 67.3 | 49.3 |
| all |  |  | 560 | 542 | 1708.0 | 748.9 | 772.2 |

Against the figures of the repair of the central cells' views and costs (SERAC architecture,
section 11, gives the plan's budget: the full set at three corners within 30 CPU-minutes):

| figure | limit | before | after | again | reached |
|---|---|---|---|---|---|
| serac_tcnt_1, typ_1p20V_25C | 4 CPU-minutes (240 s) | 608.3 s | 215.8 s | 229.9 s | yes, in both runs |
| serac_tcnt_1, slow_1p08V_125C | 4 CPU-minutes (240 s) | 683.3 s | 237.6 s | 247.7 s | in "after" only |
| the six cells at two corners | 12 CPU-minutes (720 s) | 1708.0 s | 748.9 s (12.5 min) | 772.2 s (12.9 min) | no |

With the hit latch's setup and hold jobs merged in (91 runs a corner more), two more runs of the
whole characteriser gave 737.8 and 780.8 CPU-s for the six cells at two corners, serac_tcnt_1
195.7 and 201.9 CPU-s (typ and slow) in the first and 201.6 and 238.8 in the second (make -j5 and make -j6 lib in a clone of the merged work,
2026-12-23, beside a counting-bench run): the six-cell figure is still not reached.

What is not reached stands in signoff/pending (row plan:budget:char_cpu) with these figures.
serac_tcnt_1 costs most: its clk and clr rows hold 14 and 28 copies of a 26-device cell; ngspice's
rusage on clk row 4 at slow_1p08V_125C gave 6.1 of 9.0 s to device evaluation (the load time).
`.ci/run` prints the characterisation as a stage of its own, with its wall and CPU time.

## Checks of the characteriser's own figures

| figure | second source | run or test | result |
|---|---|---|---|
| VIH+ and VIH- (the Liberty thresholds) | a slow two-direction transient ramp, 10 us per edge, on the extracted netlist and on the CDL netlist of the loop case (tests/cases/run_second.tcl) | `make test`, 2026-12-22 | serac_stinv_r1_1 at tt: extracted +1.05 and -1.36 mV, CDL +1.02 and -1.33 mV against the DC sweeps; limit 5 mV |
| energy, pin capacitance, threshold reading | hand calculations | tests/unit/char.test | pass |
| delays, transitions, pin capacitance, leakage, energy | signoff's arcs check, which simulates again | `signoff run signoff/serac.toml --only liberty,arcs,logic,rebuilt` after the run "after", 2026-12-23 | 166 of 166 items passed (all six cells) |

A threshold read at the wrong output level (10% of VDD in place of 50%) still passes the ramp
comparison (+1.08 and -1.30 mV on the extracted netlist): a Schmitt output snaps through every
level within a fraction of a millivolt of input. run_second.tcl prints it as a listed miss.

## Hysteresis bench

benches/hyst.sp, run by signoff's spec check on the netlists that signoff extracts from the GDS
(parasitics "rc"), at each corner: each cell's input swept on its own, up from 0 to VDD and down,
in 0.1 mV steps; VIH+ and VIH- where Y crosses VDD/2. Figures from `bash .ci/run` on a fresh
clone of commit b83006e, 2026-12-22 (build/signoff/serac/spec/values.csv and the bench's run logs).
Limits: signoff/serac.toml and the README, section Specification.

| cell | corner | VIH+ mV | VIH- mV | loop mV | limit mV | centre mV | limit mV |
|---|---|---|---|---|---|---|---|
| serac_stinv_r0p25_1 | typ_1p20V_25C | 844.9 | 363.1 | 481.9 | at least 375 | +4.0 | within 25 |
| serac_stinv_r1_1 | typ_1p20V_25C | 776.5 | 431.5 | 345.1 | at least 250 | +4.0 | within 25 |
| serac_stinv_r4_1 | typ_1p20V_25C | 710.3 | 516.5 | 193.9 | at least 100 | +13.4 | within 25 |
| serac_stinv_r0p25_1 | slow_1p08V_125C | 755.8 | 342.9 | 413.0 | at least 375 | +9.4 | within 25 |
| serac_stinv_r1_1 | slow_1p08V_125C | 698.3 | 398.3 | 300.1 | at least 250 | +8.3 | within 25 |
| serac_stinv_r4_1 | slow_1p08V_125C | 638.1 | 469.8 | 168.4 | at least 100 | +14.0 | within 25 |

The bench's thresholds equal the Liberty's (figures table above) within 0.1 mV at every point:
the same extraction, read once by ngspice's meas and once by char/thresholds.tcl. A first form of
the bench swept one input source on all three cells; every cell then read the r4 cell's VIH+
(710.35 mV), because at the r4 cell's fold ngspice solved the whole circuit again and the other
cells, still in their bistable range, landed on their other branch. Each cell now has its own
source, and the others stay at 0 V.

Planted faults (signoff's faults check, same run):

| fault | what it plants | caught by |
|---|---|---|
| n2_drain_cut | N2 of serac_stinv_r1_1 cut off its drain, .mag and CDL alike; GDS, LEF and extraction remade | spec:loop_r1: 158.8 mV at typ, 137.0 mV at slow (limit 250 mV) |
| feedback_w_halved | N2's and P2's W halved in r1's extracted netlist; Liberty remade by `make -j4 lib`, no extraction | rebuilt: 11 entries of each r1 Liberty file differ; at typ input_threshold_pct_rise 64.7124 against 61.2124 (VIH+ 776.5 to 734.5 mV), input_threshold_pct_fall 35.9543 against 39.5293 (VIH- 431.5 to 474.4 mV) |

## The toggle bit serac_tcnt_1 (a flip-flop)

char/seq.tcl characterises a flip-flop with an asynchronous clear; char/libff.tcl writes its
Liberty, with an ff group (next_state "IQN", clocked_on "CLK", clear "CLR"). The cell's
definition (cells/serac_tcnt_1/cell.tcl) names the clock, the clear, the outputs and the leakage
states. Each copy of the cell in a deck has sources of its own for VDD, VSS, VDDC and VSSC, and its
energy is the sum over the four of V x charge (the grounds, at 0 V, add none). Inputs switch at
50%, outputs at 50%, slews 20 to 80%, as for every plain CMOS input.

| job | what it gives | copies, runs |
|---|---|---|
| leak | leakage in six states (CLK, CLR, Q), one operating point each, started from .nodeset on Q, Q_N and the master nodes m and mb | 1 copy, 6 runs |
| clk1 to clk7 | one row of the 7 x 7 tables of CLK to Q and to Q_N (cell_rise, cell_fall, both transitions), Q's internal_power related to CLK, CLK's fall_power (the falling clock switches no output), CLK's capacitance (row 4) | 14 copies (the 7 loads of Q's index on Q, Q_N open; the 7 of Q_N's on Q_N, Q open), 1 run |
| clr1 to clr7 | one row of CLR to Q (clear: cell_fall) and to Q_N (preset: cell_rise), Q's fall_power related to CLR, CLR's own rise and fall energy with no output switching, CLR's capacitance (row 4); each delay that of the slower clock level | 28 copies (loads on Q or Q_N, CLK held high or low), 1 run |
| recovery, removal | 2 x 2 tables (index_1 the clear's slew, index_2 the clock's, 0.0186 and 2.5074 ns) by bisection to 1 ps, each point's first guess from its neighbours' results | 1 copy, 43 to 46 runs |
| mpw_clk_high, mpw_clk_low, mpw_clear | pulse widths at 50%, 1 x 2 tables; a full-swing pulse is at least its ramp (slew / 0.6), so at 2.5074 ns each is 4.179 ns | 1 copy, 13 runs |

Method notes, each from a run while the jobs were written:
- Windows. After an edge that switches an output, each copy must sit within 1% of its rail at
  the end of the window (10 ns at typ, 16 ns at slow, after the ramp, on each output's own load
  index; section Windows and steps); after an edge that switches none, 5 ns. On the kit's `_1`
  index (300 fF on Q, charged through two 0.15 um devices in series) they were 45 and 70 ns,
  with a check of 10%.
- Steps. tran's maximum step is 200 ps; a PWL source that drives nothing puts a breakpoint every
  40 ps through each rising clock's ramp and 1 ns after it, and through the first falling
  clock's ramp and 0.5 ns after it, which keeps the step near 8 ps there (section Windows and
  steps). With breakpoints through all four ramps and 2 ns after each, against a 10 ps maximum
  step throughout, clk row 4 at typ gave the same delays within 0.2% and transitions within
  0.6% (Q_N's fall at 1 fF: 86.75 against 86.28 ps) in 16.6 s against 60.1 s (the first form of
  the job, on the kit's `_1` index).
- The clear rows have three windows: the clear rises (the outputs switch), falls, and rises again
  with Q already 0. A first form let it fall once more, a fourth window that no figure read.
- Recovery and removal trials have no set-up phase: no edge starts before 1 ns, and a trial ends
  4 ns after its later edge or later. The first guess of each point of a 2 x 2 table is its row
  neighbour moved by the change that the row above shows (seq::start_for).
- The clear rows start at Q = 1 from an operating point that holds the storage nodes (.ic) in
  place of a clear and a clock edge: the same delays within 0.3%, 28.9 s against 159.8 s (row 4,
  typ).
- Constraint trials load each output with 1 fF, the grid's smallest load, as signoff's arcs
  check does. Unloaded, the clock's high pulse width at typ read 202.3 ps, and the arcs check
  found the cell failing at 212.4 ps; with 1 fF it reads 239.8 ps and the check passes.

Figures from the committed lib/ files, written by the run "after" of section Runs and CPU time,
beside the kit's sg13g2_dfrbpq_1 from its own Liberty, at the library's stated point (clock slew
0.3294 ns, 23.4 fF); datasheets/serac_tcnt_1.md has the rest, with the kit pair.

| cell | corner | CLK to Q rise / fall ps | CLK to Q_N rise / fall ps | CLR to Q ps | CLK fF | leakage pW (mean) |
|---|---|---|---|---|---|---|
| serac_tcnt_1 | typ_1p20V_25C | 931.2 / 505.4 | 580.6 / 611.7 | 357.4 | 4.65 | 30.6 |
| sg13g2_dfrbpq_1 (kit) | typ_1p20V_25C | 323.7 / 308.6 | | 413.0 | 2.77 | 510.5 |
| serac_tcnt_1 | slow_1p08V_125C | 1659.8 / 833.8 | 1011.9 / 1026.2 | 535.6 | 4.64 | 224.4 |
| sg13g2_dfrbpq_1 (kit) | slow_1p08V_125C | 476.7 / 462.3 | | 600.3 | 2.59 | 2384.3 |

The bit is 2.9 times as slow as the kit's flip-flop from clock to Q at this point (3.5 times at
slow_1p08V_125C): Q is the slave's storage node, charged through two 0.15 um devices in series,
and the kit's Q has a buffer. Its leakage is 17 times lower at typ; datasheets/serac_tcnt_1.md
gives its energy per count beside the kit pair's. signoff's arcs check simulates these figures
again (every item passed; section Runs and CPU time); it noted that it did not simulate
serac_tcnt_1's CLK energy, "since no allowed input sequence shows them" (signoff/pending,
row plan:check:tcnt_clk_energy).

Runs and CPU seconds: section Runs and CPU time.

## Counting bench

benches/count.sp, run by signoff's spec check on the extracted netlists at each corner: eight
serac_tcnt_1 as a ripple counter (each Q_N clocks the next bit), 5 fF on each Q, each supply its
own source; a clear, 296 rising edges at 5 ns (one full wrap, 255 to 0, and 40 more; design
review, finding T4), then the clock held high for 1 us and low for 1 us. Rows count_edges and
count_hold: exactly 40 at every corner. Beside it, in the same deck and on the same clock, the
kit's counter (section "The kit's counter beside SERAC's" below); rows count_peak_ratio and
count_charge_ratio judge SERAC's figures over the kit's. The peaks and the charge also feed the
noise proof (plan step 6). Two transients in one deck, each running both counters:

| run | span | maximum step | read from it |
|---|---|---|---|
| 1 | 0 to 3480 ns, the whole stimulus | 100 ps | count_edges, count_hold; the charge per count over the wrap window (256 counts, 197.75 to 1477.75 ns) |
| 2, the short run | 0 to 138 ns, from the count 247 set by .ic on each bit's Q and master node m, CLR held low, the clock stopped after 25 edges | 10 ps | the peaks over the short window: 17 periods, the count 255 through the wrap to 16 (edges 9 to 25); the count at its start and 10 ns after its end |

The short window covers the transitions with the largest peaks of a full run at 10 ps (the
deck's former second run, 0 to 1478 ns), read one period at a time (each period: one rising edge
and the falling edge after it) in the runs below:

| corner | peak | transitions with the largest peaks of the full run | in the short window |
|---|---|---|---|
| tt | peak_all, peak_neg, peak_c | rising edge from a count of 1 mod 4 (bit 0 falls, bit 1 rises): 64 periods within 0.005 uA of each other (147.2506 to 147.2555 uA; peak_c 147.9675 to 147.9719 uA); every other period at most 147.2372 uA | 1 to 2, 5 to 6, 9 to 10, 13 to 14 |
| tt | peak_pos | falling edge after 15 to 16, 79 to 80, 143 to 144, 207 to 208 (ripple of bits 0 to 4, bit 5 low): 90.6709 to 90.6920 uA; every other period at most 88.0675 uA | 15 to 16, the largest |
| ss | peak_all, peak_neg, peak_c | rising edge 0 to 1, 110.8594 uA (peak_c 108.3891 uA): the wrap's ripple through the upper bits still runs at the next edge; 128 to 129, 110.8301 uA; every other period at most 100.3779 uA (peak_c 96.0820 uA) | 0 to 1, the largest |
| ss | peak_pos | falling edge after a ripple of six bits or more (counts of 31 mod 32): 57.2500 to 57.2501 uA; every other period at most 57.2269 uA | 255 to 0 |

At tt the very largest period (193 to 194 for peak_all, 65 to 66 for peak_c) is ahead of the
window's 1 to 2 by 0.0006 uA and 0.0001 uA, 4e-6 of the figure, far below ngspice's relative
tolerance (reltol, 1e-3 by default; the deck sets none). The first 8 edges of the short run, before
its window, take the low bits out of the initial operating point: in trial runs of the short run
alone against the full run, period by period (2026-12-23, decks not kept), the first edge after
the .ic read 0.15% above the same transition of the full run at tt, and at ss the edge 0 to 1 read
0.41% low with 2 edges before the window and 0.04% low with 8.

### One-off cases of the short run (design review, finding U4)

`make -j2 case-count-full` (tests/cases/run_count.tcl -full, one process a corner; not part of
`make test`) runs the deck and, in the same folder, tests/cases/count_full.sp: the deck's own
circuit (cut out of benches/count.sp) in one transient from 0 to 1478 ns at a 10 ps maximum step.
tests/cases/countfull.tcl then checks, at each corner:

- (a) the full run's peak lies in the short window: for each of the four peaks, the largest
  period in the window reaches (1 - 1e-3) of the full run's largest (equal when that period is in
  the window; 1e-3 is ngspice's reltol); the short run's own peak lies within 1% of the full
  run's; the short run reads 255 at its window's start and 16 after it;
- (b) the full run's charge per count (charge_fc, charge_neg_fc, charge_c_fc) lies within 1% of
  the deck's, from run 1 at 100 ps.

Whoever changes serac_tcnt_1 (its layout, netlist or devices) runs these cases again at tt and ss
and names the runs here; a redrawn bit may move its largest peaks to other transitions.

Runs: `make -j2 case-count-full`, 2026-12-23, 06:32 to 06:44 UTC, with the checks as committed,
on the 8-core machine beside other jobs (load average 1.5 at its start, 4.2 over the minutes
before its end): tt 662.6 s wall, 652.0 s of CPU (the deck 214.1 s, the full run 437.9 s); ss
709.8 s wall, 697.8 s of CPU (219.3 s and 478.3 s). Both pass. A first run of the same deck, 06:01
to 06:14 UTC (load average 5.5 to 6.5), gave the same figures to the last digit; its CPU: tt the
deck 193.1 s, the full run 529.8 s; ss 189.1 s and 566.6 s.

| corner | peak | full run uA | its period | largest in the window, full run uA | short run uA | short / full |
|---|---|---|---|---|---|---|
| tt | peak_all | 147.2555 | edge 194, rising (193 to 194) | 147.2549 | 147.255 | 1.00000 |
| tt | peak_c | 147.9719 | edge 66, rising (65 to 66) | 147.9718 | 147.972 | 1.00000 |
| tt | peak_pos | 90.6920 | edge 272, falling (after 15 to 16) | 90.6920 | 90.692 | 1.00000 |
| tt | peak_neg | 147.2555 | edge 194, rising | 147.2549 | 147.255 | 1.00000 |
| ss | peak_all | 110.8594 | edge 257, rising (0 to 1) | 110.8594 | 110.821 | 0.99965 |
| ss | peak_c | 108.3891 | edge 257, rising | 108.3891 | 108.322 | 0.99938 |
| ss | peak_pos | 57.2501 | edge 192, falling (after 191 to 192) | 57.2500 | 57.2497 | 0.99999 |
| ss | peak_neg | 110.8594 | edge 257, rising | 110.8594 | 110.821 | 0.99965 |

| corner | charge per count | full run at 10 ps, fC | deck, run 1 at 100 ps, fC | full / deck |
|---|---|---|---|---|
| tt | charge_fc (VDD + VDDC) | 45.8628 | 45.8039 | 1.00129 |
| tt | charge_neg_fc (VSS + VSSC) | 45.8517 | 45.7792 | 1.00158 |
| tt | charge_c_fc (VDDC) | 45.8716 | 45.7365 | 1.00295 |
| ss | charge_fc | 41.6058 | 41.6275 | 0.99948 |
| ss | charge_neg_fc | 41.6002 | 41.6024 | 0.99995 |
| ss | charge_c_fc | 41.6037 | 41.5454 | 1.00140 |

### Figures and cost

Figures of the deck on the extracted netlist, from the runs above (tt, ss) and from the ff run
below (ff is mos_ff, 1.32 V, -40 C, a one-off run of the case; the fast corner itself is a row of
signoff/pending, plan step 9; `make case-count-ff`, the deck alone at ff, 06:13 to 06:16 UTC,
printed the same figures as far as it prints them, in 184.8 s of CPU). Peaks over the short window, charge per count from run 1. CPU: the
deck alone, inside each case run (tt and ss: the run of 06:32).

| corner | count_edges | count_hold | peak_all uA | peak_c uA | peak_pos uA | peak_neg uA | charge per count fC | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt, 1.20 V, 25 C | 40 | 40 | 147.255 | 147.972 | 90.692 | 147.255 | 45.804 | 214.1 |
| ss, 1.08 V, 125 C | 40 | 40 | 110.821 | 108.322 | 57.2497 | 110.821 | 41.627 | 219.3 |
| ff, 1.32 V, -40 C | 40 | 40 | 204.251 | 213.225 | 103.933 | 204.251 | 52.203 | 161.1 |

At ff the charge per count from run 1 is 3% above the full run's, and case (b) fails there: a
listed miss (signoff runs no fast corner yet; the case is not part of `make test`). `make
case-count-full-ff`, 2026-12-23, 06:43 to 06:54 UTC (load average 1.9 near its start, 1.2 near
its end), 604.2 s
wall, 604.0 s of CPU (the deck 161.1 s, the full run 442.8 s):

| corner | figure | full run at 10 ps | deck | full / deck |
|---|---|---|---|---|
| ff | charge_fc, fC (deck: run 1 at 100 ps) | 50.6771 | 52.2028 | 0.97077 |
| ff | charge_neg_fc, fC | 50.6676 | 52.0453 | 0.97353 |
| ff | charge_c_fc, fC | 50.6740 | 52.0782 | 0.97304 |
| ff | peak_all, uA (edge 200, rising, 199 to 200; edges 72, 136 and 264 read the same 204.2511 uA; deck: the short run) | 204.2511 | 204.251 | 1.00000 |
| ff | peak_c, uA (edge 264, rising, 7 to 8, in the window) | 213.2252 | 213.225 | 1.00000 |
| ff | peak_pos, uA (edge 195, falling; the window's best 103.9327) | 103.9329 | 103.933 | 1.00000 |

Case (a) passes at ff. A trial run of the deck's circuit to 1478 ns at a 50 ps maximum step at ff
(2026-12-23, deck not kept) read 50.888 fC, 0.4% above the 10 ps run, in 181 s of analysis time
for those 1478 ns. The row plan:check:count_charge_ff of signoff/pending keeps this open until
the fast corner joins signoff (plan step 9). An earlier run at ff (`tclsh
tests/cases/run_count.tcl -full ff`, 06:18 to 06:29 UTC, the same figures) also failed a first
form of the check of the peak's period, which asked for the first period of the greatest peak: at
ff four periods of peak_all read the same 204.2511 uA to the printed digits and the run's peak lay
in the third. The check now asks that the period that holds the run's peak by its time carry that
peak (to 1e-6); the runs at tt and ss above were made again with it.

CPU of the counting bench per corner, before and after the short run (the figure of the repair of the central cells' views and costs: at most 250
CPU-s per corner). Before: tests/cases/run_count.tcl, 2026-12-22, three runs at once on a loaded
machine, the deck with its second run at 10 ps over 0 to 1478 ns. After: `time signoff sim
signoff/serac.toml count --corner CORNER` (the deck as signoff runs it, signoff's own time
included), 2026-12-23, one after the other beside the runs of `make -j2 case-count-full` and other
jobs (load average 3.6 to 6.4 on 8 cores). The same deck inside the two runs of `make -j2
case-count-full` took 193.1 and 214.1 s of CPU at tt, 189.1 and 219.3 s at ss: on this shared
machine the CPU time of one run moved by 11% (tt) and 16% (ss) between the two.

| corner | before, CPU s | after, CPU s | after, wall s |
|---|---|---|---|
| typ_1p20V_25C | 663.3 | 191.0 | 191.9 |
| slow_1p08V_125C | 696.9 | 207.4 | 206.6 |

The charge per count against a hand calculation (scripts/countcharge.tcl: C x VDD of each net
that switches, times its rises per count; C from the extracted netlist's capacitors, Cox W L and
the junction areas, with the SG13G2 Process Specification's oxide and junction figures): at tt
43.885 fC by hand, 45.804 fC from the bench's run 1 at 100 ps, ratio 1.044 (band 0.7 to 1.4;
`tclsh scripts/countcharge.tcl extracted build/extracted/serac_tcnt_1.spice
build/cases/count/extracted/tt/count_case.log` on the tt run of `make -j2 case-count-full`,
2026-12-23). Before the short run the bench's figure came from its run at 10 ps: 45.863 fC, ratio
1.045. ckb, the local clock
node, carries 13.6 of the 43.9 fC: 5.7 fF of one bit, 4.2 fF of it wiring (the extracted netlist's capacitors on the net), charged once for
each count of bit 0 and half as often in each bit above. `make check-count` repeats this on
signoff's own run of the bench at typ, in `make test`.

The Liberty's energy per clock cycle of one bit against the same hand calculation for one bit
(`make check-count`; run on the committed Liberty, 2026-12-22): 20.405 fJ against 19.380 fJ at
typ (1.053), 16.731 fJ against 15.698 fJ at slow (1.066).

### The kit's counter beside SERAC's (design review, finding U2)

The deck holds a second counter of the kit's cells: eight sg13g2_dfrbpq_1, each with
sg13g2_inv_1 from Q to D, as signoff extracts the kit's cells (the same extraction as `signoff
extract signoff/serac.toml sg13g2_dfrbpq_1 sg13g2_inv_1`, written to build/kit/ by `make
build/kit/sg13g2_dfrbpq_1.spice`). It runs on the same clock source as SERAC's, with the same 5 fF
on each Q, the same reads of the counts, and the same measures of the peaks and the charge; it has
its own supply sources, VKDD and VKSS, and its own reset source: RESET_B, active low, is the CLR
pulse inverted, and is held high in the short run. The inverter's output clocks the next bit: it
is !Q, and it rises exactly when its bit falls from 1 to 0, which is the carry, so with flip-flops
that take D on a rising clock the counter counts up, as SERAC's does (each Q_N clocks the next
bit); clocked from Q it would count down. The short run starts it from the same count 247, set
by .ic on each bit's Q, slave node net5 and master node net6. One deck holds both counters
because signoff's benches are decks judged one run at a time: a figure of one deck cannot be
divided by a figure of another, and the shared clock and method then come from one file.

**Its window.** In a full 10 ps run of the kit's counter alone (its circuit as in the deck, the
stimulus up to 1478 ns; 2026-12-23, deck not kept, 448.6 s of CPU at tt and 447.4 s at ss) and
in the full run of `make case-count-full-tt` (both counters, below), read one period at a time:

| corner | peak | transitions with the largest peaks of the full run | in the short window |
|---|---|---|---|
| tt | kit peak_all, peak_neg (into VSS) | rising edge of a ripple of six bits or more: 63 to 64 and 191 to 192, 250.7811 uA; 127 to 128 and 255 to 0, 250.7287 uA, 2.1e-4 below (ngspice's reltol 1e-3); every other period at most 249.1874 uA | 255 to 0 |
| tt | kit peak from VDD | 255 to 0 and every count of 31 mod 32, 233.4664 to 233.4671 uA | 255 to 0, 15 to 16 |
| ss | kit peak_all, peak_neg | the wrap 255 to 0, 206.885 uA; 127 to 128, 201.143 uA; every other period at most 140.840 uA | 255 to 0, the largest |
| ss | kit peak from VDD | 127 to 128, 201.143 uA; 255 to 0, 170.434 uA | not in the window |

So the short window that serves SERAC's counter, 255 through the wrap to 16, serves the kit's for
its peak_all (the row's figure) and peak_neg at tt and ss, and no second window is needed. The
kit's peak from VDD alone is not printed: at ss its largest comes at 127 to 128, outside the
window. (The review's figures, 250.8 uA at 320.2 ns, 1.2 ns into 63 to 64, and 233.5 uA drawn at
1279.7 ns in the wrap, are the tt rows above.)

**Figures.** `signoff sim signoff/serac.toml count --corner CORNER` on the deck as committed in
c6dd527 (2026-12-23; tt 07:16 to 07:23 UTC, ss 07:24 to 07:31 UTC, beside other jobs, load
average 6 to 9 on 8 cores; the tt run also printed the kit's peak from VDD, since dropped); the
decks of `make case-count-full-tt` and `-ss` read the same figures to the last digit.

| corner | counter | counts (edges, hold) | peak_all uA | charge per count fC | bench / hand (hand figure; scripts/countcharge.tcl at the corner's VDD) |
|---|---|---|---|---|---|
| typ_1p20V_25C | SERAC's | 40, 40 | 147.255 | 46.059 | 1.050 (43.885 fC) |
| typ_1p20V_25C | the kit's | 40, 40 | 250.841 | 106.327 | 1.091 (97.482 fC) |
| slow_1p08V_125C | SERAC's | 40, 40 | 110.821 | 41.730 | 1.057 (39.497 fC) |
| slow_1p08V_125C | the kit's | 40, 40 | 208.527 | 95.454 | 1.088 (87.734 fC) |

| corner | peak_ratio | charge_ratio | rows (at most 0.30 and 0.25; stretch 0.15) |
|---|---|---|---|
| typ_1p20V_25C | 0.5870 | 0.4332 | both missed; pending |
| slow_1p08V_125C | 0.5314 | 0.4372 | both missed; pending |

The deck prints both ratios as -1, which fails their rows, unless the kit's counter reads 40 at
both counts of run 1 and 255 and 16 at the short window's start and after it. With the kit's
counter in the same circuit, run 1's time points are shared, and SERAC's own charge per count
moved from 45.804 to 46.059 fC at tt and from 41.627 to 41.730 fC at ss; its peaks did not move
(147.255 and 110.821 uA).

**One-off cases with both counters.** `make case-count-full-tt` and `make case-count-full-ss`
(tests/cases/run_count.tcl -full, run side by side on c6dd527's deck, 2026-12-23; tt 07:26 to
07:49 UTC, ss 07:33 to 07:56 UTC, beside other jobs): the deck, then count_full.sp, which now runs
both counters in its one transient at 10 ps and prints the kit's peaks per period (pkall, pkpos,
pkneg) and its charges. Case (a) checks the kit's peak_all and peak_neg as SERAC's four peaks
(tests/cases/countfull.tcl, figures kall and kneg); case (b) the kit's two charges as SERAC's
three. CPU: tt 1363.8 s (the deck 427.6 s, the full run 936.2 s), ss 1401.4 s (386.8 s and
1014.6 s).

| corner | peak | full run uA | its period | largest in the window, full run uA | short run uA | short / full |
|---|---|---|---|---|---|---|
| tt | kit peak_all, peak_neg | 250.7811 | edge 64, rising (63 to 64) | 250.7287 (255 to 0) | 250.841 | 1.00024 |
| ss | kit peak_all, peak_neg | 206.8850 | edge 256, falling (255 to 0) | 206.8850 | 208.527 | 1.00794 |

SERAC's four peaks read as in the table of the one-off cases above, to 1e-4 uA (tt short / full
1.00000; ss 0.99938 to 0.99998). Case (a) passes at both corners, for both counters.

| corner | charge per count | full run at 10 ps, fC | deck, run 1 at 100 ps, fC | full / deck |
|---|---|---|---|---|
| tt | charge_fc | 45.8627 | 46.0588 | 0.99574 |
| tt | charge_neg_fc | 45.8516 | 45.9911 | 0.99697 |
| tt | charge_c_fc | 45.8715 | 46.0636 | 0.99583 |
| tt | kit_charge_fc | 105.1280 | 106.3270 | 0.98872 |
| tt | kit_charge_neg_fc | 105.1540 | 106.0550 | 0.99150 |
| ss | charge_fc | 41.6057 | 41.7302 | 0.99702 |
| ss | charge_neg_fc | 41.6001 | 41.7782 | 0.99574 |
| ss | charge_c_fc | 41.6037 | 41.6092 | 0.99987 |
| ss | kit_charge_fc | 94.3466 | 95.4538 | 0.98840 |
| ss | kit_charge_neg_fc | 94.3478 | 96.1223 | 0.98154 |

Case (b) fails for the kit's counter at both corners: its charge from run 1 at 100 ps reads 1.1%
(tt) and 1.2% (ss) above the 10 ps run, against the 1% band; SERAC's reads 0.4% and 0.3% above.
So charge_ratio reads about 0.7% low against the 10 ps runs' ratio: 0.4332 against 0.4363 at tt,
0.4372 against 0.4410 at ss. A listed miss, pending row plan:check:count_charge_kit; far from the
0.25 limit on today's bit, but a bit near the limit needs the 10 ps ratio of these cases beside
the row's. A smaller maximum step in run 1 would hold it, at a cost the CI budget lacks (below).

**The kit's charge by hand.** scripts/countcharge.tcl (`tclsh scripts/countcharge.tcl kit
build/kit/sg13g2_dfrbpq_1.spice build/kit/sg13g2_inv_1.spice LOG`, and `make check-count` on
signoff's own run at typ) sums C x VDD over the switching nets of the kit's cells, each net's C
from the same figures as SERAC's (Cox W L, the junction areas, the extracted netlist's capacitors
per net), times its rises per count: clkneg and clkpos once per clock cycle of their bit; Q (with
the inverter's A and the 5 fF), D (with the inverter's Y), db, net1, net2, net4, net5, net6 and
the inner stack nodes net3, net7, net9 and net12 once per two; the CLK of bits 1 to 7 as the Y of
the bit before; RESET_B and the stack nodes net8, net10 and net11 (tied to VSS through an NMOS on
RESET_B) not at all. The extracted netlists, not the kit's CDL: the bench runs on that extraction,
so the hand figure holds the same wiring capacitors, which the CDL lacks (it would read only the
devices). At tt: 97.482 fC by hand, clkneg and clkpos 38.4 fC of it; the bench's 106.327 fC is
1.091 of it (band 0.7 to 1.4), the full 10 ps run's 105.128 fC 1.078. The plan's schematic run of
the kit's counter quoted 99 fC.

**Cost.** `signoff sim ... count`: 424.5 s of CPU at typ_1p20V_25C and 426.4 s at
slow_1p08V_125C with both counters, against 191.0 and 207.4 s with SERAC's alone: the kit's
counter adds 233.5 and 219.0 s a corner, about 450 s to a run of .ci/run, which took about 2100
to 2200 CPU-s before it: with it about 2550 to 2650, above the 2400 of 40 CPU-minutes. Run 1
holds most of the cost: at typ 40808 time points, about 20000 of them in the hold (2 us at 100 ps,
little switching), the rest in the 296 edges; the kit's cells (34 devices a bit against SERAC's
26) about double each point's cost.
`make case-count-full-tt` took 1362.6 s of CPU (the deck 427.6 s, the full run of both counters
936.2 s). `signoff run signoff/serac.toml --only spec` on cd0aae3 (2026-12-23, 08:00 to 08:07
UTC, after `make -j3 views extracted`): 395.8 s wall, 808.0 s of CPU for the hysteresis, counting
and read-out benches at both corners; the counting bench printed the figures above to the last
digit; count_edges and count_hold 40 at both corners; count_peak_ratio and count_charge_ratio
open (signoff/pending), their stretch rows printed as missed; SIGNOFF PARTIAL (open: spec).

## The hit latch and the read-out driver (char/arcs.tcl)

serac_hitlatch_1 and serac_tbuf_2 list their arcs in cell.tcl one table at a time (`tables`): the
input that switches and its edge, the other inputs' levels, the start state (held by .ic at the
initial operating point), the output and its edge, and for a disabled output a resistor to the
other rail. char/arcs.tcl runs one job per table and input slew (seven copies, the seven loads of the
output's own index_2), one per pulse width (bisection to 1 ps, 1 fF on the output, as for the toggle
bit), one per setup or hold (`constraints`, below), one for leakage (an operating point per state,
from node sets) and, for the driver, one for Z's capacitance with the driver off (a source ramps Z
with OE = 0). char/libgen.tcl writes the Liberty from cell.tcl's `liberty` description.

| cell | tables | pulse widths | setup and hold | other |
|---|---|---|---|---|
| serac_hitlatch_1 | preset (HIT_N falls, Q rises: falling_edge, the latch opening), clear (RST rises, Q falls: combinational, data 0 through the latch that RST holds open), release (RST falls with HIT_N low, Q rises: combinational with when "!HIT_N") | HIT_N low, RST high | RST falling against HIT_N rising (setup_rising, hold_rising; fall_constraint), 2 x 2 | leakage, 5 states |
| serac_tbuf_2 | A rising and falling with OE = 1; OE rising with A high and low (three_state_enable, Z from the other rail); OE falling with a 10 kohm resistor from Z to the other rail (three_state_disable, Z's 50% crossing) | none | none | leakage, 4 states; Z's off capacitance |

The hit latch's Liberty is a latch group with enable "(!HIT_N) | RST" and data_in "!RST": the latch
is open while HIT_N is low or RST is high and takes !RST, the state function of the set-reset
latch (HIT_N low sets Q, RST high clears it and dominates). RST is its data pin, and HIT_N rising
closes it. Its former form, preset "!HIT_N", clear "RST", clear_preset_var1 L, stopped OpenSTA
3.1's report_power on signal 11 and Yosys's read without -lib ("no data_in and/or enable");
`make check-libtools` (scripts/libtools.tcl) runs both tools on lib/ at both corners, and its
planted case (tests/faults/hitlatch_preset_clear.patch, tests/unit/libtools.test) puts the former
group back and fails both.

Setup and hold (char/arcs.tcl, arcs::constraint) are made as the toggle bit's recovery and removal:
one copy, 1 fF on Q, from HIT_N low and RST high (Q = 0, held by .ic); RST falls and HIT_N rises,
RST's 50% point d ns before HIT_N's (setup: works when Q ends within 10% of VDD) or d ns after it
(hold: works when Q stays within 10% of 0 V); each run ends 4 ns after the later ramp at the
trials' 2 ps step (10 ps maximum). At each point of the 2 x 2 table (index_1 RST's slew, index_2
HIT_N's, 0.0186 and 2.5074 ns) the least d that works, by bisection (seq::bisect: a first window
of 100 ps around the start, widened by doubling where needed, halved to 1 ps), each point from
its neighbour's result, the first from 0. RST released before the setup sets Q; released after
the hold, Q stays 0: the race that the circuit has in any form. The two meet within 1 ps (setup
+ hold is 0.7 to 0.8 ps at every point): no window wider than the 1 ps resolution in which Q ends
at neither level.

| corner | RST slew ns | HIT_N slew ns | setup ps | hold ps |
|---|---|---|---|---|
| typ_1p20V_25C | 0.0186 | 0.0186 | 117.2 | -116.4 |
| typ_1p20V_25C | 0.0186 | 2.5074 | 585.9 | -585.2 |
| typ_1p20V_25C | 2.5074 | 0.0186 | 500.0 | -499.2 |
| typ_1p20V_25C | 2.5074 | 2.5074 | 939.8 | -939.1 |
| slow_1p08V_125C | 0.0186 | 0.0186 | 220.3 | -219.5 |
| slow_1p08V_125C | 0.0186 | 2.5074 | 900.0 | -899.2 |
| slow_1p08V_125C | 2.5074 | 0.0186 | 815.6 | -814.8 |
| slow_1p08V_125C | 2.5074 | 2.5074 | 1326.6 | -1325.8 |

From the committed lib/ files, written by `make -j3 lib verilog datasheets` on 2026-12-23 (the run
of the CPU table below). signoff's arcs check simulates the table's first point of each at both
corners: at typ the setup "works at 123.2 ps and is disturbed at 82.04 ps", the hold "works at
-110.4 ps and is disturbed at -151.3 ps" (`signoff run --only liberty,arcs,logic,rebuilt`,
2026-12-23). A first draft of the Liberty with 100 ps for both failed there: the setup "still
fails at 106 ps", and the hold "works at 70 ps", too much.

Figures from the committed lib/ files (the run "after" of section Runs and CPU time; the
datasheets have the rest), at the library's stated point (0.3294 ns, 23.4 fF) unless named:

| cell | corner | figure | SERAC | kit |
|---|---|---|---|---|
| serac_hitlatch_1 | typ_1p20V_25C | HIT_N to Q (set) / sg13g2_dlhrq_1 GATE to Q, ps | 606.8 | 329.3 |
| serac_hitlatch_1 | typ_1p20V_25C | RST to Q (clear) / RESET_B to Q, ps | 404.2 | 227.2 |
| serac_hitlatch_1 | slow_1p08V_125C | HIT_N to Q / GATE to Q, ps | 1038.7 | 492.5 |
| serac_tbuf_2 | typ_1p20V_25C | A to Z rise / fall at 0.0966 ns and 23.4 fF, ps (the kit's read at its own load index) | 128.1 / 115.7 | 168.3 / 153.5 |
| serac_tbuf_2 | slow_1p08V_125C | the same | 185.8 / 167.0 | 245.1 / 222.3 |

The latch is 1.8 times as slow as the kit's from HIT_N to Q at this point: its output inverter
is of 0.15 um devices; in the slice it drives one serac_tbuf_2 input. The driver's goal is held by benches/tbuf.sp (both cells on one input, on their
extracted netlists) and its spec row, not by these tables.

signoff's arcs check noted as not simulated the energies of the latch's HIT_N and RST, the
driver's OE energy ("no allowed input sequence shows them") and every three_state_disable entry
(`signoff run --only liberty,arcs,logic,rebuilt`, 2026-12-23, on the Liberty of the latch's enable
form). With the latch's former preset and clear it also left out Q's energy and the RST to Q arc
with when "!HIT_N" (`signoff run --only arcs` with the Liberty and Verilog of 31bd60f in build/,
2026-12-23: 166 of 166 items); with the enable form it simulates both (items energy/Q, "rise_power
plus fall_power from RST", and delay/RST-Q@!HIT_N/rise). scripts/second_arcs.tcl (`make
check-arcs`, in `make test`) simulates the entries that it still leaves out once more at the
library's stated point (0.3294 ns, 23.4 fF), with a deck of its own (one copy, a 1 ps maximum step
throughout, no breakpoint source); the release delay and Q's energy related to RST are no longer
among them. `make check-arcs` on the merged characteriser (load index by drive and the latch's
enable form), 2026-12-23, 4 of 4 points within their tolerance at each corner:

| cell | table | figure | typ: Liberty / second run | slow: Liberty / second run |
|---|---|---|---|---|
| serac_hitlatch_1 | preset | Q's energy related to HIT_N, pJ | 0.00589868 / 0.00589875 | 0.00479937 / 0.00481036 |
| serac_tbuf_2 | dis_fall | disable delay, Z falling, ns | 0.266281 / 0.266237 | 0.276282 / 0.276454 |
| serac_tbuf_2 | dis_rise | disable delay, Z rising, ns | 0.361516 / 0.361522 | 0.421281 / 0.421355 |
| serac_tbuf_2 | en_rise | Z's energy related to OE, pJ | 0.00686785 / 0.00685907 | 0.00534978 / 0.00534362 |

The inputs' own energies (HIT_N's rise, RST's fall, OE's fall) have no second run yet; a row of
signoff/pending says so. The second run shares the characteriser's definitions (thresholds, the
disable's resistor, the energy's windows and subtractions), so it checks the numbers, not the
definitions; signoff simulates the definitions of every other arc.

Runs and CPU seconds: section Runs and CPU time. The hit latch's setup and hold add 91 runs per
corner (44 and 47).
