# datasheet.tcl: the datasheet of one SERAC cell, Markdown and SVG, from its Liberty files and the
# characteriser's DC sweeps (SERAC architecture, section 6). Plain tclsh; runs no simulation.
#
#   tclsh char/datasheet.tcl CELL OUTDIR   -> OUTDIR/CELL.md and OUTDIR/CELL.svg; exit 1 on an error
#   datasheet::generate ROOT CELL OUTDIR   -> the same for the project at ROOT (the unit tests)
#
# Reads cells/CELL/cell.tcl (serac::cell_def) and, at each corner of setup.tcl,
# build/lib/CORNER/CELL.lib, build/char/CELL/CORNER/dc/up.dat and down.dat, and the kit's
# $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_CORNER.lib (cell sg13g2_inv_1).
# Liberty files go through verilog::parse (the whole kit file, about 0.5 s each), sweeps through
# thresholds::read_data. A missing or garbled input fails and names the file; nothing has a
# default. VIH+ and VIH- are the Liberty's; the sweeps give the picture. Both outputs are deleted
# first and written only when all is
# read. They hold no date, no machine name and no absolute path, and every number has a fixed
# format, so two runs on the same inputs give the same bytes.

namespace eval datasheet {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable kit_cell sg13g2_inv_1
    # The stated grid points {slew ns, load pF}: the 2nd slew with the 2nd load, and the middle.
    variable points {{0.0966 0.0234} {0.3294 0.0648}}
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
source [file join $datasheet::here thresholds.tcl]
source [file join $datasheet::here verilog.tcl]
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
        set found [verilog::find $body complex $key]
        if {[llength $found] != 1} { error "datasheet: $path: $what has no single $key" }
        set vals [verilog::numbers [lindex $found 0 2] "$what $key" $path $line]
        set i [lsearch -exact -real $vals $want]
        if {$i < 0} { error "datasheet: $path: $what has no $key point $want" }
        lappend pos $i [llength $vals]
    }
    lassign $pos i n1 j n2
    set found [verilog::find $body complex values]
    if {[llength $found] != 1} { error "datasheet: $path: $what has no single values" }
    set rows [lindex $found 0 2]
    set row [verilog::numbers [list [lindex $rows $i]] "$what values" $path $line]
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
    set libs [verilog::find [verilog::parse $path] group library]
    if {[llength $libs] != 1} { error "datasheet: $path holds [llength $libs] library groups" }
    set lib [lindex $libs 0 3]
    set cells {}
    foreach g [verilog::find $lib group cell] {
        if {[lindex $g 2 0] eq $cell} { lappend cells [lindex $g 3] }
    }
    if {[llength $cells] != 1} { error "datasheet: $path holds [llength $cells] cells $cell" }
    set body [lindex $cells 0]
    set d [dict create]
    foreach {key name} {vdd nom_voltage pct_rise input_threshold_pct_rise
            pct_fall input_threshold_pct_fall} {
        dict set d $key [number [verilog::simple $lib $name $name $path] $name $path]
    }
    dict set d area [number [verilog::simple $body area area $path] area $path]
    set total [verilog::simple $body cell_leakage_power leakage $path]
    dict set d leakage [list [list all [number $total cell_leakage_power $path]]]
    foreach g [verilog::find $body group leakage_power] {
        set when [verilog::simple [lindex $g 3] when leakage_power $path]
        set v [verilog::simple [lindex $g 3] value leakage_power $path]
        if {$when eq ""} { error "datasheet: $path line [lindex $g 4]: leakage_power without when" }
        dict lappend d leakage [list $when [number $v "leakage_power value" $path]]
    }
    set outs {}
    set ins {}
    foreach p [verilog::find $body group pin] {
        set pb [lindex $p 3]
        set pin "pin [lindex $p 2]"
        switch -- [verilog::simple $pb direction $pin $path] {
            output { lappend outs $pb }
            input {
                lappend ins $pb
                dict set d cap [lmap k {capacitance rise_capacitance fall_capacitance} {
                    number [verilog::simple $pb $k $pin $path] "$pin $k" $path}]
            }
        }
    }
    if {[llength $outs] != 1 || [llength $ins] != 1} {
        error "datasheet: $path: $cell has [llength $ins] inputs and [llength $outs] outputs"
    }
    set out [lindex $outs 0]
    dict set d function [verilog::simple $out function function $path]
    foreach kind {timing internal_power} {
        set g [verilog::find $out group $kind]
        if {[llength $g] != 1} { error "datasheet: $path: $cell has [llength $g] $kind groups" }
        set group($kind) [lindex $g 0 3]
    }
    foreach point $points {
        foreach fig $figures {
            set kind [expr {[string match *power $fig] ? "internal_power" : "timing"}]
            set g [verilog::find $group($kind) group $fig]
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
    set deffile "cells/$cell/cell.tcl"
    set made "Liberty build/lib/CORNER/$cell.lib (committed as lib/CORNER/$cell.lib), written\
        by `make lib` (char/ row jobs on build/extracted/$cell.spice, the netlist of\
        `signoff extract`)"
    set kitlib "the kit's Liberty\
        \$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_CORNER.lib, cell $kit_cell"
    set dcjob "dc job (char/dc.sp): DC sweeps in 0.1 mV steps, build/char/$cell/CORNER/dc/up.dat\
        and down.dat"
    set o [list "# $cell: Schmitt trigger inverter, I1/I2 = [dict get $def ratio]"]
    lappend o "Generated by char/datasheet.tcl from the Liberty files and the characteriser's DC\
        sweeps; do not edit." ""
    lappend o "## Function, pins and area" ""
    lappend o "Function: Y = [dict get $first lib function] (Liberty function of pin Y). The cell\
        is a Schmitt trigger ($deffile: thresholds [dict get $def thresholds]): Y falls when A\
        rises through VIH+ and rises when A falls through VIH-. Feedback ratio I1/I2 =\
        [dict get $def ratio] ($deffile: ratio)." ""
    set caps [lmap k $corners {f %.2f [lindex [dict get $data $k lib cap] 0] 1e3}]
    set rows [lmap {pin dir} [dict get $def pins] {
        list $pin $dir {*}[expr {$dir eq "input" ? $caps : [lrepeat [llength $corners] -]}]}]
    lappend o [table [list pin direction {*}[lmap k $corners {string cat "capacitance fF, $k"}]] \
        $rows] ""
    lappend o "Pins and directions: $deffile. Capacitance: $made; it gives one for the input\
        only." ""
    set sites [dict get $def sites]
    lappend o [table {cell "area um2" width} [list \
        [list $cell [f %.4f [dict get $first lib area] 1] \
            [format "%d sites of %.2f um, %.2f um" $sites $site [expr {$sites * $site}]]] \
        [list "$kit_cell (kit)" [f %.4f [dict get $first kit area] 1] ""]]] ""
    lappend o "Area: the $made, and $kitlib. Sites: $deffile." ""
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
    lappend o "VIH+ and VIH-: input_threshold_pct_rise and input_threshold_pct_fall times VDD / 100,\
        from the $made; the $dcjob measured them. Loop: VIH+ - VIH-. Centre offset: (VIH+ +\
        VIH-) / 2 - VDD / 2." ""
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
    lappend o "$cell: the $made. $kit_cell: $kitlib, the same tables at the same grid points.\
        Energy: rise_power + fall_power, read as pJ. The kit's delays run from A at its\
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
    lappend o "Leakage: cell_leakage_power and each leakage_power group of the $made, and of\
        $kitlib. $cell's were measured by the dc job (char/dc.sp) at two operating points, the input\
        at 0 and at VDD." ""
    set rows {}
    foreach k $corners {
        foreach {name src} $who {
            lappend rows [list $name $k {*}[lmap v [dict get $data $k $src cap] {f %.2f $v 1e3}]]
        }
    }
    lappend o [table {cell corner "A capacitance fF" "rise_capacitance fF" "fall_capacitance fF"} \
        $rows] ""
    lappend o "Capacitance of pin A: the $made (from the row job at 0.3294 ns), and $kitlib." ""
    lappend o "## Transfer characteristic" ""
    lappend o "!\[$cell: v(y) against v(a), DC sweeps up and down at each corner\]($cell.svg)" ""
    lappend o [format "The %s. Drawn: every %dth point (%.0f mV) of each sweep, its last point, and\
        both points of each step where v(y) moves more than %.0f mV, so that each fold is drawn\
        where it happens. Circles: VIH+ and VIH- from the Liberty at each corner, drawn at\
        VDD/2." $dcjob $every [expr {$every * 0.1}] [expr {$jump * 1e3}]]
    return [join $o \n]\n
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
    if {![dict exists $def thresholds] || [dict get $def thresholds] ne "schmitt"} {
        error "datasheet: cells/$cell/cell.tcl: not a Schmitt cell (thresholds schmitt)"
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
