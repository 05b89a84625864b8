# POST_SYNTH_TCL of serac_slice: marks every SERAC instance dont_touch right after the synthesised
# netlist is read, so that no repair step resizes, swaps or removes one (design review, finding S1).
# The mark is kept in the odb through every later step. Fails when the netlist holds no SERAC cell.
#
# global_connect skips a dont_touch instance (ODB-0383), so the power pins of every instance are
# joined to VDD and VSS here first, as block/pdn.tcl joins them; without this the routed block's
# LVS finds each SERAC cell's VDD and VSS open (first run of `make block`, 2026-12-22).
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set serac_insts {}
foreach inst [[ord::get_db_block] getInsts] {
    if {[string match serac_* [[$inst getMaster] getName]]} {
        lappend serac_insts [$inst getName]
    }
}
if {[llength $serac_insts] == 0} {
    error "dont_touch.tcl: the netlist holds no SERAC instance"
}
foreach name $serac_insts {
    set_dont_touch [get_cells $name]
}
puts "dont_touch.tcl: [llength $serac_insts] SERAC instances marked dont_touch: [lsort $serac_insts]"
