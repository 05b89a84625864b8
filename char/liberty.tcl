# liberty.tcl: write the Liberty library of one SERAC cell at one corner (SERAC architecture,
# section 6). Plain Tcl; char/write_lib.tcl sources it and hands it the characteriser's figures.
#
#   liberty::write OUT DATA     -> OUT; writes one library that holds one cell
#
# DATA is a dict with exactly these keys (units as in the library: ns, pF, pJ, pW, V, um2):
#   corner       a corner of setup.tcl (setup::corner), e.g. typ_1p20V_25C
#   cell         the cell's name, e.g. serac_stinv_r1_1
#   area         um2
#   footprint    cell_footprint; a name of the cell's own that starts with "serac_", so that
#                in_place_swap_mode match_footprint never swaps a SERAC cell with a kit cell
#   inputs       the input pin names, in the order written
#   output       the output pin name
#   index_2      the output's load index (pF): as many increasing points above zero as the grid's
#                index_2 has (setup::output_loads gives it); the tables' index_2, and its last
#                point is the output's max_capacitance
#   function     the output's function, Liberty syntax, e.g. !A; its names must be inputs
#   vih_rise     VIH+ (V): written as input_threshold_pct_rise = 100 * vih_rise / vdd
#   vih_fall     VIH- (V): written as input_threshold_pct_fall = 100 * vih_fall / vdd
#   arcs         a list of dicts {related PIN sense SENSE tables TABLES}; SENSE is
#                positive_unate, negative_unate or non_unate; TABLES holds exactly cell_rise,
#                cell_fall, rise_transition, fall_transition, rise_power and fall_power, each a
#                list of 7 rows of 7 numbers: row i at index_1 (input slew, ns) i of setup.tcl's
#                grid, column j at point j of index_2 (load, pF). Every input has exactly one arc.
#   capacitance  a dict PIN -> {rise C fall C} (pF), one entry for each input, no other pin
#   leakage      a list of {WHEN VALUE} (pW), one per input state, each WHEN given once
#
# The file follows the kit's sg13g2_stdcell_typ_1p20V_25C.lib: its units, its 7 x 7 templates
# (TIMING_DELAY_7x7ds1, POWER_7x7ds1, here with the grid of setup.tcl), its pin attributes. Each
# table carries its own index_1 and index_2, as the kit's do; index_2 is its output's. It has
# no date and no time, so that a rebuilt file equals the committed one byte for byte. Numbers are
# written with %.6g, the input thresholds (% of the corner's supply) with 4 decimals.
#
# Every error starts with "liberty:". A missing or unknown key, a table that is not 7 x 7, a value
# that is not a finite decimal number (NaN, Inf, text), an unknown corner, a delay, transition,
# capacitance, leakage or area that is not above zero, a threshold outside (0, vdd) and a VIH+ not
# above VIH- all fail before anything is written. A failed call leaves no OUT: the file is written
# to OUT.part and renamed at the end, and OUT and OUT.part are deleted first.
# Energies (rise_power, fall_power) may have any finite sign: the kit's format allows negative
# internal energy.

namespace eval liberty {
    variable here [file dirname [file normalize [info script]]]
    variable keys {corner cell area footprint inputs output index_2 function vih_rise vih_fall arcs
        capacitance leakage}
    # The four timing tables and the two energy tables of an arc, in the order written.
    variable timing_tables {cell_rise rise_transition cell_fall fall_transition}
    variable power_tables {rise_power fall_power}
    variable senses {positive_unate negative_unate non_unate}
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable name {^[A-Za-z_][A-Za-z0-9_]*$}
    # Pin limits of the kit's inverters (sg13g2_inv_1): max_transition on inputs, min_capacitance
    # on outputs. An output's max_capacitance is the last point of its load index.
    variable max_transition 2.5074
    variable min_capacitance 0.001
    # The process figure of the kit's operating_conditions (process : 1).
    variable process 1
    variable delay_template TIMING_DELAY_7x7ds1
    variable power_template POWER_7x7ds1
}

# setup.tcl is sourced at the global level, whichever namespace sources this file, and its procs
# are called as ::setup::.
namespace eval :: [list source [file join $liberty::here setup.tcl]]

# A finite decimal number as a double, or an error naming WHAT.
proc liberty::num {value what} {
    variable number
    if {![regexp $number $value] || ![string is double -strict $value]
        || [catch {expr {double($value)}} d] || abs($d) > 1.7976931348623157e308} {
        error "liberty: $what is not a finite number: '$value'"
    }
    return $d
}

