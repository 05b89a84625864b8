# datasheet.tcl: the datasheet of one SERAC cell from its Liberty files (SERAC architecture,
# section 6). Plain tclsh; runs no simulation.
#
#   tclsh char/datasheet.tcl CELL OUTDIR   -> OUTDIR/CELL.md (and OUTDIR/CELL.svg for a Schmitt
#                                             cell); exit 1 on an error
#   datasheet::generate ROOT CELL OUTDIR   -> the same for the project at ROOT (the unit tests)
#
# It reads cells/CELL/cell.tcl (serac::cell_def) and dispatches on it:
# - a Schmitt cell (thresholds schmitt): at each corner of setup.tcl, build/lib/CORNER/CELL.lib,
#   build/char/CELL/CORNER/dc/up.dat and down.dat, and the kit's
#   $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_CORNER.lib (cell
#   sg13g2_inv_1). VIH+ and VIH- are the Liberty's; the sweeps give the picture (SVG).
# - a flip-flop (kind ff): cells/CELL/CELL.cdl (devices and supply terminals), at each corner
#   build/lib/CORNER/CELL.lib and the kit's Liberty (cells sg13g2_dfrbpq_1 and sg13g2_inv_1, the
#   pair that does the same job), and the kit's CDL
#   $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl (the pairs' pins). Markdown
#   only.
# - a hit latch (kind latch: one latch group with enable and data_in, a set-reset latch) beside the
#   kit's sg13g2_dlhrq_1, and a tri-state driver (kind tristate: one output with three_state "!EN"
#   or "EN", function the other input) beside the kit's sg13g2_ebufn_2: cells/CELL/cell.tcl (keys
#   kind, ports, pins, sites), cells/CELL/CELL.cdl (devices and supply terminals), at each corner
#   build/lib/CORNER/CELL.lib and the kit's Liberty, and the kit's CDL (its devices). Markdown
#   only. The latch's arcs stand beside the kit's with its data_in at 1: the set pin's edge arc
#   beside the enable's rising_edge arc, the clear beside the clear; the latch's release arc (the
#   combinational arc from the clear with a when) has no kit counterpart; its setup and hold of the
#   clear's release against the set pin's closing edge stand beside the kit's recovery and removal
#   of its clear against its enable's closing edge. The driver's tables are
#   compared with the kit's at the same load outside the cell: the kit's index_2 is that load plus
#   Z's own rise_capacitance (tables of Z rising) or fall_capacitance (Z falling), which the page
#   checks (to 1e-6 pF) and reads linearly between the two neighbouring points; SERAC's index_2 is
#   the load alone, its own capacitance being in its extracted netlist.
# Liberty files go through libread::parse (the whole kit file, about 0.5 s each), sweeps through
# thresholds::read_data. A missing or garbled input, table or attribute fails and names the file;
# nothing has a default. Two things may be absent on the latch and driver pages, and are shown
# so: an input's rise_capacitance and fall_capacitance (a dash), and a latch pin's internal_power of
# its own (a dash, counted 0 in the energy sum, and named under the table). Every page ends with a section Sources that names each source once. The
# outputs are deleted first and written only when all is read. They hold no date, no machine
# name and no absolute path, and every number has a fixed format, so two runs on the same inputs
# give the same bytes.

