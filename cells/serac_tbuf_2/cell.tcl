# serac_tbuf_2: the cell's definition (SERAC architecture, sections 3 and 12). Read by
# layout/draw.tcl and the characteriser (char/arcs.tcl, char/write_lib.tcl).
# Tri-state read-out driver: Z = A while OE = 1; Z floats while OE = 0 (OE high enables, SERAC
# architecture, section 2). NAND/NOR pre-driver and one output device on each side, 12 devices
# (serac_tbuf_2.cdl).
set cell [dict create \
    name      serac_tbuf_2 \
    kind      tristate \
    function  {Z = A} \
    ports     {A OE Z VDD VSS} \
    pins      {A input OE input Z output VDD power VSS ground} \
    footprint serac_tbuf \
    layout    tbuf \
    sites     10 \
    sizes     {l 0.13 mni 0.74 mpi 0.50 mna 0.74 mpa 0.50 mpo 1.12 mno 0.32 mpz 1.50 mnz 1.48}]
# load_end: the last point of Z's load index, pF (SERAC architecture, section 6): the load at which
# Z's transition at 0.3294 ns reaches 2.5074 ns at typ_1p20V_25C, or 0.3 pF if that comes first;
# setup::loads spreads the index's seven points from it. Probe: the Liberty of `make -j3 lib` at
# 31bd60f (2026-12-23), on the kit's `_1` index, read by char/loadindex.tcl: Z's greatest
# transition (rise_transition of the enable, the disable's left out) is 0.8997 ns at 0.3 pF, so Z
# keeps the kit's `_1` index to 0.3 pF (sg13g2_ebufn_2's ends at 0.6045 pF). `make
# check-loadindex` checks the Liberty against it.
dict set cell load_end {Z 0.3}
# kind tristate: Z is driven while OE = 1 and off while OE = 0; the enable and disable arcs and
# Z's capacitance with the driver off are the characteriser's (SERAC architecture, section 6).
# footprint: the Liberty cell_footprint, the cell's own.
# sites: 10 CoreSite sites, 4.80 x 3.78 um = 18.144 um2, the area of sg13g2_ebufn_2 (the goal of
# SERAC architecture, section 12: no larger). layout/tbuf.tcl draws the floor plan; each line
# breaks once, which takes the tenth site.
#
# Sizes, um, L = 0.13 um for every device (sg13_lv_nmos, sg13_lv_pmos), as the CDL has them;
# layout/tbuf.tcl draws its floor plan for these values only:
#   mni, mpi  OE inverter (MNI, MPI)
#   mna       NAND2 NMOS stack (MNA1 on A next to pg, MNA2 on OE); mpa its parallel PMOS
#   mpo       NOR2 PMOS stack (MPO2 on A next to ng, MPO1 on oeb); mno its parallel NMOS
#   mpz, mnz  output devices, each drawn as two fingers (0.75 and 0.74 um)
# 0.32 um is the narrowest N device whose Activ holds a Cont 0.09 um inside the N line (layout/
# tbuf.tcl, INNER); the NOR's parallel NMOS only turn the output NMOS off.
#
# Circuit, chosen by a schematic run. Two forms were compared with the kit's CDL of
# sg13g2_ebufn_2 (its NMOS 1.48 um and PMOS 2.24 um, two devices in series on each side):
#   clocked inverter: A -> inverter -> a stack of two in series on each side of Z, gated by OE
#     and !OE; with the kit's sizes it is the kit's circuit with the enable's polarity turned,
#     and its delays equal the kit's within 0.3 ps (table, 'clocked inverter').
#   NAND/NOR pre-driver (this cell): pg = NAND(A, OE) drives one output PMOS, ng = NOR(A, !OE)
#     one output NMOS. Each pre-driver drives one output gate, and each output device is single,
#     so it can be about half as wide as a stack for the same current.
# The NAND/NOR form is 19 to 21% faster than the kit at the same area (table), and it was taken.
#
# A to Z delay, ps, input 50% to Z 50%; A a linear ramp of 0.161 ns (20 to 80% slew 0.0966 ns),
# OE = 1 (the kit's TE_B = 0), 23.4 fF on Z; ngspice transient at a 1 ps step, the kit's
# cornerMOSlv.lib, all cells in one deck on one ideal A source (runs while this cell was drawn).
# Schematic: the CDL netlists. Extracted: build/extracted/CELL.spice of `signoff extract
# signoff/serac.toml serac_tbuf_2 sg13g2_ebufn_2` (resistance and capacitance).
#
#   corner           netlist     edge   serac_tbuf_2  sg13g2_ebufn_2  ratio  clocked inverter
#   typ_1p20V_25C    schematic   rise       124.6          157.7       0.79       157.6
#   typ_1p20V_25C    schematic   fall       114.6          143.5       0.80       143.6
#   typ_1p20V_25C    extracted   rise       128.0          158.3       0.81
#   typ_1p20V_25C    extracted   fall       115.5          143.1       0.81
#   slow_1p08V_125C  schematic   rise       180.0          228.1       0.79       227.8
#   slow_1p08V_125C  schematic   fall       165.3          207.3       0.80       207.5
#   slow_1p08V_125C  extracted   rise       185.7          230.1       0.81
#   slow_1p08V_125C  extracted   fall       167.0          208.1       0.80
#
# Z's 20 to 80% transition at the same point, extracted: 78.8 ps rising and 47.1 ps falling at
# typ_1p20V_25C (kit 107.9 and 75.6), 121.8 and 75.8 ps at slow_1p08V_125C (kit 167.5 and 123.8).
# The price is A's capacitance: A drives four gates (2.68 um) against the kit's two (1.64 um);
# A's charge over a rising edge, over VDD, extracted, typ_1p20V_25C, 23.4 fF on Z: 5.33 fF
# (kit 2.90 fF). A NAND stack of 0.50 um and a NOR stack of 0.80 um would take a fifth of that
# gate width away and leave 12 to 13% of margin (schematic: 137.1 and 126.5 ps at
# typ_1p20V_25C, 199.6 and 182.7 ps at slow_1p08V_125C); it is not drawn.
# The enable (OE 50% to Z 50%, OE slew 0.0966 ns, 23.4 fF, Z from the other rail), extracted, is
# slower than the kit's: 122.7 ps to Z rising and 136.8 ps to Z falling at typ_1p20V_25C (kit
# 110.7 and 133.7), 179.5 and 204.4 ps at slow_1p08V_125C (kit 158.8 and 199.1); the OE devices
# sit next to the rails, where the A devices' place (next to Z's gates) leaves them. MNI is
# 0.74 um for this: at 0.32 um Z fell 20.6 ps later at typ_1p20V_25C (schematic: 160.1 against
# 139.5 ps).

