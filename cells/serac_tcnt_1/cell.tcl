# serac_tcnt_1: the cell's definition (SERAC architecture, sections 3, 4 and 12). Read by
# layout/draw.tcl and the characteriser (char/seq.tcl, char/write_lib.tcl).
# Static toggle bit with asynchronous clear: Q toggles on each rising edge of CLK; CLR high forces
# Q = 0, Q_N = 1. C2MOS master-slave of 26 devices (serac_tcnt_1.cdl).
set cell [dict create \
    name      serac_tcnt_1 \
    kind      ff \
    ports     {CLK CLR Q Q_N VDD VSS VDDC VSSC} \
    pins      {CLK input CLR input Q output Q_N output VDD power VSS ground VDDC power VSSC ground} \
    clock     CLK \
    clear     CLR \
    ff        {IQ Q IQN Q_N next_state IQN} \
    footprint serac_tcnt \
    layout    tcnt \
    sites     15 \
    sizes     {w 0.15 l 0.13}]
# load_end: the last point of each output's load index, pF (SERAC architecture, section 6): the load
# at which the output's transition at 0.3294 ns reaches 2.5074 ns at typ_1p20V_25C, or 0.3 pF if
# that comes first; setup::loads spreads the index's seven points from it. Q and Q_N differ in
# drive: Q is the slave's storage node, pulled through two 0.15 um devices in series, and Q_N is
# driven by one inverter. Probe: the Liberty of `make -j3 lib` at 31bd60f (2026-12-23), on the
# kit's `_1` index, read by char/loadindex.tcl: Q's rise_transition from CLK, the greatest of Q's,
# is 2.4994 ns at 64.8 fF and 4.0573 ns at 0.108 pF, so 0.0650 pF; Q_N's rise_transition from CLK
# is 2.1246 ns at 0.108 pF and 3.4806 ns at 0.18 pF, so 0.1283 pF. `make check-loadindex` checks
# the Liberty against them.
dict set cell load_end {Q 0.0650 Q_N 0.1283}
# kind ff: a flip-flop with an asynchronous clear, characterised by char/seq.tcl; clock CLK
# (rising edge), clear CLR (active high); ff: Q is the Liberty ff group's IQ and Q_N its IQN, and
# the next state is IQN, so Q toggles.
# Sizes, um: every device, sg13_lv_nmos and sg13_lv_pmos, W = 0.15, L = 0.13, one finger, as the
# CDL has them; layout/tcnt.tcl draws its floor plan for these two values only. The topology and
# sizes are the plan's feasibility study's (SERAC architecture, section 12), unchanged: a
# schematic run of an 8-bit ripple counter of this bit, 296 edges at 5 ns, counted to 40 at
# mos_tt 1.20 V 25 C and mos_ff 1.32 V -40 C (runs while the CDL was written).
# sites: 15 CoreSite sites, 7.20 um, half the 30 sites of sg13g2_dfrbpq_1 + sg13g2_inv_1 (the
# stretch row of SERAC architecture, section 12; the binding goal is 18 sites).
# Supplies: VDD and VSS (Metal1 rails) carry only the NWell and substrate ties; the devices switch
# from VDDC and VSSC, full-width Metal3 straps centred at y = 2.94 um and 0.84 um (SERAC
# architecture, section 4). VDDC may never exceed VDD by more than 0.3 V, at power-up too.
# footprint: the Liberty cell_footprint, the cell's own.
#
# Leakage states for the characteriser (char/seq.tcl): each is WHEN, the input levels and the
# levels of the storage nodes at which ngspice's operating point starts (.nodeset). m is the
# master node, mb the master NOR2's output (serac_tcnt_1.cdl). While CLK = 0 the master follows
# Q_N (m = Q); while CLK = 1 the slave follows the master (Q = !m); CLR forces mb = 0 and Q = 0.
dict set cell leakage {
    {!CLK&!CLR&!Q} {CLK 0 CLR 0} {Q 0 Q_N 1 m 0 mb 1}
    {!CLK&!CLR&Q}  {CLK 0 CLR 0} {Q 1 Q_N 0 m 1 mb 0}
    {CLK&!CLR&!Q}  {CLK 1 CLR 0} {Q 0 Q_N 1 m 1 mb 0}
    {CLK&!CLR&Q}   {CLK 1 CLR 0} {Q 1 Q_N 0 m 0 mb 1}
    {!CLK&CLR}     {CLK 0 CLR 1} {Q 0 Q_N 1 m 0 mb 0}
    {CLK&CLR}      {CLK 1 CLR 1} {Q 0 Q_N 1 m 1 mb 0}
}