namespace eval datasheet {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable kit_cell sg13g2_inv_1
    # A flip-flop's kit counterpart: this flip-flop with kit_cell from Q to D.
    variable kit_ff sg13g2_dfrbpq_1
    # The hit latch's and the read-out driver's kit counterparts.
    variable kit_latch sg13g2_dlhrq_1
    variable kit_tbuf sg13g2_ebufn_2
    # A flip-flop's points {slew ns, load pF}: delays at the library's stated point (setup::stated,
    # 0.3294 ns and 23.4 fF, a point of every output's load index), energy at the middle slew and
    # the smallest load. The latch's page reads its delays at the stated point too.
    variable ff_point {}
    variable ff_energy {0.3294 0.001}
    # Row height, um, and the limit of a counter supply against the body supply of its devices, V.
    variable height 3.78
    variable margin 0.3
    # The grid points {slew ns, load pF} of a Schmitt cell's and the driver's pages: the 2nd slew
    # with the 2nd load, and the library's stated point (set below from setup::stated).
    variable points {{0.0966 0.0234}}
    variable figures {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
    variable site 0.48
    # The picture: the plot's lower left corner and side (pixels), pixels per volt (set by svg),
    # and the sweep decimation: every 50th point (5 mV) and steps of more than 10 mV.
    variable x0 60
    variable y0 450
    variable side 420.0
    variable px 350.0
    variable every 50
    variable jump 0.01
}
source [file join $datasheet::here setup.tcl]
set datasheet::ff_point [setup::stated]
set datasheet::points [list {0.0966 0.0234} [setup::stated]]
source [file join $datasheet::here thresholds.tcl]
source [file join $datasheet::here libread.tcl]
source [file join $datasheet::root scripts cell.tcl]

proc datasheet::number {value what path} {
    if {$value eq ""} { error "datasheet: $path has no $what" }
    if {![string is double -strict $value] || [catch {expr {$value * 1.0}}]} {
        error "datasheet: $path: $what '$value' is not a number"
    }
    return $value
}

# The value of table group GROUP at slew SLEW (ns) and load LOAD (pF); both must be points of
# the table's own index_1 and index_2.
proc datasheet::at {group slew load path} {
    lassign $group - name - body line
    set what "$name at line $line"
    set pos {}
    foreach key {index_1 index_2} want [list $slew $load] {
        set found [libread::find $body complex $key]
        if {[llength $found] != 1} { error "datasheet: $path: $what has no single $key" }
        set vals [libread::numbers [lindex $found 0 2] "$what $key" $path $line]
        set i [lsearch -exact -real $vals $want]
        if {$i < 0} { error "datasheet: $path: $what has no $key point $want" }
        lappend pos $i [llength $vals]
    }
    lassign $pos i n1 j n2
    set found [libread::find $body complex values]
    if {[llength $found] != 1} { error "datasheet: $path: $what has no single values" }
    set rows [lindex $found 0 2]
    set row [libread::numbers [list [lindex $rows $i]] "$what values" $path $line]
    if {[llength $rows] != $n1 || [llength $row] != $n2} {
        error "datasheet: $path: $what values do not match its index_1 and index_2"
    }
    return [lindex $row $j]
}

# One cell of a Liberty file: dict vdd pct_rise pct_fall (library), area, leakage {{all|WHEN pW}
# ...}, function (of the one output), cap {capacitance rise_capacitance fall_capacitance} (pF, of
# the one input), and P -> {FIGURE value ...} at each stated point P (ns, pJ).
proc datasheet::read_lib {path cell} {
    variable points
    variable figures
    set libs [libread::find [libread::parse $path] group library]
    if {[llength $libs] != 1} { error "datasheet: $path holds [llength $libs] library groups" }
    set lib [lindex $libs 0 3]
    set cells {}
    foreach g [libread::find $lib group cell] {
        if {[lindex $g 2 0] eq $cell} { lappend cells [lindex $g 3] }
    }
    if {[llength $cells] != 1} { error "datasheet: $path holds [llength $cells] cells $cell" }
    set body [lindex $cells 0]
    set d [dict create]
    foreach {key name} {vdd nom_voltage pct_rise input_threshold_pct_rise
            pct_fall input_threshold_pct_fall} {
        dict set d $key [number [libread::simple $lib $name $name $path] $name $path]
    }
    dict set d area [number [libread::simple $body area area $path] area $path]
    set total [libread::simple $body cell_leakage_power leakage $path]
    dict set d leakage [list [list all [number $total cell_leakage_power $path]]]
    foreach g [libread::find $body group leakage_power] {
        set when [libread::simple [lindex $g 3] when leakage_power $path]
        set v [libread::simple [lindex $g 3] value leakage_power $path]
        if {$when eq ""} { error "datasheet: $path line [lindex $g 4]: leakage_power without when" }
        dict lappend d leakage [list $when [number $v "leakage_power value" $path]]
    }
    set outs {}
    set ins {}
    foreach p [libread::find $body group pin] {
        set pb [lindex $p 3]
        set pin "pin [lindex $p 2]"
        switch -- [libread::simple $pb direction $pin $path] {
            output { lappend outs $pb }
            input {
                lappend ins $pb
                dict set d cap [lmap k {capacitance rise_capacitance fall_capacitance} {
                    number [libread::simple $pb $k $pin $path] "$pin $k" $path}]
            }
        }
    }
    if {[llength $outs] != 1 || [llength $ins] != 1} {
        error "datasheet: $path: $cell has [llength $ins] inputs and [llength $outs] outputs"
    }
    set out [lindex $outs 0]
    dict set d function [libread::simple $out function function $path]
    foreach kind {timing internal_power} {
        set g [libread::find $out group $kind]
        if {[llength $g] != 1} { error "datasheet: $path: $cell has [llength $g] $kind groups" }
        set group($kind) [lindex $g 0 3]
    }
    foreach point $points {
        foreach fig $figures {
            set kind [expr {[string match *power $fig] ? "internal_power" : "timing"}]
            set g [libread::find $group($kind) group $fig]
            if {[llength $g] != 1} { error "datasheet: $path: $cell has no single $fig" }
            dict set d $point $fig [at [lindex $g 0] {*}$point $path]
        }
    }
    return $d
}

# A sweep file: dict vin vout; the input must go up (DIR up) or down (DIR down).
proc datasheet::read_sweep {path dir} {
    set data [thresholds::read_data $path]
    foreach column {v(a) v(y)} {
        if {![dict exists $data $column]} { error "datasheet: $path has no column $column" }
    }
    set vin [dict get $data v(a)]
    if {([lindex $vin end] > [lindex $vin 0]) != ($dir eq "up")} {
        error "datasheet: $path: the input does not go $dir"
    }
    return [dict create vin $vin vout [dict get $data v(y)]]
}

# Everything of one corner: dict vdd lib kit up down, rise fall (V, from the Liberty).
proc datasheet::corner {root cell corner} {
    variable kit_cell
    if {![info exists ::env(PDK_ROOT)]} { error "datasheet: PDK_ROOT is not set" }
    set vdd [dict get [setup::corner $corner] vdd]
    set libpath [file join $root build lib $corner $cell.lib]
    set lib [read_lib $libpath $cell]
    set kitpath [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
        sg13g2_stdcell_$corner.lib]
    set kit [read_lib $kitpath $kit_cell]
    foreach {d path} [list $lib $libpath $kit $kitpath] {
        if {abs([dict get $d vdd] - $vdd) > 1e-9} {
            error "datasheet: $path: nom_voltage [dict get $d vdd] V is not the corner's $vdd V"
        }
    }
    set dir [file join $root build char $cell $corner dc]
    set up [read_sweep [file join $dir up.dat] up]
    set down [read_sweep [file join $dir down.dat] down]
    set c [dict create vdd $vdd lib $lib kit $kit up $up down $down]
    foreach key {rise fall} {
        dict set c $key [expr {[dict get $lib pct_$key] * $vdd / 100.0}]
    }
    return $c
}

# The points of one sweep for the picture: every EVERY-th, the last, and both points of each step
# where the output moves more than JUMP volts, so that a fold is drawn where it happens.
proc datasheet::decimate {vin vout} {
    variable every
    variable jump
    set n [llength $vin]
    set keep {}
    for {set i 0} {$i < $n} {incr i} {
        set y [lindex $vout $i]
        if {$i % $every == 0 || $i == $n - 1
            || ($i > 0 && abs($y - [lindex $vout $i-1]) > $jump)
            || ($i < $n - 1 && abs($y - [lindex $vout $i+1]) > $jump)} {
            lappend keep [lindex $vin $i] $y
        }
    }
    return $keep
}

proc datasheet::x {v} { variable px; variable x0; format %.1f [expr {$x0 + $v * $px}] }
proc datasheet::y {v} { variable px; variable y0; format %.1f [expr {$y0 - $v * $px}] }

# v(y) against v(a): both sweeps of each corner, VIH+ and VIH- as circles at VDD/2.
proc datasheet::svg {cell data} {
    variable px
    variable side
    set colours {#1f5fa8 #c0392b #2e8b57}
    if {[dict size $data] > [llength $colours]} { error "datasheet: more corners than colours" }
    # Both axes run from 0 to the highest VDD, rounded up to 0.2 V.
    set vmax [tcl::mathfunc::max {*}[lmap {k c} $data {dict get $c vdd}]]
    set top [expr {ceil($vmax * 5.0 - 1e-9) / 5.0}]
    set px [expr {$side / $top}]
    set mid [expr {$top / 2.0}]
    set o [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"840\" height=\"510\"\
        font-family=\"sans-serif\" font-size=\"12\">"]
    lappend o "<title>$cell: v(y) against v(a), DC sweeps up and down at each corner</title>"
    lappend o {<rect width="840" height="510" fill="white"/>}
    for {set t 0} {$t <= round($top * 5)} {incr t} {
        set v [format %.1f [expr {$t * 0.2}]]
        set grid "stroke=\"#dddddd\"/>"
        lappend o "<line x1=\"[x $v]\" y1=\"[y 0]\" x2=\"[x $v]\" y2=\"[y $top]\" $grid"
        lappend o "<line x1=\"[x 0]\" y1=\"[y $v]\" x2=\"[x $top]\" y2=\"[y $v]\" $grid"
        lappend o "<text x=\"[x $v]\" y=\"[expr {[y 0] + 16}]\" text-anchor=\"middle\">$v</text>"
        lappend o "<text x=\"[expr {[x 0] - 6}]\" y=\"[expr {[y $v] + 4}]\"\
            text-anchor=\"end\">$v</text>"
    }
    lappend o "<rect x=\"[x 0]\" y=\"[y $top]\" width=\"$side\" height=\"$side\" fill=\"none\"\
        stroke=\"black\"/>"
    lappend o "<text x=\"[x $mid]\" y=\"[expr {[y 0] + 36}]\" text-anchor=\"middle\">v(a), V</text>"
    lappend o "<text x=\"16\" y=\"[y $mid]\" text-anchor=\"middle\"\
        transform=\"rotate(-90 16 [y $mid])\">v(y), V</text>"
    set ly 40
    foreach {corner c} $data colour [lrange $colours 0 [dict size $data]-1] {
        set pen "stroke=\"$colour\" stroke-width=\"1.5\""
        foreach sweep {up down} dash {{} { stroke-dasharray="6,3"}} \
                label {{A rising (up.dat)} {A falling (down.dat)}} {
            set pts [lmap {a b} [decimate [dict get $c $sweep vin] [dict get $c $sweep vout]] {
                string cat [x $a] , [y $b]}]
            lappend o "<polyline fill=\"none\" $pen$dash points=\"[join $pts { }]\"/>"
            lappend o "<line x1=\"500\" y1=\"$ly\" x2=\"530\" y2=\"$ly\" $pen$dash/>"
            lappend o "<text x=\"538\" y=\"[expr {$ly + 4}]\">$corner, $label</text>"
            incr ly 22
        }
        foreach key {rise fall} {
            set cy [y [expr {[dict get $c vdd] / 2.0}]]
            lappend o "<circle cx=\"[x [dict get $c $key]]\" cy=\"$cy\" r=\"4\" fill=\"white\"\
                $pen/>"
        }
        lappend o "<circle cx=\"515\" cy=\"$ly\" r=\"4\" fill=\"white\" $pen/>"
        lappend o [format {<text x="538" y="%d">VIH+ %.4f V, VIH- %.4f V (Liberty)</text>} \
            [expr {$ly + 4}] [dict get $c rise] [dict get $c fall]]
        incr ly 34
    }
    lappend o "</svg>"
    return [join $o \n]\n
}

# A Markdown table from a list of column names and a list of rows.
proc datasheet::table {names rows} {
    set o [list "| [join $names { | }] |" "|[string repeat ---| [llength $names]]"]
    foreach r $rows { lappend o "| [join $r { | }] |" }
    return [join $o \n]
}

proc datasheet::f {fmt value scale} { format $fmt [expr {$value * $scale}] }

proc datasheet::markdown {cell def data} {
    variable kit_cell
    variable points
    variable site
    variable every
    variable jump
    set corners [dict keys $data]
    set first [dict get $data [lindex $corners 0]]
    set who [list $cell lib "$kit_cell (kit)" kit]
    set o [list "# $cell: Schmitt trigger inverter, I1/I2 = [dict get $def ratio]"]
    lappend o "Generated by char/datasheet.tcl; do not edit. Each source is named once, in section\
        Sources; CORNER stands for each corner of the tables." ""
    lappend o "## Function, pins and area" ""
    lappend o "Function: Y = [dict get $first lib function] (the cell's Liberty, function of pin Y).\
        The cell is a Schmitt trigger (the cell's definition: thresholds [dict get $def thresholds]):\
        Y falls when A rises through VIH+ and rises when A falls through VIH-. Feedback ratio I1/I2\
        = [dict get $def ratio] (the cell's definition: ratio)." ""
    set caps [lmap k $corners {f %.2f [lindex [dict get $data $k lib cap] 0] 1e3}]
    set rows [lmap {pin dir} [dict get $def pins] {
        list $pin $dir {*}[expr {$dir eq "input" ? $caps : [lrepeat [llength $corners] -]}]}]
    lappend o [table [list pin direction {*}[lmap k $corners {string cat "capacitance fF, $k"}]] \
        $rows] ""
    lappend o "Pins and directions: the cell's definition. Capacitance: the cell's Liberty at each\
        corner; it gives one for the input only." ""
    set sites [dict get $def sites]
    lappend o [table {cell "area um2" width} [list \
        [list $cell [f %.4f [dict get $first lib area] 1] \
            [format "%d sites of %.2f um, %.2f um" $sites $site [expr {$sites * $site}]]] \
        [list "$kit_cell (kit)" [f %.4f [dict get $first kit area] 1] ""]]] ""
    lappend o "Area: the cell's Liberty and the kit's Liberty (the same at both corners). Sites: the\
        cell's definition." ""
    lappend o "## Thresholds" ""
    set rows {}
    foreach k $corners {
        dict with data $k {
            lappend rows [list $k [f %.2f $vdd 1] [f %.4f $rise 1] [f %.4f $fall 1] \
                [f %.1f [expr {$rise - $fall}] 1e3] \
                [f %+.1f [expr {($rise + $fall - $vdd) / 2.0}] 1e3]]
        }
    }
    lappend o [table {corner "VDD V" "VIH+ V" "VIH- V" "loop mV" "centre offset mV"} $rows] ""
    lappend o "VIH+ and VIH-: input_threshold_pct_rise and input_threshold_pct_fall of the cell's\
        Liberty times VDD / 100; the dc job measured them. Loop: VIH+ - VIH-. Centre offset: (VIH+\
        + VIH-) / 2 - VDD / 2." ""
    lappend o "The delays of the Liberty run from these thresholds: from A at VIH+ (A rising) or at\
        VIH- (A falling) to Y at 50% of VDD." ""
    lappend o "## Timing and power" ""
    set rows {}
    foreach k $corners {
        foreach point $points {
            foreach {name src} $who {
                set t [dict get $data $k $src $point]
                lappend rows [list $name $k [f %.4f [lindex $point 0] 1] \
                    [f %.1f [lindex $point 1] 1e3] \
                    {*}[lmap g {cell_rise cell_fall rise_transition fall_transition} {
                        f %.1f [dict get $t $g] 1e3}] \
                    [f %.2f [expr {[dict get $t rise_power] + [dict get $t fall_power]}] 1e3]]
            }
        }
    }
    lappend o [table {cell corner "slew ns" "load fF" "cell_rise ps" "cell_fall ps"
        "rise_transition ps" "fall_transition ps" "energy fJ"} $rows] ""
    lappend o "Both cells: the same tables of their Liberty at the same grid points (the slew and load\
        columns). Energy: rise_power + fall_power, read as pJ. The kit's delays run from A at its\
        input_threshold_pct_rise and _fall ([dict get $first kit pct_rise]% and\
        [dict get $first kit pct_fall]% of VDD) to Y at 50%; $cell's from VIH+ or VIH-. The jobs\
        are described in Characterisation, section Jobs; the same comparison at 0.0966 ns and\
        23.4 fF is in its section Figures." ""
    set rows {}
    foreach k $corners {
        foreach {name src} $who {
            foreach s [dict get $data $k $src leakage] {
                lassign $s when v
                set state [expr {$when eq "all" ? "cell_leakage_power" : "when $when"}]
                lappend rows [list $name $k $state [f %.1f $v 1]]
            }
        }
    }
    lappend o [table {cell corner state "leakage pW"} $rows] ""
    lappend o "Leakage: cell_leakage_power and each leakage_power group of each cell's Liberty.\
        $cell's were measured by the dc job at two operating points, the input at 0 and at VDD." ""
    set rows {}
    foreach k $corners {
        foreach {name src} $who {
            lappend rows [list $name $k {*}[lmap v [dict get $data $k $src cap] {f %.2f $v 1e3}]]
        }
    }
    lappend o [table {cell corner "A capacitance fF" "rise_capacitance fF" "fall_capacitance fF"} \
        $rows] ""
    lappend o "Capacitance of pin A: each cell's Liberty; $cell's from the row job at 0.3294 ns." ""
    lappend o "## Transfer characteristic" ""
    lappend o "!\[$cell: v(y) against v(a), DC sweeps up and down at each corner\]($cell.svg)" ""
    lappend o [format "The dc job's two sweeps at each corner. Drawn: every %dth point (%.0f mV) of\
        each sweep, its last point, and both points of each step where v(y) moves more than %.0f mV,\
        so that each fold is drawn where it happens. Circles: VIH+ and VIH- from the cell's Liberty\
        at each corner, drawn at VDD/2." $every [expr {$every * 0.1}] [expr {$jump * 1e3}]]
    lappend o ""
    lappend o "## Sources" ""
    lappend o [table {source file "what this page reads"} [list \
        [list "the cell's definition" "cells/$cell/cell.tcl" \
            "pins and directions, sites, thresholds, feedback ratio"] \
        [list "the cell's Liberty" "build/lib/CORNER/$cell.lib (committed as\
            lib/CORNER/$cell.lib), written by `make lib`: char/ row jobs on\
            build/extracted/$cell.spice, the netlist of `signoff extract`" \
            "function, area, VIH+ and VIH-, delay, transition, energy, leakage, pin capacitance"] \
        [list "the dc job" "char/dc.sp: DC sweeps in 0.1 mV steps,\
            build/char/$cell/CORNER/dc/up.dat and down.dat" "the transfer characteristic"] \
        [list "the kit's Liberty" \
            "\$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_CORNER.lib, cell\
            $kit_cell" "the same figures of $kit_cell"]]]
    return [join $o \n]\n
}

# ---------------------------------------------------------------------------------------------
# Flip-flops (cell.tcl: kind ff): the toggle bit beside the kit's sg13g2_dfrbpq_1 + sg13g2_inv_1.

# The library body and the one cell CELL of a Liberty file: {LIB BODY}.
proc datasheet::lib_cell {path cell} {
    set libs [libread::find [libread::parse $path] group library]
    if {[llength $libs] != 1} { error "datasheet: $path holds [llength $libs] library groups" }
    set lib [lindex $libs 0 3]
    set cells {}
    foreach g [libread::find $lib group cell] {
        if {[lindex $g 2 0] eq $cell} { lappend cells [lindex $g 3] }
    }
    if {[llength $cells] != 1} { error "datasheet: $path holds [llength $cells] cells $cell" }
    return [list $lib [lindex $cells 0]]
}

# A number attribute NAME of BODY that must be there.
proc datasheet::attr {body name what path} {
    number [libread::simple $body $name $what $path] "$what $name" $path
}

# The one pin group PIN of a cell body.
proc datasheet::pin {body pin cell path} {
    set found {}
    foreach g [libread::find $body group pin] {
        if {[lindex $g 2 0] eq $pin} { lappend found [lindex $g 3] }
    }
    if {[llength $found] != 1} { error "datasheet: $path: $cell has [llength $found] pins $pin" }
    return [lindex $found 0]
}

# The groups KIND (timing or internal_power) of a pin body whose simple attributes match MATCH
# ({NAME VALUE ...}; VALUE "" for an attribute that must be absent); exactly one must match.
proc datasheet::pick {body kind match what path} {
    set found {}
    foreach g [libread::find $body group $kind] {
        set ok 1
        foreach {name want} $match {
            if {[libread::simple [lindex $g 3] $name $what $path] ne $want} { set ok 0 }
        }
        if {$ok} { lappend found $g }
    }
    if {[llength $found] != 1} {
        set desc [join [lmap {n v} $match {expr {$v eq "" ? "no $n" : "$n $v"}}] ", "]
        error "datasheet: $path: $what has [llength $found] $kind groups with $desc"
    }
    return [lindex $found 0 3]
}

# The table group NAME of BODY, read by libread::table with the indices KEYS.
proc datasheet::tab {body name what path {keys {index_1 index_2}}} {
    set g [libread::unique_group $body $name $what $path]
    if {$g eq ""} { error "datasheet: $path: $what has no $name" }
    return [libread::table $g "$what $name" $path $keys]
}

# The value of table T at index point X (and Y), which must be points of its indices.
proc datasheet::point {t x y what path} {
    set i [lsearch -exact -real [dict get $t index_1] $x]
    if {$i < 0} { error "datasheet: $path: $what has no index_1 point $x" }
    if {$y eq ""} { return [lindex [dict get $t rows] 0 $i] }
    set j [lsearch -exact -real [dict get $t index_2] $y]
    if {$j < 0} { error "datasheet: $path: $what has no index_2 point $y" }
    return [lindex [dict get $t rows] $i $j]
}

# Where V lies on index IDX: {K A}, V = IDX(K) + A (IDX(K+1) - IDX(K)); outside the index, K is
# its first or last segment (A < 0 or > 1). The index must rise.
proc datasheet::segment {idx v what} {
    set n [llength $idx]
    if {$n < 2} { error "datasheet: $what has fewer than two index points" }
    for {set k 1} {$k < $n} {incr k} {
        if {[lindex $idx $k] <= [lindex $idx $k-1]} { error "datasheet: $what: the index does not rise" }
    }
    set k 0
    while {$k < $n - 2 && $v > [lindex $idx $k+1]} { incr k }
    set a [lindex $idx $k]
    set b [lindex $idx $k+1]
    return [list $k [expr {($v - $a) / ($b - $a)}]]
}

# The value of a two-index table T at (X, Y): linear on each index between the two neighbouring
# points, along the end segment outside an index.
proc datasheet::lookup {t x y what} {
    lassign [segment [dict get $t index_1] $x "$what index_1"] i a
    lassign [segment [dict get $t index_2] $y "$what index_2"] j b
    set r [dict get $t rows]
    set v00 [lindex $r $i $j]
    set v01 [lindex $r $i $j+1]
    set v10 [lindex $r $i+1 $j]
    set v11 [lindex $r $i+1 $j+1]
    expr {(1 - $a) * ((1 - $b) * $v00 + $b * $v01) + $a * ((1 - $b) * $v10 + $b * $v11)}
}

# The point of index IDX nearest to V; of two equally near, the smaller.
proc datasheet::nearest {idx v} {
    set best ""
    foreach x $idx {
        set d [expr {abs($x - $v)}]
        if {$best eq "" || $d < $bd - 1e-12 || (abs($d - $bd) <= 1e-12 && $x < $best)} {
            set best $x
            set bd $d
        }
    }
    return $best
}

# The roles of a flip-flop's pins from its Liberty: dict clock, clear (pin), clear_low (1 when
# the clear is active low), q and qn (the pins whose function is IQ and IQN; qn "" when there is
# none), next_state.
proc datasheet::ff_roles {body cell path} {
    set ffs [libread::find $body group ff]
    if {[llength $ffs] != 1} { error "datasheet: $path: $cell has [llength $ffs] ff groups" }
    set ff [lindex $ffs 0 3]
    set r [dict create]
    foreach key {clocked_on next_state clear} {
        set v [libread::simple $ff $key "$cell ff" $path]
        if {$v eq ""} { error "datasheet: $path: $cell ff has no $key" }
        dict set r $key $v
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $r clocked_on]]} {
        error "datasheet: $path: $cell ff clocked_on '[dict get $r clocked_on]' is not a pin"
    }
    if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} [dict get $r clear] -> neg clr]} {
        error "datasheet: $path: $cell ff clear '[dict get $r clear]' is not a pin or its negation"
    }
    set roles [dict create clock [dict get $r clocked_on] clear $clr clear_low [expr {$neg eq "!"}] \
        next_state [dict get $r next_state] q "" qn ""]
    foreach p [libread::find $body group pin] {
        set fn [libread::simple [lindex $p 3] function "pin [lindex $p 2]" $path]
        foreach {state role} {IQ q IQN qn} {
            if {$fn eq $state} {
                if {[dict get $roles $role] ne ""} { error "datasheet: $path: $cell has two pins of function $state" }
                dict set roles $role [lindex $p 2 0]
            }
        }
    }
    if {[dict get $roles q] eq ""} { error "datasheet: $path: $cell has no pin of function IQ" }
    return $roles
}

# The constraint table of a timing group: its one rise_constraint or fall_constraint (EDGES names
# which may be there), with the edge; a two-index table's template must put the constrained pin's
# slew on index_1.
proc datasheet::constraint {lib tbody edges keys what path} {
    set found {}
    foreach e $edges {
        set g [libread::unique_group $tbody ${e}_constraint $what $path]
        if {$g ne ""} { lappend found $e $g }
    }
    if {[llength $found] != 2} {
        error "datasheet: $path: $what has [expr {[llength $found] / 2}] of [join [lmap e $edges {string cat $e _constraint}] { and }]"
    }
    lassign $found edge g
    if {[llength $keys] == 2} {
        set tname [lindex $g 2 0]
        set tpl {}
        foreach t [libread::find $lib group lu_table_template] {
            if {[lindex $t 2 0] eq $tname} { lappend tpl [lindex $t 3] }
        }
        if {[llength $tpl] != 1} { error "datasheet: $path: $what: template $tname is not there once" }
        foreach v {variable_1 variable_2} want {constrained_pin_transition related_pin_transition} {
            if {[libread::simple [lindex $tpl 0] $v "template $tname" $path] ne $want} {
                error "datasheet: $path: $what: template $tname has no $v $want"
            }
        }
    }
    return [list $edge [libread::table $g "$what ${edge}_constraint" $path $keys]]
}

