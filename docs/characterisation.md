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
| row1 to row7 | char/row.sp | one row of the 7 x 7 tables: one input slew of the kit's index_1 (0.0186 to 2.5074 ns, a straight ramp of slew / 0.6), seven copies of the cell on one input source with the seven loads of index_2 (1 to 300 fF), each with its own supply source; delays from VIH+ (rising input) or VIH- (falling input) to the output's 50%, transitions 20 to 80%, energy per edge from the copy's supply less the mean leakage and, on the rising output, the load's CV^2; pin capacitance from the input source's charge over each edge | 7 |

char/write_lib.tcl writes lib/CORNER/CELL.lib from these results (char/liberty.tcl); the pin
capacitance comes from row 4 (0.3294 ns). char/write_verilog.tcl writes verilog/CELL.v from the
typical Liberty, with specify delays read at the grid's middle point (0.3294 ns, 64.8 fF).

## Figures

From the committed lib/ files, written by `make -j8 lib` from a clean build on 2026-12-22 (the
run below); the kit's sg13g2_inv_1 from its own Liberty (sg13g2_stdcell typ_1p20V_25C and
slow_1p08V_125C) at the same grid point. Delays, transition and energy at input slew 0.0966 ns
and load 23.4 fF. SERAC's delays run from VIH+ or VIH-; the kit's from 50%. Energy is
rise_power plus fall_power. Capacitance is that of pin A.

| cell | corner | VIH+ V | VIH- V | loop mV | cell_rise ps | cell_fall ps | rise_transition ps | A fF | energy fJ | leakage pW |
|---|---|---|---|---|---|---|---|---|---|---|
| serac_stinv_r0p25_1 | typ_1p20V_25C | 0.8449 | 0.3631 | 481.9 | 398.5 | 252.6 | 307.0 | 6.60 | 76.85 | 201.3 |
| serac_stinv_r1_1 | typ_1p20V_25C | 0.7765 | 0.4315 | 345.1 | 271.7 | 182.1 | 252.9 | 6.57 | 29.39 | 98.8 |
| serac_stinv_r4_1 | typ_1p20V_25C | 0.7103 | 0.5165 | 193.9 | 242.7 | 167.3 | 240.1 | 6.52 | 14.78 | 70.9 |
| sg13g2_inv_1 (kit) | typ_1p20V_25C | | | | 127.4 | 117.8 | 110.2 | 2.87 | 3.46 | 63.0 |
| serac_stinv_r0p25_1 | slow_1p08V_125C | 0.7558 | 0.3429 | 413.0 | 615.7 | 413.3 | 477.5 | 6.38 | 60.99 | 1783.5 |
| serac_stinv_r1_1 | slow_1p08V_125C | 0.6983 | 0.3983 | 300.1 | 412.7 | 284.1 | 393.8 | 6.34 | 22.23 | 688.1 |
| serac_stinv_r4_1 | slow_1p08V_125C | 0.6381 | 0.4698 | 168.4 | 363.5 | 255.0 | 374.1 | 6.26 | 10.90 | 383.2 |
| sg13g2_inv_1 (kit) | slow_1p08V_125C | | | | 172.2 | 162.2 | 159.3 | 2.70 | 2.97 | 306.5 |

The Schmitt cells are 1.4 to 3.6 times as slow as the kit's inverter at this point: each output
is pulled through two devices in series (N0 and N1, or P0 and P1), and the feedback device holds
the output until the input reaches VIH+ or VIH-. Pin A carries
four gates (N0, N1, P0, P1), so its capacitance is 2.3 times the kit's. The energy per edge is
3.7 to 22 times the kit's at this slew: while the input lies between VTN and VIH+ (or between VIH-
and VDD - abs(VTP)), the feedback device N2 (or P2) and the input device N0 (or P0) conduct from
rail to rail, the more so the stronger the feedback. signoff's arcs check simulates each of these
kinds of figure again at its own grid points (signoff run in `make test`, 2026-12-22: 54 of 54
items passed).

## Runs and CPU time

