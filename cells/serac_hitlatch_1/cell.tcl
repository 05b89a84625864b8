# serac_hitlatch_1: the cell's definition (SERAC architecture, sections 3, 4 and 12). Read by
# layout/draw.tcl and the characteriser (char/arcs.tcl, char/write_lib.tcl).
# Hit latch, an SR latch: HIT_N low sets Q; RST high clears Q and dominates (Q = 0 while RST is
# high, whatever HIT_N does); when RST falls while HIT_N is still low, Q rises. 11 devices
# (serac_hitlatch_1.cdl).
set cell [dict create \
    name      serac_hitlatch_1 \
    kind      latch \
    ports     {HIT_N RST Q VDD VSS} \
    pins      {HIT_N input RST input Q output VDD power VSS ground} \
    footprint serac_hitlatch \
    layout    hitlatch \
    sites     7 \
    sizes     {w 0.15 l 0.13}]
# load_end: the last point of Q's load index, pF (SERAC architecture, section 6): the load at which
# Q's transition at 0.3294 ns reaches 2.5074 ns at typ_1p20V_25C, or 0.3 pF if that comes first;
# setup::loads spreads the index's seven points from it. Probe: the Liberty of `make -j3 lib` at
# 31bd60f (2026-12-23), on the kit's `_1` index, read by char/loadindex.tcl: Q's rise_transition
# from RST (release), the greatest of Q's, is 2.0569 ns at 0.108 pF and 3.4099 ns at 0.18 pF, so
# 0.1320 pF. `make check-loadindex` checks the Liberty against it.
dict set cell load_end {Q 0.1320}
# kind latch: a set-reset latch, no clock; set HIT_N (active low), reset RST (active high, it
# dominates).
# Circuit: the storage node s = !((HIT_N & sn) | RST), an AOI21; sn = !s, an inverter, closes the
# loop; Q = !sn, one more inverter, is the output stage. The output stage keeps the load on Q off
# the storage loop: with Q taken from s or sn, a load on Q would slow the loop's own edges and a
# disturbance on the Q net would reach the stored level directly; behind the inverter it sees
# only the inverter's gate. The AOI21's P side is drawn as two series branches (RST + HIT_N,
# RST + sn) rather than one RST device in series with HIT_N || sn: the same function, one device
# more, and in the layout both device lines are single strips with no diffusion break
# (layout/hitlatch.tcl says why that decides the width).
# Sizes, um: every device, sg13_lv_nmos and sg13_lv_pmos, W = 0.15, L = 0.13, one finger, as the
# CDL has them; layout/hitlatch.tcl draws its floor plan for these two values only. The AOI21 is
# complementary, so a set or clear never fights a held level, and minimum devices switch it at
# mos_tt and mos_ss (below; mos_ff not run). A transient run while the cell was drawn, from a deck
# outside the project (5 fF from Q to ground, 50 ps input edges; set, hold, clear, HIT_N falling
# while RST is high, RST falling while HIT_N is low); delays in ps between the 50% points:
#   netlist    corner                     HIT_N fall to Q rise  RST rise to Q fall  RST fall to Q rise
#   CDL        mos_tt 1.20 V 25 C                   162                 115                 167
#   CDL        mos_ss 1.08 V 125 C                  289                 190                 298
#   extracted  mos_tt 1.20 V 25 C                   255                 177                 258
#   extracted  mos_ss 1.08 V 125 C                  474                 308                 480
# (extracted: build/extracted/serac_hitlatch_1.spice from signoff extract). With RST high, HIT_N
# falling moved Q by at most 0.15 mV (tt) and 9.4 mV (ss) on the extracted netlist.
# sites: 7 CoreSite sites, 3.36 um, 12.7008 um2: 0.467 of sg13g2_dlhrq_1's 27.216 um2 (15 sites);
# the binding goal is at most 0.6 (9 sites), the stretch 6 sites (SERAC architecture, section 12).
# The stretch is not met: layout/hitlatch.tcl says why six sites do not hold its floor plan.
# footprint: the Liberty cell_footprint, the cell's own.

