# Where the peak and the charge of the counter go

This study answers part 2 of the repair of serac_tcnt_1 against its counter goals (peak supply
current at most 0.30 and charge per count at most 0.25 of the kit counter's, stretch 0.15; SERAC
architecture, section 12), and tries the levers of part 3 on netlists before any redraw. It
changes no cell, layout, bench or sign-off row.

## Findings, at tt

- Side by side (the bench's stimulus, same loads): SERAC's counter draws 0.587 of the kit
  counter's peak and 0.431 of its charge per count on extracted netlists, 0.403 and 0.199 on the
  CDL (section "Both counters side by side").
- The peak is bit 0's answer to the input's 50 ps edge: at the top of the ramp its clock inverter
  discharges ckb (83.2 of 147.3 uA, extracted) while its slave input stack discharges Q (47.9 uA),
  and the CLK net's 1.19 fF to VSS and VSSC returns the input source's own current. The other
  bits carry nothing then. The kit counter's peak lies in its ripple, 1.2 ns into 63 to 64.
- The local clock lags CLK by 57 ps (rising) and 94 ps (falling) in bit 0 on the extracted
  netlist, 21 and 30 ps on the CDL; the clocked stages of both phases conduct together for 84 ps
  (NMOS, after the rising edge) and 143 ps (PMOS, after the falling edge) in bit 0, 212 and 219 ps
  in bit 1. At the peak that overlap carries no current: the data devices of the other phase are
  off.
- Of the 43.9 fC per count by hand (extracted), 26.4 fC is wiring; ckb alone carries 13.6 fC,
  10.1 fC of it wiring. Without wiring the hand figure is 16.1 fC.
- No lever tried reaches the binding goals on the extracted netlist. The best peak is 0.444
  (ckb wiring at 25 %, clock inverter L 0.50 um, slave input NMOS L 0.26 um), the best charge
  0.292 (no ckb wiring at all). The clock inverter at L = 1.3 um raises both. On the CDL alone
  (no wiring) the clock inverter at L 0.50 um with the slave input NMOS at L 0.52 um meets both
  binding goals at tt and ss and counts at ff; on the extracted netlist (ckb wiring at 25 %) its
  slower ripple moves the peak to the edge after the wrap (0.508), and at ss it fails the count
  after the 296 edges.

## Runs

Every figure below names its run by the line that `study/run.tcl` prints at the run's end (date
and time in UTC, load average of the 8-core machine, which was shared with a CI run and other
helpers). Each run is one ngspice process with one thread (the kit's .spiceinit as
char/spice.tcl writes it), in its own folder under build/study/; at most three ran at once.
Commands, from the project's root:

| run | command | deck |
|---|---|---|
| SERAC counter | `tclsh study/run.tcl serac NETLIST CORNER` | study/serac_case.sp: benches/count.sp included whole, with the kit's models of the corner, as tests/cases/count_case.sp does |
| kit counter | `tclsh study/run.tcl kit NETLIST CORNER` | study/kitcount.sp, twice: from the count 247 (run 1 and window a) and from 55 (window b) |
| anatomy | `tclsh study/run.tcl anatomy NETLIST tt` | study/anatomy.sp: the bench's short run, each source of a device on VDDC or VSSC through its own 0 V source |
| charge by net | `tclsh study/nodecharge.tcl cells/serac_tcnt_1/serac_tcnt_1.cdl build/extracted/serac_tcnt_1.spice` | countcharge::hand of scripts/countcharge.tcl on both netlists |

study/runs.txt lists every run of this study, one a line; `xargs -P 3 -L 1 tclsh study/run.tcl <
study/runs.txt` runs them all, three at a time (the runs below took 114 CPU-minutes in all, 47
runs of ngspice). `tclsh tests/unit/study.test` (in `make unit`) runs the tcltest cases of study/run.tcl's helpers and
study/nodecharge.tcl (18 cases, all pass).

NETLIST: `cdl` (the CDL, each device a call of the kit's subcircuit model, as spice::cdl_netlist
writes it), `extracted` (build/extracted/serac_tcnt_1.spice of `make -j3 views extracted` on
4d6250a, parasitics rc), a lever's CDL of study/levers/, or `extracted[_ckbNN][_lNNN][_sNNN]` (the
extracted netlist with ckb's extracted capacitors at NN %, the clock inverter's L at NNN/100 um,
the slave input stack's NMOS MN7 and MN8 at NNN/100 um). Corners: tt (mos_tt, 1.20 V, 25 C), ss (mos_ss, 1.08 V, 125 C).

