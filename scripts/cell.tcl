# cell.tcl: reads a cell's definition, cells/CELL/cell.tcl (SERAC architecture, section 5).
# Plain Tcl; layout/draw.tcl, the Magic scripts and the characteriser source it.
#
#   serac::read_cell PATH    -> the dict 'cell' that PATH sets
#   serac::cell_def ROOT CELL -> the same for ROOT/cells/CELL/cell.tcl; it must name CELL

namespace eval serac {}

# A cell.tcl sets the dict 'cell'; read it in a child interpreter so that it can set nothing else.
proc serac::read_cell {def} {
    if {![file exists $def]} { error "serac: $def is missing" }
    set i [interp create -safe]
    set f [open $def]
    set text [read $f]
    close $f
    if {[catch {$i eval $text} err]} {
        interp delete $i
        error "serac: $def: $err"
    }
    if {[catch {$i eval {set cell}} cell]} {
        interp delete $i
        error "serac: $def does not set 'cell'"
    }
    interp delete $i
    foreach k {name layout sizes ports} {
        if {![dict exists $cell $k]} { error "serac: $def: cell has no '$k'" }
    }
    return $cell
}

proc serac::cell_def {root name} {
    set def [file join $root cells $name cell.tcl]
    set cell [read_cell $def]
    if {[dict get $cell name] ne $name} {
        error "serac: $def defines [dict get $cell name], not $name"
    }
    return $cell
}
