# char.tcl: one characterisation job, for Magic in batch mode (SERAC architecture, section 6).
#   JOB=dc CELL=<cell> CORNER=<corner> magic -dnull -noconsole -rcfile /dev/null char/char.tcl </dev/null
# (a job reads no layout, so Magic starts without the kit's technology: the Makefile's CHARMAGIC)
#   JOB=row ROW=<1 to 7> CELL=<cell> CORNER=<corner> magic ... char/char.tcl </dev/null
# A flip-flop (cell.tcl: kind ff) has the jobs of char/seq.tcl:
#   JOB=leak, JOB=clk ROW=<1 to 7>, JOB=clr ROW=<1 to 7>, JOB=cons KIND=<kind of seq::kinds>
# in build/char/CELL/CORNER/leak/, clkN/, clrN/ and KIND/, each writing leak.dict, row.dict or
# cons.dict there last; the clk and clr rows read leak/leak.dict.
# A cell of kind latch or tristate has the jobs of char/arcs.tcl:
#   JOB=leak, JOB=table NAME=<table> ROW=<1 to 7>, JOB=pulse NAME=<pulse>, JOB=offcap,
#   JOB=cons NAME=<setup or hold of cell.tcl's constraints>
# in .../leak/ (leak.dict), NAMEn/ (row.dict), NAME/ (pulse.dict or cons.dict) and offcap/
# (offcap.dict).
# Reads build/extracted/CELL.spice (signoff extract) and, for a row, the thresholds in
# build/char/CELL/CORNER/dc/dc.dict. Runs in build/char/CELL/CORNER/dc/ or .../rowN/, emptied
# first, and writes dc.dict or row.dict there last. Any error prints a message and exits 1.

set script char/char.tcl
if {[catch {
    source [file join [file dirname [file normalize [info script]]] jobs.tcl]
    source [file join [file dirname [file normalize [info script]]] seq.tcl]
    source [file join [file dirname [file normalize [info script]]] arcs.tcl]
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
        leak {
            set rundir [file join $base leak]
            set def [serac::cell_def $char::root $cell]
            if {[dict exists $def kind] && [dict get $def kind] in {latch tristate}} {
                set result [arcs::leak $cell $corner $netlist $rundir]
            } else {
                set result [seq::leak $cell $corner $netlist $rundir]
            }
            char::write_dict [file join $rundir leak.dict] $result
            puts "char.tcl: $cell $corner leakage written"
        }
        clk - clr {
            if {![info exists ::env(ROW)]} {
                error "ROW is not set"
            }
            set leak [char::read_dict [file join $base leak leak.dict] {states mean}]
            set rundir [file join $base $::env(JOB)$::env(ROW)]
            set result [seq::$::env(JOB)_row $cell $corner $netlist $::env(ROW) [dict get $leak mean] $rundir]
            char::write_dict [file join $rundir row.dict] $result
            puts "char.tcl: $cell $corner $::env(JOB) row $::env(ROW) written"
        }
        cons {
            set def [serac::cell_def $char::root $cell]
            if {[dict exists $def kind] && [dict get $def kind] in {latch tristate}} {
                # A setup or hold of cell.tcl's `constraints` (char/arcs.tcl).
                if {![info exists ::env(NAME)] || $::env(NAME) eq ""} { error "NAME is not set" }
                set rundir [file join $base $::env(NAME)]
                set result [arcs::constraint $cell $corner $netlist $::env(NAME) $rundir]
                char::write_dict [file join $rundir cons.dict] $result
                puts "char.tcl: $cell $corner $::env(NAME): [dict get $result values] ns"
            } else {
                if {![info exists ::env(KIND)] || $::env(KIND) eq ""} {
                    error "KIND is not set"
                }
                set rundir [file join $base $::env(KIND)]
                set result [seq::constraint $cell $corner $netlist $::env(KIND) $rundir]
                char::write_dict [file join $rundir cons.dict] $result
                puts "char.tcl: $cell $corner $::env(KIND): [dict get $result values] ns"
            }
        }
        table {
            foreach name {NAME ROW} {
                if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
            }
            set leak [char::read_dict [file join $base leak leak.dict] {states mean}]
            set rundir [file join $base $::env(NAME)$::env(ROW)]
            set result [arcs::table $cell $corner $netlist $::env(NAME) $::env(ROW) [dict get $leak mean] $rundir]
            char::write_dict [file join $rundir row.dict] $result
            puts "char.tcl: $cell $corner table $::env(NAME) row $::env(ROW) written"
        }
        pulse {
            if {![info exists ::env(NAME)] || $::env(NAME) eq ""} { error "NAME is not set" }
            set rundir [file join $base $::env(NAME)]
            set result [arcs::pulse $cell $corner $netlist $::env(NAME) $rundir]
            char::write_dict [file join $rundir pulse.dict] $result
            puts "char.tcl: $cell $corner $::env(NAME): [dict get $result values] ns"
        }
        offcap {
            set rundir [file join $base offcap]
            char::write_dict [file join $rundir offcap.dict] [arcs::offcap $cell $corner $netlist $rundir]
            puts "char.tcl: $cell $corner offcap written"
        }
        default {
            error "JOB '$::env(JOB)' is not dc, row, leak, clk, clr, cons, table, pulse or offcap"
        }
    }
} msg]} {
    puts stderr "$script: error: $msg"
    flush stderr
    exit 1
    quit -noprompt
}
quit -noprompt