`make -j8 lib` from a clean build (`make clean`), 2026-12-22, on the 8 cores that nproc reports:
36.6 s wall, 238.5 s user and 6.4 s sys in all (bash's time), one `signoff extract` in its log.
CPU seconds per job are user plus sys of Magic and its ngspice process, from make's job timer
(char/runs.tcl, build/char/runs.md); eight jobs ran at once, so a job's CPU time here is above
its time on an idle machine (the same 48 jobs took 185.4 s in an earlier run of `make -j8 lib`
that rebuilt only the characterisation).

| cell | corner | ngspice runs | CPU s | CPU s per run |
|---|---|---|---|---|
| serac_stinv_r0p25_1 | typ_1p20V_25C | 8 | 51.6 | 6.45 |
| serac_stinv_r0p25_1 | slow_1p08V_125C | 8 | 57.8 | 7.22 |
| serac_stinv_r1_1 | typ_1p20V_25C | 8 | 33.2 | 4.15 |
| serac_stinv_r1_1 | slow_1p08V_125C | 8 | 36.3 | 4.54 |
| serac_stinv_r4_1 | typ_1p20V_25C | 8 | 29.0 | 3.62 |
| serac_stinv_r4_1 | slow_1p08V_125C | 8 | 29.6 | 3.70 |
| all | | 48 | 237.5 | 4.95 |

The budget of the plan (SERAC architecture, section 11) is 30 CPU-minutes for the full set at
three corners; these three cells at two corners took 4.0 CPU-minutes. serac_stinv_r0p25_1 costs
most; its extracted netlist is the largest (14 devices, 52 resistors and 46 capacitors, against 8,
29 and 39 for serac_stinv_r1_1). `.ci/run` prints the
characterisation as a stage of its own, with its wall and CPU time.

## Checks of the characteriser's own figures

| figure | second source | run or test | result |
|---|---|---|---|
| VIH+ and VIH- (the Liberty thresholds) | a slow two-direction transient ramp, 10 us per edge, on the extracted netlist and on the CDL netlist of the loop case (tests/cases/run_second.tcl) | `make test`, 2026-12-22 | serac_stinv_r1_1 at tt: extracted +1.05 and -1.36 mV, CDL +1.02 and -1.33 mV against the DC sweeps; limit 5 mV |
| energy, pin capacitance, threshold reading | hand calculations | tests/unit/char.test | pass |
| delays, transitions, pin capacitance, leakage, energy | signoff's arcs check, which simulates again | `signoff run` in `make test`, 2026-12-22 | 54 of 54 items passed |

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
| clk1 to clk7 | one row of the 7 x 7 tables of CLK to Q and to Q_N (cell_rise, cell_fall, both transitions), Q's internal_power related to CLK, CLK's fall_power (the falling clock switches no output), CLK's capacitance (row 4) | 14 copies (7 loads on Q, Q_N open; 7 on Q_N, Q open), 1 run |
| clr1 to clr7 | one row of CLR to Q (clear: cell_fall) and to Q_N (preset: cell_rise), Q's fall_power related to CLR, CLR's own rise and fall energy with no output switching, CLR's capacitance (row 4); each delay that of the slower clock level | 28 copies (loads on Q or Q_N, CLK held high or low), 1 run |
| recovery, removal | 2 x 2 tables (index_1 the clear's slew, index_2 the clock's, 0.0186 and 2.5074 ns) by bisection to 1 ps, each point from its neighbour's result | 1 copy, about 50 runs |
| mpw_clk_high, mpw_clk_low, mpw_clear | pulse widths at 50%, 1 x 2 tables; a full-swing pulse is at least its ramp (slew / 0.6), so at 2.5074 ns each is 4.179 ns | 1 copy, 13 runs |

Method notes, each from a run while the jobs were written:
- Windows. After an edge that switches an output, each copy must sit within 10% of its rail at
  the end of the window (45 ns at typ, 70 ns at slow, after the ramp: Q at 300 fF is charged
  through two 0.15 um devices in series); after an edge that switches none, 5 ns.
- Steps. tran's maximum step is 200 ps; a PWL source that drives nothing puts a breakpoint every
  40 ps through each ramp and 2 ns after it, which keeps the step near 8 ps there. Against a
  10 ps maximum step throughout, clk row 4 at typ gave the same delays within 0.2% and
  transitions within 0.6% (Q_N's fall at 1 fF: 86.75 against 86.28 ps) in 16.6 s against 60.1 s.
- The clear rows start at Q = 1 from an operating point that holds the storage nodes (.ic) in
  place of a clear and a clock edge: the same delays within 0.3%, 28.9 s against 159.8 s (row 4,
  typ).
- Constraint trials load each output with 1 fF, the grid's smallest load, as signoff's arcs
  check does. Unloaded, the clock's high pulse width at typ read 202.3 ps, and the arcs check
  found the cell failing at 212.4 ps; with 1 fF it reads 239.8 ps and the check passes.

Figures from the committed lib/ files, written by `make -j6 lib` on 2026-12-22 (the run of the
table below), beside the kit's sg13g2_dfrbpq_1 from its own Liberty, at the grid's middle point
(clock slew 0.3294 ns, 64.8 fF); datasheets/serac_tcnt_1.md has the rest, with the kit pair.

| cell | corner | CLK to Q rise / fall ps | CLK to Q_N rise / fall ps | CLR to Q ps | CLK fF | leakage pW (mean) |
|---|---|---|---|---|---|---|
| serac_tcnt_1 | typ_1p20V_25C | 2020.7 / 1048.4 | 1137.4 / 935.5 | 672.0 | 4.67 | 30.6 |
| sg13g2_dfrbpq_1 (kit) | typ_1p20V_25C | 438.6 / 400.5 | | 504.8 | 2.77 | 510.5 |
| serac_tcnt_1 | slow_1p08V_125C | 3701.0 / 1766.7 | 2019.9 / 1558.6 | 1032.1 | 4.62 | 224.4 |
| sg13g2_dfrbpq_1 (kit) | slow_1p08V_125C | 656.4 / 615.3 | | 753.4 | 2.59 | 2384.3 |

The bit is 4.6 times as slow as the kit's flip-flop from clock to Q at this point: Q is the slave's
storage node, charged through two 0.15 um devices in series, and the kit's Q has a buffer. Its
leakage is 17 times lower at typ and its energy per count (datasheet) 0.36 of the kit pair's.
signoff's arcs check simulates these figures again (115 of 115 items passed in
`signoff run --only ...,arcs,...` after that build); it noted that it did not simulate
serac_tcnt_1's CLK energy, "since no allowed input sequence shows them" (signoff/pending,
row plan:check:tcnt_clk_energy).