# A flip-flop of a Liberty file: dict vdd area leakage roles cap, and the tables clk_q clk_qn
# clr_q clr_qn (delay and transition), q_power (rise_power fall_power related to the clock),
# clock_fall (the clock pin's fall_power, one index), recovery removal mpw_clear ({EDGE TABLE}),
# mpw_high mpw_low (the clock's pulse widths).
proc datasheet::read_ff {path cell} {
    lassign [lib_cell $path $cell] lib body
    set d [dict create vdd [attr $lib nom_voltage library $path] area [attr $body area $cell $path]]
    set total [attr $body cell_leakage_power $cell $path]
    dict set d leakage [list [list all $total]]
    foreach g [libread::find $body group leakage_power] {
        set when [libread::simple [lindex $g 3] when leakage_power $path]
        if {$when eq ""} { error "datasheet: $path line [lindex $g 4]: leakage_power without when" }
        dict lappend d leakage [list $when [attr [lindex $g 3] value "leakage_power" $path]]
    }
    set roles [ff_roles $body $cell $path]
    dict set d roles $roles
    dict set d pins [lmap p [libread::find $body group pin] {lindex $p 2 0}]
    dict with roles {}
    set cb [pin $body $clock $cell $path]
    set lb [pin $body $clear $cell $path]
    foreach p [list $clock $clear] b [list $cb $lb] {
        dict set d cap $p [lmap k {capacitance rise_capacitance fall_capacitance} {attr $b $k "pin $p" $path}]
    }
    set delay {cell_rise cell_fall rise_transition fall_transition}
    foreach out [list $q $qn] key {q qn} {
        if {$out eq ""} { continue }
        set ob [pin $body $out $cell $path]
        set what "$cell pin $out"
        set t [pick $ob timing [list related_pin $clock timing_type rising_edge] $what $path]
        foreach k $delay { dict set d clk_$key $k [tab $t $k "$what timing from $clock" $path] }
        set type [expr {$key eq "q" ? "clear" : "preset"}]
        set t [pick $ob timing [list related_pin $clear timing_type $type] $what $path]
        set ks [expr {$key eq "q" ? {cell_fall fall_transition} : {cell_rise rise_transition}}]
        foreach k $ks { dict set d clr_$key $k [tab $t $k "$what timing from $clear" $path] }
    }
    set ob [pin $body $q $cell $path]
    set pw [pick $ob internal_power [list related_pin $clock when ""] "$cell pin $q" $path]
    foreach k {rise_power fall_power} {
        dict set d q_power $k [tab $pw $k "$cell pin $q internal_power from $clock" $path]
    }
    # The clock's own internal_power groups (no related_pin): {WHEN fall_power} each.
    set groups {}
    foreach g [libread::find $cb group internal_power] {
        set gb [lindex $g 3]
        if {[libread::simple $gb related_pin "$cell pin $clock internal_power" $path] ne ""} { continue }
        set when [libread::simple $gb when "$cell pin $clock internal_power" $path]
        lappend groups [list $when [tab $gb fall_power "$cell pin $clock internal_power\
            [expr {$when eq "" ? "without when" : "when $when"}]" $path index_1]]
    }
    if {![llength $groups]} { error "datasheet: $path: $cell pin $clock has no internal_power of its own" }
    dict set d clock_fall $groups
    set cedge [expr {[dict get $roles clear_low] ? "rise" : "fall"}]
    foreach type {recovery_rising removal_rising} key {recovery removal} {
        set t [pick $lb timing [list related_pin $clock timing_type $type] "$cell pin $clear" $path]
        dict set d $key [constraint $lib $t {rise fall} {index_1 index_2} "$cell pin $clear $type" $path]
    }
    set t [pick $lb timing [list related_pin $clear timing_type min_pulse_width] "$cell pin $clear" $path]
    dict set d mpw_clear [constraint $lib $t {rise fall} index_1 "$cell pin $clear min_pulse_width" $path]
    set t [pick $cb timing [list related_pin $clock timing_type min_pulse_width] "$cell pin $clock" $path]
    foreach e {rise fall} key {mpw_high mpw_low} {
        dict set d $key [constraint $lib $t $e index_1 "$cell pin $clock min_pulse_width" $path]
    }
    return $d
}

# The kit's inverter: dict vdd area leakage cap (of A), and the tables of Y from A: cell_rise
# cell_fall rise_transition fall_transition rise_power fall_power.
proc datasheet::read_inv {path cell} {
    lassign [lib_cell $path $cell] lib body
    set d [dict create vdd [attr $lib nom_voltage library $path] area [attr $body area $cell $path] \
        leakage [attr $body cell_leakage_power $cell $path]]
    set ins {}
    set outs {}
    foreach p [libread::find $body group pin] {
        set dir [libread::simple [lindex $p 3] direction "pin [lindex $p 2]" $path]
        if {$dir eq "input"} { lappend ins [lindex $p 2 0] } elseif {$dir eq "output"} { lappend outs [lindex $p 2 0] }
    }
    if {[llength $ins] != 1 || [llength $outs] != 1} {
        error "datasheet: $path: $cell has [llength $ins] inputs and [llength $outs] outputs"
    }
    lassign $ins a
    lassign $outs y
    dict set d pins [list $a $y]
    set ab [pin $body $a $cell $path]
    dict set d cap [lmap k {capacitance rise_capacitance fall_capacitance} {attr $ab $k "pin $a" $path}]
    set yb [pin $body $y $cell $path]
    set fn [libread::simple $yb function "pin $y" $path]
    if {[string map {( "" ) "" " " ""} $fn] ne "!$a"} {
        error "datasheet: $path: $cell pin $y has function '$fn', not !$a"
    }
    dict set d function "$y = $fn"
    set t [pick $yb timing [list related_pin $a] "$cell pin $y" $path]
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        dict set d $k [tab $t $k "$cell pin $y timing" $path]
    }
    set pw [pick $yb internal_power [list related_pin $a when ""] "$cell pin $y" $path]
    foreach k {rise_power fall_power} { dict set d $k [tab $pw $k "$cell pin $y internal_power" $path] }
    return $d
}

# A value with an SI suffix or none (metres) of a CDL parameter, in um.
proc datasheet::um {text what path} {
    if {![regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)$} $text -> v unit]
        || ![string is double -strict $v]} {
        error "datasheet: $path: $what '$text' is not a length"
    }
    set scale [dict create "" 1e6 m 1e3 u 1.0 n 1e-3 p 1e-6]
    set unit [string tolower $unit]
    if {![dict exists $scale $unit]} { error "datasheet: $path: $what '$text' has an unknown unit" }
    return [expr {$v * [dict get $scale $unit]}]
}

# The subcircuit CELL of a CDL file: dict pins and, with DEVICES 1, devices: a list of dicts name
# d g s b model w l (um). Every element line of the subcircuit must be a MOS device then.
proc datasheet::read_cdl {path cell devices} {
    if {![file exists $path]} { error "datasheet: no netlist $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    # Continuation lines (+) join their predecessor.
    set lines {}
    foreach line [split [string map {"\r" ""} $text] \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set d ""
    set inside 0
    set n 0
    foreach line $lines {
        incr n
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w] || [string match {\**} [lindex $w 0]]} { continue }
        set head [string tolower [lindex $w 0]]
        if {$head eq ".subckt" && [lindex $w 1] eq $cell} {
            if {$d ne ""} { error "datasheet: $path holds subcircuit $cell twice" }
            set d [dict create pins [lrange $w 2 end] devices {}]
            set inside 1
            continue
        }
        if {!$inside} { continue }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {!$devices} { continue }
        if {![string match m* $head] || [llength $w] < 6} {
            error "datasheet: $path line $n: '[lindex $w 0]' in $cell is not a MOS device line"
        }
        lassign $w name dn gn sn bn model
        set dev [dict create name $name d $dn g $gn s $sn b $bn model $model]
        foreach p [lrange $w 6 end] {
            if {[regexp {^([wlWL])=(.*)$} $p -> k v]} {
                dict set dev [string tolower $k] [um $v "$name [string tolower $k]" $path]
            }
        }
        foreach k {w l} {
            if {![dict exists $dev $k]} { error "datasheet: $path line $n: $name has no $k" }
        }
        dict lappend d devices $dev
    }
    if {$d eq ""} { error "datasheet: $path holds no subcircuit $cell" }
    if {$inside} { error "datasheet: $path: subcircuit $cell has no .ENDS" }
    if {$devices && ![llength [dict get $d devices]]} { error "datasheet: $path: $cell has no devices" }
    return $d
}

# What each supply pin of DEF is in the netlist NET: dict PIN -> {sd {MODEL n ...} gate n
# bulk {MODEL n ...}}, the devices whose drain or source, gate or bulk it is.
proc datasheet::supply_use {def net} {
    set use [dict create]
    dict for {pin kind} [dict get $def pins] {
        if {$kind ni {power ground}} { continue }
        dict set use $pin [dict create gate 0]
        foreach dev [dict get $net devices] {
            set m [dict get $dev model]
            if {$pin in [list [dict get $dev d] [dict get $dev s]]} { dict update use $pin u { dict incr u sd.$m } }
            if {[dict get $dev g] eq $pin} { dict update use $pin u { dict incr u gate } }
            if {[dict get $dev b] eq $pin} { dict update use $pin u { dict incr u bulk.$m } }
        }
        set u [dict get $use $pin]
        set out [dict create sd {} gate [dict get $u gate] bulk {}]
        foreach key [lsort [dict keys $u]] {
            if {[regexp {^(sd|bulk)\.(.*)$} $key -> t m]} { dict set out $t $m [dict get $u $key] }
        }
        dict set use $pin $out
    }
    return $use
}

# The well or substrate a device model's bulk is: NWell for a PMOS, the substrate for an NMOS.
proc datasheet::body_of {model} {
    if {[string match *pmos* $model]} { return NWell }
    if {[string match *nmos* $model]} { return substrate }
    error "datasheet: device model '$model' is neither NMOS nor PMOS"
}

# The operating conditions that the netlist asks for: for each supply that is a source or drain,
# the supply that is the bulk of those devices. A list of {SUPPLY BULK MODEL}.
proc datasheet::supply_pairs {def net path} {
    set kinds [dict get $def pins]
    set pairs {}
    foreach dev [dict get $net devices] {
        foreach t {d s} {
            set n [dict get $dev $t]
            if {![dict exists $kinds $n] || [dict get $kinds $n] ni {power ground}} { continue }
            set b [dict get $dev b]
            if {![dict exists $kinds $b] || [dict get $kinds $b] ni {power ground}} {
                error "datasheet: $path: [dict get $dev name] has its bulk on $b, which is not a supply pin"
            }
            if {$b ne $n} {
                set p [list $n $b [dict get $dev model]]
                if {$p ni $pairs} { lappend pairs $p }
            }
        }
    }
    return $pairs
}

# Everything of one corner for a flip-flop: dict vdd lib dff inv kitsup (the supply pins of the
# two kit cells in the kit's netlist).
proc datasheet::ff_corner {root cell corner} {
    variable kit_ff
    variable kit_cell
    if {![info exists ::env(PDK_ROOT)]} { error "datasheet: PDK_ROOT is not set" }
    set vdd [dict get [setup::corner $corner] vdd]
    set libpath [file join $root build lib $corner $cell.lib]
    set lib [read_ff $libpath $cell]
    set kitpath [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
        sg13g2_stdcell_$corner.lib]
    set dff [read_ff $kitpath $kit_ff]
    set inv [read_inv $kitpath $kit_cell]
    foreach {d path} [list $lib $libpath $dff $kitpath $inv $kitpath] {
        if {abs([dict get $d vdd] - $vdd) > 1e-9} {
            error "datasheet: $path: nom_voltage [dict get $d vdd] V is not the corner's $vdd V"
        }
    }
    return [dict create vdd $vdd lib $lib dff $dff inv $inv]
}

# The pair's figures at one corner: the kit flip-flop's Q loaded by the inverter's A, the
# inverter at the transition of Q so found. dict ca (pF), q_rise_tr q_fall_tr clr_tr (ns, Q's
# transitions), qn_rise qn_fall qn_rise_tr qn_fall_tr (clock to the pair's Q_N), clr_qn
# clr_qn_tr (clear to the pair's Q_N), and the energy terms (pJ).
proc datasheet::pair {c} {
    variable ff_point
    variable ff_energy
    lassign $ff_point s load
    set dff [dict get $c dff]
    set inv [dict get $c inv]
    set ca [lindex [dict get $inv cap] 0]
    set d [dict create ca $ca]
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        set q($k) [lookup [dict get $dff clk_q $k] $s $ca "kit CLK to Q $k"]
    }
    foreach k {cell_fall fall_transition} {
        set r($k) [lookup [dict get $dff clr_q $k] $s $ca "kit clear to Q $k"]
    }
    dict set d q_rise_tr $q(rise_transition)
    dict set d q_fall_tr $q(fall_transition)
    dict set d clr_tr $r(fall_transition)
    # Q rising makes Y fall, Q falling makes Y rise.
    set yl [lindex $ff_point 1]
    dict set d qn_fall [expr {$q(cell_rise) + [lookup [dict get $inv cell_fall] $q(rise_transition) $yl "kit inverter cell_fall"]}]
    dict set d qn_fall_tr [lookup [dict get $inv fall_transition] $q(rise_transition) $yl "kit inverter fall_transition"]
    dict set d qn_rise [expr {$q(cell_fall) + [lookup [dict get $inv cell_rise] $q(fall_transition) $yl "kit inverter cell_rise"]}]
    dict set d qn_rise_tr [lookup [dict get $inv rise_transition] $q(fall_transition) $yl "kit inverter rise_transition"]
    dict set d clr_qn [expr {$r(cell_fall) + [lookup [dict get $inv cell_rise] $r(fall_transition) $yl "kit inverter cell_rise"]}]
    dict set d clr_qn_tr [lookup [dict get $inv rise_transition] $r(fall_transition) $yl "kit inverter rise_transition"]
    # Energy: the inverter's output at the energy point's load.
    set el [lindex $ff_energy 1]
    dict set d inv_fall_power [lookup [dict get $inv fall_power] $q(rise_transition) $el "kit inverter fall_power"]
    dict set d inv_rise_power [lookup [dict get $inv rise_power] $q(fall_transition) $el "kit inverter rise_power"]
    dict set d a_charge [expr {$ca * [dict get $c vdd] ** 2 / 2.0}]
    return $d
}

# Whether a Liberty when expression WHEN holds with the pin levels LEVELS (dict PIN 0|1). It
# takes pin names, ! (not), * and & (and), + and | (or), ^ (xor) and parentheses; anything else,
# and a pin without a level, fails.
proc datasheet::holds {when levels what} {
    set e ""
    set rest $when
    while {$rest ne ""} {
        if {[regexp {^\s+(.*)$} $rest -> rest]} { continue }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $rest -> name rest]} {
            if {![dict exists $levels $name]} { error "datasheet: $what: when '$when' names $name, which has no level here" }
            append e [dict get $levels $name]
        } elseif {[regexp {^([!()*&+|^])(.*)$} $rest -> c rest]} {
            append e [dict get {! "!" ( "(" ) ")" * " && " & " && " + " || " | " || " ^ " ^ "} $c]
        } else {
            error "datasheet: $what: when '$when' cannot be read"
        }
    }
    if {[catch {expr "($e) ? 1 : 0"} v]} { error "datasheet: $what: when '$when' cannot be read" }
    return $v
}