# The characteriser's description (char/arcs.tcl, char/write_lib.tcl). s is the storage node (the
# AOI21's output), sn its inverse (serac_hitlatch_1.cdl); each table starts from the state in
# .ic. Tables: HIT_N falling sets Q (the latch opens with data 1); RST rising clears Q (data 0
# through the latch, which RST holds open); RST falling while HIT_N is low sets Q again (release:
# data 1 through the open latch). Pulse widths: the least HIT_N low pulse that sets Q, the least
# RST high pulse that clears it.
dict set cell tables {
    preset  {pin HIT_N edge fall side {RST 0} start {Q 0 s 0 sn 1} out Q out_edge rise}
    clear   {pin RST edge rise side {HIT_N 1} start {Q 1 s 1 sn 0} out Q out_edge fall}
    release {pin RST edge fall side {HIT_N 0} start {Q 0 s 0 sn 1} out Q out_edge rise}
}
dict set cell pulses {
    mpw_hit_n {pin HIT_N level 0 side {RST 0} start {Q 0 s 0 sn 1} want {Q 1}}
    mpw_rst   {pin RST level 1 side {HIT_N 1} start {Q 1 s 1 sn 0} want {Q 0}}
}
# Setup and hold of RST falling against HIT_N rising (char/arcs.tcl, arcs::constraint): the race
# of the circuit. From HIT_N low and RST high (Q = 0, RST dominating), RST falls and HIT_N rises;
# RST released before HIT_N rises sets Q, released after it does not. setup: RST's 50% point d ns
# before HIT_N's, works when Q ends at 1; hold: d ns after, works when Q stays 0. 2 x 2 tables,
# index_1 RST's slew, index_2 HIT_N's; each value the least d that works, by bisection to 1 ps.
dict set cell constraints {
    setup {pin RST edge fall related HIT_N related_edge rise order before start {Q 0 s 0 sn 1} want {Q 1}}
    hold  {pin RST edge fall related HIT_N related_edge rise order after start {Q 0 s 0 sn 1} want {Q 0}}
}
dict set cell leakage {
    {HIT_N&!RST&!Q} {HIT_N 1 RST 0} {Q 0 s 0 sn 1}
    {HIT_N&!RST&Q}  {HIT_N 1 RST 0} {Q 1 s 1 sn 0}
    {!HIT_N&!RST}   {HIT_N 0 RST 0} {Q 1 s 1 sn 0}
    {HIT_N&RST}     {HIT_N 1 RST 1} {Q 0 s 0 sn 1}
    {!HIT_N&RST}    {HIT_N 0 RST 1} {Q 0 s 0 sn 1}
}
# The Liberty: a latch group with an enable, for the same state function. The latch is open while
# HIT_N is low or RST is high, and takes !RST: HIT_N low sets Q, RST high clears Q and dominates,
# and HIT_N rising closes the latch. (A latch group with only preset "!HIT_N" and clear "RST"
# states the same function, but OpenSTA 3.1's report_power stopped on signal 11 in its activity
# propagation on it, and Yosys's read without -lib refused it: "no data_in and/or enable".) RST is
# the data pin: its arcs are those of data through the open latch (combinational), the release
# with when "!HIT_N"; HIT_N's is the enable's opening edge (falling_edge); setup and hold of RST's
# falling edge against HIT_N's rising edge (setup_rising, hold_rising) time the closing.
dict set cell liberty {
    state {latch {enable {"(!HIT_N) | RST"} data_in {"!RST"}}}
    pins {
        Q {direction output attrs {function {"IQ"} min_capacitance 0.001 max_capacitance MAXCAP}
           timing {{related HIT_N type falling_edge sense negative_unate from preset}
                   {related RST type combinational sense negative_unate from clear}
                   {related RST type combinational sense negative_unate when !HIT_N from release}}
           power {{related HIT_N from preset} {related RST from {clear release}}}}
        HIT_N {direction input attrs {max_transition 2.5074} cap preset back {rise_power preset}
               pulse {fall_constraint mpw_hit_n}}
        RST {direction input attrs {max_transition 2.5074} cap clear back {fall_power clear}
             cons {{related HIT_N type setup_rising table fall_constraint from setup}
                   {related HIT_N type hold_rising table fall_constraint from hold}}
             pulse {rise_constraint mpw_rst}}
    }
}
