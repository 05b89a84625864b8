# libff.tcl: write the Liberty library of one SERAC flip-flop with an asynchronous clear at one
# corner (SERAC architecture, section 6). Plain Tcl; char/write_lib.tcl sources it and hands it
# the figures of char/seq.tcl. It uses the number checks and the library header of
# char/liberty.tcl.
#
#   liberty::write_ff OUT DATA     -> OUT; one library that holds one cell
#
# DATA is a dict with exactly these keys (units as in the library: ns, pF, pJ, pW, um2):
#   corner cell area footprint   as for liberty::write
#   clock clear q qn             pin names: the clock (rising edge), the clear (active high), the
#                                outputs IQ and IQN of the ff group
#   next_state                   the ff's next_state, e.g. IQN for a toggle
#   index_2                      dict PIN -> load index (pF) of q and of qn, each as for
#                                liberty::write: the index_2 of that output's tables, whose last
#                                point is its max_capacitance
#   clk_q                        dict of 7 x 7 tables, clock to q: cell_rise cell_fall
#                                rise_transition fall_transition rise_power fall_power
#   clk_qn                       the same without the power tables, clock to qn
#   clr_q                        clear to q: cell_fall fall_transition fall_power (q falls)
#   clr_qn                       clear to qn: cell_rise rise_transition (qn rises)
#   clock_power                  dict fall_power -> 7 values on index_1 (the clock's falling
#                                edge, which switches no output)
#   clear_power                  dict rise_power, fall_power -> 7 values each (no output switching)
#   capacitance                  dict PIN -> {rise C fall C}, for the clock and the clear
#   recovery removal             2 x 2 tables (index_1 the clear's slew, index_2 the clock's), ns
#   mpw_clock_high mpw_clock_low mpw_clear   2 values each on the constraint index, ns
#   leakage                      a list of {WHEN VALUE} (pW), each WHEN once
#
# The clear releases on its falling edge, so recovery and removal are fall_constraint tables; a
# high pulse is a rise_constraint, a low pulse a fall_constraint (as in the kit's
# sg13g2_stdcell_typ_1p20V_25C.lib, whose RESET_B is active low and releases on its rising edge).
# Inputs have 50% thresholds (a plain CMOS input). The clock and the clear have internal_power of
# their own where no output switches; an edge that switches an output draws the energy given
# under the output's internal_power related to that input. Every error starts with "liberty:";
# a failed call leaves no OUT.

source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval liberty {
    variable ff_keys {corner cell area footprint clock clear q qn next_state index_2 clk_q clk_qn
        clr_q clr_qn clock_power clear_power capacitance recovery removal mpw_clock_high
        mpw_clock_low mpw_clear leakage}
    variable cons_template CONSTRAINT_2x2
    variable mpw_template mpw_CONSTRAINT_2x1
    variable passive_template passive_POWER_7x1ds1
    variable cons_index {0.0186 2.5074}
}

# A list of N finite numbers (POSITIVE 1: each above zero).
proc liberty::vector {v n what positive} {
    if {[catch {llength $v} k] || $k != $n} {
        error "liberty: $what is not a list of $n numbers"
    }
    set out {}
    foreach x $v {
        lappend out [expr {$positive ? [positive $x $what] : [num $x $what]}]
    }
    return $out
}

# A 2 x 2 table of finite numbers (constraints may be negative).
proc liberty::table2 {m what} {
    if {[catch {llength $m} n] || $n != 2} {
        error "liberty: $what is not 2 rows"
    }
    set out {}
    foreach row $m {
        lappend out [vector $row 2 $what 0]
    }
    return $out
}

# The tables KEYS of dict TABLES (7 x 7; POSITIVE lists the keys that must be above zero).
proc liberty::tables7 {tables keys positive what} {
    if {[catch {dict size $tables}]} {
        error "liberty: $what is not a dict of tables"
    }
    foreach k [dict keys $tables] {
        if {$k ni $keys} {
            error "liberty: $what has an unknown table '$k'"
        }
    }
    set out {}
    foreach k $keys {
        if {![dict exists $tables $k]} {
            error "liberty: $what has no table '$k'"
        }
        dict set out $k [table [dict get $tables $k] "$what $k" [expr {$k in $positive}]]
    }
    return $out
}

