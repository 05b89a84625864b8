# Where the peak and the charge of the counter go

This study answers part 2 of the repair of serac_tcnt_1 against its counter goals (peak supply
current at most 0.30 and charge per count at most 0.25 of the kit counter's, stretch 0.15; SERAC
architecture, section 12), and tries the levers of part 3 on netlists before any redraw. It
changes no cell, layout, bench or sign-off row.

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

NETLIST: `cdl` (the CDL, each device a call of the kit's subcircuit model, as spice::cdl_netlist
writes it), `extracted` (build/extracted/serac_tcnt_1.spice of `make -j3 views extracted` on
4d6250a, parasitics rc), a lever's CDL of study/levers/, or `extracted_ckbNN[_lNNN]` (the
extracted netlist with ckb's extracted capacitors at NN % and the clock inverter's L at NNN/100
um). Corners: tt (mos_tt, 1.20 V, 25 C), ss (mos_ss, 1.08 V, 125 C).

The kit counter (SERAC architecture, section 9): eight sg13g2_dfrbpq_1, each with sg13g2_inv_1
from Q to D, the inverter's output clocking the next bit; RESET_B, active low, is the bench's CLR
inverted; 5 fF on each Q; the bench's clock (50 ps ramps, 5 ns period). Run 1 (0 to 1485 ns at a
maximum step of 100 ps) reads the count after 296 edges from the clear and the charge per count
over the bench's wrap window (256 whole periods); the kit run has no hold phase. The short runs
(10 ps maximum step) start from .ic on each bit's slave node net5 (= Q) and master node net6 and
read the peaks over the bench's window of 17 periods: window a holds 255 through the wrap to 16,
window b 63 to 80, where the kit counter's largest peak lies (the issue's run on 43911bc: 250.8 uA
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
  case-count-full`'s runs of the bench at tt (docs/characterisation.md, section "Counting bench":
  147.255 uA, 45.804 fC).
- SERAC CDL: 18.576 fC against 16.060 fC by hand on the CDL (below), ratio 1.157, inside the
  project's band 0.7 to 1.4.
- Kit extracted: 250.893 uA in window b and 233.478 uA drawn in window a, against the issue's
  250.8 uA (at 63 to 64) and 233.5 uA (in the wrap) of its run on 43911bc; the kit's charge per
  count, 93.5 fC on its CDL, against the plan's 99 fC (SERAC architecture, section 9: a schematic
  run of 32 counts at a 50 ps step), 6% apart. No hand figure of the kit's charge was made here.

The peak ratio is already 0.40 on the CDL, with no wiring at all; the charge ratio is 0.20 on
the CDL and 0.43 extracted. The wiring doubles the charge; the peak is mostly in the devices.
