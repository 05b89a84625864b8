# serac_stinv_r1_1: the cell's definition (SERAC architecture, section 5). Read by layout/draw.tcl.
# Six-transistor Schmitt inverter, feedback ratio I1/I2 = 1.
set cell [dict create \
    name      serac_stinv_r1_1 \
    function  {Y = !A} \
    ports     {A Y VDD VSS} \
    pins      {A input Y output VDD power VSS ground} \
    arcs      {{A Y negative_unate}} \
    thresholds schmitt \
    footprint serac_stinv_r1 \
    ratio     1.0 \
    layout    stinv \
    sites     6 \
    sizes     {wn0 0.74 wn1 0.74 wn2 0.74 fn2 1 wp0 0.96 wp1 0.96 wp2 0.96 fp2 1}]
# load_end: the last point of each output's load index, pF (SERAC architecture, section 6): the load
# at which the output's transition at 0.3294 ns reaches 2.5074 ns at typ_1p20V_25C, or 0.3 pF if
# that comes first; setup::loads spreads the index's seven points from it. Probe: the Liberty of
# `make -j3 lib` at 31bd60f (2026-12-23), on the kit's `_1` index, read by char/loadindex.tcl: Y's
# rise_transition, the greater, is 1.7508 ns at 0.18 pF and 2.8988 ns at 0.3 pF, so 0.2591 pF. `make
# check-loadindex` checks the Liberty against it.
dict set cell load_end {Y 0.2591}
# thresholds schmitt: A switches Y at VIH+ on a rising edge and at VIH- on a falling one; both are
# measured on the extracted netlist at each corner and are the Liberty file's input thresholds.
# footprint: the Liberty cell_footprint, the cell's own, so that a resizer told to match footprints
# never swaps it for the kit's inverter or another Schmitt cell (design review of plan steps 2
# and 3, finding S1).
#
# Sizes, um, L = 0.13 um for every device (sg13_lv_nmos, sg13_lv_pmos):
#   N0 = N1 = 0.74  I0 = I1 (SERAC architecture, section 2). W1 = 0.74 um is the NMOS of the kit's
#                sg13g2_inv_1; with it the r4 cell's N2 (W1 / 4 = 0.185 um) stays above the
#                0.15 um minimum width and on the 0.005 um grid. N1 is drawn as two fingers of 0.370 um.
#   N2 = 0.74  the feedback NMOS, W1 / (I1/I2); one finger.
#   P0 = P1 = 0.96  the P side mirrors the N side with Wp/Wn = 1.297: in the schematic sweep of
#                tests/cases/stinv_loop.sp the r1 loop is centred 3.0 mV above VDD/2 at tt (limit
#                20 mV). The centre barely follows Wp: -7.5 mV at 0.50 um to +5.9 mV at 1.16 um,
#                as the first-order square-law model has it: VIH+ = (VDD + r VTN) / (1 + r) with
#                r = sqrt(W(N0) / W(N2)) and VIH- = r (VDD - abs(VTP)) / (1 + r) with
#                r = sqrt(W(P0) / W(P2)); with equal width ratios on both sides the mobility
#                cancels, so neither threshold depends on Wp/Wn to first order.
#                Every Wp of that scan meets the 20 mV limit; 0.96 um was taken for the rising
#                output (126 ps at 0.96 um, 156 ps at 0.74 um, 10 fF, tt, schematic). A P device
#                of up to 1.12 um fits one finger here; P1 is drawn as two fingers of 0.480 um
#                so that Y sits between them.
#   P2 = 0.96  the feedback PMOS, Wp1 / (I1/I2); one finger.
