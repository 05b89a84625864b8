# Power grid of serac_slice (PDN_TCL; SERAC architecture, section 8). The platform's pdn.tcl does
# not fit a 46.08 um core: its TopMetal1 stripe pair needs 40 um plus a 13.6 um offset (PDN-0185).
# pdngen's -offset is the distance from the core's left or bottom edge to the first stripe's
# centre line.
#
# VDD and VSS (grid "grid"): the platform's Metal1 followpins on the cells' rails, extended to
# the die's side edges, and one Metal4 stripe pair in the die's left margin, outside the core,
# which reaches the die edge and gives the block's VDD and VSS pins. The pair lies outside the
# core because each Metal1-to-Metal4 via stack puts a Metal2 pad on the rail: with three pairs
# across the core (pitch 15.36 um) the kit's DRC deck found six M2.b violations (Metal2 space,
# 0.21 um) where the pads landed on serac_tcnt_1 cells, whose Metal2 tracks lie within 0.21 um of
# their rails (signoff's routed check on the block, 2026-12-23).
#
# VDDC and VSSC (grid "gridc"), the counter cells' switching supplies, are secondary nets of the
# core domain. pdngen joins an in-cell strap only through a stripe of its own, so each net has a
# Metal3 stripe over the counter cells' straps on every row, Metal4 stripes that carry it to
# Metal5, and Metal5 stripes that reach the die edge and are the block's VDDC and VSSC pins. The
# nets have a grid of their own because pdngen makes every shape on a grid's pin layers a pin:
# in one grid with pins on Metal4 and Metal5, the VDDC/VSSC Metal4 stripes became pins, and
# pdngen added VDD and VSS stripes on Metal5 (pdngen on the three-row floorplan, 2026-12-23).
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VDDC} -pin_pattern {^VDDC$} -power
add_global_connection -net {VSSC} -pin_pattern {^VSSC$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VDDC VSSC}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
# Metal1 followpins: 0.44 um, the width of the cells' rails.
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins -extend_to_boundary -nets {VDD VSS}
# Metal4 VDD/VSS pair: 1.0 um wide, 0.8 um apart, the VDD stripe centred 3.4 um left of the core's
# left edge (x = 1.4 um and 3.2 um in the die); the pitch, 51.10 um, is wider than the core, so
# pdngen draws this one pair alone. It runs to the die's top and bottom edges. With the VDD stripe
# at x = 1.2 um, its via stack's Metal3 pads came 0.14 to 0.20 um from the block's signal pins on
# Metal3 at the die's left edge, and the kit's DRC deck found M3.b (Metal3 space, 0.21 um) at
# (0.78, 7.38) um (signoff's routed check, 2026-12-23); 0.2 um further in, the pads keep at least
# 0.30 um from those pins.
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.0} -spacing {0.8} -pitch {51.10} \
    -offset {-3.4} -extend_to_boundary -nets {VDD VSS}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}

define_pdn_grid -name {gridc} -voltage_domains {CORE} -pins {Metal5}
# Metal3 over serac_tcnt_1's straps: 0.20 um wide, as the straps. In the cell VSSC is centred at
# y = 0.84 um and VDDC at 2.94 um; the rows alternate R0 and MX from the core's bottom edge, so
# over two rows (7.56 um) the straps lie at VSSC 0.84 and 6.72 um, VDDC 2.94 and 4.62 um above
# that edge, and each stripe repeats at a pitch of 7.56 um.
foreach {net centre} {VSSC 0.84 VSSC 6.72 VDDC 2.94 VDDC 4.62} {
    add_pdn_stripe -grid {gridc} -layer {Metal3} -width {0.20} -pitch {7.56} -offset $centre \
        -nets [list $net]
}
# Metal4 VDDC/VSSC pairs: 1.0 um wide, 1.0 um apart, every 14.70 um, VDDC from the core's left
# edge: four pairs; the first VDDC stripe crosses the core's left edge and the last VSSC stripe
# its right edge (-allow_out_of_core). pdngen trims each Metal3 stripe back to its outermost
# Metal4 via; without the two edge stripes the VSSC stripes ended 14.2 um short of the core's
# right edge. Each stripe keeps at least 0.84 um from the VDD/VSS pairs (at 0.36 um pdngen left
# a VSSC stripe out).
add_pdn_stripe -grid {gridc} -layer {Metal4} -width {1.0} -spacing {1.0} -pitch {14.70} \
    -offset {0.0} -allow_out_of_core -nets {VDDC VSSC}
# Metal5 VDDC/VSSC pairs: 1.0 um wide, 1.0 um apart, every 7.56 um from 2.28 um, to the die edge:
# the block's VDDC and VSSC pins.
add_pdn_stripe -grid {gridc} -layer {Metal5} -width {1.0} -spacing {1.0} -pitch {7.56} \
    -offset {2.28} -extend_to_boundary -nets {VDDC VSSC}
add_pdn_connect -grid {gridc} -layers {Metal3 Metal4}
add_pdn_connect -grid {gridc} -layers {Metal4 Metal5}