Runs and CPU seconds of `make -j6 lib` on 2026-12-22 (char/runs.tcl). The machine ran three
counting-bench transients at the same time, so these are above an idle machine's: the same
jobs took 445.2 s at typ and 497.8 s at slow in an earlier build on a less loaded machine.

| cell | corner | ngspice runs | CPU s | clk rows | clr rows | constraints | leak |
|---|---|---|---|---|---|---|---|
| serac_tcnt_1 | typ_1p20V_25C | 155 | 583.3 | 149.5 | 313.3 | 118.8 | 1.7 |
| serac_tcnt_1 | slow_1p08V_125C | 159 | 621.4 | 173.0 | 318.2 | 128.9 | 1.3 |

With the three Schmitt cells (195.2 CPU-s in the same build) the library took 23.3 CPU-minutes
for two corners. The plan's budget is 30 CPU-minutes for the full set at three corners; a row of
signoff/pending (plan:budget:char_cpu) holds it open with this figure.

## Counting bench

benches/count.sp, run by signoff's spec check on the extracted netlists at each corner: eight
serac_tcnt_1 as a ripple counter (each Q_N clocks the next bit), 5 fF on each Q, each supply its
own source; a clear, 296 rising edges at 5 ns (one full wrap, 255 to 0, and 40 more; design
review, finding T4), then the clock held high for 1 us and low for 1 us. Rows count_edges and
count_hold: exactly 40 at every corner. The peaks and the charge feed the noise proof (plan step
6) and have no rows yet. Two transients in one deck:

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

CPU of the counting bench per corner, before and after the short run (issue figure: at most 250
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

The schematic study of the plan (SERAC architecture, section 12) gave 0.13 to 0.15 of the kit
counter's charge per count. On the extracted netlist the bit draws 45.8 fC per count at tt, 0.46
of the 99 fC that the plan quotes for the kit counter's schematic run; that run is not on
extracted netlists, so no ratio is claimed here. The noise goals stay open (plan:goal:noise)
until plan step 6 runs both counters under one supply model.

## The hit latch and the read-out driver (char/arcs.tcl)

serac_hitlatch_1 and serac_tbuf_2 list their arcs in cell.tcl one table at a time (`tables`): the
input that switches and its edge, the other inputs' levels, the start state (held by .ic at the
initial operating point), the output and its edge, and for a disabled output a resistor to the
other rail. char/arcs.tcl runs one job per table and input slew (seven copies, the seven loads of
index_2), one per pulse width (bisection to 1 ps, 1 fF on the output, as for the toggle bit), one
for leakage (an operating point per state, from node sets) and, for the driver, one for Z's
capacitance with the driver off (a source ramps Z with OE = 0). char/libgen.tcl writes the
Liberty from cell.tcl's `liberty` description.

