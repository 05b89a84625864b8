# char.tcl: one characterisation job, for Magic in batch mode (SERAC architecture, section 6).
#   JOB=dc CELL=<cell> CORNER=<corner> magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc char/char.tcl </dev/null
#   JOB=row ROW=<1 to 7> CELL=<cell> CORNER=<corner> magic ... char/char.tcl </dev/null
# Reads build/extracted/CELL.spice (signoff extract) and, for a row, the thresholds in
# build/char/CELL/CORNER/dc/dc.dict. Runs in build/char/CELL/CORNER/dc/ or .../rowN/, emptied
# first, and writes dc.dict or row.dict there last. Any error prints a message and exits 1.

set script char/char.tcl
if {[catch {
    source [file join [file dirname [file normalize [info script]]] jobs.tcl]
    foreach name {JOB CELL CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set cell $::env(CELL)
    set corner $::env(CORNER)
    setup::corner $corner
    set netlist [file join $char::root build extracted $cell.spice]
    set base [file join $char::root build char $cell $corner]
    switch -- $::env(JOB) {
        dc {
            set rundir [file join $base dc]
            set result [char::dc $cell $corner $netlist $rundir]
            char::write_dict [file join $rundir dc.dict] $result
            puts [format "char.tcl: %s %s: VIH+ %.4f V, VIH- %.4f V" $cell $corner \
                [dict get $result vih_rise] [dict get $result vih_fall]]
        }
        row {
            if {![info exists ::env(ROW)]} {
                error "ROW is not set"
            }
            set dc [char::read_dict [file join $base dc dc.dict] {vih_rise vih_fall leak_low leak_high}]
            set rundir [file join $base row$::env(ROW)]
            set result [char::row $cell $corner $netlist $::env(ROW) $dc $rundir]
            char::write_dict [file join $rundir row.dict] $result
            puts "char.tcl: $cell $corner row $::env(ROW) written"
        }
        default {
            error "JOB '$::env(JOB)' is not dc or row"
        }
    }
} msg]} {
    puts stderr "$script: error: $msg"
    flush stderr
    exit 1
    quit -noprompt
}
quit -noprompt
