# libgen.tcl: write the Liberty library of one SERAC cell from a description of its pins, timing
# groups and power groups (SERAC architecture, section 6): the hit latch and the tri-state driver,
# whose arcs char/arcs.tcl measures one table at a time. Plain Tcl; char/write_lib.tcl sources it.
# It uses the number checks, the library head and the file writer of char/liberty.tcl and the
# table text of char/libff.tcl.
#
#   liberty::write_gen OUT DATA    -> OUT; one library that holds one cell
#
# DATA is a dict with exactly these keys:
#   corner cell area footprint   as for liberty::write
#   state      "" or a list {KIND {ATTRIBUTE VALUE ...}}, e.g. {latch {enable "(!HIT_N) | RST"
#              data_in "!RST"}}: the cell's latch or ff group on IQ, IQN
#   pins       a list of pin dicts, in the order written, each with:
#                name, direction (input|output), attrs (a list {ATTRIBUTE VALUE ...} written as
#                given, after direction; a VALUE in double quotes keeps them),
#                timing (a list of {related PIN type TYPE sense SENSE|"" when EXPR|"" tables
#                {NAME ROWS ...}}; a delay, transition or cell_* table is 7 x 7 on the grid of
#                setup.tcl, a rise_constraint or fall_constraint of type min_pulse_width 2 values on
#                the constraint index, one of type setup_, hold_, recovery_ or removal_rising or
#                _falling 2 x 2 (index_1 the constrained pin's slew, index_2 the related pin's, each
#                the constraint index; any sign), only on an input; a constraint type holds only
#                constraint tables, any other type none),
#                power (a list of {related PIN|"" tables {rise_power|fall_power ROWS ...}}: 7 x 7
#                on an output, 7 values on an input),
#                index_2 (an output only: its load index, pF, as for liberty::write: the index_2 of
#                its tables; its attrs must hold max_capacitance, equal to the index's last point)
#   leakage    a list of {WHEN VALUE} (pW), each WHEN once
# Delays and transitions must be above zero, pulse widths too; energies may have any sign. Every
# error starts with "liberty:"; a failed call leaves no OUT.

source [file join [file dirname [file normalize [info script]]] libff.tcl]

namespace eval liberty {
    variable gen_keys {corner cell area footprint state pins leakage}
}

