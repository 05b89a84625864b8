# write_lib.tcl: one cell's Liberty at one corner, for Magic in batch mode (SERAC architecture,
# section 6).
#   CELL=<cell> CORNER=<corner> [OUT=<folder>] magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc char/write_lib.tcl </dev/null
# Reads the characteriser's results in build/char/CELL/CORNER/ (dc/dc.dict, row1/row.dict to
# row7/row.dict) and the cell's definition (cells/CELL/cell.tcl); writes OUT/CELL.lib (default
# build/lib/CORNER) through char/liberty.tcl. It runs no simulation. Any error exits 1.
#   area: sites x 0.48 um x 3.78 um; function and pins: cell.tcl; footprint: cell.tcl;
#   input thresholds: VIH+ and VIH- of the dc job; tables: one row job per index_1 point;
#   pin capacitance: the row at the grid's middle slew; leakage: the dc job's two states.

set script char/write_lib.tcl
if {[catch {
    set here [file dirname [file normalize [info script]]]
    source [file join $here jobs.tcl]
    source [file join $here liberty.tcl]
    foreach name {CELL CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set cell $::env(CELL)
    set corner $::env(CORNER)
    setup::corner $corner
    set def [serac::cell_def $char::root $cell]
    set pins [char::pins $def]
    set in [dict get $pins input]
    set out_pin [dict get $pins output]
    if {![regexp {^\s*(\w+)\s*=\s*(.+?)\s*$} [dict get $def function] -> lhs function]
        || $lhs ne $out_pin} {
        error "cells/$cell/cell.tcl: function '[dict get $def function]' is not '$out_pin = ...'"
    }
    set arcs [dict get $def arcs]
    if {[llength $arcs] != 1 || [lrange [lindex $arcs 0] 0 1] ne [list $in $out_pin]} {
        error "cells/$cell/cell.tcl: the characteriser takes one arc, $in to $out_pin; arcs are '$arcs'"
    }
    set base [file join $char::root build char $cell $corner]
    set dc [char::read_dict [file join $base dc dc.dict] {vih_rise vih_fall leak_low leak_high}]
    set keys {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
    set tables [dict create]
    foreach key $keys {
        dict set tables $key {}
    }
    set nrows [llength [setup::index_1]]
    set middle [expr {($nrows + 1) / 2}]
    for {set row 1} {$row <= $nrows} {incr row} {
        set r [char::read_dict [file join $base row$row row.dict] [concat $keys slew loads cap_rise cap_fall]]
        if {[dict get $r slew] != [lindex [setup::index_1] [expr {$row - 1}]]
            || [dict get $r loads] ne [setup::index_2]} {
            error "[file join $base row$row row.dict]: slew or loads are not the grid's row $row"
        }
        foreach key $keys {
            dict lappend tables $key [dict get $r $key]
        }
        if {$row == $middle} {
            set cap [dict create rise [dict get $r cap_rise] fall [dict get $r cap_fall]]
        }
    }
    set sites [dict get $def sites]
    set data [dict create \
        corner $corner cell $cell \
        area [format %.4f [expr {$sites * 0.48 * 3.78}]] \
        footprint [dict get $def footprint] \
        inputs [list $in] output $out_pin function $function \
        vih_rise [dict get $dc vih_rise] vih_fall [dict get $dc vih_fall] \
        arcs [list [dict create related $in sense [lindex $arcs 0 2] tables $tables]] \
        capacitance [dict create $in $cap] \
        leakage [list [list "!$in" [expr {[dict get $dc leak_low] * 1e12}]] \
                      [list $in [expr {[dict get $dc leak_high] * 1e12}]]]]
    if {[info exists ::env(OUT)] && $::env(OUT) ne ""} {
        set outdir $::env(OUT)
    } else {
        set outdir [file join $char::root build lib $corner]
    }
    file mkdir $outdir
    # liberty::write deletes CELL.lib first, writes CELL.lib.part and renames it at the end.
    set path [file join $outdir $cell.lib]
    liberty::write $path $data
    if {![file exists $path] || [file size $path] == 0} {
        error "$path: was not written"
    }
    puts "write_lib.tcl: wrote $path"
} msg]} {
    puts stderr "$script: error: $msg"
    flush stderr
    exit 1
    quit -noprompt
}
quit -noprompt
