* count: 8-bit ripple counters of serac_tcnt_1 and of the kit's cells: counts, peak current, charge
*
* A [[bench]] of signoff/serac.toml. signoff runs it on the netlists it extracts (parasitics "rc")
* at every corner, with the corner's models, temperature and {vdd}, and judges the [[spec]] rows
* count_edges and count_hold (design review, finding T4) and the ratios of SERAC's counter to the
* kit's, count_peak_ratio and count_charge_ratio and their stretch rows (SERAC architecture,
* section 12; design review, finding U2), on what it prints. The peaks and the charge also feed
* the noise proof (SERAC architecture, section 9).
*
* Both counters are in this one deck, on one clock source, so that their stimulus, loads, reads
* and measures cannot drift apart; each has its own supply sources, so that its currents are read
* apart. The kit's counter is sg13g2_dfrbpq_1 + sg13g2_inv_1, as signoff extracts the kit's
* cells (a bench may instantiate kit cells by name).
*
* Circuit: eight serac_tcnt_1 as a ripple counter: bit 0's CLK is the input c0, bit k's Q_N
* clocks bit k+1 (c1..c7); bit 7's Q_N (c8) is open. 5 fF from each Q (q0..q7) to ground.
* CLR of all eight bits is one source. Each supply has its own source, so that its current can be
* read apart: VDD (NWell ties) and VDDC (switching sources) at {vdd}; VSS (substrate ties) and
* VSSC (switching sources) at 0 V.
* The kit's counter: eight sg13g2_dfrbpq_1 (XK0..XK7), each with sg13g2_inv_1 (XI0..XI7) from its Q
* (kq0..kq7) to its D (kd0..kd7); bit 0's CLK is the same input c0, and the inverter's output kd(k)
* clocks bit k+1; kd7 drives only D of bit 7. kd(k) = !kq(k) plays SERAC's Q_N: the flip-flop takes
* D on a rising CLK, and kd(k) rises exactly when bit k falls from 1 to 0, which is the carry into
* bit k+1, so the counter counts up, as SERAC's does (clocked from Q it would count down). 5 fF
* from each kq to ground. RESET_B of all eight (rstb) is one source, active low: the CLR pulse
* inverted (it falls from 0.5 to 0.55 ns and rises from 1.95 to 2.0 ns). Supplies VKDD (kvdd) at {vdd} and VKSS
* (kvss) at 0 V, the kit cells' VDD and VSS.
*
* Stimulus: CLR rises from 0.5 to 0.55 ns and falls from 1.95 to 2.0 ns. Then 296 rising CLK
* edges at a 5 ns period, 0 V to VDD; each edge, rising and falling, takes 50 ps from rail to rail,
* that is VDD / 50 ps (24 V/ns at 1.20 V); rising edge n starts at t(n) = 4 ns + (n - 1) x 5 ns,
* n = 1..296, and the clock is high for 2.45 ns between its ramps. Edges 1..295 come from VCLKA
* (PULSE, 295 pulses); the 296th from VCLKB in series with it (PWL): CLK rises at t(296) = 1479
* ns, is held high for 1 us (to 2479.05 ns), falls, and is held low for 1 us (to 3479.1 ns). 296
* edges from a clear are one full wrap (255 to 0 at edge 256, where all eight bits ripple) and 40
* more: the count must be 40.
*
* Method: two transients in one deck, the sparse solver KLU (.option klu).
*   Run 1, 0 to 3480 ns at a maximum time step of 100 ps: the whole stimulus. Both counts and the
*   charge per count are read from it. (ngspice-45 cannot change the maximum step within one
*   analysis: stop and resume, and snsave and snload, continue it with its own maximum step.)
*   Run 2, the short run, 0 to 138 ns at a maximum time step of 10 ps: the peaks. It starts from
*   the count 247, set by .ic on the storage nodes of the eight bits (each bit's Q and its master
*   node m; for the kit's counter each bit's Q, its slave node net5 and its master node net6),
*   with CLR held low, RESET_B held high and the same clock, stopped after its 25th rising edge
*   (all by alter). The peaks are read over the short window, 17 whole periods from the count 255 through
*   the wrap (255 to 0, all eight bits ripple) to 16; its first 8 edges (247 to 255) take the low
*   bits out of the initial operating point. In trial runs of this short run alone against the
*   full run, period by period (2026-12-23, decks not kept), the first edge after the .ic read
*   0.15% above the same transition of the full run at tt; at ss the edge 0 to 1 read 0.41% low
*   with 2 edges before the window and 0.04% low with 8. The count is read at the window's start
*   (255) and 10 ns after its end (16), when the last ripple has ended.
* The .ic holds in run 1 as well: there the counter starts at 247 and the CLR pulse clears it to 0
* before the first edge, so the clear is tried with seven bits set.
* Cost on the extracted netlist, 2026-12-23, beside other jobs on 8 cores: `signoff sim
* signoff/serac.toml count` took 191.0 s of CPU at typ_1p20V_25C and 207.4 s at slow_1p08V_125C
* with SERAC's counter alone, and 424.5 s and 426.4 s with the kit's counter beside it (load
* average 6 to 9): the kit's counter adds 233.5 and 219.0 s a corner. In one run at typ, run 1
* took 40808 time points and 133486 iterations (ngspice's rusage); the hold, 2 us at 100 ps, holds
* about 20000 of those points. Inside two runs of make -j2 case-count-full (SERAC's counter
* alone) the deck took 193.1 and 214.1 s at tt, 189.1 and 219.3 s at ss, and one transient at a
* 10 ps maximum step over 0 to 1478 ns (the deck's former second run) 437.9 to 529.8 s at tt and
* 478.3 to 566.6 s at ss.
* Why these transitions. In the full 10 ps run of make case-count-full (tests/cases/count_full.sp),
* read one period at a time over the wrap window, each largest peak comes from a ripple that
* overlaps an edge of the clock, and each repeats over the counts of its kind:
*   tt, peak_all and peak_neg (into VSS + VSSC) and peak_c: the rising edge from a count of 1
*     mod 4 (bit 0 falls, bit 1 rises): 64 periods from 147.2506 to 147.2555 uA (peak_c 147.9675
*     to 147.9719 uA), every other period 147.2372 uA (peak_c 147.9461 uA) or less. The largest
*     is 193 to 194 (peak_c 65 to 66), ahead of 1 to 2 by 0.0006 uA (peak_c 0.0001 uA), far below
*     ngspice's relative tolerance (reltol 1e-3). In the window: 1 to 2, 5 to 6, 9 to 10, 13 to 14.
*   tt, peak_pos (from VDD + VDDC): the falling edge after a ripple of bits 0 to 4 with bit 5 low
*     (counts of 15 mod 64), 90.6709 to 90.6920 uA, the largest after 15 to 16; every other
*     period 88.0675 uA or less. In the window: 15 to 16.
*   ss, peak_all, peak_neg and peak_c: the rising edge 0 to 1, just after the wrap, 110.8594 uA
*     (peak_c 108.3891 uA): the wrap's ripple through the upper bits still runs at the next edge;
*     128 to 129 after the ripple of seven bits, 110.8301 uA (peak_c 108.3583 uA); every other
*     period 100.3779 uA (peak_c 96.0820 uA) or less. In the window: 0 to 1.
*   ss, peak_pos: the falling edge after a ripple of six bits or more (counts of 31 mod 32),
*     57.2500 to 57.2501 uA; every other period 57.2269 uA or less. In the window: 255 to 0.
* The kit's counter, in a full 10 ps run of its own circuit alone over the same stimulus (the
*   extracted kit cells, 2026-12-23, deck not kept; the same figures come from make
*   case-count-full, below), read one period at a time over the wrap window:
*   tt, kit_peak_all and kit_peak_neg (into VSS): the rising edge of a ripple of six bits or more
*     (counts 63, 127, 191, 255): 63 to 64 and 191 to 192, 250.782 uA; 127 to 128 and 255 to 0,
*     250.729 uA, 2.1e-4 below, inside ngspice's relative tolerance; every other period 249.187
*     uA or less. In the window: 255 to 0.
*   ss, kit_peak_all and kit_peak_neg: the wrap 255 to 0, 206.885 uA; 127 to 128, 201.143 uA;
*     every other period 140.840 uA or less. In the window: 255 to 0, the largest.
*   The kit's peak from VDD alone is not printed: at ss its largest, 201.143 uA, comes at 127 to
*   128, outside the window (255 to 0 reads 170.434 uA there); at tt it is 233.467 uA at 255 to 0
*   and at each count of 31 mod 32.
*   So the one short window, 255 through the wrap to 16, serves both counters, for SERAC's four
*   peaks and the kit's peak_all and peak_neg, at tt and ss; the kit's counter starts from the
*   same count 247.
* tests/cases/run_count.tcl -full (make -j2 case-count-full) runs that full 10 ps run again beside
* the deck and checks that its peaks lie in the short window and that the short run reads them,
* and that its charge per count is within 1% of run 1's, for both counters. Whoever changes
* serac_tcnt_1 runs it again. For the kit's counter the charge check fails (2026-12-23, c6dd527):
* run 1 at 100 ps reads its charge 1.1% (tt) and 1.2% (ss) above the 10 ps run, SERAC's 0.4% and
* 0.3%, so charge_ratio reads about 0.7% low (signoff/pending, plan:check:count_charge_kit). With
* the kit's counter in the circuit, run 1's time points are shared, and SERAC's charge_fc moved
* from 45.804 to 46.059 fC at tt and from 41.627 to 41.730 fC at ss; its peaks did not move.
*
* Printed (the figures that rows may judge):
*   count_edges   the count read from Q[7:0] (q0 is the least significant bit) at 1484 ns, 5 ns
*                 after the 296th rising edge, CLK high; an integer, no unit (run 1)
*   count_hold    the count read at 3479.1 ns, after CLK was held high for 1 us and low for 1 us
*                 (run 1). Each bit reads 1 above 0.9 x VDD and 0 below 0.1 x VDD; a bit between
*                 the two makes the count not a number, and then it is printed as -1.
*   charge_fc     fC: the charge drawn from VDD + VDDC over the wrap window, divided by 256 (run 1)
*   peak_all_ua   uA: the largest magnitude, over the short run's window, of the current of all
*                 supplies together, taken on each rail: the current drawn from VDD + VDDC and
*                 the current returned into VSS + VSSC, whichever is the larger at its peak. (The
*                 sum of all four sources' currents is not used: it would cancel the current that
*                 flows from VDDC through a cell into VSSC.)
*   peak_c_ua     uA: the same for VDDC alone and VSSC alone
* Also printed (no rows): each bit's level at both reads (qe0..qe7, qh0..qh7, V), and
*   charge_neg_fc              fC: the charge returned into VSS + VSSC over the wrap window, / 256
*   charge_c_fc                fC: the charge drawn from VDDC alone over the wrap window, / 256
*   peak_pos_ua, peak_neg_ua   uA: the peak of VDD + VDDC alone and of VSS + VSSC alone
*   short_count, short_edges   the short window's first count and its number of rising edges,
*                              which tests/cases/run_count.tcl reads (integers, no unit)
*   short_start, short_end     the count read at the start of the short window and 10 ns after
*                              its end, as the counts of run 1 are read (-1 for a bit off its
*                              rails)
* The kit's counter, read and measured in the same way (no unit for counts):
*   kit_count_edges, kit_count_hold, kit_short_start, kit_short_end   its counts, as above
*   kit_charge_fc, kit_charge_neg_fc   fC: the charge drawn from VDD (VKDD) and returned into VSS
*                              (VKSS) over the wrap window, / 256 (run 1)
*   kit_peak_all_ua            uA: the larger of the current drawn from VDD and the current
*                              returned into VSS, at its peak over the short window (run 2)
*   kit_peak_neg_ua            uA: the peak of VSS alone
* The ratios, SERAC's over the kit's (rows count_peak_ratio, count_charge_ratio and their stretch
* rows), no unit:
*   peak_ratio                 peak_all_ua / kit_peak_all_ua
*   charge_ratio               charge_fc / kit_charge_fc
*   Both print -1 (which fails their rows) unless the kit's counter reads 40 at both counts of
*   run 1 and reads 255 and 16 at the short window's start and after its end.
* and the measures that these are computed from (m_*, in A or C; a peak's m_* line gives its time).
* Short window: 42.75 ns to 127.75 ns of run 2, that is t(9) - 1.25 ns to t(26) - 1.25 ns with
* t(j) = 4 ns + (j - 1) x 5 ns: 17 whole clock periods, each from the middle of a low phase to the
* next, with rising edges 9 to 25 of the short run (counts 255 to 0, ..., 15 to 16) and the falling
* edge after each.
*
* Wrap window: 197.75 ns to 1477.75 ns, that is t(40) - 1.25 ns to t(296) - 1.25 ns: 256 whole
* clock periods, each from the middle of a low phase to the next; it holds rising edges 40 to 295
* (counts 39 to 40, ..., 255 to 0 at edge 256, ..., 38 to 39), that is each of the 256
* transitions of the count once, and the counter is at 39 at both ends of it. Each node of bit k
* goes through whole cycles in it, so the charge over it is the charge per count times 256, and
* nothing is left stored. The CLR pulse and the first 39 edges are outside: the CLR pulse alone
* draws a larger peak than any count (a first schematic run of this counter at tt, with the same
* rise of CLR: 257 uA from VDDC at 0.56 ns; peak_c_ua over the wrap window, 103 uA).
* No random source; the seed is signoff's.

VDD  vdd  0 {vdd}
VDDC vddc 0 {vdd}
VSS  vss  0 0
VSSC vssc 0 0
VCLR clr 0 PWL(0 0 0.5n 0 0.55n {vdd} 1.95n {vdd} 2n 0)
VCLKA c0 ck2 PULSE(0 {vdd} 4n 50p 50p 2.45n 5n 295)
VCLKB ck2 0 PWL(0 0 1479n 0 1479.05n {vdd} 2479.05n {vdd} 2479.1n 0)

* Ports: CLK CLR Q Q_N VDD VSS VDDC VSSC
X0 c0 clr q0 c1 vdd vss vddc vssc serac_tcnt_1
X1 c1 clr q1 c2 vdd vss vddc vssc serac_tcnt_1
X2 c2 clr q2 c3 vdd vss vddc vssc serac_tcnt_1
X3 c3 clr q3 c4 vdd vss vddc vssc serac_tcnt_1
X4 c4 clr q4 c5 vdd vss vddc vssc serac_tcnt_1
X5 c5 clr q5 c6 vdd vss vddc vssc serac_tcnt_1
X6 c6 clr q6 c7 vdd vss vddc vssc serac_tcnt_1
X7 c7 clr q7 c8 vdd vss vddc vssc serac_tcnt_1
CQ0 q0 0 5f
CQ1 q1 0 5f
CQ2 q2 0 5f
CQ3 q3 0 5f
CQ4 q4 0 5f
CQ5 q5 0 5f
CQ6 q6 0 5f
CQ7 q7 0 5f

* The kit's counter: eight sg13g2_dfrbpq_1, each with sg13g2_inv_1 from Q (kq$k) to D (kd$k),
* the inverter's output clocking the next bit (kd$k is bit k+1's CLK); the same clock c0, 5 fF on
* each Q; RESET_B (rstb) active low, the CLR pulse inverted; its own supplies VKDD and VKSS.
VKDD kvdd 0 {vdd}
VKSS kvss 0 0
VRSTB rstb 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0 1.95n 0 2n {vdd})
* Ports: Q CLK D RESET_B VDD VSS and Y A VDD VSS
XK0 kq0 c0 kd0 rstb kvdd kvss sg13g2_dfrbpq_1
XI0 kd0 kq0 kvdd kvss sg13g2_inv_1
XK1 kq1 kd0 kd1 rstb kvdd kvss sg13g2_dfrbpq_1
XI1 kd1 kq1 kvdd kvss sg13g2_inv_1
XK2 kq2 kd1 kd2 rstb kvdd kvss sg13g2_dfrbpq_1
XI2 kd2 kq2 kvdd kvss sg13g2_inv_1
XK3 kq3 kd2 kd3 rstb kvdd kvss sg13g2_dfrbpq_1
XI3 kd3 kq3 kvdd kvss sg13g2_inv_1
XK4 kq4 kd3 kd4 rstb kvdd kvss sg13g2_dfrbpq_1
XI4 kd4 kq4 kvdd kvss sg13g2_inv_1
XK5 kq5 kd4 kd5 rstb kvdd kvss sg13g2_dfrbpq_1
XI5 kd5 kq5 kvdd kvss sg13g2_inv_1
XK6 kq6 kd5 kd6 rstb kvdd kvss sg13g2_dfrbpq_1
XI6 kd6 kq6 kvdd kvss sg13g2_inv_1
XK7 kq7 kd6 kd7 rstb kvdd kvss sg13g2_dfrbpq_1
XI7 kd7 kq7 kvdd kvss sg13g2_inv_1
CK0 kq0 0 5f
CK1 kq1 0 5f
CK2 kq2 0 5f
CK3 kq3 0 5f
CK4 kq4 0 5f
CK5 kq5 0 5f
CK6 kq6 0 5f
CK7 kq7 0 5f

