# lefcuts.tcl: puts a cell's via cuts into the LEF that Magic's "lef write -nomaster" wrote.
#
# Magic 8.3.629 writes the metal of a contact into the pins and OBS of a cell's LEF, never its cut
# (Via1, Via2, ...). A router then sees no cut and may drop its own Via1 next to the cell's, closer
# than the kit's via space: in the column slice the kit's DRC deck found V1.a and M2.c1 at a Via1
# that the router put on serac_tcnt_1's Q pad beside the cell's own cut (signoff's routed check,
# 2026-12-23; docs/block.md). The kit's sg13g2_stdcell.lef writes cuts, in a pin's PORT for the
# pin's net and in OBS for the others (sg13g2_sdfbbp_1).
#
# Plain Tcl, so that the unit tests source it under tclsh; scripts/magic/lef.tcl collects the cuts
# in Magic (cif see on the GDS output layers) and calls lefcuts::merge.
#
#   lefcuts::merge TEXT CUTS -> TEXT
#     TEXT: a one-macro LEF as Magic writes it. CUTS: dict LEFLAYER -> list of {x1 y1 x2 y2} in um.
#     A cut whose centre lies in a pin's shapes on both metals that it joins goes into that pin's
#     first PORT; a cut with its centre in no pin shape on either metal goes into OBS (made before
#     the macro's END if the LEF has none). A cut with its centre in a pin shape on one metal only,
#     or in two pins, an unknown cut layer, or a LEF whose PIN, PORT or OBS is not closed, is an
#     error.

namespace eval lefcuts {
    # Each cut layer of the kit's LEF with the metal below and above it.
    variable joins {
        Via1 {Metal1 Metal2} Via2 {Metal2 Metal3} Via3 {Metal3 Metal4} Via4 {Metal4 Metal5}
        TopVia1 {Metal5 TopMetal1} TopVia2 {TopMetal1 TopMetal2}
    }
}

# parse LINES -> dict: pins (name -> dict LAYER -> rects), portend (name -> line index of its first
# PORT's END), obsend (line index of the OBS END, or -1), macroend (line index of END MACRO).
proc lefcuts::parse {lines} {
    set pins [dict create]
    set portend [dict create]
    set obsend -1
    set macroend -1
    set macro ""
    set state top
    set pin ""
    set layer ""
    set i -1
    foreach line $lines {
        incr i
        set w [regexp -all -inline {[^\s;]+} $line]
        set k [lindex $w 0]
        switch -- $state {
            top {
                if {$k eq "MACRO"} {
                    set macro [lindex $w 1]
                    set state macro
                }
            }
            macro {
                if {$k eq "PIN"} {
                    set pin [lindex $w 1]
                    dict set pins $pin [dict create]
                    set state pin
                } elseif {$k eq "OBS"} {
                    set state obs
                } elseif {$k eq "END" && [lindex $w 1] eq $macro} {
                    set macroend $i
                    set state top
                }
            }
            pin {
                if {$k eq "PORT"} {
                    set state port
                    set layer ""
                } elseif {$k eq "END" && [llength $w] == 2} {
                    if {[lindex $w 1] ne $pin} {
                        error "line [expr {$i + 1}]: '[string trim $line]' inside PIN $pin"
                    }
                    set state macro
                }
            }
            port {
                if {$k eq "LAYER"} {
                    set layer [lindex $w 1]
                } elseif {$k eq "RECT"} {
                    if {$layer eq "" || [llength $w] != 5} {
                        error "line [expr {$i + 1}]: cannot read '[string trim $line]' in PIN $pin"
                    }
                    set shapes [dict get $pins $pin]
                    dict lappend shapes $layer [lrange $w 1 4]
                    dict set pins $pin $shapes
                } elseif {$k eq "END" && [llength $w] == 1} {
                    if {![dict exists $portend $pin]} {
                        dict set portend $pin $i
                    }
                    set state pin
                }
            }
            obs {
                if {$k eq "END" && [llength $w] == 1} {
                    set obsend $i
                    set state macro
                }
            }
        }
    }
    if {$macro eq ""} {
        error "no MACRO"
    }
    if {$state ne "top"} {
        error "MACRO $macro ends inside its [string toupper $state] block"
    }
    return [dict create pins $pins portend $portend obsend $obsend macroend $macroend]
}

# The pins whose shapes on LAYER hold the point (x, y).
proc lefcuts::owners {pins layer x y} {
    set found {}
    dict for {pin layers} $pins {
        if {![dict exists $layers $layer]} continue
        foreach r [dict get $layers $layer] {
            lassign $r x1 y1 x2 y2
            if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
                lappend found $pin
                break
            }
        }
    }
    return $found
}

proc lefcuts::merge {text cuts} {
    variable joins
    set lines [split $text "\n"]
    set p [parse $lines]
    set pins [dict get $p pins]
    # Lines to add: per pin, and for OBS, a list of "LAYER RECT" pairs in the order of CUTS.
    set add [dict create]
    set obs {}
    dict for {layer rects} $cuts {
        if {![dict exists $joins $layer]} {
            error "unknown cut layer '$layer'"
        }
        lassign [dict get $joins $layer] below above
        foreach r $rects {
            if {[llength $r] != 4} {
                error "$layer cut '$r' is not x1 y1 x2 y2"
            }
            lassign $r x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            set y [expr {($y1 + $y2) / 2.0}]
            set lo [owners $pins $below $x $y]
            set hi [owners $pins $above $x $y]
            set where [format "%s cut at (%.3f, %.3f) um" $layer $x $y]
            if {[llength $lo] > 1 || [llength $hi] > 1} {
                error "$where lies in the shapes of pins [lsort -unique [concat $lo $hi]]"
            }
            if {$lo ne $hi} {
                error "$where joins $below of '$lo' with $above of '$hi'"
            }
            set rect [format "%.3f %.3f %.3f %.3f" $x1 $y1 $x2 $y2]
            if {$lo eq ""} {
                lappend obs $layer $rect
            } else {
                dict lappend add $lo $layer $rect
            }
        }
    }
    # Insert from the last line up, so that the earlier indices stay valid.
    set inserts {}
    dict for {pin pairs} $add {
        lappend inserts [dict get $p portend $pin] [block $pairs "      " "        "]
    }
    if {[llength $obs]} {
        if {[dict get $p obsend] >= 0} {
            lappend inserts [dict get $p obsend] [block $obs "      " "        "]
        } else {
            lappend inserts [dict get $p macroend] [concat [list "  OBS"] [block $obs "      " "        "] \
                [list "  END"]]
        }
    }
    foreach {at new} [lsort -integer -decreasing -stride 2 -index 0 $inserts] {
        set lines [linsert $lines $at {*}$new]
    }
    return [join $lines "\n"]
}

# LEF lines for PAIRS (layer rect ...), one LAYER line before each run of one layer.
proc lefcuts::block {pairs ind1 ind2} {
    set out {}
    set last ""
    foreach {layer rect} $pairs {
        if {$layer ne $last} {
            lappend out "${ind1}LAYER $layer ;"
            set last $layer
        }
        lappend out "${ind2}RECT $rect ;"
    }
    return $out
}