# The characteriser's description (char/arcs.tcl, char/write_lib.tcl). Tables: A to Z with the
# driver on, each edge; OE rising (three_state_enable) with A high (Z rises from 0) and low (Z
# falls from VDD), Z starting at the other rail; OE falling (three_state_disable) with a 10 kohm
# resistor from Z to the other rail, the delay read where Z crosses 50% of VDD. offcap: Z's
# capacitance with the driver off.
dict set cell tables {
    a_rise   {pin A edge rise side {OE 1} start {Z 0} out Z out_edge rise}
    a_fall   {pin A edge fall side {OE 1} start {Z 1} out Z out_edge fall}
    en_rise  {pin OE edge rise side {A 1} start {Z 0} out Z out_edge rise}
    en_fall  {pin OE edge rise side {A 0} start {Z 1} out Z out_edge fall}
    dis_rise {pin OE edge fall side {A 0} start {Z 0} out Z out_edge rise pull {1 10000}}
    dis_fall {pin OE edge fall side {A 1} start {Z 1} out Z out_edge fall pull {0 10000}}
}
dict set cell offcap {pin Z side {A 0 OE 0}}
dict set cell leakage {
    {A&OE}   {A 1 OE 1} {Z 1}
    {!A&OE}  {A 0 OE 1} {Z 0}
    {A&!OE}  {A 1 OE 0} {}
    {!A&!OE} {A 0 OE 0} {}
}
dict set cell liberty {
    state {}
    pins {
        Z {direction output
           attrs {function {"A"} three_state {"!OE"} capacitance OFFCAP rise_capacitance OFFCAP
                  fall_capacitance OFFCAP min_capacitance 0.001 max_capacitance MAXCAP}
           timing {{related A type combinational sense positive_unate from {a_rise a_fall}}
                   {related OE type three_state_enable sense positive_unate from {en_rise en_fall}}
                   {related OE type three_state_disable sense negative_unate from {dis_rise dis_fall}}}
           power {{related A from {a_rise a_fall}} {related OE from {en_rise en_fall}}}}
        A {direction input attrs {max_transition 2.5074} cap a_rise}
        OE {direction input attrs {max_transition 2.5074} cap en_rise back {fall_power en_rise}}
    }
}