proc liberty::check_ff {data} {
    variable ff_keys
    if {[catch {dict size $data}]} {
        error "liberty: DATA is not a dict"
    }
    foreach key $ff_keys {
        if {![dict exists $data $key]} {
            error "liberty: DATA has no key '$key'"
        }
    }
    foreach key [dict keys $data] {
        if {$key ni $ff_keys} {
            error "liberty: DATA has an unknown key '$key'"
        }
    }
    set corner [dict get $data corner]
    if {[catch {::setup::corner $corner} c]} {
        error "liberty: unknown corner '$corner'; known: [::setup::corners]"
    }
    set d [dict create corner $corner vdd [positive [dict get $c vdd] vdd] \
        temp [num [dict get $c temp] temperature] \
        cell [check_name [dict get $data cell] cell] area [positive [dict get $data area] area]]
    set footprint [check_name [dict get $data footprint] footprint]
    if {![string match serac_* $footprint]} {
        error "liberty: footprint '$footprint' does not start with serac_"
    }
    dict set d footprint $footprint
    set pins {}
    foreach key {clock clear q qn} {
        set p [check_name [dict get $data $key] "$key pin"]
        if {$p in $pins} {
            error "liberty: pin $p is given twice"
        }
        lappend pins $p
        dict set d $key $p
    }
    set ns [dict get $data next_state]
    foreach used [function_names $ns] {
        if {$used ni [list IQ IQN [dict get $d clock] [dict get $d clear]]} {
            error "liberty: next_state '$ns' names '$used', which is neither IQ, IQN nor an input"
        }
    }
    dict set d next_state $ns
    set ix [dict get $data index_2]
    if {[catch {dict size $ix}] || [lsort [dict keys $ix]] ne [lsort [list [dict get $d q] [dict get $d qn]]]} {
        error "liberty: index_2 must be given for [dict get $d q] and [dict get $d qn] alone"
    }
    foreach key {q qn} {
        set p [dict get $d $key]
        dict set d index_2 $p [load_index [dict get $ix $p] "index_2 of $p"]
    }
    set t {cell_rise cell_fall rise_transition fall_transition}
    dict set d clk_q [tables7 [dict get $data clk_q] [concat $t rise_power fall_power] $t "clock to q"]
    dict set d clk_qn [tables7 [dict get $data clk_qn] $t $t "clock to qn"]
    dict set d clr_q [tables7 [dict get $data clr_q] {cell_fall fall_transition fall_power} \
        {cell_fall fall_transition} "clear to q"]
    dict set d clr_qn [tables7 [dict get $data clr_qn] {cell_rise rise_transition} \
        {cell_rise rise_transition} "clear to qn"]
    set n1 [llength [::setup::index_1]]
    set cp [dict get $data clock_power]
    if {[catch {dict size $cp}] || [dict keys $cp] ne "fall_power"} {
        error "liberty: clock_power must hold fall_power alone"
    }
    dict set d clock_power fall_power [vector [dict get $cp fall_power] $n1 "clock fall_power" 0]
    set rp [dict get $data clear_power]
    if {[catch {dict size $rp}] || [lsort [dict keys $rp]] ne {fall_power rise_power}} {
        error "liberty: clear_power must hold rise_power and fall_power"
    }
    foreach k {rise_power fall_power} {
        dict set d clear_power $k [vector [dict get $rp $k] $n1 "clear $k" 0]
    }
    set caps [dict get $data capacitance]
    if {[catch {dict size $caps}] || [lsort [dict keys $caps]] ne [lsort [list [dict get $d clock] [dict get $d clear]]]} {
        error "liberty: capacitance must be given for the clock and the clear alone"
    }
    foreach pin [dict keys $caps] {
        set pc [dict get $caps $pin]
        if {[catch {dict size $pc}] || [lsort [dict keys $pc]] ne {fall rise}} {
            error "liberty: capacitance of $pin must hold rise and fall"
        }
        dict set d capacitance $pin [list [positive [dict get $pc rise] "rise capacitance of $pin"] \
            [positive [dict get $pc fall] "fall capacitance of $pin"]]
    }
    foreach key {recovery removal} {
        dict set d $key [table2 [dict get $data $key] $key]
    }
    foreach key {mpw_clock_high mpw_clock_low mpw_clear} {
        dict set d $key [vector [dict get $data $key] 2 $key 1]
    }
    set leak [dict get $data leakage]
    if {[catch {llength $leak} n] || $n == 0} {
        error "liberty: leakage is not a list of states"
    }
    set out {}
    set whens {}
    foreach state $leak {
        if {[catch {llength $state} n] || $n != 2} {
            error "liberty: leakage state '$state' is not {when value}"
        }
        lassign $state when value
        foreach used [function_names $when] {
            if {$used ni $pins} {
                error "liberty: leakage state '$when' names '$used', which is not a pin"
            }
        }
        if {$when in $whens} {
            error "liberty: leakage state '$when' is given twice"
        }
        lappend whens $when
        lappend out [list $when [positive $value "leakage when $when"]]
    }
    dict set d leakage $out
    return $d
}

# A table group with its own indices: INDEX2 "" for a one-index table; ROWS a list of rows, or
# for one index a list of values.
proc liberty::group_text {name template index1 index2 rows pad} {
    set lines [list "$pad$name ($template) \{" "$pad  index_1 (\"[index_text $index1]\");"]
    if {$index2 ne ""} {
        lappend lines "$pad  index_2 (\"[index_text $index2]\");"
    } else {
        set rows [list $rows]
    }
    lappend lines "$pad  values ( \\"
    set strings {}
    foreach row $rows {
        set vs {}
        foreach v $row { lappend vs [fmt $v] }
        lappend strings "$pad    \"[join $vs {, }]\""
    }
    lappend lines "[join $strings ", \\\n"] \\" "$pad  );" "$pad\}"
    return [join $lines \n]
}

