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