* The count 247 (1111 0111) with the clock low, for the short run (and, cleared at once, for run
* 1): each Q at its bit's level; each master node m at Q while the bit's clock is low, and at the
* opposite level while it is high (the master then holds the level that the last rising edge
* inverted into Q). c0 is low (the source), and bit k's clock is the Q_N of bit k - 1, so it is
* low above a bit at 1: here bit 4's clock is high (bit 3 is 0) and every other clock is low, and
* only x4.m is opposite to its Q. The other nodes of each bit follow from these two at the initial
* operating point (.ic, no uic).
.ic v(q0)={vdd} v(q1)={vdd} v(q2)={vdd} v(q3)=0 v(q4)={vdd} v(q5)={vdd} v(q6)={vdd} v(q7)={vdd}
.ic v(x0.m)={vdd} v(x1.m)={vdd} v(x2.m)={vdd} v(x3.m)=0 v(x4.m)=0 v(x5.m)={vdd} v(x6.m)={vdd} v(x7.m)={vdd}
.ic v(kq0)={vdd} v(kq1)={vdd} v(kq2)={vdd} v(kq3)=0 v(kq4)={vdd} v(kq5)={vdd} v(kq6)={vdd} v(kq7)={vdd}
.ic v(xk0.net5)={vdd} v(xk1.net5)={vdd} v(xk2.net5)={vdd} v(xk3.net5)=0 v(xk4.net5)={vdd} v(xk5.net5)={vdd} v(xk6.net5)={vdd} v(xk7.net5)={vdd}
.ic v(xk0.net6)={vdd} v(xk1.net6)={vdd} v(xk2.net6)={vdd} v(xk3.net6)=0 v(xk4.net6)=0 v(xk5.net6)={vdd} v(xk6.net6)={vdd} v(xk7.net6)={vdd}

