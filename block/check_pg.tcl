# Power grid check of the routed serac_slice (ORFS leaves check_power_grid commented out in its
# pdn step). Run by `make block` in openroad on the final odb:
#   ODB=build/block/.../6_final.odb openroad -exit -no_init block/check_pg.tcl
# check_power_grid fails on any instance or stripe not joined to the net's grid; each net must
# exist and be a supply net. Any error exits openroad with status 1.
read_db $::env(ODB)
set block [ord::get_db_block]
foreach name {VDD VSS} {
    set net [$block findNet $name]
    if {$net eq "NULL"} {
        error "check_pg.tcl: the block has no net $name"
    }
    if {![$net isSpecial]} {
        error "check_pg.tcl: $name is not a special (supply) net"
    }
    check_power_grid -net $name
    puts "check_pg.tcl: check_power_grid -net $name passed"
}