proc liberty::text_ff {d} {
    variable delay_template; variable power_template; variable cons_template; variable mpw_template
    variable passive_template; variable cons_index; variable max_transition
    variable min_capacitance
    set i1 [::setup::index_1]
    set cell [dict get $d cell]
    set ck [dict get $d clock]; set cl [dict get $d clear]; set q [dict get $d q]; set qn [dict get $d qn]
    set o [head_lines $d 50 50 "/* $cell at [dict get $d corner]\
        ([dict get [::setup::corner [dict get $d corner]] section], [fmt [dict get $d vdd]] V,\
        [fmt [dict get $d temp]] C). Inputs switch at 50% of the supply. */"]
    lappend o "  lu_table_template ($cons_template) \{" \
        "    variable_1 : constrained_pin_transition;" \
        "    variable_2 : related_pin_transition;" \
        "    index_1 (\"[index_text $cons_index]\");" \
        "    index_2 (\"[index_text $cons_index]\");" "  \}" \
        "  lu_table_template ($mpw_template) \{" \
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
    lappend o "    ff (IQ,IQN) \{" "      clear : \"$cl\";" "      clocked_on : \"$ck\";" \
        "      next_state : \"[dict get $d next_state]\";" "    \}"
    set p8 "        "
    # Outputs.
    foreach pin [list $q $qn] fn {IQ IQN} ck_key {clk_q clk_qn} cl_key {clr_q clr_qn} \
            cl_sense {negative_unate positive_unate} cl_type {clear preset} {
        set i2 [dict get $d index_2 $pin]
        lappend o "    pin ($pin) \{" "      direction : \"output\";" "      function : \"$fn\";" \
            "      min_capacitance : [fmt $min_capacitance];" \
            "      max_capacitance : [fmt [lindex $i2 end]];"
        set tb [dict get $d $ck_key]
        lappend o "      timing () \{" "        related_pin : \"$ck\";" \
            "        timing_sense : non_unate;" "        timing_type : rising_edge;"
        foreach k {cell_rise rise_transition cell_fall fall_transition} {
            lappend o [group_text $k $delay_template $i1 $i2 [dict get $tb $k] $p8]
        }
        lappend o "      \}"
        set tb [dict get $d $cl_key]
        lappend o "      timing () \{" "        related_pin : \"$cl\";" \
            "        timing_sense : $cl_sense;" "        timing_type : $cl_type;"
        set keys [expr {$cl_type eq "clear" ? {cell_fall fall_transition} : {cell_rise rise_transition}}]
        foreach k $keys {
            lappend o [group_text $k $delay_template $i1 $i2 [dict get $tb $k] $p8]
        }
        lappend o "      \}"
        if {$pin eq $q} {
            set tb [dict get $d clk_q]
            lappend o "      internal_power () \{" "        related_pin : \"$ck\";"
            foreach k {rise_power fall_power} {
                lappend o [group_text $k $power_template $i1 $i2 [dict get $tb $k] $p8]
            }
            lappend o "      \}" "      internal_power () \{" "        related_pin : \"$cl\";" \
                [group_text fall_power $power_template $i1 $i2 [dict get $d clr_q fall_power] $p8] \
                "      \}"
        }
        lappend o "    \}"
    }
    # Inputs.
    foreach pin [list $ck $cl] {
        lassign [dict get $d capacitance $pin] cr cf
        lappend o "    pin ($pin) \{"
        if {$pin eq $ck} { lappend o "      clock : true;" }
        lappend o "      direction : \"input\";" "      max_transition : [fmt $max_transition];" \
            "      capacitance : [fmt [expr {($cr + $cf) / 2.0}]];" \
            "      rise_capacitance : [fmt $cr];" "      fall_capacitance : [fmt $cf];"
        if {$pin eq $cl} {
            foreach type {recovery_rising removal_rising} key {recovery removal} {
                lappend o "      timing () \{" "        related_pin : \"$ck\";" \
                    "        timing_type : $type;" \
                    [group_text fall_constraint $cons_template $cons_index $cons_index [dict get $d $key] $p8] \
                    "      \}"
            }
            lappend o "      timing () \{" "        related_pin : \"$cl\";" \
                "        timing_type : min_pulse_width;" \
                [group_text rise_constraint $mpw_template $cons_index "" [dict get $d mpw_clear] $p8] \
                "      \}" "      internal_power () \{"
            foreach k {rise_power fall_power} {
                lappend o [group_text $k $passive_template $i1 "" [dict get $d clear_power $k] $p8]
            }
            lappend o "      \}"
        } else {
            lappend o "      timing () \{" "        related_pin : \"$ck\";" \
                "        timing_type : min_pulse_width;" \
                [group_text rise_constraint $mpw_template $cons_index "" [dict get $d mpw_clock_high] $p8] \
                [group_text fall_constraint $mpw_template $cons_index "" [dict get $d mpw_clock_low] $p8] \
                "      \}" "      internal_power () \{" \
                [group_text fall_power $passive_template $i1 "" [dict get $d clock_power fall_power] $p8] \
                "      \}"
        }
        lappend o "    \}"
    }
    lappend o "  \}" "\}"
    return "[join $o \n]\n"
}

proc liberty::write_ff {out data} {
    return [write_checked $out $data check_ff text_ff]
}