# The pin levels of the two states of a counting bit: Q = 0 and Q = 1, Q_N and the data input
# (the pin that next_state names, if any) = !Q, the clear off.
proc datasheet::count_states {roles} {
    set out {}
    foreach v {0 1} {
        set l [dict create [dict get $roles q] $v [dict get $roles clear] [dict get $roles clear_low]]
        if {[dict get $roles qn] ne ""} { dict set l [dict get $roles qn] [expr {!$v}] }
        set ns [dict get $roles next_state]
        if {$ns ni {IQ IQN}} {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $ns]} { error "datasheet: next_state '$ns' is not a pin" }
            dict set l $ns [expr {!$v}]
        }
        lappend out $l
    }
    return $out
}

# The clock's fall_power table in the state LEVELS: the one group whose when holds, or, when no
# group has a when, the one group.
proc datasheet::clock_group {groups levels what} {
    set whens [lsearch -all -inline -not -index 0 $groups ""]
    if {![llength $whens]} {
        if {[llength $groups] != 1} { error "datasheet: $what has [llength $groups] internal_power groups without when" }
        return [lindex $groups 0 1]
    }
    set found [lsearch -all -inline -exact -index 0 [lmap g $whens {
        list [holds [lindex $g 0] $levels $what] [lindex $g 1]}] 1]
    if {[llength $found] != 1} {
        error "datasheet: $what: [llength $found] internal_power groups hold in the state $levels"
    }
    return [lindex $found 0 1]
}

# Energy per count of a flip-flop's figures D (pJ): {QR QF CK E}, the mean QR, QF of Q's rise_power
# and fall_power related to the clock at the energy point, and CK, the clock pin's fall_power at
# its slew, the mean over the two states of a counting bit; E = (QR + QF) / 2 + CK.
proc datasheet::count_energy {d what} {
    variable ff_energy
    lassign $ff_energy s load
    set qr [point [dict get $d q_power rise_power] $s $load "$what Q rise_power" ""]
    set qf [point [dict get $d q_power fall_power] $s $load "$what Q fall_power" ""]
    set ck 0.0
    foreach l [count_states [dict get $d roles]] {
        set t [clock_group [dict get $d clock_fall] $l "$what clock pin"]
        set ck [expr {$ck + [point $t $s "" "$what clock fall_power" ""] / 2.0}]
    }
    return [list $qr $qf $ck [expr {($qr + $qf) / 2.0 + $ck}]]
}

proc datasheet::ff_markdown {cell def net kitpins data} {
    variable kit_ff
    variable kit_cell
    variable ff_point
    variable ff_energy
    variable site
    variable height
    variable margin
    set corners [dict keys $data]
    set first [dict get $data [lindex $corners 0]]
    set roles [dict get $first lib roles]
    set kroles [dict get $first dff roles]
    set ck [dict get $roles clock]
    set cl [dict get $roles clear]
    set q [dict get $roles q]
    set qn [dict get $roles qn]
    set kck [dict get $kroles clock]
    set kcl [dict get $kroles clear]
    set kq [dict get $kroles q]
    lassign [dict get $first inv pins] ia iy
    set dffn "$kit_ff (kit)"
    set invn "$kit_cell (kit)"
    set pairn "pair (kit)"
    set sup [dict keys [dict filter [dict get $def pins] script {p kind} {expr {$kind in {power ground}}}]]
    lassign $ff_point ps pl
    lassign $ff_energy es el
    set pt [format "%s ns, %.1f fF" $ps [expr {$pl * 1e3}]]
    set o [list "# $cell: toggle bit with asynchronous clear"]
    lappend o "Generated by char/datasheet.tcl; do not edit. Each source is named once, in section\
        Sources; CORNER stands for each corner of the tables. \"The pair\" is $kit_ff with $kit_cell\
        from $kq to [dict get $kroles next_state], the kit's cells that do the same job (SERAC architecture, section 3)." ""
    lappend o "## Function" ""
    set active {high low}
    lappend o "$q toggles on each rising edge of $ck, and $qn = !$q. $cl, asynchronous and active\
        [lindex $active [dict get $roles clear_low]], holds $q = 0 and $qn = 1. The cell's Liberty:\
        ff (IQ, IQN) with clocked_on \"$ck\", next_state \"[dict get $roles next_state]\" and clear\
        \"[expr {[dict get $roles clear_low] ? "!" : ""}]$cl\"; $q = IQ, $qn = IQN. $qn clocks the next\
        bit, so each bit halves its clock." ""
    lappend o "The pair: $kit_ff has ff (IQ, IQN) with clocked_on \"$kck\", next_state\
        \"[dict get $kroles next_state]\" and clear \"[expr {[dict get $kroles clear_low] ? "!" : ""}]$kcl\"\
        ($kcl active [lindex $active [dict get $kroles clear_low]]); $kit_cell ([dict get $first inv function])\
        takes $kq on $ia, and its $iy drives [dict get $kroles next_state] and clocks the next bit: $iy is the pair's $qn." ""
    lappend o "## Pins" ""
    set use [supply_use $def $net]
    set rows {}
    dict for {pin kind} [dict get $def pins] {
        if {$pin eq $ck} {
            set role "clock, rising edge"
        } elseif {$pin eq $cl} {
            set role "asynchronous clear, active [lindex $active [dict get $roles clear_low]]"
        } elseif {$pin eq $q} {
            set role "IQ"
        } elseif {$pin eq $qn} {
            set role "IQN"
        } elseif {[dict exists $use $pin]} {
            set parts {}
            dict for {m n} [dict get $use $pin sd] { lappend parts "drain or source of $n $m" }
            set g [dict get $use $pin gate]
            if {$g} { lappend parts "gate of $g devices" }
            dict for {m n} [dict get $use $pin bulk] { lappend parts "body ([body_of $m]) of $n $m" }
            set role [expr {[llength $parts] ? [join $parts {; }] : "no device terminal"}]
            if {[dict size [dict get $use $pin sd]] && !$g} {
                append role ": switching current"
            } elseif {![dict size [dict get $use $pin sd]] && !$g && [dict size [dict get $use $pin bulk]]} {
                append role ": ties only"
            }
        } else {
            error "datasheet: cells/$cell/cell.tcl: pin $pin ($kind) has no role"
        }
        lappend rows [list $pin $kind $role]
    }
    lappend o [table {pin direction role} $rows] ""
    lappend o "Directions: the cell's definition. Terminals: the cell's netlist, device by device.\
        The pair's cells have the supply pins [join [lsort -unique $kitpins] { and }] alone (the kit's\
        netlist: the pins of $kit_ff and $kit_cell that their Liberty does not name)." ""
    lappend o "## Area and devices" ""
    set devs [dict get $net devices]
    set models {}
    foreach dv $devs { dict incr models [dict get $dv model] }
    set sizes [lsort -unique [lmap dv $devs {format "W %.2f um, L %.2f um" [dict get $dv w] [dict get $dv l]}]]
    set devtext "[llength $devs]: [join [lmap {m n} [lsort -stride 2 $models] {string cat "$n $m"}] {, }];\
        [expr {[llength $sizes] == 1 ? "all [lindex $sizes 0]" : [join $sizes {; }]}]"
    set sarea [expr {$site * $height}]
    set sites [dict get $def sites]
    if {abs([dict get $first lib area] - $sites * $sarea) > 1e-3} {
        error "datasheet: the Liberty area [dict get $first lib area] um2 is not $sites sites of\
            [format %.4f $sarea] um2 (cells/$cell/cell.tcl)"
    }
    set ksites {}
    foreach key {dff inv} {
        set a [dict get $first $key area]
        set n [expr {round($a / $sarea)}]
        if {abs($a - $n * $sarea) > 1e-3} {
            error "datasheet: the kit's area $a um2 is not a whole number of sites of [format %.4f $sarea] um2"
        }
        lappend ksites $n
    }
    set parea [expr {[dict get $first dff area] + [dict get $first inv area]}]
    set psites [expr {[lindex $ksites 0] + [lindex $ksites 1]}]
    set w [list {n s} {format %.2f [expr {$n * $s}]}]
    set rows [list \
        [list $cell [f %.4f [dict get $first lib area] 1] $sites [apply $w $sites $site] $devtext] \
        [list $dffn [f %.4f [dict get $first dff area] 1] [lindex $ksites 0] [apply $w [lindex $ksites 0] $site] ""] \
        [list $invn [f %.4f [dict get $first inv area] 1] [lindex $ksites 1] [apply $w [lindex $ksites 1] $site] ""] \
        [list $pairn [f %.4f $parea 1] $psites [apply $w $psites $site] ""]]
    lappend o [table {cell "area um2" sites "width um" devices} $rows] ""
    lappend o [format "Area: each cell's Liberty (the same at both corners); %s is %.3f of the\
        pair's area (%d of %d sites). A site is %.2f um x %.2f um = %.4f um2; the kit's sites are\
        its area over that. %s's sites: the cell's definition. Devices: the cell's netlist; the\
        kit's are not counted here." $cell [expr {[dict get $first lib area] / $parea}] $sites \
        $psites $site $height $sarea $cell] ""
    lappend o "## Clock to $q and $qn" ""
    set rows {}
    foreach k $corners {
        set c [dict get $data $k]
        set p [pair $c]
        foreach {name arc src key} [list $cell "$ck -> $q" lib clk_q $cell "$ck -> $qn" lib clk_qn \
                $dffn "$kck -> $kq" dff clk_q] {
            lappend rows [list $name $arc $k {*}[lmap g {cell_rise cell_fall rise_transition fall_transition} {
                f %.1f [point [dict get $c $src $key $g] $ps $pl "$name $arc $g" ""] 1e3}]]
        }
        lappend rows [list $pairn "$kck -> $qn ($kit_cell $iy)" $k {*}[lmap g {qn_rise qn_fall qn_rise_tr qn_fall_tr} {
            f %.1f [dict get $p $g] 1e3}]]
    }
    lappend o [table {cell arc corner "cell_rise ps" "cell_fall ps" "rise_transition ps" "fall_transition ps"} $rows] ""
    lappend o "At $pt: clock slew and load on the output, the library's stated point. $cell and\
        $kit_ff: these points of their Liberty's tables; $cell's tables load one output and leave\
        the other open. The pair's $qn: $kit_ff's $kck -> $kq at $ps ns with $kq loaded by\
        $kit_cell's $ia (its capacitance), then $kit_cell's $ia -> $iy at the transition of $kq so\
        found and [format %.1f [expr {$pl * 1e3}]] fF; $qn falls when $kq rises (cell_fall = $kq\
        cell_rise + $kit_cell cell_fall) and rises when $kq falls. Each table is read linearly on\
        each index between the two neighbouring points, along the end segment outside the index.\
        The points so used:" ""
    set rows {}
    foreach k $corners {
        set p [pair [dict get $data $k]]
        lappend rows [list $k [f %.2f [dict get $p ca] 1e3] [f %.1f [dict get $p q_rise_tr] 1e3] \
            [f %.1f [dict get $p q_fall_tr] 1e3] [f %.1f [dict get $p clr_tr] 1e3]]
    }
    lappend o [table [list corner "$kit_cell $ia capacitance fF" "$kq rise_transition ps" \
        "$kq fall_transition ps" "$kq fall_transition from $kcl ps"] $rows] ""
    lappend o "## Clear to $q and $qn" ""
    set rows {}
    foreach k $corners {
        set c [dict get $data $k]
        set p [pair $c]
        foreach {name arc src key g t} [list $cell "$cl -> $q (falls)" lib clr_q cell_fall fall_transition \
                $cell "$cl -> $qn (rises)" lib clr_qn cell_rise rise_transition \
                $dffn "$kcl -> $kq (falls)" dff clr_q cell_fall fall_transition] {
            lappend rows [list $name $arc $k [f %.1f [point [dict get $c $src $key $g] $ps $pl "$name $arc" ""] 1e3] \
                [f %.1f [point [dict get $c $src $key $t] $ps $pl "$name $arc" ""] 1e3]]
        }
        lappend rows [list $pairn "$kcl -> $qn ($kit_cell $iy, rises)" $k [f %.1f [dict get $p clr_qn] 1e3] \
            [f %.1f [dict get $p clr_qn_tr] 1e3]]
    }
    lappend o [table {cell arc corner "delay ps" "transition ps"} $rows] ""
    lappend o "At $pt: the clear's slew and the load. $cell's clear delays are those of the slower\
        of its two clock levels (the clr jobs). The pair's $qn as for the clock, from $kit_ff's\
        $kcl -> $kq." ""
    lappend o "## Recovery, removal and pulse widths" ""
    set rows {}
    foreach k $corners {
        set c [dict get $data $k]
        foreach key {recovery removal} {
            lassign [dict get $c lib $key] se st
            lassign [dict get $c dff $key] ke kt
            foreach x [dict get $st index_1] {
                foreach y [dict get $st index_2] {
                    set kx [nearest [dict get $kt index_1] $x]
                    set ky [nearest [dict get $kt index_2] $y]
                    lappend rows [list $key $k "$cl ${se}s, $x; $ck $y" [f %.1f [point $st $x $y $key ""] 1e3] \
                        "$kcl ${ke}s, $kx; $kck $ky" [f %.1f [point $kt $kx $ky $key ""] 1e3]]
                }
            }
        }
        foreach key {mpw_high mpw_low mpw_clear} label {"$ck high" "$ck low" "clear pulse"} {
            lassign [dict get $c lib $key] se st
            lassign [dict get $c dff $key] ke kt
            set sl [expr {$key eq "mpw_clear" ? "$cl [expr {$se eq "rise" ? "high" : "low"}]" : [subst $label]}]
            set kl [expr {$key eq "mpw_clear" ? "$kcl [expr {$ke eq "rise" ? "high" : "low"}]" : [string map [list $ck $kck] [subst $label]]}]
            foreach x [dict get $st index_1] {
                set kx [nearest [dict get $kt index_1] $x]
                lappend rows [list "min_pulse_width" $k "$sl, $x" [f %.1f [point $st $x "" $key ""] 1e3] \
                    "$kl, $kx" [f %.1f [point $kt $kx "" $key ""] 1e3]]
            }
        }
    }
    lappend o [table [list constraint corner "$cell: pin, edge, slew ns" "$cell ps" \
        "$kit_ff: pin, edge, slew ns" "$kit_ff ps"] $rows] ""
    lappend o "Each cell's Liberty: the timing groups recovery_rising and removal_rising of the clear\
        against the rising clock (index_1 the clear's slew, index_2 the clock's, as both libraries'\
        templates declare) and min_pulse_width of the clock and the clear. The clear's edge is its\
        release: $cl falls, $kcl rises. $kit_ff is read at the point of its index nearest to each\
        point of $cell's (of two equally near, the smaller)." ""
    lappend o "## Pin capacitance" ""
    set rows {}
    foreach k $corners {
        set c [dict get $data $k]
        foreach {name src pins} [list $cell lib [list $ck $cl] $dffn dff [list $kck $kcl]] {
            foreach pn $pins {
                lappend rows [list $name $pn $k {*}[lmap v [dict get $c $src cap $pn] {f %.2f $v 1e3}]]
            }
        }
    }
    lappend o [table {cell pin corner "capacitance fF" "rise_capacitance fF" "fall_capacitance fF"} $rows] ""
    lappend o "Each cell's Liberty." ""
    lappend o "## Leakage" ""
    set rows {}
    foreach k $corners {
        set c [dict get $data $k]
        foreach s [dict get $c lib leakage] {
            lassign $s when v
            lappend rows [list $cell $k [expr {$when eq "all" ? "cell_leakage_power (mean)" : "when $when"}] [f %.1f $v 1]]
        }
        set a [lindex [dict get $c dff leakage] 0 1]
        set b [dict get $c inv leakage]
        lappend rows [list $dffn $k cell_leakage_power [f %.1f $a 1]] \
            [list $invn $k cell_leakage_power [f %.1f $b 1]] \
            [list $pairn $k "sum of both" [f %.1f [expr {$a + $b}] 1]]
    }
    lappend o [table {cell corner state "leakage pW"} $rows] ""
    lappend o "Each cell's Liberty. $cell's: the leak job, one operating point per state, the power\
        drawn from its supplies [join $sup {, }] (the grounds at 0 V add none); its\
        cell_leakage_power is the mean of the states. The kit's: its supplies [join $kitpins { and }]." ""
    lappend o "## Energy per count" ""
    set rows {}
    foreach k $corners {
        set c [dict get $data $k]
        set p [pair $c]
        lassign [count_energy [dict get $c lib] $cell] qr qf cf e
        lappend rows [list $cell $k [f %.2f $qr 1e3] [f %.2f $qf 1e3] [f %.2f $cf 1e3] - - [f %.2f $e 1e3]]
        lassign [count_energy [dict get $c dff] $kit_ff] qr qf cf e
        set inv [expr {([dict get $p inv_fall_power] + [dict get $p inv_rise_power]) / 2.0}]
        set total [expr {$e + $inv + [dict get $p a_charge]}]
        lappend rows [list $pairn $k [f %.2f $qr 1e3] [f %.2f $qf 1e3] [f %.2f $cf 1e3] \
            [f %.2f $inv 1e3] [f %.2f [dict get $p a_charge] 1e3] [f %.2f $total 1e3]]
    }
    lappend o [table [list cell corner "$q rise_power fJ" "$q fall_power fJ" "$ck fall_power fJ" \
        "$kit_cell fJ" "$kit_cell $ia charge fJ" "energy per count fJ"] $rows] ""
    set ld [format %.1f [expr {$el * 1e3}]]
    lappend o "Energy per count: one clock cycle of a bit, which switches $q once, up or down. For\
        $cell and $kit_ff: the mean of $q's rise_power and fall_power related to the clock at a\
        clock slew of $es ns and the smallest load of the grid, $ld fF, plus the clock pin's\
        fall_power at $es ns (the falling clock switches no output), the mean over the two states\
        of a counting bit ($q = 0 and $q = 1, the data input at !$q, the clear off): the\
        internal_power group whose when holds in each, or the one group where none has a when;\
        read as pJ. The clock pin's rise_power (a rising clock that leaves $kq as it is) is not\
        counted: each rising clock of a counting bit switches $q. The pair adds what\
        $cell holds inside, its $qn stage: $kit_cell's $ia -> $iy, the mean of its fall_power ($kq\
        rising) and rise_power ($kq falling) at the transition of $kq of the clock table above and\
        $ld fF on $iy; and the charge of $ia, its capacitance x VDD^2 on each rising $kq, half that\
        per count. The load's C V^2 is in none of these tables. Supplies: $cell's energy is V x\
        charge of [join $sup {, }] (the clk jobs); the kit's of [join $kitpins { and }]." ""
    lappend o "## Operating condition" ""
    set conds {}
    foreach pr [lsort -index 0 [supply_pairs $def $net "cells/$cell/$cell.cdl"]] {
        lassign $pr s b m
        if {[body_of $m] eq "NWell"} {
            lappend conds [format "%s <= %s + %.1f V: the %s sources on %s sit in an NWell on %s;\
                %s above an unpowered %s forward-biases them and back-powers %s." $s $b $margin $m $s $b $s $b $b]
        } else {
            lappend conds [format "%s is not taken below %s: the %s sources on %s sit in the\
                substrate on %s, and %s below %s forward-biases them (the specification states no\
                margin for this one)." $s $b $m $s $b $s $b]
        }
    }
    if {![llength $conds]} { error "datasheet: cells/$cell/$cell.cdl: no supply sources a device" }
    lappend o "At all times, at power-up too: [join $conds { }] (SERAC architecture, section 4; SERAC\
        design review, section \"Review of the issues for plan step 4\", finding T5.) The supplies of\
        each condition: the cell's netlist." ""
    lappend o "## Sources" ""
    lappend o [table {source file "what this page reads"} [list \
        [list "the cell's definition" "cells/$cell/cell.tcl" "kind ff, pins and directions, clock,\
            clear and outputs, sites"] \
        [list "the cell's netlist" "cells/$cell/$cell.cdl" "devices, their sizes and terminals"] \
        [list "the cell's Liberty" "build/lib/CORNER/$cell.lib (committed as lib/CORNER/$cell.lib),\
            written by `make lib` through char/libff.tcl from the jobs of char/seq.tcl (leak, clk1\
            to clk7, clr1 to clr7, recovery, removal, mpw_clk_high, mpw_clk_low, mpw_clear) on\
            build/extracted/$cell.spice, the netlist of `signoff extract`" "function, area, delay,\
            transition, constraints, energy, leakage, pin capacitance"] \
        [list "the kit's Liberty" "\$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_CORNER.lib,\
            cells $kit_ff and $kit_cell" "the same figures of the pair"] \
        [list "the kit's netlist" "\$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl" \
            "the pins of $kit_ff and $kit_cell"]]]
    return [join $o \n]\n
}