# A number above zero, or an error naming WHAT.
proc liberty::positive {value what} {
    set d [num $value $what]
    if {$d <= 0} {
        error "liberty: $what is not above zero: $value"
    }
    return $d
}

proc liberty::fmt {d} {
    return [format %.6g $d]
}

proc liberty::check_name {value what} {
    variable name
    if {![regexp $name $value]} {
        error "liberty: $what is not a plain name: '$value'"
    }
    return $value
}

# The names of a Liberty function, which must be built of names, ! & | ^ * + ' ( ) and blanks.
proc liberty::function_names {function} {
    if {[string trim $function] eq ""} {
        error "liberty: function is empty"
    }
    if {![regexp {^[A-Za-z0-9_!&|^*+'() ]+$} $function]} {
        error "liberty: function '$function' holds a character that is not a name or an operator"
    }
    set depth 0
    foreach c [split $function ""] {
        if {$c eq "("} {
            incr depth
        } elseif {$c eq ")"} {
            incr depth -1
            if {$depth < 0} {
                error "liberty: function '$function' has unbalanced parentheses"
            }
        }
    }
    if {$depth != 0} {
        error "liberty: function '$function' has unbalanced parentheses"
    }
    return [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]
}

# An output's load index V (pF): as many points as the grid's index_2, each a finite number above
# zero, increasing. Returns them as doubles.
proc liberty::load_index {v what} {
    set n2 [llength [::setup::index_2]]
    if {[catch {llength $v} n] || $n != $n2} {
        error "liberty: $what is not a list of $n2 loads"
    }
    set out {}
    foreach x $v {
        set d [positive $x "a load of $what"]
        if {[llength $out] && $d <= [lindex $out end]} {
            error "liberty: $what does not increase: [join $v {, }]"
        }
        lappend out $d
    }
    return $out
}

# One table M: 7 rows of 7 finite numbers; POSITIVE 1 requires every value above zero.
# Returns the rows as lists of doubles.
proc liberty::table {m what positive} {
    set n1 [llength [::setup::index_1]]
    set n2 [llength [::setup::index_2]]
    if {[catch {llength $m} rows]} {
        error "liberty: $what is not a list of rows"
    }
    if {$rows != $n1} {
        error "liberty: $what has $rows rows, not $n1 (index_1)"
    }
    set result {}
    set i 0
    foreach row $m {
        if {[catch {llength $row} cols]} {
            error "liberty: $what row $i is not a list of numbers"
        }
        if {$cols != $n2} {
            error "liberty: $what row $i has $cols points, not $n2 (index_2)"
        }
        set out {}
        set j 0
        foreach v $row {
            set label "$what at row $i, column $j"
            if {$positive} {
                lappend out [positive $v $label]
            } else {
                lappend out [num $v $label]
            }
            incr j
        }
        lappend result $out
        incr i
    }
    return $result
}

# Check DATA; returns a dict of what is written, all numbers as doubles.
proc liberty::check {data} {
    variable keys
    variable timing_tables
    variable power_tables
    variable senses
    if {[catch {dict size $data}]} {
        error "liberty: DATA is not a dict"
    }
    foreach key $keys {
        if {![dict exists $data $key]} {
            error "liberty: DATA has no key '$key'"
        }
    }
    foreach key [dict keys $data] {
        if {$key ni $keys} {
            error "liberty: DATA has an unknown key '$key'"
        }
    }
    set corner [dict get $data corner]
    if {[catch {::setup::corner $corner} c]} {
        error "liberty: unknown corner '$corner'; known: [::setup::corners]"
    }
    set vdd [positive [dict get $c vdd] "vdd of corner $corner"]
    set temp [num [dict get $c temp] "temperature of corner $corner"]
    set cell [check_name [dict get $data cell] cell]
    set area [positive [dict get $data area] area]
    set footprint [check_name [dict get $data footprint] footprint]
    if {![string match serac_* $footprint]} {
        error "liberty: footprint '$footprint' does not start with serac_ (a kit footprint would let\
            match_footprint swap the cell)"
    }
    set inputs [dict get $data inputs]
    if {[catch {llength $inputs} n] || $n == 0} {
        error "liberty: inputs is not a list of pin names"
    }
    foreach pin $inputs {
        check_name $pin "input pin"
    }
    if {[llength [lsort -unique $inputs]] != [llength $inputs]} {
        error "liberty: an input pin is given twice: $inputs"
    }
    set output [check_name [dict get $data output] "output pin"]
    if {$output in $inputs} {
        error "liberty: output pin $output is also an input"
    }
    set index_2 [load_index [dict get $data index_2] "index_2 of $output"]
    set function [dict get $data function]
    foreach used [function_names $function] {
        if {$used ni $inputs} {
            error "liberty: function '$function' names '$used', which is not an input"
        }
    }

    set rise [num [dict get $data vih_rise] vih_rise]
    set fall [num [dict get $data vih_fall] vih_fall]
    foreach {what v} [list vih_rise $rise vih_fall $fall] {
        if {$v <= 0 || $v >= $vdd} {
            error "liberty: $what $v V is outside (0, $vdd V) at $corner"
        }
    }
    if {$rise <= $fall} {
        error "liberty: vih_rise $rise V is not above vih_fall $fall V"
    }
    set pct_rise [format %.4f [expr {100.0 * $rise / $vdd}]]
    set pct_fall [format %.4f [expr {100.0 * $fall / $vdd}]]
    if {$pct_rise >= 100 || $pct_fall <= 0 || $pct_rise <= $pct_fall} {
        error "liberty: thresholds $pct_rise % and $pct_fall % do not lie apart inside (0, 100) at\
            4 decimals"
    }

    set arcs [dict get $data arcs]
    if {[catch {llength $arcs} n] || $n == 0} {
        error "liberty: arcs is not a list of arcs"
    }
    set checked {}
    set related_seen {}
    set k 0
    foreach arc $arcs {
        if {[catch {dict size $arc}]} {
            error "liberty: arc $k is not a dict"
        }
        foreach key {related sense tables} {
            if {![dict exists $arc $key]} {
                error "liberty: arc $k has no key '$key'"
            }
        }
        foreach key [dict keys $arc] {
            if {$key ni {related sense tables}} {
                error "liberty: arc $k has an unknown key '$key'"
            }
        }
        set related [dict get $arc related]
        if {$related ni $inputs} {
            error "liberty: arc $k: related pin '$related' is not an input"
        }
        if {$related in $related_seen} {
            error "liberty: arc $k: a second arc from $related"
        }
        lappend related_seen $related
        set sense [dict get $arc sense]
        if {$sense ni $senses} {
            error "liberty: arc $k: timing_sense '$sense' is not one of $senses"
        }
        set tables [dict get $arc tables]
        if {[catch {dict size $tables}]} {
            error "liberty: arc $k: tables is not a dict"
        }
        foreach key [concat $timing_tables $power_tables] {
            if {![dict exists $tables $key]} {
                error "liberty: arc $k ($related): no table '$key'"
            }
        }
        foreach key [dict keys $tables] {
            if {$key ni [concat $timing_tables $power_tables]} {
                error "liberty: arc $k ($related): unknown table '$key'"
            }
        }
        set t {}
        foreach key $timing_tables {
            dict set t $key [table [dict get $tables $key] "arc $related $key" 1]
        }
        foreach key $power_tables {
            dict set t $key [table [dict get $tables $key] "arc $related $key" 0]
        }
        lappend checked [dict create related $related sense $sense tables $t]
        incr k
    }
    foreach pin $inputs {
        if {$pin ni $related_seen} {
            error "liberty: input $pin has no arc"
        }
    }

    set caps [dict get $data capacitance]
    if {[catch {dict size $caps}]} {
        error "liberty: capacitance is not a dict"
    }
    set capacitance {}
    foreach pin $inputs {
        if {![dict exists $caps $pin]} {
            error "liberty: no capacitance for input $pin"
        }
        set pc [dict get $caps $pin]
        if {[catch {dict size $pc}]} {
            error "liberty: capacitance of $pin is not a dict"
        }
        foreach key {rise fall} {
            if {![dict exists $pc $key]} {
                error "liberty: capacitance of $pin has no '$key'"
            }
        }
        foreach key [dict keys $pc] {
            if {$key ni {rise fall}} {
                error "liberty: capacitance of $pin has an unknown key '$key'"
            }
        }
        set cr [positive [dict get $pc rise] "rise capacitance of $pin"]
        set cf [positive [dict get $pc fall] "fall capacitance of $pin"]
        dict set capacitance $pin [list $cr $cf]
    }
    foreach pin [dict keys $caps] {
        if {$pin ni $inputs} {
            error "liberty: capacitance given for '$pin', which is not an input"
        }
    }

    set leak [dict get $data leakage]
    if {[catch {llength $leak} n] || $n == 0} {
        error "liberty: leakage is not a list of states"
    }
    set leakage {}
    set whens {}
    foreach state $leak {
        if {[catch {llength $state} n] || $n != 2} {
            error "liberty: leakage state '$state' is not {when value}"
        }
        lassign $state when value
        foreach used [function_names $when] {
            if {$used ni $inputs && $used ne $output} {
                error "liberty: leakage state '$when' names '$used', which is not a pin"
            }
        }
        if {$when in $whens} {
            error "liberty: leakage state '$when' is given twice"
        }
        lappend whens $when
        lappend leakage [list $when [positive $value "leakage when $when"]]
    }

    return [dict create corner $corner vdd $vdd temp $temp cell $cell area $area \
        footprint $footprint inputs $inputs output $output index_2 $index_2 function $function \
        pct_rise $pct_rise pct_fall $pct_fall arcs $checked capacitance $capacitance \
        leakage $leakage]
}

# The Liberty text of index_1 or index_2: "0.0186, 0.0966, ...".
proc liberty::index_text {values} {
    set out {}
    foreach v $values {
        lappend out [fmt [num $v "grid point"]]
    }
    return [join $out ", "]
}

# A table group at indent PAD, on index_1 of the grid and the output's load index INDEX2.
proc liberty::table_text {name template rows pad index2} {
    set lines {}
    lappend lines "$pad$name ($template) \{"
    lappend lines "$pad  index_1 (\"[index_text [::setup::index_1]]\");"
    lappend lines "$pad  index_2 (\"[index_text $index2]\");"
    lappend lines "$pad  values ( \\"
    set strings {}
    foreach row $rows {
        set vs {}
        foreach v $row {
            lappend vs [fmt $v]
        }
        lappend strings "$pad    \"[join $vs {, }]\""
    }
    lappend lines "[join $strings ", \\\n"] \\"
    lappend lines "$pad  );"
    lappend lines "$pad\}"
    return [join $lines \n]
}

# The lines of a library's head, from the comment that opens the file to the 7 x 7 templates:
# units, thresholds (input thresholds PCT_RISE and PCT_FALL, % of the supply), operating
# conditions. COMMENT is the second comment line, which names the cell and its corner.
proc liberty::head_lines {d pct_rise pct_fall comment} {
    variable process
    variable delay_template
    variable power_template
    set corner [dict get $d corner]
    set cell [dict get $d cell]
    set lib ${cell}_$corner
    set vdd [fmt [dict get $d vdd]]
    set temp [fmt [dict get $d temp]]
    set lower $::setup::slew_lower
    set upper $::setup::slew_upper
    set othr $::setup::output_threshold
    set o {}
    lappend o "/* Generated by char/write_lib.tcl through char/liberty.tcl from ngspice runs on the\
        extracted netlist; do not edit. */"
    lappend o $comment
    lappend o "library ($lib) \{"
    lappend o "  delay_model : table_lookup;"
    lappend o "  capacitive_load_unit (1,pf);"
    lappend o "  current_unit : \"1uA\";"
    lappend o "  leakage_power_unit : \"1pW\";"
    lappend o "  pulling_resistance_unit : \"1kohm\";"
    lappend o "  time_unit : \"1ns\";"
    lappend o "  voltage_unit : \"1V\";"
    lappend o "  in_place_swap_mode : match_footprint;"
    lappend o "  input_threshold_pct_fall : $pct_fall;"
    lappend o "  input_threshold_pct_rise : $pct_rise;"
    lappend o "  nom_process : $process;"
    lappend o "  nom_temperature : $temp;"
    lappend o "  nom_voltage : $vdd;"
    lappend o "  output_threshold_pct_fall : $othr;"
    lappend o "  output_threshold_pct_rise : $othr;"
    lappend o "  slew_derate_from_library : 1;"
    lappend o "  slew_lower_threshold_pct_fall : $lower;"
    lappend o "  slew_lower_threshold_pct_rise : $lower;"
    lappend o "  slew_upper_threshold_pct_fall : $upper;"
    lappend o "  slew_upper_threshold_pct_rise : $upper;"
    lappend o "  operating_conditions ($lib) \{"
    lappend o "    process : $process;"
    lappend o "    temperature : $temp;"
    lappend o "    voltage : $vdd;"
    lappend o "  \}"
    lappend o "  default_operating_conditions : $lib;"
    lappend o "  power_lut_template ($power_template) \{"
    lappend o "    variable_1 : input_transition_time;"
    lappend o "    variable_2 : total_output_net_capacitance;"
    lappend o "    index_1 (\"[index_text [::setup::index_1]]\");"
    lappend o "    index_2 (\"[index_text [::setup::index_2]]\");"
    lappend o "  \}"
    lappend o "  lu_table_template ($delay_template) \{"
    lappend o "    variable_1 : input_net_transition;"
    lappend o "    variable_2 : total_output_net_capacitance;"
    lappend o "    index_1 (\"[index_text [::setup::index_1]]\");"
    lappend o "    index_2 (\"[index_text [::setup::index_2]]\");"
    lappend o "  \}"
    return $o
}

proc liberty::text {d} {
    variable timing_tables
    variable power_tables
    variable max_transition
    variable min_capacitance
    variable delay_template
    variable power_template
    set corner [dict get $d corner]
    set cell [dict get $d cell]
    set vdd [fmt [dict get $d vdd]]
    set temp [fmt [dict get $d temp]]
    set o [head_lines $d [dict get $d pct_rise] [dict get $d pct_fall] "/* $cell at $corner\
        ([dict get [::setup::corner $corner] section], $vdd V, $temp C). The input thresholds are\
        the cell's own: input_threshold_pct_rise is VIH+ and input_threshold_pct_fall is VIH-, in\
        % of $vdd V. */"]
    lappend o "  cell ($cell) \{"
    lappend o "    area : [fmt [dict get $d area]];"
    lappend o "    cell_footprint : \"[dict get $d footprint]\";"
    set sum 0.0
    foreach state [dict get $d leakage] {
        set sum [expr {$sum + [lindex $state 1]}]
    }
    set mean [expr {$sum / [llength [dict get $d leakage]]}]
    lappend o "    cell_leakage_power : [fmt $mean];"
    foreach state [dict get $d leakage] {
        lassign $state when value
        lappend o "    leakage_power () \{"
        lappend o "      value : [fmt $value];"
        lappend o "      when : \"$when\";"
        lappend o "    \}"
    }
    lappend o "    pin ([dict get $d output]) \{"
    lappend o "      direction : \"output\";"
    lappend o "      function : \"[dict get $d function]\";"
    lappend o "      min_capacitance : [fmt $min_capacitance];"
    lappend o "      max_capacitance : [fmt [lindex [dict get $d index_2] end]];"
    foreach arc [dict get $d arcs] {
        set tables [dict get $arc tables]
        lappend o "      timing () \{"
        lappend o "        related_pin : \"[dict get $arc related]\";"
        lappend o "        timing_sense : [dict get $arc sense];"
        lappend o "        timing_type : combinational;"
        foreach key $timing_tables {
            lappend o [table_text $key $delay_template [dict get $tables $key] "        " [dict get $d index_2]]
        }
        lappend o "      \}"
    }
    foreach arc [dict get $d arcs] {
        set tables [dict get $arc tables]
        lappend o "      internal_power () \{"
        lappend o "        related_pin : \"[dict get $arc related]\";"
        foreach key $power_tables {
            lappend o [table_text $key $power_template [dict get $tables $key] "        " [dict get $d index_2]]
        }
        lappend o "      \}"
    }
    lappend o "    \}"
    foreach pin [dict get $d inputs] {
        lassign [dict get $d capacitance $pin] cr cf
        lappend o "    pin ($pin) \{"
        lappend o "      direction : \"input\";"
        lappend o "      max_transition : [fmt $max_transition];"
        lappend o "      capacitance : [fmt [expr {($cr + $cf) / 2.0}]];"
        lappend o "      rise_capacitance : [fmt $cr];"
        lappend o "      fall_capacitance : [fmt $cf];"
        lappend o "    \}"
    }
    lappend o "  \}"
    lappend o "\}"
    return "[join $o \n]\n"
}

proc liberty::write {out data} {
    return [write_checked $out $data check text]
}

# Delete OUT and OUT.part, check DATA with CHECK, make the text with TEXT, write it to OUT.part and
# rename that to OUT: a failed check or text leaves no OUT. Used by liberty::write and write_ff.
proc liberty::write_checked {out data check text} {
    set part $out.part
    file delete -force $out $part
    set d [$check $data]
    set text [$text $d]
    if {[catch {open $part w} f]} {
        error "liberty: cannot write $part: $f"
    }
    try {
        fconfigure $f -translation lf -encoding ascii
        puts -nonewline $f $text
    } finally {
        close $f
    }
    file rename -force $part $out
    return $out
}