| cell | tables | pulse widths | other |
|---|---|---|---|
| serac_hitlatch_1 | preset (HIT_N falls, Q rises), clear (RST rises, Q falls), release (RST falls with HIT_N low, Q rises: a combinational arc with when "!HIT_N") | HIT_N low, RST high | leakage, 5 states |
| serac_tbuf_2 | A rising and falling with OE = 1; OE rising with A high and low (three_state_enable, Z from the other rail); OE falling with a 10 kohm resistor from Z to the other rail (three_state_disable, Z's 50% crossing) | none | leakage, 4 states; Z's off capacitance |

Figures from the committed lib/ files (`make -j4 lib` on 2026-12-22; the datasheets have the
rest), at the grid's middle point (0.3294 ns, 64.8 fF) unless named:

| cell | corner | figure | SERAC | kit |
|---|---|---|---|---|
| serac_hitlatch_1 | typ_1p20V_25C | HIT_N to Q (set) / sg13g2_dlhrq_1 GATE to Q, ps | 1162.0 | 444.5 |
| serac_hitlatch_1 | typ_1p20V_25C | RST to Q (clear) / RESET_B to Q, ps | 725.1 | 320.8 |
| serac_hitlatch_1 | slow_1p08V_125C | HIT_N to Q / GATE to Q, ps | 2044.2 | 672.6 |
| serac_tbuf_2 | typ_1p20V_25C | A to Z rise / fall at 0.0966 ns and 23.4 fF, ps (the kit's read at its own load index) | 128.1 / 115.7 | 168.3 / 153.5 |
| serac_tbuf_2 | slow_1p08V_125C | the same | 185.8 / 167.0 | 245.1 / 222.3 |

The latch is 2.6 times as slow as the kit's from HIT_N to Q at this point: its output inverter
is of 0.15 um devices, which 64.8 fF loads heavily; in the slice it drives one serac_tbuf_2
input. The driver's goal is held by benches/tbuf.sp (both cells on one input, on their
extracted netlists) and its spec row, not by these tables.

signoff's arcs check passed 166 of 166 items on the five cells (`signoff run --only
liberty,arcs,logic` after that build); it noted as not simulated the energies of the latch's
HIT_N, RST and Q, its RST to Q arc with when "!HIT_N", the driver's OE energy ("no allowed input
sequence shows them") and every three_state_disable entry. scripts/second_arcs.tcl (`make
check-arcs`, in `make test`) simulates six of them once more at the middle grid point, with a
deck of its own (one copy, a 1 ps maximum step throughout, no breakpoint source):

| cell | table | figure | typ: Liberty / second run | slow: Liberty / second run |
|---|---|---|---|---|
| serac_hitlatch_1 | release | delay ns | 1.14782 / 1.14831 | 2.04293 / 2.04300 |
| serac_hitlatch_1 | preset | Q's energy related to HIT_N, pJ | 0.00584573 / 0.00591015 | 0.0047955 / 0.00481662 |
| serac_hitlatch_1 | clear | Q's energy related to RST, pJ | 0.00423692 / 0.00423181 | 0.00350011 / 0.00349854 |
| serac_tbuf_2 | dis_fall | disable delay, Z falling, ns | 0.491835 / 0.491887 | 0.471218 / 0.471415 |
| serac_tbuf_2 | dis_rise | disable delay, Z rising, ns | 0.625001 / 0.625188 | 0.671183 / 0.671473 |
| serac_tbuf_2 | en_rise | Z's energy related to OE, pJ | 0.0068766 / 0.00685907 | 0.00536044 / 0.00534362 |

The inputs' own energies (HIT_N's rise, RST's fall, OE's fall) have no second run yet; a row of
signoff/pending says so. The second run shares the characteriser's definitions (thresholds, the
disable's resistor, the energy's windows and subtractions), so it checks the numbers, not the
definitions; signoff simulates the definitions of every other arc.

Runs and CPU seconds of that build (char/runs.tcl; four jobs at a time on 8 cores):

| cell | corner | ngspice runs | CPU s |
|---|---|---|---|
| serac_hitlatch_1 | typ_1p20V_25C | 52 | 41.8 |
| serac_hitlatch_1 | slow_1p08V_125C | 52 | 42.8 |
| serac_tbuf_2 | typ_1p20V_25C | 47 | 76.1 |
| serac_tbuf_2 | slow_1p08V_125C | 47 | 72.9 |