proc datasheet::generate_ff {root cell outdir def} {
    variable kit_ff
    variable kit_cell
    set md [file join $outdir $cell.md]
    set net [read_cdl [file join $root cells $cell $cell.cdl] $cell 1]
    set ports [dict get $def ports]
    if {[dict get $net pins] ne $ports} {
        error "datasheet: cells/$cell/$cell.cdl: $cell has pins [dict get $net pins], not the\
            cell definition's $ports"
    }
    foreach key {clock clear ff pins sites} {
        if {![dict exists $def $key]} { error "datasheet: cells/$cell/cell.tcl has no '$key'" }
    }
    set data [dict create]
    foreach corner [setup::corners] {
        set c [ff_corner $root $cell $corner]
        set r [dict get $c lib roles]
        set ff [dict get $def ff]
        foreach {key want} [list clock [dict get $def clock] clear [dict get $def clear] \
                q [dict get $ff IQ] qn [dict get $ff IQN] next_state [dict get $ff next_state]] {
            if {[dict get $r $key] ne $want} {
                error "datasheet: build/lib/$corner/$cell.lib: $key '[dict get $r $key]' is not that of\
                    cells/$cell/cell.tcl, '$want'"
            }
        }
        if {[dict get $r next_state] ne "IQN"} {
            error "datasheet: build/lib/$corner/$cell.lib: next_state '[dict get $r next_state]': only a\
                toggle bit (next_state IQN) has its kit pair here"
        }
        if {[dict get $r clear_low]} {
            error "datasheet: build/lib/$corner/$cell.lib: the clear is active low; cells/$cell/cell.tcl\
                names clear [dict get $def clear]"
        }
        dict set data $corner $c
    }
    foreach {src key} {lib area dff area inv area} {
        set vals [lsort -unique [lmap k [dict keys $data] {dict get $data $k $src $key}]]
        if {[llength $vals] != 1} { error "datasheet: the $src Liberty files give $key $vals" }
    }
    # The kit's supplies: the pins of its two cells in its netlist that the Liberty does not name.
    set kitcdl [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
    set first [dict get $data [lindex [dict keys $data] 0]]
    set kitpins {}
    foreach kc [list $kit_ff $kit_cell] src {dff inv} {
        set named [dict get $first $src pins]
        foreach p [dict get [read_cdl $kitcdl $kc 0] pins] {
            if {$p ni $named} { lappend kitpins $p }
        }
    }
    set kitpins [lsort -unique $kitpins]
    if {![llength $kitpins]} { error "datasheet: $kitcdl: $kit_ff and $kit_cell have no supply pins" }
    set text [ff_markdown $cell $def $net $kitpins $data]
    file mkdir $outdir
    write $md $text
    return [list $md]
}

# ---------------------------------------------------------------------------------------------
# The hit latch (cell.tcl: kind latch) beside the kit's sg13g2_dlhrq_1, and the read-out driver
# (kind tristate) beside sg13g2_ebufn_2. Helpers shared by both first.

# The capacitance of pin PIN: {capacitance rise_capacitance fall_capacitance} (pF); capacitance
# must be there, the other two are "" where the Liberty leaves them out.
proc datasheet::caps {body pin cell path} {
    set b [pin $body $pin $cell $path]
    set out [list [attr $b capacitance "pin $pin" $path]]
    foreach k {rise_capacitance fall_capacitance} {
        set v [libread::simple $b $k "pin $pin" $path]
        lappend out [expr {$v eq "" ? "" : [number $v "pin $pin $k" $path]}]
    }
    return $out
}

# A capacitance for a table: fF with two decimals, or "-" for "".
proc datasheet::ff_cap {v} {
    if {$v eq ""} { return "-" }
    return [f %.2f $v 1e3]
}

# The leakage of a cell body: {{all PW} {WHEN PW} ...}.
proc datasheet::leakages {body cell path} {
    set out [list [list all [attr $body cell_leakage_power $cell $path]]]
    foreach g [libread::find $body group leakage_power] {
        set when [libread::simple [lindex $g 3] when leakage_power $path]
        if {$when eq ""} { error "datasheet: $path line [lindex $g 4]: leakage_power without when" }
        lappend out [list $when [attr [lindex $g 3] value "leakage_power" $path]]
    }
    return $out
}

# The one-index table NAME (rise_power or fall_power) of an input pin's own internal_power (no
# related_pin) in the state LEVELS (dict PIN 0|1): of the pin's own groups, the one whose when
# holds, or, where none holds, the one without when; a table without index (the kit's scalar
# template) is one value at every slew: dict index_1 {} rows {{VALUE}}. "" when the pin has no
# internal_power of its own.
proc datasheet::own_power {body pin name levels cell path} {
    set b [pin $body $pin $cell $path]
    set what "$cell pin $pin internal_power"
    set groups {}
    foreach g [libread::find $b group internal_power] {
        if {[libread::simple [lindex $g 3] related_pin $what $path] eq ""} { lappend groups $g }
    }
    if {![llength $groups]} { return "" }
    set held {}
    set plain {}
    foreach g $groups {
        set when [libread::simple [lindex $g 3] when $what $path]
        if {$when eq ""} {
            lappend plain $g
        } elseif {[holds $when $levels "$path: $what"]} {
            lappend held $g
        }
    }
    if {[llength $held] > 1} {
        error "datasheet: $path: $what: [llength $held] groups hold in the state $levels"
    }
    if {![llength $held] && [llength $plain] != 1} {
        error "datasheet: $path: $what: no group holds in the state $levels, and [llength $plain]\
            have no when"
    }
    set g [lindex [concat $held $plain] 0]
    set t [libread::unique_group [lindex $g 3] $name $what $path]
    if {$t eq ""} { error "datasheet: $path: $what has no $name in the state $levels" }
    if {![llength [libread::find [lindex $t 3] complex index_1]]} {
        set v [libread::find [lindex $t 3] complex values]
        set vals [expr {[llength $v] == 1 ? [libread::numbers [lindex $v 0 2] "$what $name" $path [lindex $t 4]] : {}}]
        if {[llength $vals] != 1} { error "datasheet: $path: $what $name has no index and not one value" }
        return [dict create index_1 {} index_2 {} rows [list $vals]]
    }
    return [libread::table $t "$what $name" $path index_1]
}

# The value of an own_power table at slew S; 0 for "".
proc datasheet::own_at {t s what} {
    if {$t eq ""} { return 0.0 }
    if {![llength [dict get $t index_1]]} { return [lindex [dict get $t rows] 0 0] }
    point $t $s "" $what ""
}

# The devices of a netlist (read_cdl) as text: "N: n1 MODEL1, n2 MODEL2"; with SIZES 1, each
# distinct W and L too.
proc datasheet::device_text {net sizes} {
    set devs [dict get $net devices]
    set models {}
    foreach dv $devs { dict incr models [dict get $dv model] }
    set t "[llength $devs]: [join [lmap {m n} [lsort -stride 2 $models] {string cat "$n $m"}] {, }]"
    if {$sizes} {
        set s [lsort -unique [lmap dv $devs {format "W %.2f um, L %.2f um" [dict get $dv w] [dict get $dv l]}]]
        append t "; [expr {[llength $s] == 1 ? "all [lindex $s 0]" : [join $s {; }]}]"
    }
    return $t
}

# What the cell's definition and netlist give both pages: the netlist (its pins must be the
# definition's ports) and the Pins table's rows for the supply pins ({PIN KIND ROLE} each).
proc datasheet::cell_net {root cell def} {
    foreach key {ports pins sites} {
        if {![dict exists $def $key]} { error "datasheet: cells/$cell/cell.tcl has no '$key'" }
    }
    set net [read_cdl [file join $root cells $cell $cell.cdl] $cell 1]
    if {[dict get $net pins] ne [dict get $def ports]} {
        error "datasheet: cells/$cell/$cell.cdl: $cell has pins [dict get $net pins], not the\
            cell definition's [dict get $def ports]"
    }
    return $net
}

proc datasheet::supply_rows {def net cell} {
    set use [supply_use $def $net]
    set rows {}
    dict for {pin kind} [dict get $def pins] {
        if {$kind ni {power ground}} { continue }
        set parts {}
        dict for {m n} [dict get $use $pin sd] { lappend parts "drain or source of $n $m" }
        set g [dict get $use $pin gate]
        if {$g} { lappend parts "gate of $g devices" }
        dict for {m n} [dict get $use $pin bulk] { lappend parts "body ([body_of $m]) of $n $m" }
        lappend rows [list $pin $kind [expr {[llength $parts] ? [join $parts {; }] : "no device terminal"}]]
    }
    return $rows
}

# The signal pins of DEF must be those of the Liberty body, with the same directions.
proc datasheet::same_pins {def body cell path} {
    set want {}
    dict for {pin kind} [dict get $def pins] {
        if {$kind in {input output}} { dict set want $pin $kind }
    }
    set got {}
    foreach p [libread::find $body group pin] {
        dict set got [lindex $p 2 0] [libread::simple [lindex $p 3] direction "pin [lindex $p 2]" $path]
    }
    if {[lsort -stride 2 $got] ne [lsort -stride 2 $want]} {
        error "datasheet: $path: $cell has the pins $got, and cells/$cell/cell.tcl $want"
    }
}

# The area row of a kit cell: {AREA SITES}; its area must be a whole number of sites.
proc datasheet::kit_sites {area} {
    variable site
    variable height
    set sarea [expr {$site * $height}]
    set n [expr {round($area / $sarea)}]
    if {abs($area - $n * $sarea) > 1e-3} {
        error "datasheet: the kit's area $area um2 is not a whole number of sites of [format %.4f $sarea] um2"
    }
    return $n
}

# The cell's area must be its sites' (cell.tcl).
proc datasheet::own_sites {area def} {
    variable site
    variable height
    set sarea [expr {$site * $height}]
    set sites [dict get $def sites]
    if {abs($area - $sites * $sarea) > 1e-3} {
        error "datasheet: the Liberty area $area um2 is not $sites sites of [format %.4f $sarea] um2\
            (the cell's definition)"
    }
    return $sites
}

# A value that must be the same in every corner's data: KEYS is a path into each corner's dict.
proc datasheet::once {data keys what} {
    set vals [lsort -unique [lmap k [dict keys $data] {dict get $data $k {*}$keys}]]
    if {[llength $vals] != 1} { error "datasheet: the Liberty files give $what $vals" }
    return [lindex $vals 0]
}

# ---------------------------------------------------------------------------------------------
# The hit latch.

# A latch of a Liberty file: dict vdd area leakage, roles (set and clear: the set and clear pins,
# set_low and clear_low: 1 for a pin active low, var1, q), and the tables set (the arc from the
# set pin), clear, mpw_set mpw_clear ({EDGE TABLE}), cap (per input pin), set_power, clear_power
# (Q's rise_power from the set pin, fall_power from the clear pin).
# SERAC's (kind serac) is a set-reset latch written as a latch with an enable: data_in "!C" (or "C")
# names the clear pin C (active high, or low), and enable is the set pin's asserted term or the
# clear's, "(!S) | C": the latch is open while either is asserted and takes the clear's negation,
# so the clear dominates (var1 L). Its set arc is the set pin's opening edge (falling_edge for an
# active-low set), its clear arc the combinational arc from C without when, its release (C
# released while S holds the set) the combinational arc from C with when "!S" (or "S"), and
# setup and hold ({EDGE TABLE}) those of C against S's closing edge (setup_rising and
# hold_rising for an active-low set).
# The kit's (kind kit: enable, data_in, clear): set is the arc from the enable (rising_edge), clear
# from the clear, mpw_set the enable's high pulse, data the data_in pin, and recovery and removal
# those of the clear against the enable's closing edge.
proc datasheet::read_latch {path cell kind} {
    lassign [lib_cell $path $cell] lib body
    set d [dict create vdd [attr $lib nom_voltage library $path] area [attr $body area $cell $path] \
        leakage [leakages $body $cell $path]]
    set latches [libread::find $body group latch]
    if {[llength $latches] != 1} { error "datasheet: $path: $cell has [llength $latches] latch groups" }
    set lb [lindex $latches 0 3]
    set r [dict create]
    set keys [expr {$kind eq "serac" ? {enable data_in} : {clear enable data_in}}]
    foreach key $keys {
        set v [libread::simple $lb $key "$cell latch" $path]
        if {$v eq ""} { error "datasheet: $path: $cell latch has no $key" }
        dict set r $key $v
    }
    set roles [dict create]
    if {$kind eq "serac"} {
        foreach s $lb {
            if {[lindex $s 1] ni {enable data_in}} {
                error "datasheet: $path: $cell latch has '[lindex $s 1]'; SERAC's latch is read from\
                    enable and data_in alone"
            }
        }
        lassign [serac_latch_roles [dict get $r enable] [dict get $r data_in] "$path: $cell latch"] \
            set set_low clear clear_low
        dict set roles set $set
        dict set roles set_low $set_low
        dict set roles clear $clear
        dict set roles clear_low $clear_low
        dict set roles var1 L
        dict set roles enable [dict get $r enable]
        dict set roles data_in [dict get $r data_in]
    } else {
        foreach {key role} {enable set clear clear data_in data} {
            if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} [dict get $r $key] -> neg p]} {
                error "datasheet: $path: $cell latch $key '[dict get $r $key]' is not a pin or its negation"
            }
            dict set roles $role $p
            dict set roles ${role}_low [expr {$neg eq "!"}]
        }
        dict set roles var1 ""
    }
    dict set roles q ""
    foreach p [libread::find $body group pin] {
        if {[libread::simple [lindex $p 3] function "pin [lindex $p 2]" $path] eq "IQ"} {
            if {[dict get $roles q] ne ""} { error "datasheet: $path: $cell has two pins of function IQ" }
            dict set roles q [lindex $p 2 0]
        }
    }
    if {[dict get $roles q] eq ""} { error "datasheet: $path: $cell has no pin of function IQ" }
    dict set d roles $roles
    dict with roles {}
    set qb [pin $body $q $cell $path]
    set what "$cell pin $q"
    set type [expr {[dict get $roles set_low] ? "falling_edge" : "rising_edge"}]
    set t [pick $qb timing [list related_pin $set timing_type $type] $what $path]
    foreach k {cell_rise rise_transition} { dict set d set $k [tab $t $k "$what timing from $set" $path] }
    set match [expr {$kind eq "serac" ? [list related_pin $clear timing_type combinational when ""]
        : [list related_pin $clear timing_type clear]}]
    set t [pick $qb timing $match $what $path]
    foreach k {cell_fall fall_transition} { dict set d clear $k [tab $t $k "$what timing from $clear" $path] }
    # The closing edge of the set pin (the enable's), against which the clear's release is timed.
    set close [expr {[dict get $roles set_low] ? "rising" : "falling"}]
    if {$kind eq "serac"} {
        set when "[expr {[dict get $roles set_low] ? "!" : ""}]$set"
        set t [pick $qb timing [list related_pin $clear timing_type combinational when $when] $what $path]
        dict set d release_when $when
        foreach k {cell_rise rise_transition} {
            dict set d release $k [tab $t $k "$what timing from $clear (combinational)" $path]
        }
        set pairs [list setup_$close setup hold_$close hold]
    } else {
        set pairs [list recovery_$close setup removal_$close hold]
    }
    # The clear's release against the closing edge: SERAC's setup and hold, the kit's recovery and
    # removal; its edge is the clear's releasing one.
    set cb [pin $body $clear $cell $path]
    set rel [expr {[dict get $roles clear_low] ? "rise" : "fall"}]
    foreach {tt key} $pairs {
        set t [pick $cb timing [list related_pin $set timing_type $tt] "$cell pin $clear" $path]
        dict set d $key [constraint $lib $t $rel {index_1 index_2} "$cell pin $clear $tt" $path]
        dict set d ${key}_type $tt
    }
    set pw [pick $qb internal_power [list related_pin $set when ""] $what $path]
    dict set d set_power [tab $pw rise_power "$what internal_power from $set" $path]
    set pw [pick $qb internal_power [list related_pin $clear when ""] $what $path]
    dict set d clear_power [tab $pw fall_power "$what internal_power from $clear" $path]
    # Pulse widths: the asserting level of each pin, a high pulse for an active-high pin.
    foreach key {set clear} {
        set p [dict get $roles $key]
        set pb [pin $body $p $cell $path]
        set e [expr {[dict get $roles ${key}_low] ? "fall" : "rise"}]
        set t [pick $pb timing [list related_pin $p timing_type min_pulse_width] "$cell pin $p" $path]
        dict set d mpw_$key [constraint $lib $t $e index_1 "$cell pin $p min_pulse_width" $path]
    }
    set ins [list $set $clear]
    if {$kind ne "serac"} { lappend ins [dict get $roles data] }
    foreach p $ins { dict set d cap $p [caps $body $p $cell $path] }
    dict set d body $body
    return $d
}