The kit counter (SERAC architecture, section 9): eight sg13g2_dfrbpq_1, each with sg13g2_inv_1
from Q to D, the inverter's output clocking the next bit; RESET_B, active low, is the bench's CLR
inverted; 5 fF on each Q; the bench's clock (50 ps ramps, 5 ns period). Run 1 (0 to 1485 ns at a
maximum step of 100 ps) reads the count after 296 edges from the clear and the charge per count
over the bench's wrap window (256 whole periods); the kit run has no hold phase. The short runs
(10 ps maximum step) start from .ic on each bit's slave node net5 (= Q) and master node net6 and
read the peaks over the bench's window of 17 periods: window a holds 255 through the wrap to 16,
window b 63 to 80, where the kit counter's largest peak lies (a review run on 43911bc: 250.8 uA
at 320.2 ns, 1.2 ns into 63 to 64). Both short runs read their counts at the window's start (255,
63) and 10 ns after its end (16, 80); every run below read them right. Kit netlists: the kit's
CDL (sg13g2_stdcell.cdl, the two subcircuits), and `signoff extract signoff/serac.toml
sg13g2_dfrbpq_1 sg13g2_inv_1 --out build/study/extract --to build/study/extracted` (signoff
gives the kit cells' extracted views: capacitors only, no resistors, where SERAC's are rc).

## Both counters side by side, tt

| counter | netlist | peak_all uA | peak_pos uA | peak_neg uA | charge per count fC | count after 296 edges | run | CPU s |
|---|---|---|---|---|---|---|---|---|
| SERAC, 8 x serac_tcnt_1 | CDL | 96.121 | 54.949 | 96.121 | 18.576 | 40 (hold 40) | serac cdl tt, 07:10, load 7.36 | 155.1 |
| SERAC | extracted | 147.255 | 90.692 | 147.255 | 45.804 | 40 (hold 40) | serac extracted tt, 07:10, load 7.10 | 193.0 |
| kit, 8 x sg13g2_dfrbpq_1 + sg13g2_inv_1 | CDL | 238.290 (window a; b 236.909) | 213.147 | 238.290 | 93.542 | 40 | kit cdl tt, 07:11, load 6.12 | 196.6 |
| kit | extracted | 250.893 (window b; a 250.840) | 233.478 | 250.893 | 106.327 | 40 | kit extracted tt, 07:15, load 4.06 | 172.4 |

All runs 2026-12-23. Ratios, SERAC over the kit, on the same kind of netlist at tt:

| netlist | peak_all | charge per count | goals (binding, stretch) |
|---|---|---|---|
| CDL | 0.403 | 0.199 | 0.30 / 0.25; 0.15 / 0.15 |
| extracted | 0.587 | 0.431 | 0.30 / 0.25; 0.15 / 0.15 |

