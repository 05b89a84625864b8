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
# A cell of kind latch or tristate is written by char/libgen.tcl from the jobs of char/arcs.tcl:
# leak/leak.dict, NAME1..7/row.dict for each table NAME, NAME/pulse.dict for each pulse width and
# NAME/cons.dict for each setup or hold, as its cell.tcl's `liberty` describes them (see write_gen
# below).
# A flip-flop (cell.tcl: kind ff) is written by char/libff.tcl from the jobs of char/seq.tcl in
# the same folder: leak/leak.dict, clk1..7/row.dict, clr1..7/row.dict and one cons.dict for each
# constraint kind; pin capacitance from the clk and clr rows at the grid's middle slew.

set script char/write_lib.tcl

# The Liberty of a latch or tristate cell from the results of char/arcs.tcl in BASE, as cell.tcl's
# `liberty` describes it: state (the latch group, or ""), and for each pin, in order, a dict:
#   direction, attrs (written as given; the word OFFCAP stands for the output's capacitance with
#   its driver off, from the offcap job, and MAXCAP for the last point of the output's load index,
#   setup::output_loads), timing (each {related type sense when from}: FROM names
#   one or two tables of `tables`; a table whose output rises gives cell_rise and
#   rise_transition, one that falls cell_fall and fall_transition), power (each {related from}: the tables' energies as rise_power or
#   fall_power by the output's edge), cap (the table whose row 4 gives the input's capacitance),
#   back (a list {rise_power|fall_power TABLE}: the input's own energy, the table's back edge),
#   pulse (a list {rise_constraint|fall_constraint PULSE}: min_pulse_width),
#   cons (a list of {related PIN type setup_rising|hold_rising|... table rise_constraint|
#   fall_constraint from NAME}: the 2 x 2 table of NAME/cons.dict, a job of cell.tcl's
#   `constraints`), written before the pulse widths.
proc write_gen {cell corner def base} {
    set nrows [llength [setup::index_1]]
    set middle [expr {($nrows + 1) / 2}]
    set lib [dict get $def liberty]
    set leak [char::read_dict [file join $base leak leak.dict] {states mean}]
    # name -> dict of 7-row lists of each figure
    set tables [dict create]
    dict for {name spec} [dict get $def tables] {
        set t [dict create delay {} transition {} energy {} back {} spec $spec]
        for {set row 1} {$row <= $nrows} {incr row} {
            set path [file join $base $name$row row.dict]
            set r [char::read_dict $path {slew loads delay transition energy back_energy cap}]
            if {[dict get $r slew] != [lindex [setup::index_1] [expr {$row - 1}]]
                    || [dict get $r loads] ne [setup::output_loads $def [dict get $spec out]]} {
                error "$path: slew or loads are not the grid's row $row on [dict get $spec out]'s load index"
            }
            foreach k {delay transition energy} { dict lappend t $k [dict get $r $k] }
            dict lappend t back [dict get $r back_energy]
            if {$row == $middle} { dict set t cap [dict get $r cap] }
        }
        dict set tables $name $t
    }
    set pins {}
    foreach {pin p} [dict get $lib pins] {
        set attrs {}
        foreach {k v} [dict get $p attrs] {
            if {$v eq "OFFCAP"} {
                set v [dict get [char::read_dict [file join $base offcap offcap.dict] {cap}] cap]
            } elseif {$v eq "MAXCAP"} {
                set v [lindex [setup::output_loads $def $pin] end]
            }
            lappend attrs $k $v
        }
        if {[dict exists $p cap]} {
            set c [dict get $tables [dict get $p cap] cap]
            lappend attrs capacitance $c rise_capacitance $c fall_capacitance $c
        }
        set timing {}
        foreach t [expr {[dict exists $p timing] ? [dict get $p timing] : {}}] {
            set tt [dict create]
            foreach name [dict get $t from] {
                set x [dict get $tables $name]
                set e [expr {[dict get $x spec out_edge] eq "rise" ? "rise" : "fall"}]
                dict set tt cell_$e [dict get $x delay]
                dict set tt ${e}_transition [dict get $x transition]
            }
            lappend timing [dict create related [dict get $t related] type [dict get $t type]                 sense [dict get $t sense] when [expr {[dict exists $t when] ? [dict get $t when] : ""}] tables $tt]
        }
        foreach c [expr {[dict exists $p cons] ? [dict get $p cons] : {}}] {
            set name [dict get $c from]
            set x [char::read_dict [file join $base $name cons.dict] {name values runs}]
            if {[dict get $x name] ne $name} {
                error "[file join $base $name cons.dict]: name [dict get $x name], not $name"
            }
            lappend timing [dict create related [dict get $c related] type [dict get $c type] sense "" \
                when "" tables [dict create [dict get $c table] [dict get $x values]]]
        }
        foreach {k name} [expr {[dict exists $p pulse] ? [dict get $p pulse] : {}}] {
            set x [char::read_dict [file join $base $name pulse.dict] {name values runs}]
            lappend timing [dict create related $pin type min_pulse_width sense "" when ""                 tables [dict create $k [dict get $x values]]]
        }
        set power {}
        foreach g [expr {[dict exists $p power] ? [dict get $p power] : {}}] {
            set pt [dict create]
            foreach name [dict get $g from] {
                set x [dict get $tables $name]
                dict set pt [expr {[dict get $x spec out_edge] eq "rise" ? "rise_power" : "fall_power"}] [dict get $x energy]
            }
            lappend power [dict create related [dict get $g related] tables $pt]
        }
        if {[dict exists $p back]} {
            set pt [dict create]
            foreach {k name} [dict get $p back] { dict set pt $k [dict get $tables $name back] }
            lappend power [dict create related "" tables $pt]
        }
        set pd [dict create name $pin direction [dict get $p direction] attrs $attrs timing $timing power $power]
        if {[dict get $p direction] eq "output"} {
            dict set pd index_2 [setup::output_loads $def $pin]
        }
        lappend pins $pd
    }
    set leakage {}
    foreach state [dict get $leak states] {
        lappend leakage [list [lindex $state 0] [expr {[lindex $state 1] * 1e12}]]
    }
    set data [dict create corner $corner cell $cell \
        area [format %.4f [expr {[dict get $def sites] * 0.48 * 3.78}]] \
        footprint [dict get $def footprint] state [dict get $lib state] pins $pins leakage $leakage]
    if {[info exists ::env(OUT)] && $::env(OUT) ne ""} {
        set outdir $::env(OUT)
    } else {
        set outdir [file join $char::root build lib $corner]
    }
    file mkdir $outdir
    set path [file join $outdir $cell.lib]
    liberty::write_gen $path $data
    return $path
}