.option klu

.control
set norefvalue
* Only what is read is kept: 3480 ns of every node would take gigabytes.
save v(vdd) v(c0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) vdd#branch vddc#branch vss#branch vssc#branch
+ v(kq0) v(kq1) v(kq2) v(kq3) v(kq4) v(kq5) v(kq6) v(kq7) vkdd#branch vkss#branch
* Run 1: the whole stimulus, both counts and the charge.
tran 10p 3480n 0 100p

let vsup = v(vdd)[0]
let vhi = 0.9 * vsup
let vlo = 0.1 * vsup

* The count after the edges: bit k adds 2^k when above 0.9 VDD; a bit between the rails spoils it.
let count = 0
let weight = 1
let spoilt = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran qe$k find v(q$k) at=1484n
  let level = qe$k
  if level gt vhi
    let count = count + weight
  else
    if level ge vlo
      let spoilt = spoilt + 1
    end
  end
  let weight = 2 * weight
end
if spoilt gt 0
  let count = -1
end
echo "count_edges = $&count"

* The count after the hold, read the same way.
let count = 0
let weight = 1
let spoilt = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran qh$k find v(q$k) at=3479.1n
  let level = qh$k
  if level gt vhi
    let count = count + weight
  else
    if level ge vlo
      let spoilt = spoilt + 1
    end
  end
  let weight = 2 * weight