Checks at one point (SERAC architecture, section 11):
- SERAC extracted: the same figures to the last printed digit as signoff's and `make -j2
  case-count-full`'s runs of the bench at tt (the project's Characterisation, section "Counting bench":
  147.255 uA, 45.804 fC).
- SERAC CDL: 18.576 fC against 16.060 fC by hand on the CDL (below), ratio 1.157, inside the
  project's band 0.7 to 1.4.
- Kit extracted: 250.893 uA in window b and 233.478 uA drawn in window a, against the review run's
  250.8 uA (at 63 to 64) and 233.5 uA (in the wrap) of its run on 43911bc; the kit's charge per
  count, 93.5 fC on its CDL, against the plan's 99 fC (SERAC architecture, section 9: a schematic
  run of 32 counts at a 50 ps step), 6% apart. No hand figure of the kit's charge was made here.

The peak ratio is already 0.40 on the CDL, with no wiring at all; the charge ratio is 0.20 on
the CDL and 0.43 extracted. From the CDL to the extracted netlist SERAC's charge grows 2.47 times
(18.6 to 45.8 fC) and its peak 1.53 times (96.1 to 147.3 uA); the kit's 1.14 and 1.05 times.

## Anatomy of SERAC's peak, tt

Runs: anatomy cdl tt (07:21, load 9.44, 30.5 s of CPU) and anatomy extracted tt (07:22, load
10.26, 43.2 s of CPU), 2026-12-23. The short run of the bench, from the count 247; t_peak is the
time of the largest current returned into VSS + VSSC in the window, t_pos that of the largest
drawn from VDD + VDDC. Both runs read the bench's peaks again: 96.1209 uA (CDL) and 147.255 uA
(extracted) at t_peak; 54.951 and 90.6924 uA at t_pos.

| netlist | t_peak | edge | transition | t_pos | edge |
|---|---|---|---|---|---|
| CDL | 64.05 ns | rising edge 13, 50 ps after its start | 3 to 4 (bits 0 and 1 fall, bit 2 rises) | 51.55 ns | falling edge after 0 to 1 |
| extracted | 54.05 ns | rising edge 11, 50 ps after its start | 1 to 2 (bit 0 falls, bit 1 rises) | 126.55 ns | falling edge after 15 to 16 |

Both peaks fall at the top of the input's 50 ps ramp: they are bit 0's answer to the edge.

Device currents at t_peak, uA, positive from the device's source into VSSC, negative from VDDC
into the device (each source on VDDC or VSSC through its own 0 V source; in the extracted netlist
the devices are X0..X25, named here by the CDL device they extract: X2 MNC, X25 MN7, X22 MN9, X9
MN3, X17 MN1, X16 MN5, X1 MN10, X13 MN4, X3 MN12, X10 MPC, X0 MP1, X11 MP10, X24 MP5, X20 MP3,
X7 MP7, X4 MP9):

| device | part | bit 0, CDL | bit 0, extracted | bit 1, CDL | bit 1, extracted |
|---|---|---|---|---|---|
| MNC | local clock inverter, NMOS: discharges ckb | 66.251 | 83.151 | -0.026 | -0.027 |
| MN7 | slave input stack MN7-MN8 (gates m, CLK): discharges Q | 43.237 | 47.901 | -0.040 | -0.003 |
| MN9 | output inverter Q -> Q_N, NMOS | -5.034 | 1.630 | -0.009 | -0.002 |
| MN3 | master NOR2, NMOS on m | -1.157 | 0.557 | -0.013 | -0.003 |
| MN1, MN5, MN10, MN4, MN12 | the stacks of the other phase (gates Q_N, mb, Q_N), CLR | within ±0.04 | within ±0.04 | within ±0.06 | within ±0.06 |
| MPC | local clock inverter, PMOS | 1.829 | 1.352 | -0.150 | -0.040 |
| MP1, MP10 | master input and slave feedback stacks, PMOS | 1.559, 1.583 | 1.158, 1.127 | -0.115, -0.041 | -0.001, -0.001 |
| MP5, MP3, MP7, MP9 | | -5.678, -0.508, -0.509, -0.611 | -0.723, -0.198, -0.198, -0.280 | within ±0.01 | within ±0.01 |
| sum of the NMOS sources | | 103.228 | 133.146 | -0.085 | -0.120 |
| sum of the PMOS sources | | -2.335 | 2.239 | -0.304 | -0.061 |

Bits 2 to 7 carry less than 0.02 uA each at t_peak. Of the 147.255 uA returned at t_peak on the
extracted netlist, bit 0's clock inverter carries 83.2 uA (56%) and its slave input stack 47.9 uA
(33%); about 14 uA flows through no probed source (into VSS through the substrate ties, and the
displacement current of the extracted capacitors to VSS and VSSC). On the CDL the NMOS sources
carry 103.2 uA and 7.1 uA flows back out of VSS (body terminals). The probe at a source also
carries the displacement current of that device's gate-source capacitance; the input's 24 V/ns
ramp drives the gates of MNC, MPC, MP2, MN6, MN8 and MP12 directly. The extracted netlist holds
1.19 fF between the pieces of CLK and those of VSS (0.42 fF) and VSSC (0.77 fF); at the input's
24 V/ns that alone is 28.6 uA (C x dV/dt, a hand figure) returned into VSS and VSSC during the
ramp, which ends at t_peak. That current comes from the bench's clock source, not from a supply,
and no probe sees it; the bench counts it in peak_neg. On the combination of levers below (ckb
wiring 25 %, clock inverter L 0.50 um, MN7 and MN8 L 0.26 um; anatomy extracted_ckb25_l050_s026
tt, 07:43, load 4.17, 41.7 s of CPU) the peak is still at 54.05 ns, 111.326 uA: MNC 45.487 uA,
MN7 32.684 uA, MN9 3.677 uA, MN3 3.042 uA (bit 0's NMOS sources 84.873 uA), and 26.5 uA through
no probed source.

Nodes at t_peak, V (bit 0; bit 1 had not started: its CLK, bit 0's Q_N, at 0.012 V on the CDL,
0.009 V extracted):

| netlist | CLK (c0) | ckb | Q (q0) | m | n7 | n1 | n10 |
|---|---|---|---|---|---|---|---|
| CDL | 1.200 | 0.370 | 1.106 | 1.157 | 0.193 | 0.564 | 0.565 |
| extracted | 1.200 | 1.145 | 1.185 | 1.236 | 0.184 | 0.814 | 0.816 |

Switching at that instant: ckb (falling; on the extracted netlist it has barely started) and Q
(starting to fall through MN7-MN8); n7, held at VSSC by MN7 before the edge, is lifted to about
0.19 V as MN8 opens it onto Q. m stays high (it is held; coupled a little above VDD on the
extracted netlist). n1 and n10 sit below m and Q through the ckb-gated MN2 and MN11 (0.56 V on the
CDL, 0.81 V extracted); their stacks' data devices (MN1, MN10, on Q_N = 0) are off.

At t_pos the current is the clock inverter's PMOS charging ckb after the falling edge: MPC
-46.001 uA (CDL; with MP1 -22.715 uA, the master input stack taking the new level into m) and
-49.324 uA (extracted; bit 0's PMOS sources -57.091 uA in all). On the extracted netlist bit 5
adds 33.0 uA on its NMOS and -20.7 uA on its PMOS sources at that instant: the falling edge of
bit 0's clock meets bit 5's own clock edge at the end of the ripple 15 to 16.

Peak returned over peak drawn: 147.255 / 90.692 = 1.62 (extracted). The rising edge discharges
both ckb and Q of bit 0 (on counts 1 mod 4 bit 0 falls), the falling edge charges ckb alone.

### The local clock against CLK

Runs as above. Crossing times on the rising edge of the peak (bit 0: edge 11 at 54 ns; bit 1:
its CLK, bit 0's Q_N, rises about 0.2 to 0.4 ns later) and on the falling edge after it. The
levels 0.35 V and VDD - 0.35 V stand in for the threshold of the NMOS and PMOS; they were not
measured here. "NMOS of both phases" is the time during which CLK is above 0.35 V while ckb is
still above 0.35 V (MN6, MN8 and MN2, MN11 all on); "PMOS of both phases" the time during which
CLK is below VDD - 0.35 V while ckb is still below it (MP2, MP12 and MP6, MP8 all on). A
negative figure is a gap.

| bit | netlist | ckb delay after rising CLK, 50 %, ps | after falling CLK, ps | NMOS of both phases after rising CLK, ps | PMOS of both phases after rising CLK, ps | NMOS after falling CLK, ps | PMOS after falling CLK, ps |
|---|---|---|---|---|---|---|---|
| 0 | CDL | 20.9 | 30.3 | 35.8 | -4.9 | -13.4 | 48.7 |
| 0 | extracted | 56.6 | 94.3 | 84.1 | -31.1 | -54.6 | 143.1 |
| 1 | CDL | 36.1 | 44.1 | 66.7 | 1.7 | -8.1 | 79.5 |
| 1 | extracted | 124.8 | 133.5 | 212.3 | -26.1 | -50.6 | 219.4 |

So yes: the clock inverter's delay lets the clocked stages of both phases conduct at once, the
NMOS after each rising CLK and the PMOS after each falling CLK, for 84 and 143 ps in bit 0 and
212 and 219 ps in bit 1 at tt on the extracted netlist, 2.3 to 3.2 times as long as on the CDL:
ckb's 5.7 fF (4.2 fF of it wiring) triple the inverter's delay. A hand check of the
extracted fall: taking ckb from 1.20 to 0.60 V removes 5.689 fF x 0.60 V = 3.41 fC; at MNC's
83.2 uA of t_peak that takes 41 ps, against the 56.6 ps from CLK's 50 % to ckb's 50 % (CLK's 50 %
comes 25 ps before the top of its ramp, where MNC is not yet fully on): the same order, within a
factor of 1.4. At t_peak the overlap draws no
current of its own: the stacks of the other phase are cut by their data devices (MN1 and MN10 by
Q_N = 0, MN5 by mb = 0), and carry less than 0.04 uA. The peak is charge, not a fight: ckb's and
Q's, taken by bit 0 at the same instant. The overlap matters for the count (a race through both
latches), not for the peak at tt.

## Charge per count by net, CDL against extracted

Run: `tclsh study/nodecharge.tcl cells/serac_tcnt_1/serac_tcnt_1.cdl
build/extracted/serac_tcnt_1.spice` (2026-12-23, 07:09, no simulation; the hand calculation of
scripts/countcharge.tcl: C x VDD x rises per count, summed over the eight bits, at 1.20 V; gate
Cox W L, junction Cj x area, the CDL's areas W x z1 and the extracted netlist's ad and as; wiring
the extracted capacitors on the net, none in the CDL). C of one bit, fF; charge per count, fC.

| net | CDL C | extracted gate | extracted junction | extracted wiring | extracted C | rises per count | CDL fC | extracted fC |
|---|---|---|---|---|---|---|---|---|
| ckb | 1.150 | 1.058 | 0.410 | 4.221 | 5.689 | 1.992 | 2.749 | 13.599 |
| m | 1.242 | 1.058 | 0.308 | 3.568 | 4.934 | 0.996 | 1.484 | 5.897 |
| mb | 0.669 | 0.529 | 0.303 | 1.429 | 2.260 | 0.996 | 0.800 | 2.702 |
| Q (+ 5 fF load) | 5.761 | 0.529 | 0.462 | 2.335 | 8.326 | 0.996 | 6.886 | 9.953 |
| Q_N | 1.150 | 1.058 | 0.412 | 3.033 | 4.502 | 0.996 | 1.374 | 5.381 |
| n1, n5, n7, n10 (each) | 0.097 | 0 | 0.057 to 0.076 | 0.005 | 0.062 to 0.081 | 0.996 | 0.116 | 0.074 to 0.097 |
| p1, p5, p7, p11 (each) | 0.087 | 0 | 0.051 to 0.068 | 0.004 to 0.007 | 0.055 to 0.075 | 0.996 | 0.104 | 0.065 to 0.089 |
| CLK (bits 1-7, from Q_N of the bit before) | 1.587 | 1.587 | 0 | 3.230 | 4.817 | 0.992 | 1.889 | 5.735 |
| total | | | | | | | 16.060 | 43.885 |

By part, extracted: gate 8.21 fC, junction 3.33 fC, wiring 26.37 fC, the bench's 5 fF loads
5.98 fC: the wiring is 60% of the hand figure. On the CDL there is no wiring: 16.06 fC. The
benches read 18.576 fC on the CDL (1.157 x the hand figure) and 45.804 fC extracted (1.044 x).
ckb alone carries 13.6 fC extracted, 10.1 fC of it its wiring (4.2 fF charged 1.99 times per
count); m, Q_N and the CLK of bits 1 to 7 (bit k-1's Q_N) carry 3.0 to 3.6 fF of wiring each.
ckb and m run side by side on Metal2 (tracks T3 and T4 of layout/tcnt.tcl): the extracted netlist
holds 1.56 fF between them (four capacitors of 0.391 fF), counted on both nets here.

The goal of 0.25 of the kit's 106.3 fC (extracted, tt) is 26.6 fC. With no wiring at all the bench
would read about 16.1 x 1.16 = 18.6 fC (the CDL run); with today's devices the wiring may add at
most about 7 fC, a quarter of today's 26.4 fC by hand.

## Levers, tried on netlists

Each lever runs the whole bench (benches/count.sp through study/serac_case.sp): both counts (296
edges from a clear, 40; the hold, 40), the charge per count from run 1 (100 ps maximum step), the
peaks from the short run (10 ps maximum step, the window 255 to 16). No lever is drawn. Levers of
the devices run on the CDL, with the CDL's own base beside them; levers of the wiring run on the
extracted netlist, changed as its name says, with the extracted base beside them. Ratios are over
the kit counter on the same kind of netlist at the same corner: kit CDL 238.290 uA and 93.542 fC
at tt, 200.441 uA and 82.735 fC at ss (kit cdl ss, 07:25, load 12.38, 173.4 s of CPU); kit
extracted 250.893 uA and 106.327 fC at tt, 208.528 uA and 95.454 fC at ss (kit extracted ss,
07:25, load 12.51, 181.3 s). At ss the kit's peak is the larger of windows a (208.528, the wrap)
and b (141.299); its largest peak over a whole run at ss was not searched, so SERAC's ratio at ss
may read high, never low.

Lever files: study/levers/ckinv_l050.cdl, ckinv_l130.cdl (MNC and MPC at L = 0.50 and 1.30 um),
order_rail.cdl (in each of the four clocked stacks the clocked device next to the rail, the data
device next to the output; MP10 on CLR stays at the rail, MP12 on CLK moves between it and MP11),
nockb.cdl (no local clock inverter: 24 devices and a port CKB after CLK; in the counter bit k's
CKB is bit k-1's Q, and bit 0's comes from an inverter of the input of two minimum devices on VDDC
and VSSC, kept in the deck, so that its current counts), slave_l026.cdl (the slave input stack's
NMOS MN7 and MN8 at L = 0.26 um; a lever of this study, from the anatomy),
ckinv_l050_slave_l026.cdl and ckinv_l050_slave_l052.cdl (the clock inverter at 0.50 um with the
slave NMOS at 0.26 or 0.52 um). Extracted variants: extracted_ckbNN (every extracted capacitor
on a piece of ckb at NN %, which stands in for shorter clock wiring), extracted_lNNN (the clock
inverter's two devices at L = NNN/100 um, the wiring as drawn), extracted_sNNN (MN7 and MN8 at
NNN/100 um), and their combinations.

Sites: today's bit is 15 sites (7.20 um, drawn). The other figures are estimates, not drawn:
today's width plus the added gate lengths in the floor plan of layout/tcnt.tcl (the clock
inverter in one full column; MN7 in a full column with MP7, MN8 in a split column with MP8),
rounded up to whole sites: L 0.50 um adds 0.37 um, the slave NMOS at 0.26 um 0.26 um and at
0.52 um 0.78 um. A longer MN7 in a full column lengthens MP7's gate with it, or the column's
GatPoly needs a step; the CDL levers change MN7 and MN8 alone.

| lever | netlist | devices | sites | tt peak_all uA (ratio) | tt charge fC (ratio) | tt counts | ss peak_all uA (ratio) | ss charge fC (ratio) | ss counts |
|---|---|---|---|---|---|---|---|---|---|
| today's bit | CDL | 26 | 15 | 96.121 (0.403) | 18.576 (0.199) | 40, 40 | 61.948 (0.309) | 16.329 (0.197) | 40, 40 |
| clock inverter L 0.50 um | CDL | 26 | 16 | 90.824 (0.381) | 20.998 (0.224) | 40, 40 | 56.983 (0.284) | 18.092 (0.219) | 40, 40 |
| clock inverter L 1.30 um | CDL | 26 | 18 | 104.100 (0.437) | 25.235 (0.270) | 40, 40 | 69.097 (0.345) | 21.735 (0.263) | 40, 40 |
| clocked devices at the rails | CDL | 26 | 15 to 16 (new Euler paths) | 95.815 (0.402) | 19.906 (0.213) | 40, 40 | 57.547 (0.287) | 17.320 (0.209) | 40, 40 |
| no local clock inverter (CKB from bit k-1's Q) | CDL | 24 + a pin | 14 to 15 | 94.606 (0.397) | 17.581 (0.188) | 40, 40 | 60.987 (0.304) | 15.311 (0.185) | 40, 40 |
| slave input NMOS L 0.26 um | CDL | 26 | 16 | 83.029 (0.348) | 20.074 (0.215) | 40, 40 | 53.609 (0.267) | 16.716 (0.202) | 40, 40 |
| clock inverter L 0.50 um + slave input NMOS L 0.26 um | CDL | 26 | 17 | 75.931 (0.319) | 21.593 (0.231) | 40, 40 | 48.077 (0.240) | 18.495 (0.224) | 40, 40 |
| clock inverter L 0.50 um + slave input NMOS L 0.52 um | CDL | 26 | 18 | 66.833 (0.280) | 22.419 (0.240) | 40, 40 | 51.813 (0.258) | 19.248 (0.233) | 40, 40 |
| today's bit | extracted | 26 | 15 | 147.255 (0.587) | 45.804 (0.431) | 40, 40 | 110.821 (0.531) | 41.627 (0.436) | 40, 40 |
| ckb wiring at 50 % | extracted | 26 | 15 | 143.220 (0.571) | 38.536 (0.362) | 40, 40 | 97.701 (0.469) | 35.004 (0.367) | 40, 40 |
| ckb wiring at 25 % | extracted | 26 | 15 | 140.130 (0.559) | 34.882 (0.328) | 40, 40 | 98.773 (0.474) | 31.613 (0.331) | 40, 40 |
| ckb wiring at 0 (a bound, not a layout) | extracted | 26 | | 131.069 (0.522) | 31.085 (0.292) | 40, 40 | not run | | |
| clock inverter L 0.40 um | extracted | 26 | 16 | 129.183 (0.515) | 47.701 (0.449) | 40, 40 | not run | | |
| clock inverter L 0.50 um | extracted | 26 | 16 | 127.950 (0.510) | 48.426 (0.455) | 40, 40 | 96.395 (0.462) | 43.493 (0.456) | 40, 40 |
| ckb wiring 25 % + clock inverter L 0.40 um | extracted | 26 | 16 | 125.492 (0.500) | 36.618 (0.344) | 40, 40 | not run | | |
| ckb wiring 25 % + clock inverter L 0.50 um | extracted | 26 | 16 | 124.182 (0.495) | 37.141 (0.349) | 40, 40 | 86.833 (0.416) | 33.636 (0.352) | 40, 40 |
| ckb wiring 25 % + clock inverter L 0.50 um + slave input NMOS L 0.26 um | extracted | 26 | 17 | 111.325 (0.444) | 37.596 (0.354) | 40, 40 | 93.156 (0.447) | 34.059 (0.357) | 40, 40 |
| slave input NMOS L 0.26 um | extracted | 26 | 16 | 134.779 (0.537) | 46.459 (0.437) | 40, 40 | not run | | |
| ckb wiring 0 + clock inverter L 0.50 um + slave input NMOS L 0.26 um (a bound) | extracted | 26 | | 110.303 (0.440) | 34.023 (0.320) | 40, 40 | not run | | |
| ckb wiring 25 % + clock inverter L 0.50 um + slave input NMOS L 0.52 um | extracted | 26 | 18 | 127.532 (0.508) | 38.572 (0.363) | 40, 40 | 89.372 (0.429) | 34.805 (0.365) | **-1**, 40: fails |

"counts": count_edges and count_hold of the bench; every run above also read 255 at the short
window's start and 16 after it. One run fails a count: extracted_ckb25_l050_s052 at ss reads
count_edges = -1, a bit between 0.1 and 0.9 x VDD at 1484 ns, 5 ns after the 296th edge (the
bench's read); its hold count is 40. With the slave NMOS at 0.52 um the extracted bit's ripple
at ss does not end within 5 ns. Runs (2026-12-23, `tclsh study/run.tcl serac NETLIST CORNER`,
time at the run's end, load average, CPU seconds of ngspice):

| NETLIST | tt | ss |
|---|---|---|
| cdl | 07:10, 7.36, 155.1 | 07:27, 9.38, 130.8 |
| ckinv_l050 | 07:20, 9.15, 135.7 | 07:32, 5.80, 129.6 |
| ckinv_l130 | 07:14, 4.73, 133.4 | 07:33, 5.44, 129.8 |
| order_rail | 07:17, 5.35, 139.0 | 07:34, 5.08, 128.6 |
| nockb | 07:17, 5.32, 127.0 | 07:35, 5.16, 120.1 |
| slave_l026 | 07:29, 10.06, 134.8 | 07:43, 3.93, 123.2 |
| ckinv_l050_slave_l026 | 07:41, 4.05, 128.0 | 07:48, 2.99, 126.0 |
| ckinv_l050_slave_l052 | 07:52, 3.71, 126.5 | 07:55, 5.63, 134.7 |
| extracted | 07:10, 7.10, 193.0 | 07:28, 11.73, 180.1 |
| extracted_ckb50 | 07:22, 9.33, 171.1 | 07:38, 5.03, 164.7 |
| extracted_ckb25 | 07:18, 5.23, 174.7 | 07:37, 5.06, 166.2 |
| extracted_ckb0 | 07:26, 9.43, 181.0 | |
| extracted_l040 | 07:30, 7.62, 183.6 (run as extracted_l050 before a fix: study/run.tcl read "050" as octal, 0.40 um; the netlist is that of extracted_l040 now) | |
| extracted_l050 | 07:36, 5.05, 169.2 | 07:40, 5.06, 168.9 |
| extracted_ckb25_l040 | 07:31, 7.73, 181.0 (run as extracted_ckb25_l050 before the same fix) | |
| extracted_ckb25_l050 | 07:39, 5.04, 163.7 | 07:41, 4.59, 170.3 |
| extracted_ckb25_l050_s026 | 07:33, 5.34, 165.3 | 07:46, 4.73, 174.2 |
| extracted_s026 | 07:52, 3.71, 165.5 | |
| extracted_ckb0_l050_s026 | 07:52, 3.71, 162.7 | |
| extracted_ckb25_l050_s052 | 07:55, 5.69, 173.4 | 07:58, 3.92, 162.8 |

At ss the slave input NMOS at L = 0.26 um raises the extracted combination's peak (93.156 uA
against 86.833 uA without it): at ss the largest peak is not bit 0's answer to the edge but a
ripple (the bench's ss peak lies at 0 to 1, while the wrap's ripple still runs;
Characterisation, section "Counting bench"), and the slower slave stretches it. Which
transition holds each lever's peak at ss was not read.

### ff: counts of four candidates

ff is mos_ff, 1.32 V, -40 C, a corner that signoff does not run yet. Runs 2026-12-23, `tclsh
study/run.tcl serac NETLIST ff`:

| NETLIST | count_edges | count_hold | short window | peak_all uA | charge fC | run |
|---|---|---|---|---|---|---|
| ckinv_l130 (CDL) | 40 | 40 | 255, 16 | 149.615 | 30.169 | 07:47, load 3.77, 130.1 s |
| ckinv_l050_slave_l026 (CDL) | 40 | 40 | 255, 16 | 118.151 | 24.887 | 07:45, load 4.78, 132.0 s |
| ckinv_l050_slave_l052 (CDL) | 40 | 40 | 255, 16 | 103.068 | 26.144 | 07:55, load 5.63, 134.3 s |
| extracted_ckb25_l050_s026 | 40 | 40 | 255, 16 | 154.343 | 43.111 | 07:47, load 4.85, 186.7 s |

All four count at ff; so does today's bit extracted (Characterisation, section "Counting
bench": 40 and 40, 204.251 uA, 52.203 fC). The kit counter was not run at ff here, so no ratio is
given at ff.

### What each lever gives, and why

- **Clock inverter L.** A longer L slows ckb and lowers the clock inverter's current at the
  input's edge: at L = 0.50 um the peak falls by 5.5% on the CDL and by 13% on the extracted
  netlist (where ckb's 5.7 fF make the inverter's share larger), but the charge rises by 13% and
  6%: the longer gates load CLK (charged by the bit before) and ckb's slow edges let the stages of
  both phases conduct longer (bit 0's NMOS of both phases 96.5 ps, PMOS 285.5 ps at tt on the
  extracted combination, against 84.1 and 143.1 ps today: anatomy extracted_ckb25_l050_s026 tt,
  07:43, load 4.17, 41.7 s). At L = 1.30 um the peak rises by 8% and the charge by 36% on the
  CDL: in its anatomy (anatomy ckinv_l130 tt, ended 07:18, 37.5 s of CPU; the run stopped on a duplicate
  name of the deck's first form after printing its figures) ckb rises to 1.98 V, above VDD,
  coupled through the long gate from CLK, and MNC still carries 45.6 uA at t_peak beside MN7's
  51.1 uA. The plan's L = 1.3 um does not lower the peak under this bench.
- **Slave input NMOS L.** The second part of the peak is Q of bit 0 discharged through MN7-MN8 at
  the input's edge. At L = 0.26 um the peak falls by 14% on the CDL and by 8.5% extracted (134.8
  uA), the charge rises by 8% and 1.4%; with the clock inverter at 0.50 um, by 21% to 75.9 uA on
  the CDL (0.319 of the kit's CDL counter), and with ckb's wiring at 25 % as well by 24% to 111.3
  uA extracted (0.444). At L = 0.52 um the CDL reaches 66.8 uA (0.280) and 22.4 fC (0.240) at tt,
  0.258 and 0.233 at ss, and still counts at ff; but extracted the peak rises again, to 127.5 uA,
  and at ss the count after the 296 edges fails (-1, a bit still between the rails at the read):
  its anatomy (anatomy extracted_ckb25_l050_s052 tt, 07:56, load 4.38, 47.2 s of CPU) puts the
  peak at 49.05 ns, the edge 0 to 1 just after the wrap, where the slower slaves leave the wrap's
  ripple through bits 6 and 7 still running (bit 6's PMOS sources -26.8 uA, bit 7's NMOS 16.2 uA)
  beside bit 0's answer (its NMOS sources 70.4 uA, MNC 45.4 uA). This is the ss peak of today's
  bit, moved to tt. A slower slave lowers bit 0's part and lengthens the ripples; the two meet
  near L = 0.26 um on the extracted netlist. It also slows the bit's clock to Q (not measured
  here).
- **Shorter clock wiring.** ckb's wiring is the largest single part of the charge: at 25% of
  today's capacitance the charge falls by 24% (34.9 fC), at 0 by 32% (31.1 fC, 0.292), but the
  peak only by 5% and 11%. Shorter wiring alone reaches neither goal.
- **Order of the clocked stacks.** Clocked devices at the rails change the peak by 0.3% and raise
  the charge by 7% (CDL): the inner stack nodes then follow the output's full swing.
- **No local clock inverter.** CKB from the bit before removes the clock inverter from bits 1 to
  7; the peak is bit 0's and stays (the inverter for bit 0 is still there): -1.6% peak, -5.4%
  charge (CDL). It changes the cell's pins (CKB), the slice (bit 0 needs CLK and its complement)
  and the Liberty's clocking.
- **Single-phase clocking** was not tried: a static single-phase master-slave bit with clear
  needs more devices than this one, and the time of this study went to the levers above.

### Ranking, by what the levers give at tt (peak first: it is the farther goal)

Each change is against the same netlist without the lever, at tt; extracted unless named.

| rank | lever | peak | charge | cost |
|---|---|---|---|---|
| 1 | clock inverter L 0.40 to 0.50 um (not 1.3 um) | -12 to -13% (0.515, 0.510); CDL -5.5% | +4 to +6%; CDL +13% | 1 site |
| 2 | slave input NMOS L 0.26 um | -8.5% alone (0.537); -10% on top of rank 1 and ckb wiring at 25 % (124.2 to 111.3 uA, 0.444); CDL -14%, -16% on top of rank 1 | +1.4%; +1.2% on top; CDL +8% | 16 sites alone, 17 with rank 1; slower clock to Q; at 0.52 um the wrap's ripple meets the next edge (peak +15% against 0.26 um) and the extracted bit fails count_edges at ss |
| 3 | shorter ckb wiring (and with it the ckb-m coupling of 1.56 fF) | -3% (50%), -5% (25%), -11% (none, a bound) | -16%, -24%, -32% (0.362, 0.328, 0.292) | a redraw of the clock's Metal2 |
| 4 | no local clock inverter | CDL -1.6% | CDL -5.4% | 24 devices, a new pin CKB; an inverter for bit 0 in the slice |
| 5 | clocked devices at the rails | CDL -0.3% | CDL +7% | new Euler paths |

For the charge the order is the other way: only shorter wiring lowers it (rank 3, and rank 4 a
little); ranks 1, 2 and 5 raise it.

No lever and no combination tried reaches the binding goals on the extracted netlist: the best
peak is 0.440 (no ckb wiring, clock inverter L 0.50 um, slave NMOS L 0.26 um; a bound) and 0.444
with ckb's wiring at 25 %, 0.416 at ss (ckb wiring 25 %, clock inverter L 0.50 um); the best
charge is 0.292 (no ckb wiring at all). On the CDL, without any wiring, the clock inverter at
L 0.50 um with the slave NMOS at 0.52 um meets both binding goals at tt and ss (0.280 and 0.240 at
tt; 0.258 and 0.233 at ss) in an estimated 18 sites. The extracted netlist adds, at tt, about 50
uA to the peak and 27 fC to the charge of today's bit; the goals leave room for neither. A redraw
that reaches them would need the devices of that CDL candidate and wiring on every switching net
(not on ckb alone) cut to about a quarter of today's, and its ripple kept away from the next
edge; none of that was tried here.

## What this study did not do

- No lever is drawn; its sites are estimates, and its wiring is today's (CDL levers: none at
  all). The extracted variants change ckb's capacitors or the devices' L in today's extracted
  netlist; a redraw moves other nets' wiring too.
- Each lever's peak is read over the bench's short window only. The one-off cases of that window
  (`make -j2 case-count-full`) were shown for today's bit; they were not run on any lever, and a
  changed bit may move its largest peak to other transitions. The kit's peaks are read over two
  such windows (255 to 16, 63 to 80).
- The levers' clock to Q at the library's stated point (0.3294 ns, 23.4 fF) was not measured.
- ff: four runs (section "ff: counts of four candidates"); the other levers were not run at
  ff.
- The levels 0.35 V and VDD - 0.35 V stand in for the devices' thresholds; they were not
  measured. A device's probe at its source also carries its gate-source displacement current.
- The kit cells' extracted views that signoff gives hold capacitors and no resistors; SERAC's hold
  both (parasitics rc).
- The disturbance on a quiet node, the supply model and the substrate (plan step 6) are not part
  of this study.
- The first forms of study/anatomy.sp stopped on a name printed twice after printing their
  figures (runs anatomy cdl tt before 07:21 and anatomy ckinv_l130 tt); the deck now prints each
  name once, and anatomy cdl tt and anatomy extracted tt were run again with it. anatomy
  ckinv_l130 tt was not run again; its figures above are from its first form.