# The set and clear pins of SERAC's latch from its enable and data_in (WHAT names them in an
# error): {SET SET_LOW CLEAR CLEAR_LOW}. data_in is the clear pin or its negation, "!C" for a clear
# active high; enable is two terms joined by |, each a pin or its negation, in parentheses or not:
# the clear's asserted level ("C" for an active-high clear) and the set's ("!S" for an active-low
# set), in either order.
proc datasheet::serac_latch_roles {enable data what} {
    set term {\s*(?:\(\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*\)|(!?)\s*([A-Za-z_][A-Za-z0-9_]*))\s*}
    if {![regexp {^\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $data -> dneg clear]} {
        error "datasheet: $what data_in '$data' is not a pin or its negation"
    }
    set clear_low [expr {$dneg eq ""}]
    if {![regexp "^${term}\\|${term}\$" $enable -> n1 p1 m1 q1 n2 p2 m2 q2]} {
        error "datasheet: $what enable '$enable' is not two terms joined by |, each a pin or its negation"
    }
    set terms [list [list "$n1$m1" "$p1$q1"] [list "$n2$m2" "$p2$q2"]]
    set set ""
    set seen 0
    foreach tm $terms {
        lassign $tm neg pin
        if {$pin eq $clear} {
            if {($neg eq "!") != $clear_low} {
                error "datasheet: $what enable '$enable' holds $clear at the level where data_in\
                    '$data' is 1: the clear does not open the latch"
            }
            incr seen
        } else {
            if {$set ne ""} { error "datasheet: $what enable '$enable' names two pins beside the clear" }
            set set $pin
            set set_low [expr {$neg eq "!"}]
        }
    }
    if {$seen != 1 || $set eq ""} {
        error "datasheet: $what enable '$enable' does not name the clear $clear and one set pin"
    }
    return [list $set $set_low $clear $clear_low]
}

# Everything of one corner for the latch: dict vdd lib kit.
proc datasheet::latch_corner {root cell corner} {
    variable kit_latch
    if {![info exists ::env(PDK_ROOT)]} { error "datasheet: PDK_ROOT is not set" }
    set vdd [dict get [setup::corner $corner] vdd]
    set libpath [file join $root build lib $corner $cell.lib]
    set lib [read_latch $libpath $cell serac]
    set kitpath [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
        sg13g2_stdcell_$corner.lib]
    set kit [read_latch $kitpath $kit_latch kit]
    foreach {d path} [list $lib $libpath $kit $kitpath] {
        if {abs([dict get $d vdd] - $vdd) > 1e-9} {
            error "datasheet: $path: nom_voltage [dict get $d vdd] V is not the corner's $vdd V"
        }
    }
    # The energy of one set-and-clear: SERAC's set pin asserted then released, then its clear;
    # the kit's enable high then low with its data at 1, then its clear.
    set e [dict create]
    foreach {src path} [list lib $libpath kit $kitpath] {
        set c [dict get [set $src] roles]
        set x [dict get [set $src] body]
        set name [expr {$src eq "lib" ? $cell : $kit_latch}]
        set on [dict create]
        set off [dict create]
        dict set on [dict get $c q] 1
        dict set off [dict get $c q] 0
        if {$src eq "kit"} {
            dict set on [dict get $c data] 1
            dict set off [dict get $c data] 1
        }
        # After the set: the clear off, the set pin released (levels of the other pins).
        dict set on [dict get $c clear] [dict get $c clear_low]
        dict set off [dict get $c set] [dict get $c set_low]
        set rel_set [expr {[dict get $c set_low] ? "rise_power" : "fall_power"}]
        set rel_clear [expr {[dict get $c clear_low] ? "rise_power" : "fall_power"}]
        dict set e $src set_release [own_power $x [dict get $c set] $rel_set $on $name $path]
        dict set e $src clear_release [own_power $x [dict get $c clear] $rel_clear $off $name $path]
        dict set e $src set_edge $rel_set
        dict set e $src clear_edge $rel_clear
    }
    return [dict create vdd $vdd lib $lib kit $kit energy $e]
}

# The energy terms of one set-and-clear at the energy point (pJ): {SET SET_RELEASE CLEAR
# CLEAR_RELEASE TOTAL}; a release term is "" where the pin has no internal_power of its own.
proc datasheet::set_clear_energy {c src} {
    variable ff_energy
    lassign $ff_energy s load
    set d [dict get $c $src]
    set e [dict get $c energy $src]
    set a [point [dict get $d set_power] $s $load "$src set rise_power" ""]
    set b [point [dict get $d clear_power] $s $load "$src clear fall_power" ""]
    set out [list $a]
    set total [expr {$a + $b}]
    foreach key {set_release clear_release} {
        set t [dict get $e $key]
        if {$t eq ""} {
            lappend out ""
        } else {
            set v [own_at $t $s "$src $key"]
            lappend out $v
            set total [expr {$total + $v}]
        }
        if {$key eq "set_release"} { lappend out $b }
    }
    lappend out $total
    return $out
}

proc datasheet::latch_markdown {cell def net kitnet data} {
    variable kit_latch
    variable ff_point
    variable ff_energy
    variable site
    set corners [dict keys $data]
    set first [dict get $data [lindex $corners 0]]
    set r [dict get $first lib roles]
    set k [dict get $first kit roles]
    set hs [dict get $r set]
    set rc [dict get $r clear]
    set q [dict get $r q]
    set kg [dict get $k set]
    set kr [dict get $k clear]
    set kd [dict get $k data]
    set kq [dict get $k q]
    set kitn "$kit_latch (kit)"
    set active {high low}
    lassign $ff_point ps pl
    lassign $ff_energy es el
    set pt [format "%s ns, %.1f fF" $ps [expr {$pl * 1e3}]]
    set dom [expr {[dict get $r var1] eq "L" ? "clear" : "preset"}]
    set o [list "# $cell: hit latch (set-reset latch, $dom dominant)"]
    lappend o "Generated by char/datasheet.tcl; do not edit. Each source is named once, in section\
        Sources; CORNER stands for each corner of the tables. The kit's counterpart is $kit_latch\
        (SERAC architecture, section 3)." ""
    lappend o "## Function" ""
    set setlvl [expr {[dict get $r set_low] ? "low" : "high"}]
    set clrlvl [expr {[dict get $r clear_low] ? "low" : "high"}]
    set setoff [expr {[dict get $r set_low] ? "rises" : "falls"}]
    set clroff [expr {[dict get $r clear_low] ? "rises" : "falls"}]
    set hsclose [expr {[dict get $r set_low] ? "rises" : "falls"}]
    lappend o "$hs $setlvl sets $q; $rc $clrlvl clears $q; with both asserted $q =\
        [expr {$dom eq "clear" ? 0 : 1}] (the $dom dominates); with neither, $q holds. When $rc\
        $clroff while $hs is still $setlvl, $q rises. The cell's Liberty: latch (IQ, IQN) with enable\
        \"[dict get $r enable]\" and data_in \"[dict get $r data_in]\": the latch is open while $hs\
        is $setlvl or $rc $clrlvl and takes $q from data_in, the same function; $rc is its data pin,\
        and $hs $hsclose to close it. $q = IQ." ""
    lappend o "$kit_latch is a gated D latch with reset: latch (IQ, IQN) with enable\
        \"[expr {[dict get $k set_low] ? "!" : ""}]$kg\", data_in \"$kd\" and clear\
        \"[expr {[dict get $k clear_low] ? "!" : ""}]$kr\"; $kq = IQ. With $kd held at 1 it does\
        the hit latch's job: $kg [expr {[dict get $k set_low] ? "low" : "high"}] sets $kq, $kr\
        [expr {[dict get $k clear_low] ? "low" : "high"}] clears it. So its arcs stand beside\
        SERAC's: $kg -> $kq (rising_edge, $kq rising with $kd = 1) beside $hs -> $q\
        ([expr {[dict get $r set_low] ? "falling_edge" : "rising_edge"}], the set); $kr -> $kq (clear)\
        beside $rc -> $q (combinational, the clear through the open latch). $cell's third arc, $rc ->\
        $q with when \"[dict get $first lib release_when]\" ($rc released while $hs holds the set: $q\
        rises), has no counterpart: $kit_latch's $kr has a clear arc alone. The race of $rc's release\
        against $hs closing the latch is $cell's setup and hold; $kit_latch's counterpart is\
        the recovery and removal of $kr against $kg closing its latch." ""
    lappend o "## Pins" ""
    set rows {}
    dict for {pin kind} [dict get $def pins] {
        if {$pin eq $hs} {
            lappend rows [list $pin $kind "set (in the Liberty's enable: opens the latch), active $setlvl"]
        } elseif {$pin eq $rc} {
            lappend rows [list $pin $kind "clear (the Liberty's data_in, and in its enable), active $clrlvl, dominant"]
        } elseif {$pin eq $q} {
            lappend rows [list $pin $kind "IQ"]
        } elseif {$kind ni {power ground}} {
            error "datasheet: cells/$cell/cell.tcl: pin $pin ($kind) has no role"
        }
    }
    lappend o [table {pin direction role} [concat $rows [supply_rows $def $net $cell]]] ""
    lappend o "Directions: the cell's definition. Roles: the cell's Liberty. Supply terminals: the\
        cell's netlist, device by device." ""
    lappend o "## Area and devices" ""
    set area [dict get $first lib area]
    set sites [own_sites $area $def]
    set karea [dict get $first kit area]
    set ksites [kit_sites $karea]
    lappend o [table {cell "area um2" sites "width um" devices} [list \
        [list $cell [f %.4f $area 1] $sites [format %.2f [expr {$sites * $site}]] [device_text $net 1]] \
        [list $kitn [f %.4f $karea 1] $ksites [format %.2f [expr {$ksites * $site}]] [device_text $kitnet 0]]]] ""
    lappend o [format "Area: each cell's Liberty (the same at both corners); %s is %.3f of %s's area\
        (%d of %d sites); the goal is at most 0.6 (SERAC architecture, section 12). Sites: the\
        cell's definition; the kit's are its area over one site's, %.2f um x 3.78 um. Devices: each\
        cell's netlist." $cell [expr {$area / $karea}] $kit_latch $sites $ksites $site] ""
    lappend o "## Set and clear" ""
    set rows {}
    foreach kk $corners {
        set c [dict get $data $kk]
        foreach {name arc src key d t} [list \
                $cell "$hs -> $q (set, $q rises)" lib set cell_rise rise_transition \
                $kitn "$kg -> $kq ($kd = 1, $kq rises)" kit set cell_rise rise_transition \
                $cell "$rc -> $q (clear, $q falls)" lib clear cell_fall fall_transition \
                $kitn "$kr -> $kq (clear, $kq falls)" kit clear cell_fall fall_transition \
                $cell "$rc -> $q (released, $hs $setlvl: $q rises)" lib release cell_rise rise_transition] {
            lappend rows [list $name $arc $kk [f %.1f [point [dict get $c $src $key $d] $ps $pl "$name $arc" ""] 1e3] \
                [f %.1f [point [dict get $c $src $key $t] $ps $pl "$name $arc" ""] 1e3]]
        }
    }
    lappend o [table {cell arc corner "delay ps" "transition ps"} $rows] ""
    lappend o "At $pt: the input's slew and the load on the output, the library's stated point.\
        Each cell's Liberty: cell_rise and rise_transition of the set arcs (timing types\
        [expr {[dict get $r set_low] ? "falling_edge" : "rising_edge"}] and rising_edge) and of\
        $cell's combinational arc with when, cell_fall and fall_transition of the clear arcs ($cell's\
        combinational arc without when, $kit_latch's clear)." ""
    lappend o "## Setup and hold" ""
    set rows {}
    set close [expr {[dict get $r set_low] ? "rises" : "falls"}]
    set kclose [expr {[dict get $k set_low] ? "rises" : "falls"}]
    foreach kk $corners {
        set c [dict get $data $kk]
        foreach key {setup hold} {
            lassign [dict get $c lib $key] se st
            lassign [dict get $c kit $key] ke kt
            foreach x [dict get $st index_1] {
                foreach y [dict get $st index_2] {
                    set kx [nearest [dict get $kt index_1] $x]
                    set ky [nearest [dict get $kt index_2] $y]
                    lappend rows [list [dict get $c lib ${key}_type] $kk "$rc ${se}s, $x; $hs $close $y" \
                        [f %.1f [point $st $x $y $key ""] 1e3] [dict get $c kit ${key}_type] \
                        "$kr ${ke}s, $kx; $kg $kclose $ky" [f %.1f [point $kt $kx $ky $key ""] 1e3]]
                }
            }
        }
    }
    lappend o [table [list "$cell: constraint" corner "$cell: pin, edge, slew ns; closing edge, slew ns" \
        "$cell ps" "$kit_latch: constraint" "$kit_latch: pin, edge, slew ns; closing edge, slew ns" \
        "$kit_latch ps"] $rows] ""
    lappend o "Each cell's Liberty, index_1 the releasing pin's slew and index_2 the closing pin's, as\
        both libraries' templates declare. $rc released at least the setup before $hs $close sets\
        $q; released at least the hold after it, $q stays 0 (a negative hold: that long before).\
        $kit_latch: the recovery and removal of $kr's release against $kg's closing edge. $kit_latch\
        is read at the point of its index nearest to each point of $cell's (of two equally near, the\
        smaller)." ""
    lappend o "## Pulse widths" ""
    set rows {}
    foreach kk $corners {
        set c [dict get $data $kk]
        foreach key {set clear} {
            lassign [dict get $c lib mpw_$key] se st
            lassign [dict get $c kit mpw_$key] ke kt
            set sp [dict get $r $key]
            set kp [dict get $k $key]
            foreach x [dict get $st index_1] {
                set kx [nearest [dict get $kt index_1] $x]
                lappend rows [list $kk "$sp [expr {$se eq "rise" ? "high" : "low"}], $x" \
                    [f %.1f [point $st $x "" $key ""] 1e3] \
                    "$kp [expr {$ke eq "rise" ? "high" : "low"}], $kx" [f %.1f [point $kt $kx "" $key ""] 1e3]]
            }
        }
    }
    lappend o [table [list corner "$cell: pin, pulse, slew ns" "$cell ps" "$kit_latch: pin, pulse,\
        slew ns" "$kit_latch ps"] $rows] ""
    lappend o "Each cell's Liberty: min_pulse_width of each pin at its asserting level (rise_constraint\
        for a high pulse, fall_constraint for a low one). $kit_latch is read at the point of its index\
        nearest to each point of $cell's (of two equally near, the smaller)." ""
    lappend o "## Pin capacitance" ""
    set rows {}
    foreach kk $corners {
        set c [dict get $data $kk]
        foreach {name src} [list $cell lib $kitn kit] {
            dict for {pn v} [dict get $c $src cap] {
                lappend rows [list $name $pn $kk {*}[lmap x $v {ff_cap $x}]]
            }
        }
    }
    lappend o [table {cell pin corner "capacitance fF" "rise_capacitance fF" "fall_capacitance fF"} $rows] ""
    lappend o "Each cell's Liberty; - where it gives none." ""
    lappend o "## Leakage" ""
    set rows {}
    foreach kk $corners {
        set c [dict get $data $kk]
        foreach s [dict get $c lib leakage] {
            lassign $s when v
            lappend rows [list $cell $kk [expr {$when eq "all" ? "cell_leakage_power" : "when $when"}] [f %.1f $v 1]]
        }
        lappend rows [list $kitn $kk cell_leakage_power [f %.1f [lindex [dict get $c kit leakage] 0 1] 1]]
    }
    lappend o [table {cell corner state "leakage pW"} $rows] ""
    lappend o "Each cell's Liberty: cell_leakage_power and each leakage_power group of $cell;\
        cell_leakage_power of $kit_latch." ""
    lappend o "## Energy per set and clear" ""
    set rows {}
    set e [dict get $first energy]
    foreach kk $corners {
        set c [dict get $data $kk]
        foreach {name src} [list $cell lib $kitn kit] {
            lappend rows [list $name $kk {*}[lmap v [set_clear_energy $c $src] {
                if {$v eq ""} { string cat - } else { f %.2f $v 1e3 }}]]
        }
    }
    set sr [dict get $e lib set_edge]
    set cr [dict get $e lib clear_edge]
    set ksr [dict get $e kit set_edge]
    set kcr [dict get $e kit clear_edge]
    lappend o [table [list cell corner "set: $q rise_power fJ" "set released: pin's own fJ" \
        "clear: $q fall_power fJ" "clear released: pin's own fJ" "energy fJ"] $rows] ""
    set none {}
    foreach {src name pin} [list lib $cell $hs lib $cell $rc kit $kit_latch $kg kit $kit_latch $kr] {
        set key [expr {$pin in [list $hs $kg] ? "set_release" : "clear_release"}]
        if {[dict get $e $src $key] eq ""} { lappend none "$name's $pin" }
    }
    set ld [format %.1f [expr {$el * 1e3}]]
    lappend o "One set and one clear: the set pin asserted ($q rises) and released, then the clear\
        asserted ($q falls) and released. For $cell: $q's rise_power related to $hs and fall_power\
        related to $rc at a slew of $es ns and the smallest load of the grid, $ld fF; and each pin's\
        own internal_power of its release ($hs $sr, $rc $cr) at $es ns, which switches no output.\
        For $kit_latch, with $kd at 1: $kq's rise_power related to $kg and fall_power related to\
        $kr at the same point, $kg's own $ksr and $kr's own $kcr. An own internal_power group is the\
        one whose when holds in that state (the other pins as they are then), or the one without when\
        where none holds. Read as pJ. The load's C V^2 is in none of these tables.[expr {[llength $none]
        ? " A dash marks a release whose pin has no internal_power of its own in the Liberty\
        ([join $none {, }]): it counts 0 in the sum." : ""}]" ""
    return [closing $o $cell $def $net latch $kit_latch "function, area, delay, transition, setup and\
        hold (the kit's recovery and removal), pulse widths, energy, leakage, pin capacitance"]
}

