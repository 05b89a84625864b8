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
count_hold: exactly 40 at every corner. The peaks and the charge are read over the wrap window
(256 counts, 197.75 to 1477.75 ns) at a maximum step of 10 ps; they feed the noise proof (plan
step 6) and have no rows yet.

Figures from tests/cases/run_count.tcl on the extracted netlist (the same deck, the kit's models
of each corner; build/cases/count/extracted/CORNER/), 2026-12-22, three runs at once on a loaded
machine. ff is mos_ff, 1.32 V, -40 C: a one-off run of the case (`make case-count-ff`); the fast
corner itself is a row of signoff/pending (plan step 9).

| corner | count_edges | count_hold | peak of all supplies uA | peak of VDDC, VSSC uA | charge per count fC | CPU s |
|---|---|---|---|---|---|---|
| tt, 1.20 V, 25 C | 40 | 40 | 147.3 | 148.0 | 45.863 | 663.3 |
| ss, 1.08 V, 125 C | 40 | 40 | 110.9 | 108.4 | 41.606 | 696.9 |
| ff, 1.32 V, -40 C | 40 | 40 | 204.3 | 213.2 | 50.677 | 626.4 |

The charge per count against a hand calculation (scripts/countcharge.tcl: C x VDD of each net
that switches, times its rises per count; C from the extracted netlist's capacitors, Cox W L and
the junction areas, with the SG13G2 Process Specification's oxide and junction figures): at tt
43.885 fC by hand, 45.863 fC from the bench, ratio 1.045 (band 0.7 to 1.4). ckb, the local clock
node, carries 13.6 of the 43.9 fC: 5.7 fF of one bit, 4.2 fF of it wiring (the extracted netlist's capacitors on the net), charged once for
each count of bit 0 and half as often in each bit above. `make check-count` repeats this on
signoff's own run of the bench at typ, in `make test`.

The Liberty's energy per clock cycle of one bit against the same hand calculation for one bit
(`make check-count`; run on the committed Liberty, 2026-12-22): 20.405 fJ against 19.380 fJ at
typ (1.053), 16.731 fJ against 15.698 fJ at slow (1.066).

The schematic study of the plan (SERAC architecture, section 12) gave 0.13 to 0.15 of the kit
counter's charge per count. On the extracted netlist the bit draws 45.9 fC per count at tt, 0.46
of the 99 fC that the plan quotes for the kit counter's schematic run; that run is not on
extracted netlists, so no ratio is claimed here. The noise goals stay open (plan:goal:noise)
until plan step 6 runs both counters under one supply model.

## The hit latch and the read-out driver (char/arcs.tcl)

serac_hitlatch_1 and serac_tbuf_2 list their arcs in cell.tcl one table at a time (`tables`): the
input that switches and its edge, the other inputs' levels, the start state (held by .ic at the
initial operating point), the output and its edge, and for a disabled output a resistor to the
other rail. char/arcs.tcl runs one job per table and input slew (seven copies, the seven loads of
index_2), one per pulse width (bisection to 1 ps, 1 fF on the output, as for the toggle bit), one
per setup or hold (`constraints`, below), one for leakage (an operating point per state, from node
sets) and, for the driver, one for Z's capacitance with the driver off (a source ramps Z with OE =
0). char/libgen.tcl writes the Liberty from cell.tcl's `liberty` description.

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

signoff's arcs check passed 176 of 176 items on the six cells (`signoff run --only
liberty,arcs,logic,rebuilt` after the build of 2026-12-23; liberty 74 of 74, logic 29 of 29,
rebuilt 33 of 33). It noted as not simulated the energies of the latch's HIT_N and RST, the
driver's OE energy ("no allowed input sequence shows them") and every three_state_disable entry.
With the latch's former preset and clear it also left out Q's energy and the RST to Q arc with
when "!HIT_N" (`signoff run --only arcs` with the Liberty and Verilog of 31bd60f in build/,
2026-12-23: 166 of 166 items); with the
enable form it simulates both (items energy/Q, "rise_power plus fall_power from RST", and
delay/RST-Q@!HIT_N/rise, "the table gives 1106 ps ...; ngspice 1110 ps" at typ).
scripts/second_arcs.tcl (`make check-arcs`, in `make test`) simulates the entries that it still
leaves out once more at the middle grid point, with a deck of its own (one copy, a 1 ps maximum
step throughout, no breakpoint source); the release delay and Q's energy related to RST are no
longer among them. `make check-arcs`, 2026-12-23:

| cell | table | figure | typ: Liberty / second run | slow: Liberty / second run |
|---|---|---|---|---|
| serac_hitlatch_1 | preset | Q's energy related to HIT_N, pJ | 0.00584573 / 0.00591015 | 0.0047955 / 0.00481662 |
| serac_tbuf_2 | dis_fall | disable delay, Z falling, ns | 0.491835 / 0.491887 | 0.471218 / 0.471415 |
| serac_tbuf_2 | dis_rise | disable delay, Z rising, ns | 0.625001 / 0.625188 | 0.671183 / 0.671473 |
| serac_tbuf_2 | en_rise | Z's energy related to OE, pJ | 0.0068766 / 0.00685907 | 0.00536044 / 0.00534362 |

The inputs' own energies (HIT_N's rise, RST's fall, OE's fall) have no second run yet; a row of
signoff/pending says so. The second run shares the characteriser's definitions (thresholds, the
disable's resistor, the energy's windows and subtractions), so it checks the numbers, not the
definitions; signoff simulates the definitions of every other arc.

Runs and CPU seconds (char/runs.tcl): before, the build of that table (four jobs at a time on 8
cores, 2026-12-22); after, `make -j3 lib verilog datasheets` on 2026-12-23 (three jobs at a time
on the same 8 cores, shared with two other runs of the characteriser and a CI run, load average
about 6 to 8): 742 runs and 1685.5 CPU-s for the six cells at two corners, 528.7 s wall. The
hit latch's setup and hold add 91 runs per corner; every other job of the library is as before,
and every other Liberty file, Verilog model and datasheet came out byte for byte as committed.

| cell | corner | ngspice runs before | CPU s before | ngspice runs after | CPU s after | of which setup (runs, CPU s) | hold (runs, CPU s) |
|---|---|---|---|---|---|---|---|
| serac_hitlatch_1 | typ_1p20V_25C | 52 | 41.8 | 143 | 76.4 | 44, 16.0 | 47, 16.0 |
| serac_hitlatch_1 | slow_1p08V_125C | 52 | 42.8 | 143 | 85.8 | 44, 22.9 | 47, 21.7 |
| serac_tbuf_2 | typ_1p20V_25C | 47 | 76.1 | 47 | 88.9 | | |
| serac_tbuf_2 | slow_1p08V_125C | 47 | 72.9 | 47 | 78.1 | | |

The driver's jobs did not change; its CPU seconds differ by the machine's load.
