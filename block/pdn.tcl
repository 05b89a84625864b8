# Power grid of serac_slice (PDN_TCL). The platform's pdn.tcl does not fit a 46.08 um core: its
# TopMetal1 stripe pair needs 40 um plus a 13.6 um offset (PDN-0185). This grid keeps the
# platform's Metal1 followpins on the cells' rails and adds Metal4 stripe pairs with explicit
# spacing, which reach the die edge and are the block's VDD and VSS pins.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
# Metal1 followpins: 0.44 um, the width of the cells' rails.
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
# Metal4 pairs: 1.0 um wide, 1.0 um apart, every 15.36 um (32 sites) from 3.84 um, so three pairs
# cross the 46.08 um core; each runs to the die edge.
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.0} -spacing {1.0} -pitch {15.36} \
    -offset {3.84} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
