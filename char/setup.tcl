# setup.tcl: the characterisation corners and grid (SERAC architecture, sections 2 and 6).
# Plain Tcl; sourced by the characteriser, the Liberty and Verilog writers and their tests.
#
#   setup::corner NAME     -> dict process section vdd temp; an unknown corner fails
#   setup::corners         -> the names of the corners characterised now
#   setup::index_1         input slews (ns, 20 to 80%), the kit's TIMING_DELAY_7x7ds1 index_1
#   setup::index_2         output loads (pF), the kit's TIMING_DELAY_7x7ds1 index_2
#
# Corner names are those of the kit's Liberty files; the process is the section of the kit's
# cornerMOSlv.lib (mos_tt, mos_ss). The fast corner comes with plan step 9.

namespace eval setup {
    variable table {
        typ_1p20V_25C   {process tt section mos_tt vdd 1.20 temp 25}
        slow_1p08V_125C {process ss section mos_ss vdd 1.08 temp 125}
    }
    # The kit's grid, as in sg13g2_stdcell_typ_1p20V_25C.lib, lu_table_template TIMING_DELAY_7x7ds1.
    variable index_1 {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable index_2 {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    # Slew thresholds and output threshold, % of the supply.
    variable slew_lower 20
    variable slew_upper 80
    variable output_threshold 50
}

proc setup::corners {} {
    variable table
    return [dict keys $table]
}

proc setup::corner {name} {
    variable table
    if {![dict exists $table $name]} {
        error "setup: unknown corner '$name'; known: [dict keys $table]"
    }
    return [dict get $table $name]
}

proc setup::index_1 {} {
    variable index_1
    return $index_1
}

proc setup::index_2 {} {
    variable index_2
    return $index_2
}