proc liberty::check_gen {data} {
    variable gen_keys
    variable cons_index
    if {[catch {dict size $data}]} {
        error "liberty: DATA is not a dict"
    }
    foreach key $gen_keys {
        if {![dict exists $data $key]} { error "liberty: DATA has no key '$key'" }
    }
    foreach key [dict keys $data] {
        if {$key ni $gen_keys} { error "liberty: DATA has an unknown key '$key'" }
    }
    set corner [dict get $data corner]
    if {[catch {::setup::corner $corner} c]} {
        error "liberty: unknown corner '$corner'; known: [::setup::corners]"
    }
    set d [dict create corner $corner vdd [positive [dict get $c vdd] vdd] \
        temp [num [dict get $c temp] temperature] \
        cell [check_name [dict get $data cell] cell] area [positive [dict get $data area] area] \
        state [dict get $data state]]
    set footprint [check_name [dict get $data footprint] footprint]
    if {![string match serac_* $footprint]} {
        error "liberty: footprint '$footprint' does not start with serac_"
    }
    dict set d footprint $footprint
    set names {}
    set pins {}
    set n1 [llength [::setup::index_1]]
    foreach p [dict get $data pins] {
        foreach key {name direction attrs timing power} {
            if {![dict exists $p $key]} { error "liberty: a pin has no '$key'" }
        }
        set name [check_name [dict get $p name] "pin name"]
        if {$name in $names} { error "liberty: pin $name is given twice" }
        lappend names $name
        set dir [dict get $p direction]
        if {$dir ni {input output}} { error "liberty: pin $name has direction '$dir'" }
        if {$dir eq "output"} {
            if {![dict exists $p index_2]} { error "liberty: output $name has no index_2" }
            set i2 [load_index [dict get $p index_2] "index_2 of $name"]
            dict set p index_2 $i2
            set attrs [dict get $p attrs]
            if {[catch {dict get $attrs max_capacitance} mc] || ![string is double -strict $mc]
                    || abs($mc - [lindex $i2 end]) > 1e-9} {
                error "liberty: output $name: max_capacitance is '[expr {[dict exists $attrs max_capacitance] ? $mc : ""}]',\
                    not the last point of its index_2, [fmt [lindex $i2 end]] pF"
            }
        } elseif {[dict exists $p index_2]} {
            error "liberty: input $name has an index_2"
        }
        set timing {}
        foreach t [dict get $p timing] {
            set related [dict get $t related]
            set tables {}
            dict for {tn rows} [dict get $t tables] {
                set what "$name timing from $related $tn"
                if {$tn in {rise_constraint fall_constraint}} {
                    switch -regexp -- [dict get $t type] {
                        {^min_pulse_width$} {
                            dict set tables $tn [vector $rows [llength $cons_index] $what 1]
                        }
                        {^(setup|hold|recovery|removal)_(rising|falling)$} {
                            dict set tables $tn [table2 $rows $what]
                        }
                        default {
                            error "liberty: $what: a constraint table under timing_type\
                                '[dict get $t type]'"
                        }
                    }
                } elseif {$tn in {cell_rise cell_fall rise_transition fall_transition}} {
                    dict set tables $tn [table $rows $what 1]
                } else {
                    error "liberty: $what: unknown table"
                }
                if {[regexp {^(setup|hold|recovery|removal)_} [dict get $t type]] && $dir ne "input"} {
                    error "liberty: $what: a [dict get $t type] group on an output"
                }
                if {[regexp {^(setup|hold|recovery|removal)_|^min_pulse_width$} [dict get $t type]]
                        != ($tn in {rise_constraint fall_constraint})} {
                    error "liberty: $what: table $tn under timing_type '[dict get $t type]'"
                }
            }
            if {![dict size $tables]} { error "liberty: pin $name: a timing group from $related has no table" }
            lappend timing [dict replace $t tables $tables]
        }
        set power {}
        foreach g [dict get $p power] {
            set tables {}
            dict for {tn rows} [dict get $g tables] {
                set what "$name internal_power [dict get $g related] $tn"
                if {$tn ni {rise_power fall_power}} { error "liberty: $what: unknown table" }
                if {$dir eq "output"} {
                    dict set tables $tn [table $rows $what 0]
                } else {
                    dict set tables $tn [vector $rows $n1 $what 0]
                }
            }
            lappend power [dict replace $g tables $tables]
        }
        lappend pins [dict replace $p timing $timing power $power]
    }
    foreach p $pins {
        foreach t [dict get $p timing] {
            if {[dict get $t related] ni $names} {
                error "liberty: pin [dict get $p name]: timing related to '[dict get $t related]', which is not a pin"
            }
        }
    }
    dict set d pins $pins
    set out {}
    set whens {}
    foreach state [dict get $data leakage] {
        if {[catch {llength $state} n] || $n != 2} {
            error "liberty: leakage state '$state' is not {when value}"
        }
        lassign $state when value
        foreach used [function_names $when] {
            if {$used ni $names} { error "liberty: leakage state '$when' names '$used', which is not a pin" }
        }
        if {$when in $whens} { error "liberty: leakage state '$when' is given twice" }
        lappend whens $when
        lappend out [list $when [positive $value "leakage when $when"]]
    }
    if {![llength $out]} { error "liberty: no leakage state" }
    dict set d leakage $out
    return $d
}