# The closing sections of a latch's or a tri-state driver's page, after the lines O: the operating
# condition (where the netlist puts devices of one supply on another's body) and the sources.
# Returns the page's text.
proc datasheet::closing {o cell def net kind kit figures} {
    set conds {}
    foreach pr [lsort -index 0 [supply_pairs $def $net "cells/$cell/$cell.cdl"]] {
        lassign $pr s b m
        lappend conds "$s and $b: the $m sources on $s sit in the [body_of $m] on $b"
    }
    if {[llength $conds]} {
        lappend o "## Operating condition" ""
        lappend o "Supplies whose devices sit on another supply's body: [join $conds {; }] (the\
            cell's netlist; SERAC architecture, section 4)." ""
    }
    lappend o "## Sources" ""
    lappend o [table {source file "what this page reads"} [list \
        [list "the cell's definition" "cells/$cell/cell.tcl" "kind $kind, pins and directions, sites"] \
        [list "the cell's netlist" "cells/$cell/$cell.cdl" "devices, their sizes and terminals"] \
        [list "the cell's Liberty" "build/lib/CORNER/$cell.lib (committed as lib/CORNER/$cell.lib),\
            written by `make lib` on build/extracted/$cell.spice, the netlist of `signoff extract`" \
            $figures] \
        [list "the kit's Liberty" "\$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_CORNER.lib,\
            cell $kit" "the same figures of $kit"] \
        [list "the kit's netlist" "\$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl" \
            "the devices of $kit"]]]
    return [join $o \n]\n
}

proc datasheet::generate_latch {root cell outdir def} {
    variable kit_latch
    set net [cell_net $root $cell $def]
    set data [dict create]
    foreach corner [setup::corners] {
        set c [latch_corner $root $cell $corner]
        set path "build/lib/$corner/$cell.lib"
        same_pins $def [dict get $c lib body] $cell $path
        set r [dict get $c lib roles]
        if {[dict get $r var1] ni {L H}} {
            error "datasheet: $path: clear_preset_var1 '[dict get $r var1]' is neither L nor H"
        }
        foreach {key want} [list set input clear input q output] {
            set p [dict get $r $key]
            if {![dict exists $def pins $p] || [dict get $def pins $p] ne $want} {
                error "datasheet: $path: the latch's $key pin $p is not an $want of cells/$cell/cell.tcl"
            }
        }
        dict set data $corner $c
    }
    foreach src {lib kit} {
        once $data [list $src area] "$src area"
        once $data [list $src roles] "$src latch roles"
    }
    set kitcdl [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
    set kitnet [read_cdl $kitcdl $kit_latch 1]
    file mkdir $outdir
    write [file join $outdir $cell.md] [latch_markdown $cell $def $net $kitnet $data]
    return [list [file join $outdir $cell.md]]
}

# ---------------------------------------------------------------------------------------------
# The read-out driver.

# A three-state buffer of a Liberty file: dict vdd area leakage, roles (a, en, z, en_low: 1 when
# three_state is the enable pin itself, so that the output floats while it is high; function,
# three_state), zcap (Z's capacitance with the driver off), cap (per input pin), and the tables
# data (cell_rise cell_fall rise_transition fall_transition rise_power fall_power, from A), enable
# (the same four delay tables), disable (cell_rise cell_fall), en_power (rise_power fall_power).
proc datasheet::read_tbuf {path cell} {
    lassign [lib_cell $path $cell] lib body
    set d [dict create vdd [attr $lib nom_voltage library $path] area [attr $body area $cell $path] \
        leakage [leakages $body $cell $path]]
    set outs {}
    set ins {}
    foreach p [libread::find $body group pin] {
        set dir [libread::simple [lindex $p 3] direction "pin [lindex $p 2]" $path]
        if {$dir eq "output"} { lappend outs [lindex $p 2 0] } elseif {$dir eq "input"} { lappend ins [lindex $p 2 0] }
    }
    if {[llength $outs] != 1 || [llength $ins] != 2} {
        error "datasheet: $path: $cell has [llength $ins] inputs and [llength $outs] outputs, not 2 and 1"
    }
    set z [lindex $outs 0]
    set zb [pin $body $z $cell $path]
    set fn [libread::simple $zb function "pin $z" $path]
    set ts [libread::simple $zb three_state "pin $z" $path]
    if {$ts eq ""} { error "datasheet: $path: $cell pin $z has no three_state" }
    set fnp [string map {( "" ) "" " " ""} $fn]
    set tsp [string map {( "" ) "" " " ""} $ts]
    if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $tsp -> neg en] || $en ni $ins} {
        error "datasheet: $path: $cell pin $z three_state '$ts' is not an input or its negation"
    }
    set a [lindex [lsearch -all -inline -not -exact $ins $en] 0]
    if {$fnp ne $a} { error "datasheet: $path: $cell pin $z has function '$fn', not $a" }
    dict set d roles [dict create a $a en $en z $z en_low [expr {$neg eq ""}] function $fn three_state $ts]
    dict set d zcap [caps $body $z $cell $path]
    foreach p [list $a $en] { dict set d cap $p [caps $body $p $cell $path] }
    set what "$cell pin $z"
    set t [pick $zb timing [list related_pin $a] $what $path]
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        dict set d data $k [tab $t $k "$what timing from $a" $path]
    }
    set t [pick $zb timing [list related_pin $en timing_type three_state_enable] $what $path]
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        dict set d enable $k [tab $t $k "$what three_state_enable" $path]
    }
    set t [pick $zb timing [list related_pin $en timing_type three_state_disable] $what $path]
    foreach k {cell_rise cell_fall} {
        dict set d disable $k [tab $t $k "$what three_state_disable" $path]
    }
    set pw [pick $zb internal_power [list related_pin $a when ""] $what $path]
    foreach k {rise_power fall_power} { dict set d data $k [tab $pw $k "$what internal_power from $a" $path] }
    set pw [pick $zb internal_power [list related_pin $en when ""] $what $path]
    foreach k {rise_power fall_power} { dict set d en_power $k [tab $pw $k "$what internal_power from $en" $path] }
    return $d
}