# The Liberty of a flip-flop from the results in BASE; returns the path written.
proc write_ff {cell corner def base} {
    set roles [seq::roles $def]
    set nrows [llength [setup::index_1]]
    set middle [expr {($nrows + 1) / 2}]
    set leak [char::read_dict [file join $base leak leak.dict] {states mean}]
    set t {cell_rise cell_fall rise_transition fall_transition}
    foreach name {clk_q clk_qn clr_q clr_qn} { set $name [dict create] }
    set clock_fall {}
    set clear_rise {}
    set clear_fall {}
    set caps [dict create]
    for {set row 1} {$row <= $nrows} {incr row} {
        set c [char::read_dict [file join $base clk$row row.dict] {slew loads q_rise q_fall q_rise_tr \
            q_fall_tr qn_rise qn_fall qn_rise_tr qn_fall_tr q_rise_power q_fall_power clock_fall_power \
            cap_rise cap_fall}]
        set r [char::read_dict [file join $base clr$row row.dict] {slew loads q_fall q_fall_tr qn_rise \
            qn_rise_tr q_clear_power clear_rise_power clear_fall_power cap_rise cap_fall}]
        set loads [seq::output_loads $def $roles]
        foreach x [list $c $r] path [list clk$row clr$row] {
            if {[dict get $x slew] != [lindex [setup::index_1] [expr {$row - 1}]]
                || [dict get $x loads q] ne [dict get $loads q] || [dict get $x loads qn] ne [dict get $loads qn]} {
                error "[file join $base $path row.dict]: slew or loads are not the grid's row $row on\
                    the outputs' load indices"
            }
        }
        foreach {key src} {cell_rise q_rise cell_fall q_fall rise_transition q_rise_tr \
                fall_transition q_fall_tr rise_power q_rise_power fall_power q_fall_power} {
            dict lappend clk_q $key [dict get $c $src]
        }
        foreach {key src} {cell_rise qn_rise cell_fall qn_fall rise_transition qn_rise_tr \
                fall_transition qn_fall_tr} {
            dict lappend clk_qn $key [dict get $c $src]
        }
        foreach {key src} {cell_fall q_fall fall_transition q_fall_tr fall_power q_clear_power} {
            dict lappend clr_q $key [dict get $r $src]
        }
        foreach {key src} {cell_rise qn_rise rise_transition qn_rise_tr} {
            dict lappend clr_qn $key [dict get $r $src]
        }
        lappend clock_fall [dict get $c clock_fall_power]
        lappend clear_rise [dict get $r clear_rise_power]
        lappend clear_fall [dict get $r clear_fall_power]
        if {$row == $middle} {
            dict set caps [dict get $roles clock] [dict create rise [dict get $c cap_rise] fall [dict get $c cap_fall]]
            dict set caps [dict get $roles clear] [dict create rise [dict get $r cap_rise] fall [dict get $r cap_fall]]
        }
    }
    set cons [dict create]
    foreach kind [seq::kinds] {
        set x [char::read_dict [file join $base $kind cons.dict] {kind values runs}]
        if {[dict get $x kind] ne $kind} {
            error "[file join $base $kind cons.dict]: kind [dict get $x kind], not $kind"
        }
        dict set cons $kind [dict get $x values]
    }
    set leakage {}
    foreach state [dict get $leak states] {
        lappend leakage [list [lindex $state 0] [expr {[lindex $state 1] * 1e12}]]
    }
    set ff [dict get $def ff]
    set data [dict create corner $corner cell $cell \
        area [format %.4f [expr {[dict get $def sites] * 0.48 * 3.78}]] \
        footprint [dict get $def footprint] \
        clock [dict get $roles clock] clear [dict get $roles clear] q [dict get $roles q] qn [dict get $roles qn] \
        next_state [dict get $ff next_state] \
        index_2 [dict create [dict get $roles q] [setup::output_loads $def [dict get $roles q]] \
            [dict get $roles qn] [setup::output_loads $def [dict get $roles qn]]] \
        clk_q $clk_q clk_qn $clk_qn clr_q $clr_q clr_qn $clr_qn \
        clock_power [dict create fall_power $clock_fall] \
        clear_power [dict create rise_power $clear_rise fall_power $clear_fall] \
        capacitance $caps \
        recovery [dict get $cons recovery] removal [dict get $cons removal] \
        mpw_clock_high [concat {*}[dict get $cons mpw_clk_high]] \
        mpw_clock_low [concat {*}[dict get $cons mpw_clk_low]] \
        mpw_clear [concat {*}[dict get $cons mpw_clear]] \
        leakage $leakage]
    if {[info exists ::env(OUT)] && $::env(OUT) ne ""} {
        set outdir $::env(OUT)
    } else {
        set outdir [file join $char::root build lib $corner]
    }
    file mkdir $outdir
    set path [file join $outdir $cell.lib]
    liberty::write_ff $path $data
    if {![file exists $path] || [file size $path] == 0} {
        error "$path: was not written"
    }
    return $path
}
if {[catch {
    set here [file dirname [file normalize [info script]]]
    source [file join $here jobs.tcl]
    source [file join $here seq.tcl]
    source [file join $here liberty.tcl]
    source [file join $here libff.tcl]
    source [file join $here libgen.tcl]
    source [file join $here arcs.tcl]
    foreach name {CELL CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set cell $::env(CELL)
    set corner $::env(CORNER)
    setup::corner $corner
    set def [serac::cell_def $char::root $cell]
    set kind [expr {[dict exists $def kind] ? [dict get $def kind] : ""}]
    if {$kind eq "ff"} {
        set path [write_ff $cell $corner $def [file join $char::root build char $cell $corner]]
    } elseif {$kind in {latch tristate}} {
        set path [write_gen $cell $corner $def [file join $char::root build char $cell $corner]]
    } else {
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
            || [dict get $r loads] ne [setup::output_loads $def $out_pin]} {
            error "[file join $base row$row row.dict]: slew or loads are not the grid's row $row on\
                $out_pin's load index"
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
        inputs [list $in] output $out_pin index_2 [setup::output_loads $def $out_pin] function $function \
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
    }
    puts "write_lib.tcl: wrote $path"
} msg]} {
    puts stderr "$script: error: $msg"
    flush stderr
    exit 1
    quit -noprompt
}
quit -noprompt