proc liberty::text_gen {d} {
    variable delay_template; variable power_template; variable mpw_template
    variable passive_template; variable cons_index; variable cons_template
    set i1 [::setup::index_1]
    set cell [dict get $d cell]
    set o [head_lines $d 50 50 "/* $cell at [dict get $d corner]\
        ([dict get [::setup::corner [dict get $d corner]] section], [fmt [dict get $d vdd]] V,\
        [fmt [dict get $d temp]] C). Inputs switch at 50% of the supply. */"]
    # The 2 x 2 constraint template only where a setup, hold, recovery or removal uses it.
    set two 0
    foreach p [dict get $d pins] {
        foreach tg [dict get $p timing] {
            if {[dict get $tg type] ne "min_pulse_width" && ([dict exists $tg tables rise_constraint]
                    || [dict exists $tg tables fall_constraint])} {
                set two 1
            }
        }
    }
    if {$two} {
        lappend o "  lu_table_template ($cons_template) \{" \
            "    variable_1 : constrained_pin_transition;" \
            "    variable_2 : related_pin_transition;" \
            "    index_1 (\"[index_text $cons_index]\");" \
            "    index_2 (\"[index_text $cons_index]\");" "  \}"
    }
    lappend o "  lu_table_template ($mpw_template) \{" \
        "    variable_1 : constrained_pin_transition;" \
        "    index_1 (\"[index_text $cons_index]\");" "  \}" \
        "  power_lut_template ($passive_template) \{" \
        "    variable_1 : input_transition_time;" \
        "    index_1 (\"[index_text $i1]\");" "  \}"
    lappend o "  cell ($cell) \{" "    area : [fmt [dict get $d area]];" \
        "    cell_footprint : \"[dict get $d footprint]\";"
    set sum 0.0
    foreach state [dict get $d leakage] { set sum [expr {$sum + [lindex $state 1]}] }
    lappend o "    cell_leakage_power : [fmt [expr {$sum / [llength [dict get $d leakage]]}]];"
    foreach state [dict get $d leakage] {
        lappend o "    leakage_power () \{" "      value : [fmt [lindex $state 1]];" \
            "      when : \"[lindex $state 0]\";" "    \}"
    }
    if {[dict get $d state] ne ""} {
        lassign [dict get $d state] kind attrs
        lappend o "    $kind (IQ,IQN) \{"
        foreach {k v} $attrs { lappend o "      $k : $v;" }
        lappend o "    \}"
    }
    set p8 "        "
    foreach p [dict get $d pins] {
        set i2 [expr {[dict exists $p index_2] ? [dict get $p index_2] : ""}]
        lappend o "    pin ([dict get $p name]) \{" "      direction : \"[dict get $p direction]\";"
        foreach {k v} [dict get $p attrs] {
            lappend o "      $k : [expr {[string is double -strict $v] ? [fmt $v] : $v}];"
        }
        foreach t [dict get $p timing] {
            lappend o "      timing () \{" "        related_pin : \"[dict get $t related]\";"
            if {[dict exists $t when] && [dict get $t when] ne ""} {
                lappend o "        when : \"[dict get $t when]\";"
            }
            if {[dict exists $t sense] && [dict get $t sense] ne ""} {
                lappend o "        timing_sense : [dict get $t sense];"
            }
            lappend o "        timing_type : [dict get $t type];"
            foreach tn {cell_rise rise_transition cell_fall fall_transition rise_constraint fall_constraint} {
                if {![dict exists $t tables $tn]} continue
                if {$tn in {rise_constraint fall_constraint} && [dict get $t type] eq "min_pulse_width"} {
                    lappend o [group_text $tn $mpw_template $cons_index "" [dict get $t tables $tn] $p8]
                } elseif {$tn in {rise_constraint fall_constraint}} {
                    lappend o [group_text $tn $cons_template $cons_index $cons_index [dict get $t tables $tn] $p8]
                } else {
                    lappend o [group_text $tn $delay_template $i1 $i2 [dict get $t tables $tn] $p8]
                }
            }
            lappend o "      \}"
        }
        foreach g [dict get $p power] {
            lappend o "      internal_power () \{"
            if {[dict get $g related] ne ""} { lappend o "        related_pin : \"[dict get $g related]\";" }
            foreach tn {rise_power fall_power} {
                if {![dict exists $g tables $tn]} continue
                if {[dict get $p direction] eq "output"} {
                    lappend o [group_text $tn $power_template $i1 $i2 [dict get $g tables $tn] $p8]
                } else {
                    lappend o [group_text $tn $passive_template $i1 "" [dict get $g tables $tn] $p8]
                }
            }
            lappend o "      \}"
        }
        lappend o "    \}"
    }
    lappend o "  \}" "\}"
    return "[join $o \n]\n"
}

proc liberty::write_gen {out data} {
    return [write_checked $out $data check_gen text_gen]
}