end
if spoilt gt 0
  let count = -1
end
echo "count_hold = $&count"

* The kit counter's counts, read in the same way from kq0..kq7.
let count = 0
let weight = 1
let spoilt = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran kqe$k find v(kq$k) at=1484n
  let level = kqe$k
  if level gt vhi
    let count = count + weight
  else
    if level ge vlo
      let spoilt = spoilt + 1
    end
  end
  let weight = 2 * weight
end
if spoilt gt 0
  let count = -1
end
let kit_edges = count
echo "kit_count_edges = $&count"
let count = 0
let weight = 1
let spoilt = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran kqh$k find v(kq$k) at=3479.1n
  let level = kqh$k
  if level gt vhi
    let count = count + weight
  else
    if level ge vlo
      let spoilt = spoilt + 1
    end
  end
  let weight = 2 * weight
end
if spoilt gt 0
  let count = -1
end
let kit_hold = count
echo "kit_count_hold = $&count"

* The charge per count over the wrap window, from run 1.
let ipos = -(vdd#branch + vddc#branch)
let ineg = vss#branch + vssc#branch
let ivddc = -vddc#branch
meas tran m_charge_pos integ ipos from=197.75n to=1477.75n
meas tran m_charge_neg integ ineg from=197.75n to=1477.75n
meas tran m_charge_c integ ivddc from=197.75n to=1477.75n
let charge = 1e15 * m_charge_pos / 256
let charge_neg = 1e15 * m_charge_neg / 256
let charge_c = 1e15 * m_charge_c / 256
echo "charge_fc = $&charge"
echo "charge_neg_fc = $&charge_neg"
echo "charge_c_fc = $&charge_c"
* The kit counter's, over the same window: VDD and VSS are its only supplies.
let kpos = -vkdd#branch
let kneg = vkss#branch
meas tran m_kit_charge_pos integ kpos from=197.75n to=1477.75n
meas tran m_kit_charge_neg integ kneg from=197.75n to=1477.75n
let kit_charge = 1e15 * m_kit_charge_pos / 256
let kit_charge_neg = 1e15 * m_kit_charge_neg / 256
echo "kit_charge_fc = $&kit_charge"
echo "kit_charge_neg_fc = $&kit_charge_neg"

* Run 2, the short run: from the count 247 of the .ic, CLR held low, the same clock (rising edge j
* at 4 ns + (j - 1) x 5 ns), which stops after edge 25. The window starts after short_lead = 8
* edges, at the count 255, and holds short_edges = 17 whole periods, each from the middle of a low
* phase to the next: edges 9 to 25, 255 through the wrap to 16, and the falling edge after each.
* The run goes on 10 ns after the window with the clock low, so that the last ripple ends before
* the count is read (at ss, bit 4 was still rising 3.75 ns after edge 25).
set supply = $&vsup
set charge_run1 = $&charge
set kit_charge_run1 = $&kit_charge
set kit_edges_run1 = $&kit_edges
set kit_hold_run1 = $&kit_hold
destroy all
alter @vclr[pwl] = [ 0 0 1u 0 ]
alter @vrstb[pwl] = [ 0 $supply 1u $supply ]
let short_count = 255
let short_lead = 8
let short_edges = 17
let short_pulses = short_lead + short_edges
alter @vclka[pulse] = [ 0 $supply 4n 50p 50p 2.45n 5n $&short_pulses ]
let short_from = 4e-9 + short_lead * 5e-9 - 1.25e-9
let short_to = short_from + short_edges * 5e-9
let short_read = short_to + 10e-9
let short_stop = short_read + 0.25e-9
tran 10p $&short_stop 0 10p
echo "short_count = $&short_count"
echo "short_edges = $&short_edges"

* The count at the start of the short window and 10 ns after its end (clock low), read as the
* counts of run 1: it must be short_count, and then (short_count + short_edges) mod 256.
let vsup = v(vdd)[0]
let vhi = 0.9 * vsup
let vlo = 0.1 * vsup
let count = 0
let weight = 1
let spoilt = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran qs$k find v(q$k) at=$&short_from
  let level = qs$k
  if level gt vhi
    let count = count + weight
  else
    if level ge vlo
      let spoilt = spoilt + 1
    end
  end
  let weight = 2 * weight
end
if spoilt gt 0
  let count = -1
end
echo "short_start = $&count"
let count = 0
let weight = 1
let spoilt = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran qt$k find v(q$k) at=$&short_read
  let level = qt$k
  if level gt vhi
    let count = count + weight
  else
    if level ge vlo
      let spoilt = spoilt + 1
    end
  end
  let weight = 2 * weight
end
if spoilt gt 0
  let count = -1
end
echo "short_end = $&count"
let short_bad = 0
let count = 0
let weight = 1
let spoilt = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran kqs$k find v(kq$k) at=$&short_from
  let level = kqs$k
  if level gt vhi
    let count = count + weight
  else
    if level ge vlo
      let spoilt = spoilt + 1
    end
  end
  let weight = 2 * weight
end
if spoilt gt 0
  let count = -1
end
echo "kit_short_start = $&count"
let short_bad = short_bad + abs(count - short_count)
let count = 0
let weight = 1
let spoilt = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran kqt$k find v(kq$k) at=$&short_read
  let level = kqt$k
  if level gt vhi
    let count = count + weight
  else
    if level ge vlo
      let spoilt = spoilt + 1
    end
  end
  let weight = 2 * weight
end
if spoilt gt 0
  let count = -1
end
echo "kit_short_end = $&count"
let short_bad = short_bad + abs(count - (short_count + short_edges) % 256)

* Supply currents (A): drawn from the positive rails, returned into the ground rails.
let ipos = -(vdd#branch + vddc#branch)
let ineg = vss#branch + vssc#branch
let ivddc = -vddc#branch
let ivssc = vssc#branch
* The larger magnitude of two currents at each time point: (|a| + |b| + ||a| - |b||) / 2.
let iall = (abs(ipos) + abs(ineg) + abs(abs(ipos) - abs(ineg))) / 2
let ic = (abs(ivddc) + abs(ivssc) + abs(abs(ivddc) - abs(ivssc))) / 2
let apos = abs(ipos)
let aneg = abs(ineg)
meas tran m_peak_all max iall from=$&short_from to=$&short_to
meas tran m_peak_c max ic from=$&short_from to=$&short_to
meas tran m_peak_pos max apos from=$&short_from to=$&short_to
meas tran m_peak_neg max aneg from=$&short_from to=$&short_to

let peak_all = 1e6 * m_peak_all
let peak_c = 1e6 * m_peak_c
let peak_pos = 1e6 * m_peak_pos
let peak_neg = 1e6 * m_peak_neg
echo "peak_all_ua = $&peak_all"
echo "peak_c_ua = $&peak_c"
echo "peak_pos_ua = $&peak_pos"
echo "peak_neg_ua = $&peak_neg"

* The kit counter's peaks, computed in the same way over the same window, from VDD and into VSS.
let kpos = -vkdd#branch
let kneg = vkss#branch
let kall = (abs(kpos) + abs(kneg) + abs(abs(kpos) - abs(kneg))) / 2
let akneg = abs(kneg)
meas tran m_kit_peak_all max kall from=$&short_from to=$&short_to
meas tran m_kit_peak_neg max akneg from=$&short_from to=$&short_to
let kit_peak_all = 1e6 * m_kit_peak_all
let kit_peak_neg = 1e6 * m_kit_peak_neg
echo "kit_peak_all_ua = $&kit_peak_all"
echo "kit_peak_neg_ua = $&kit_peak_neg"

* The ratios, SERAC's figure over the kit's. They stand only on a kit counter that counts: its
* counts of run 1 must be 40 and its short run must read short_count at the window's start and
* (short_count + short_edges) mod 256 after it; otherwise both ratios print -1, which fails
* their rows (a lone max met only by a negative figure fails).
let charge_run1 = $charge_run1
let kit_charge_run1 = $kit_charge_run1
let kit_bad = short_bad + abs($kit_edges_run1 - 40) + abs($kit_hold_run1 - 40)
let peak_ratio = peak_all / kit_peak_all
let charge_ratio = charge_run1 / kit_charge_run1
if kit_bad gt 0
  let peak_ratio = -1
  let charge_ratio = -1
end
echo "peak_ratio = $&peak_ratio"
echo "charge_ratio = $&charge_ratio"
.endc

.end
