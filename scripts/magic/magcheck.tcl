# magcheck.tcl: input and output checks of the Magic batch scripts (gds.tcl, lef.tcl, pex.tcl).
#
# Only what Magic and signoff do not already catch. Magic reports a garbled .mag as a format error
# and loads it unnamed, so load_cell's name check stops the script; signoff's drc, lvs, lef and
# rebuilt checks judge the GDS and LEF themselves. What is left here: the input exists and names a
# cell of the project, each output is written and not empty, the LEF holds one MACRO of this cell
# and END LIBRARY, and the pex netlist is one flat subcircuit whose ports follow cell.tcl.
# Plain Tcl but for load_cell; the unit tests source it under tclsh. Every error starts with the
# file it judged, so that the calling script can print it and exit 1.
#
#   magcheck::inputs SCRIPT EXT      CELL, SRC and OUT from the environment -> dict cell src out def
#   magcheck::nonempty PATH          written and not empty
#   magcheck::check_lef PATH CELL    one MACRO CELL, END LIBRARY
#   magcheck::check_spice PATH CELL PORTS   -> dict devices resistors capacitors
#   magcheck::load_cell SRC CELL     inside Magic only

namespace eval magcheck {
    # The project's root (this file is scripts/magic/magcheck.tcl).
    variable root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
}
source [file join $magcheck::root scripts cell.tcl]

# inputs SCRIPT EXT -> dict cell src out def
#   CELL (required, a cell of the project: cells/CELL/cell.tcl), SRC (default cells/$CELL/$CELL.mag,
#   and its file name must be CELL.mag), OUT (default build/EXT). def is the cell's definition.
proc magcheck::inputs {script ext} {
    global env
    variable root
    if {![info exists env(CELL)] || $env(CELL) eq ""} {
        error "CELL is not set: $script takes the cell name from the environment variable CELL"
    }
    set cell $env(CELL)
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        error "CELL '$cell' is not a plain cell name"
    }
    if {[info exists env(SRC)] && $env(SRC) ne ""} {
        set src $env(SRC)
    } else {
        set src [file join cells $cell $cell.mag]
    }
    if {![file isfile $src]} {
        error "$src: no such file (cell $cell)"
    }
    set name [file rootname [file tail $src]]
    if {$name ne $cell} {
        error "$src: holds cell '$name', not CELL '$cell'"
    }
    if {![file isfile [file join $root cells $cell cell.tcl]]} {
        error "$src: cell '$cell' is not a cell of the project (no cells/$cell/cell.tcl)"
    }
    set def [serac::cell_def $root $cell]
    if {[info exists env(OUT)] && $env(OUT) ne ""} {
        set out $env(OUT)
    } else {
        set out [file join build $ext]
    }
    file mkdir $out
    return [dict create cell $cell src $src out $out def $def]
}

proc magcheck::nonempty {path} {
    if {![file exists $path]} {
        error "$path: was not written"
    }
    if {[file size $path] == 0} {
        error "$path: is empty"
    }
}

proc magcheck::read_lines {path} {
    nonempty $path
    set f [open $path r]
    set lines [split [read $f] "\n"]
    close $f
    return $lines
}

# One MACRO CELL and an END LIBRARY line, so that a LEF cut short or of another cell fails.
proc magcheck::check_lef {path cell} {
    set macros {}
    set endlib 0
    foreach line [read_lines $path] {
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            MACRO {lappend macros [lindex $w 1]}
            END {if {[lindex $w 1] eq "LIBRARY"} {set endlib 1}}
        }
    }
    if {$macros ne [list $cell]} {
        error "$path: expected one MACRO $cell, found '$macros'"
    }
    if {!$endlib} {
        error "$path: no END LIBRARY (file cut short?)"
    }
}

# check_spice PATH CELL PORTS: a ".subckt CELL p1 p2 ..." line whose ports are PORTS in this order,
# one .ends line, and no call of CELL itself (the netlist is flat; the kit's MOS devices are
# subcircuits, so X lines that name a device model stay).
# Returns dict devices, resistors, capacitors (counts of element lines).
proc magcheck::check_spice {path cell ports} {
    set sub ""
    set nsub 0
    set ends 0
    set counts [dict create devices 0 resistors 0 capacitors 0]
    set lineno 0
    foreach line [read_lines $path] {
        incr lineno
        set w [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $w 0]]
        set k [string index $first 0]
        if {$first eq ".subckt"} {
            incr nsub
            set sub $w
        } elseif {$first eq ".ends"} {
            incr ends
        } elseif {$k eq "x"} {
            # the model is the last word before the first NAME=VALUE
            set model ""
            foreach word [lrange $w 1 end] {
                if {[string first = $word] >= 0} break
                set model $word
            }
            if {$model eq $cell} {
                error "$path:$lineno: call of cell $model: the netlist is not flat"
            }
            dict incr counts devices
        } elseif {$k eq "m"} {
            dict incr counts devices
        } elseif {$k eq "r"} {
            dict incr counts resistors
        } elseif {$k eq "c"} {
            dict incr counts capacitors
        }
    }
    if {$nsub != 1 || $ends != 1} {
        error "$path: expected one .subckt and one .ends, found $nsub and $ends"
    }
    if {[lindex $sub 1] ne $cell} {
        error "$path: .subckt is '[lindex $sub 1]', not $cell"
    }
    if {[lrange $sub 2 end] ne $ports} {
        error "$path: .subckt ports '[lrange $sub 2 end]' differ from cell.tcl's '$ports'"
    }
    return $counts
}

# Inside Magic only. load_cell SRC CELL: loads SRC and selects it; raises unless Magic names the
# cell CELL (a .mag with a format error loads unnamed). The three views of one cell run in
# parallel under make -j, and Magic's file lock would open the second reader read-only and
# without its cell name; the scripts never write the .mag, so the lock is turned off.
proc magcheck::load_cell {src cell} {
    locking disable
    load [file normalize $src]
    if {[cellname list self] ne $cell} {
        error "$src: Magic loaded cell '[cellname list self]', not $cell (a format error in the file?)"
    }
    select top cell
}