# The kit's load on a table: Z's rise_capacitance for a table of Z rising (cell_rise,
# rise_transition, rise_power), fall_capacitance for one of Z falling. The table's index_2 must
# start at the grid's first load plus it.
proc datasheet::kit_offset {kit name t what} {
    set c [dict get $kit zcap]
    set cz [expr {[string match *rise* $name] ? [lindex $c 1] : [lindex $c 2]}]
    if {$cz eq ""} { error "datasheet: $what: the kit's Z has no [expr {[string match *rise* $name] ? "rise" : "fall"}]_capacitance" }
    set first [lindex [setup::index_2] 0]
    set got [lindex [dict get $t index_2] 0]
    if {abs($got - ($first + $cz)) > 1e-6} {
        error "datasheet: $what $name: index_2 starts at $got pF, not at $first pF + Z's $cz pF"
    }
    return $cz
}

# SERAC's table T of NAME at (S, L) and the kit's KT at the same slew and the same load outside
# the cell: {SERAC KIT}.
proc datasheet::pair_at {t kt name kit s l what} {
    set cz [kit_offset $kit $name $kt "the kit's $what"]
    list [point $t $s $l "$what $name" ""] [lookup $kt $s [expr {$l + $cz}] "the kit's $what $name"]
}

proc datasheet::tbuf_corner {root cell corner} {
    variable kit_tbuf
    if {![info exists ::env(PDK_ROOT)]} { error "datasheet: PDK_ROOT is not set" }
    set vdd [dict get [setup::corner $corner] vdd]
    set libpath [file join $root build lib $corner $cell.lib]
    set lib [read_tbuf $libpath $cell]
    set kitpath [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
        sg13g2_stdcell_$corner.lib]
    set kit [read_tbuf $kitpath $kit_tbuf]
    foreach {d path} [list $lib $libpath $kit $kitpath] {
        if {abs([dict get $d vdd] - $vdd) > 1e-9} {
            error "datasheet: $path: nom_voltage [dict get $d vdd] V is not the corner's $vdd V"
        }
    }
    lassign [lib_cell $libpath $cell] - body
    return [dict create vdd $vdd lib $lib kit $kit body $body]
}

proc datasheet::tbuf_markdown {cell def net kitnet data} {
    variable kit_tbuf
    variable points
    variable site
    set corners [dict keys $data]
    set first [dict get $data [lindex $corners 0]]
    set r [dict get $first lib roles]
    set k [dict get $first kit roles]
    set a [dict get $r a]
    set en [dict get $r en]
    set z [dict get $r z]
    set ka [dict get $k a]
    set ken [dict get $k en]
    set kz [dict get $k z]
    set kitn "$kit_tbuf (kit)"
    set lvl {high low}
    set on [lindex $lvl [dict get $r en_low]]
    set kon [lindex $lvl [dict get $k en_low]]
    set o [list "# $cell: tri-state read-out driver"]
    lappend o "Generated by char/datasheet.tcl; do not edit. Each source is named once, in section\
        Sources; CORNER stands for each corner of the tables. The kit's counterpart is $kit_tbuf\
        (SERAC architecture, section 3)." ""
    lappend o "## Function" ""
    lappend o "$z = $a while $en is $on; $z floats (high impedance) while $en is\
        [lindex $lvl [expr {![dict get $r en_low]}]]. The cell's Liberty: pin $z with function\
        \"[dict get $r function]\" and three_state \"[dict get $r three_state]\" (the condition under which\
        $z floats). $kit_tbuf: function \"[dict get $k function]\", three_state\
        \"[dict get $k three_state]\": $kz = $ka while $ken is $kon. $en stands beside $ken: $en\
        [expr {[dict get $r en_low] ? "falling" : "rising"}] enables $z as $ken\
        [expr {[dict get $k en_low] ? "falling" : "rising"}] enables $kz." ""
    lappend o "## Pins" ""
    set rows {}
    dict for {pin kind} [dict get $def pins] {
        if {$pin eq $a} {
            lappend rows [list $pin $kind "data"]
        } elseif {$pin eq $en} {
            lappend rows [list $pin $kind "output enable, active $on"]
        } elseif {$pin eq $z} {
            lappend rows [list $pin $kind "three-state output"]
        } elseif {$kind ni {power ground}} {
            error "datasheet: cells/$cell/cell.tcl: pin $pin ($kind) has no role"
        }
    }
    lappend o [table {pin direction role} [concat $rows [supply_rows $def $net $cell]]] ""
    lappend o "Directions: the cell's definition. Roles: the cell's Liberty. Supply terminals: the\
        cell's netlist, device by device." ""
    lappend o "## Area and devices" ""
    set area [dict get $first lib area]
    set sites [own_sites $area $def]
    set karea [dict get $first kit area]
    set ksites [kit_sites $karea]
    lappend o [table {cell "area um2" sites "width um" devices} [list \
        [list $cell [f %.4f $area 1] $sites [format %.2f [expr {$sites * $site}]] [device_text $net 1]] \
        [list $kitn [f %.4f $karea 1] $ksites [format %.2f [expr {$ksites * $site}]] [device_text $kitnet 0]]]] ""
    lappend o [format "Area: each cell's Liberty (the same at both corners); %s is %.3f of %s's area\
        (%d of %d sites); the goal is no larger (SERAC architecture, section 12). Sites: the cell's\
        definition; the kit's are its area over one site's, %.2f um x 3.78 um. Devices: each cell's\
        netlist; W is each device's whole width." $cell [expr {$area / $karea}] $kit_tbuf $sites $ksites $site] ""
    lappend o "## The kit's load index" ""
    set rows {}
    foreach kk $corners {
        set c [dict get $first kit zcap]
        set kit [dict get $data $kk kit]
        lassign [dict get $kit zcap] -  cr cf
        foreach p $points {
            set l [lindex $p 1]
            lappend rows [list $kk [f %.1f $l 1e3] [f %.4f $cr 1e3] [f %.4f [expr {$l + $cr}] 1e3] \
                [f %.4f $cf 1e3] [f %.4f [expr {$l + $cf}] 1e3]]
        }
    }
    lappend o [table [list corner "load fF" "$kz rise_capacitance fF" "kit index_2, $kz rising, fF" \
        "$kz fall_capacitance fF" "kit index_2, $kz falling, fF"] $rows] ""
    lappend o "$kit_tbuf's tables carry a load index of their own: index_2 is the load outside the cell\
        plus $kz's own capacitance, its rise_capacitance in the tables of $kz rising (cell_rise,\
        rise_transition, rise_power) and its fall_capacitance in those of $kz falling; the page checks\
        that each index_2 starts at the grid's first load, [f %.1f [lindex [setup::index_2] 0] 1e3] fF,\
        plus that capacitance. $cell's index_2 is the load the characteriser puts on $z, its own\
        capacitance being in its extracted netlist. The two are compared at the same load outside the\
        cell, the load column: $cell's tables at that grid point, the kit's at the load plus its\
        $kz capacitance, read linearly on index_2 between its two neighbouring points (the kit's\
        loads past the first are the grid's doubled, so its grid positions hold twice the load and\
        do not compare). So both cells drive the same bus." ""
    lappend o "## $a to $z" ""
    set rows {}
    foreach kk $corners {
        set c [dict get $data $kk]
        foreach p $points {
            lassign $p s l
            set vals {}
            foreach key {cell_rise cell_fall rise_transition fall_transition} {
                lappend vals [pair_at [dict get $c lib data $key] [dict get $c kit data $key] $key [dict get $c kit] $s $l "$a -> $z"]
            }
            set er [pair_at [dict get $c lib data rise_power] [dict get $c kit data rise_power] rise_power [dict get $c kit] $s $l "$a -> $z"]
            set ef [pair_at [dict get $c lib data fall_power] [dict get $c kit data fall_power] fall_power [dict get $c kit] $s $l "$a -> $z"]
            foreach i {0 1} name [list $cell $kitn] {
                lappend rows [list $name $kk [f %.4f $s 1] [f %.1f $l 1e3] {*}[lmap v $vals {f %.1f [lindex $v $i] 1e3}] \
                    [f %.2f [expr {[lindex $er $i] + [lindex $ef $i]}] 1e3]]
            }
        }
    }
    lappend o [table {cell corner "slew ns" "load fF" "cell_rise ps" "cell_fall ps" "rise_transition ps"
        "fall_transition ps" "energy fJ"} $rows] ""
    lappend o "Each cell's Liberty: the combinational arc from $a (the kit's $ka), at the slew and load\
        columns as the section above reads them. Energy: rise_power + fall_power related to $a, read as pJ; the\
        load's C V^2 is in neither. Points: the grid's second slew with its second load, and the\
        library's stated point." ""
    lappend o "## $en to $z: enable and disable" ""
    set rows {}
    set ks [expr {[dict get $k en_low] ? "falls" : "rises"}]
    set kd [expr {[dict get $k en_low] ? "rises" : "falls"}]
    set ss [expr {[dict get $r en_low] ? "falls" : "rises"}]
    set sd [expr {[dict get $r en_low] ? "rises" : "falls"}]
    foreach kk $corners {
        set c [dict get $data $kk]
        foreach p $points {
            lassign $p s l
            set en_vals [lmap key {cell_rise cell_fall rise_transition fall_transition} {
                pair_at [dict get $c lib enable $key] [dict get $c kit enable $key] $key [dict get $c kit] $s $l "enable"}]
            set dis_vals [lmap key {cell_rise cell_fall} {
                pair_at [dict get $c lib disable $key] [dict get $c kit disable $key] $key [dict get $c kit] $s $l "disable"}]
            set er [pair_at [dict get $c lib en_power rise_power] [dict get $c kit en_power rise_power] rise_power [dict get $c kit] $s $l "$en power"]
            set ef [pair_at [dict get $c lib en_power fall_power] [dict get $c kit en_power fall_power] fall_power [dict get $c kit] $s $l "$en power"]
            foreach i {0 1} name [list $cell $kitn] arc [list "$en $ss / $sd" "$ken $ks / $kd"] {
                lappend rows [list $name $arc $kk [f %.4f $s 1] [f %.1f $l 1e3] \
                    {*}[lmap v $en_vals {f %.1f [lindex $v $i] 1e3}] \
                    {*}[lmap v $dis_vals {f %.1f [lindex $v $i] 1e3}] \
                    [f %.2f [expr {[lindex $er $i] + [lindex $ef $i]}] 1e3]]
            }
        }
    }
    lappend o [table {cell "enable / disable edge" corner "slew ns" "load fF" "enable cell_rise (z to 1) ps"
        "enable cell_fall (z to 0) ps" "enable rise_transition ps" "enable fall_transition ps"
        "disable cell_rise (0 to z) ps" "disable cell_fall (1 to z) ps" "energy fJ"} $rows] ""
    lappend o "Each cell's Liberty: the timing groups three_state_enable and three_state_disable from\
        $en (the kit's $ken). An enable's cell_rise is $z leaving z for 1 and its cell_fall for 0; a disable's\
        cell_rise is $z leaving 0 for z and its cell_fall leaving 1, as OpenSTA's Liberty reader takes\
        them. $cell's disable group holds cell_rise and cell_fall alone; the kit's disable transitions\
        are not shown. Energy: rise_power + fall_power related to $en (the kit's $ken), read as pJ. Loads as\
        above." ""
    lappend o "## Pin capacitance" ""
    set rows {}
    foreach kk $corners {
        set c [dict get $data $kk]
        foreach {name src} [list $cell lib $kitn kit] {
            set rr [dict get $c $src roles]
            foreach pn [list [dict get $rr a] [dict get $rr en]] {
                lappend rows [list $name $pn $kk {*}[lmap x [dict get $c $src cap $pn] {ff_cap $x}]]
            }
            lappend rows [list $name "[dict get $rr z] (driver off)" $kk {*}[lmap x [dict get $c $src zcap] {ff_cap $x}]]
        }
    }
    lappend o [table {cell pin corner "capacitance fF" "rise_capacitance fF" "fall_capacitance fF"} $rows] ""
    lappend o "Each cell's Liberty; - where it gives none. $z's: the capacitance of the output with its\
        driver off, the load that a disabled driver puts on the bus." ""
    lappend o "## Leakage" ""
    set rows {}
    foreach kk $corners {
        set c [dict get $data $kk]
        foreach {name src} [list $cell lib $kitn kit] {
            foreach s [dict get $c $src leakage] {
                lassign $s when v
                lappend rows [list $name $kk [expr {$when eq "all" ? "cell_leakage_power" : "when $when"}] [f %.1f $v 1]]
            }
        }
    }
    lappend o [table {cell corner state "leakage pW"} $rows] ""
    lappend o "Each cell's Liberty: cell_leakage_power and each leakage_power group." ""
    return [closing $o $cell $def $net tristate $kit_tbuf "function, area, delay, transition, energy,\
        leakage, pin capacitance"]
}

proc datasheet::generate_tbuf {root cell outdir def} {
    variable kit_tbuf
    set net [cell_net $root $cell $def]
    set data [dict create]
    foreach corner [setup::corners] {
        set c [tbuf_corner $root $cell $corner]
        set path "build/lib/$corner/$cell.lib"
        same_pins $def [dict get $c body] $cell $path
        dict unset c body
        dict set data $corner $c
    }
    foreach src {lib kit} {
        once $data [list $src area] "$src area"
        once $data [list $src roles] "$src three-state roles"
    }
    set kitcdl [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
    set kitnet [read_cdl $kitcdl $kit_tbuf 1]
    file mkdir $outdir
    write [file join $outdir $cell.md] [tbuf_markdown $cell $def $net $kitnet $data]
    return [list [file join $outdir $cell.md]]
}

proc datasheet::write {path text} {
    set f [open $path.part w]
    fconfigure $f -translation lf -encoding utf-8
    puts -nonewline $f $text
    close $f
    file rename -force $path.part $path
}

proc datasheet::generate {root cell outdir} {
    set md [file join $outdir $cell.md]
    set svgpath [file join $outdir $cell.svg]
    file delete -force $md $svgpath
    set def [serac::cell_def $root $cell]
    if {[dict exists $def kind]} {
        switch -- [dict get $def kind] {
            ff { return [generate_ff $root $cell $outdir $def] }
            latch { return [generate_latch $root $cell $outdir $def] }
            tristate { return [generate_tbuf $root $cell $outdir $def] }
        }
    }
    if {![dict exists $def thresholds] || [dict get $def thresholds] ne "schmitt"} {
        error "datasheet: cells/$cell/cell.tcl: not a Schmitt cell (thresholds schmitt) nor a\
            cell of kind ff, latch or tristate"
    }
    set data [dict create]
    foreach corner [setup::corners] {
        set c [corner $root $cell $corner]
        set fn [dict get $c lib function]
        if {"Y = $fn" ne [dict get $def function]} {
            error "datasheet: build/lib/$corner/$cell.lib: function '$fn' is not that of\
                cells/$cell/cell.tcl, '[dict get $def function]'"
        }
        dict set data $corner $c
    }
    # The datasheet states these once: each must be the same at every corner.
    foreach {src key} {lib area kit area kit pct_rise kit pct_fall} {
        set vals [lsort -unique [lmap k [dict keys $data] {dict get $data $k $src $key}]]
        if {[llength $vals] != 1} { error "datasheet: the $src Liberty files give $key $vals" }
    }
    file mkdir $outdir
    write $svgpath [svg $cell $data]
    write $md [markdown $cell $def $data]
    return [list $md $svgpath]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh char/datasheet.tcl CELL OUTDIR"
        exit 1
    }
    if {[catch {datasheet::generate $datasheet::root {*}$::argv} msg]} {
        puts stderr "char/datasheet.tcl: error: $msg"
        exit 1
    }
}
