# liberty.test: tcltest cases for char/liberty.tcl.
#   tclsh tests/unit/liberty.test      (or sourced by tests/unit/all.tcl)
# Scratch files go to build/unit/liberty/ under the project root. The written libraries are read
# back with the Liberty reader of char/libread.tcl (libread::parse). The data are synthetic: every
# table point holds a value of its own, so a row, a column or a table written in the wrong place
# shows.

package require tcltest
namespace import ::tcltest::*

namespace eval ::liberty_test {
    namespace import ::tcltest::*
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable scratch [file join $root build unit liberty]
    source [file join $root char liberty.tcl]
    source [file join $root char libread.tcl]
    file delete -force $scratch
    file mkdir $scratch

    # A 7 x 7 table: BASE + 0.01 * row + 0.001 * column (row and column from 0).
    proc grid {base} {
        set m {}
        for {set i 0} {$i < 7} {incr i} {
            set r {}
            for {set j 0} {$j < 7} {incr j} {
                lappend r [format %.6g [expr {$base + 0.01 * $i + 0.001 * $j}]]
            }
            lappend m $r
        }
        return $m
    }

    proc tables {} {
        return [dict create cell_rise [grid 0.1] cell_fall [grid 0.2] \
            rise_transition [grid 0.3] fall_transition [grid 0.4] \
            rise_power [grid 0.005] fall_power [grid 0.006]]
    }

    # The load index of Y: setup::loads 0.2591, serac_stinv_r1_1's.
    variable ix {0.001 0.0234 0.0379 0.0611 0.0989 0.1601 0.2591}

    # The good data of serac_stinv_r1_1 at typ_1p20V_25C.
    proc good {} {
        variable ix
        return [dict create corner typ_1p20V_25C cell serac_stinv_r1_1 area 10.8864 \
            footprint serac_stinv_r1 inputs A output Y index_2 $ix function !A \
            vih_rise 0.7765 vih_fall 0.4315 \
            arcs [list [dict create related A sense negative_unate tables [tables]]] \
            capacitance {A {rise 0.0029 fall 0.0028}} leakage {{!A 43.5} {A 65.2}}]
    }

    # The good data with KEY set to VALUE.
    proc with {key value} {
        set d [good]
        dict set d $key $value
        return $d
    }

    # The good data with table TABLE of the arc replaced by M.
    proc with_table {table m} {
        set d [good]
        set arc [lindex [dict get $d arcs] 0]
        dict set arc tables $table $m
        dict set d arcs [list $arc]
        return $d
    }

    # The good data with point (I, J) of table TABLE set to VALUE.
    proc with_point {table i j value} {
        set m [dict get [tables] $table]
        lset m $i $j $value
        return [with_table $table $m]
    }

    proc path {name} {
        variable scratch
        return [file join $scratch $name]
    }

    proc slurp {path} {
        set f [open $path rb]
        set t [read $f]
        close $f
        return $t
    }

    # Read back: the body of the library group and of the cell group.
    proc lib_body {file} {
        set top [libread::parse $file]
        return [lindex [libread::find $top group library] 0 3]
    }
    proc cell_body {file} {
        return [lindex [libread::find [lib_body $file] group cell] 0 3]
    }
    proc attr {body name} {
        return [lindex [libread::find $body simple $name] 0 2]
    }
    proc group {body kind {arg ""}} {
        foreach g [libread::find $body group $kind] {
            if {$arg eq "" || [lindex $g 2 0] eq $arg} {
                return [lindex $g 3]
            }
        }
        error "test: no $kind ($arg)"
    }
    # Values of a table group, as a list of rows of numbers.
    proc values {body} {
        set rows {}
        foreach s [lindex [libread::find $body complex values] 0 2] {
            lappend rows [split [string map {{ } {}} $s] ,]
        }
        return $rows
    }

    # --- a good library --------------------------------------------------------------------
    test liberty-1.1 {a good library reads back with VIH+ and VIH- in % of 1.2 V} -body {
        set f [liberty::write [path good.lib] [good]]
        set lib [lib_body $f]
        list [file tail $f] [attr $lib input_threshold_pct_rise] \
            [attr $lib input_threshold_pct_fall] [attr $lib nom_voltage] \
            [attr $lib nom_temperature] [attr $lib nom_process]
    } -result {good.lib 64.7083 35.9583 1.2 25 1}

    test liberty-1.2 {at slow_1p08V_125C the thresholds are in % of 1.08 V} -body {
        set f [liberty::write [path slow.lib] [with corner slow_1p08V_125C]]
        set lib [lib_body $f]
        set oc [group $lib operating_conditions serac_stinv_r1_1_slow_1p08V_125C]
        list [attr $lib input_threshold_pct_rise] [attr $lib input_threshold_pct_fall] \
            [attr $lib nom_voltage] [attr $lib nom_temperature] \
            [attr $oc voltage] [attr $oc temperature] [attr $oc process] \
            [attr $lib default_operating_conditions]
    } -result {71.8981 39.9537 1.08 125 1.08 125 1 serac_stinv_r1_1_slow_1p08V_125C}

    test liberty-1.3 {library header: name, units, thresholds of slew and output} -body {
        set f [path good.lib]
        set top [libread::parse $f]
        set lib [lib_body $f]
        set units {}
        foreach a {delay_model current_unit leakage_power_unit pulling_resistance_unit
            time_unit voltage_unit in_place_swap_mode output_threshold_pct_rise
            output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
            slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
            lappend units [attr $lib $a]
        }
        list [llength $top] [lindex $top 0 2] $units \
            [lindex [libread::find $lib complex capacitive_load_unit] 0 2]
    } -result {1 serac_stinv_r1_1_typ_1p20V_25C {table_lookup 1uA 1pW 1kohm 1ns 1V match_footprint 50 50 20 20 80 80} {1 pf}}

    test liberty-1.4 {templates carry the grid of setup.tcl} -body {
        set lib [lib_body [path good.lib]]
        set out {}
        foreach {kind name} {lu_table_template TIMING_DELAY_7x7ds1 power_lut_template POWER_7x7ds1} {
            set t [group $lib $kind $name]
            lappend out [attr $t variable_1] [attr $t variable_2]
            foreach key {index_1 index_2} {
                lappend out [expr {[split [string map {{ } {}} \
                    [lindex [libread::find $t complex $key] 0 2 0]] ,] eq [setup::$key]}]
            }
        }
        set out
    } -result {input_net_transition total_output_net_capacitance 1 1 input_transition_time total_output_net_capacitance 1 1}

    test liberty-1.5 {cell: area, footprint, leakage per state and their mean} -body {
        set cell [cell_body [path good.lib]]
        set states {}
        foreach g [libread::find $cell group leakage_power] {
            lappend states [attr [lindex $g 3] when] [attr [lindex $g 3] value]
        }
        list [attr $cell area] [attr $cell cell_footprint] [attr $cell cell_leakage_power] $states
    } -result {10.8864 serac_stinv_r1 54.35 {!A 43.5 A 65.2}}

    test liberty-1.6 {pins: output first with function and load limits, then the input} -body {
        set cell [cell_body [path good.lib]]
        set pins {}
        foreach g [libread::find $cell group pin] {
            lappend pins [lindex $g 2 0] [attr [lindex $g 3] direction]
        }
        set y [group $cell pin Y]
        set a [group $cell pin A]
        list $pins [attr $y function] [attr $y max_capacitance] [attr $y min_capacitance] \
            [attr $a max_transition] [attr $a capacitance] [attr $a rise_capacitance] \
            [attr $a fall_capacitance] [llength [libread::find $cell group pg_pin]]
    } -result {{Y output A input} !A 0.2591 0.001 2.5074 0.00285 0.0029 0.0028 0}

    test liberty-1.7 {the arc: related pin, sense, type and each table in its place} -body {
        set y [group [cell_body [path good.lib]] pin Y]
        set t [group $y timing]
        set p [group $y internal_power]
        set out [list [attr $t related_pin] [attr $t timing_sense] [attr $t timing_type] \
            [attr $p related_pin]]
        foreach {body key} [list $t cell_rise $t cell_fall $t rise_transition $t fall_transition \
            $p rise_power $p fall_power] {
            set g [lindex [libread::find $body group $key] 0]
            # template, row 0 column 6, row 6 column 0, equal to the data, its index_2 Y's own
            set v [values [lindex $g 3]]
            set i2 [split [string map {{ } {}} [lindex [libread::find [lindex $g 3] complex index_2] 0 2 0]] ,]
            lappend out [lindex $g 2 0] [lindex $v 0 6] [lindex $v 6 0] \
                [expr {$v == [dict get [tables] $key]}] [expr {$i2 eq $::liberty_test::ix}]
        }
        set out
    } -result {A negative_unate combinational A TIMING_DELAY_7x7ds1 0.106 0.16 1 1 TIMING_DELAY_7x7ds1 0.206 0.26 1 1 TIMING_DELAY_7x7ds1 0.306 0.36 1 1 TIMING_DELAY_7x7ds1 0.406 0.46 1 1 POWER_7x7ds1 0.011 0.065 1 1 POWER_7x7ds1 0.012 0.066 1 1}

    test liberty-1.8 {first line says the file is generated; no date, no time, no .part left} -body {
        set text [slurp [path good.lib]]
        list [string match "/\* Generated by char/write_lib.tcl through char/liberty.tcl from\
            ngspice runs on the extracted netlist; do not edit. \*/\n*" $text] \
            [regexp -nocase {date|[0-9]+:[0-9]+} $text] [file exists [path good.lib.part]]
    } -result {1 0 0}

    test liberty-1.9 {two writes of the same data give the same bytes} -body {
        liberty::write [path again.lib] [good]
        expr {[slurp [path again.lib]] eq [slurp [path good.lib]]}
    } -result 1

    test liberty-1.10 {negative internal energy is written (the format allows it)} -body {
        set f [liberty::write [path negpower.lib] [with_point rise_power 2 3 -0.0004]]
        set p [group [group [cell_body $f] pin Y] internal_power]
        lindex [values [lindex [libread::find $p group rise_power] 0 3]] 2 3
    } -result -0.0004

    # --- missing keys -----------------------------------------------------------------------
    foreach key {corner cell area footprint inputs output index_2 function vih_rise vih_fall arcs
        capacitance leakage} {
        test liberty-2.$key "data without '$key' fails" -body {
            set d [good]
            dict unset d $key
            liberty::write [path missing.lib] $d
        } -returnCodes error -result "liberty: DATA has no key '$key'"
    }

    test liberty-2.unknown {data with an unknown key fails} -body {
        liberty::write [path unknown.lib] [with vih_mid 0.6]
    } -returnCodes error -result "liberty: DATA has an unknown key 'vih_mid'"

    test liberty-2.notdict {data that is not a dict fails} -body {
        liberty::write [path notdict.lib] {corner typ_1p20V_25C cell}
    } -returnCodes error -result "liberty: DATA is not a dict"

    # --- the output's load index ------------------------------------------------------------
    test liberty-2.ix1 {an index of six loads fails} -body {
        liberty::write [path ix6.lib] [with index_2 [lrange $ix 0 5]]
    } -returnCodes error -result "liberty: index_2 of Y is not a list of 7 loads"
    test liberty-2.ix2 {an index that does not increase fails} -body {
        liberty::write [path ixdown.lib] [with index_2 {0.001 0.0234 0.0611 0.0379 0.0989 0.1601 0.2591}]
    } -returnCodes error -result "liberty: index_2 of Y does not increase: 0.001, 0.0234, 0.0611, 0.0379, 0.0989, 0.1601, 0.2591"
    test liberty-2.ix3 {a repeated load fails} -body {
        liberty::write [path ixrep.lib] [with index_2 {0.001 0.0234 0.0234 0.0611 0.0989 0.1601 0.2591}]
    } -returnCodes error -match glob -result "liberty: index_2 of Y does not increase: *"
    test liberty-2.ix4 {a load of 0 or a garbled one fails} -body {
        list [catch {liberty::write [path ix0.lib] [with index_2 {0 0.0234 0.0379 0.0611 0.0989 0.1601 0.2591}]} m1] $m1 \
            [catch {liberty::write [path ixg.lib] [with index_2 {0.001 0.0234 x 0.0611 0.0989 0.1601 0.2591}]} m2] $m2
    } -result {1 {liberty: a load of index_2 of Y is not above zero: 0} 1 {liberty: a load of index_2 of Y is not a finite number: 'x'}}

    # --- tables that are not 7 x 7 ---------------------------------------------------------
    test liberty-3.1 {a 7 x 6 table fails} -body {
        set m {}
        foreach row [grid 0.1] { lappend m [lrange $row 0 5] }
        liberty::write [path t76.lib] [with_table cell_rise $m]
    } -returnCodes error -result "liberty: arc A cell_rise row 0 has 6 points, not 7 (index_2)"

    test liberty-3.2 {a row with a missing point fails} -body {
        set m [grid 0.4]
        lset m 4 [lreplace [lindex $m 4] 2 2]
        liberty::write [path hole.lib] [with_table fall_transition $m]
    } -returnCodes error -result "liberty: arc A fall_transition row 4 has 6 points, not 7 (index_2)"

    test liberty-3.3 {a table of 6 rows fails} -body {
        liberty::write [path rows6.lib] [with_table cell_fall [lrange [grid 0.2] 0 5]]
    } -returnCodes error -result "liberty: arc A cell_fall has 6 rows, not 7 (index_1)"

    test liberty-3.4 {a table of 8 rows fails} -body {
        set m [grid 0.2]
        lappend m [lindex $m end]
        liberty::write [path rows8.lib] [with_table cell_fall $m]
    } -returnCodes error -result "liberty: arc A cell_fall has 8 rows, not 7 (index_1)"

    test liberty-3.5 {a row with an eighth point fails} -body {
        set m [grid 0.3]
        lset m 6 [concat [lindex $m 6] 0.5]
        liberty::write [path col8.lib] [with_table rise_transition $m]
    } -returnCodes error -result "liberty: arc A rise_transition row 6 has 8 points, not 7 (index_2)"

    test liberty-3.6 {an arc without fall_power fails} -body {
        set d [good]
        set arc [lindex [dict get $d arcs] 0]
        dict unset arc tables fall_power
        dict set d arcs [list $arc]
        liberty::write [path nopower.lib] $d
    } -returnCodes error -result "liberty: arc 0 (A): no table 'fall_power'"

    # --- values that are not finite numbers -------------------------------------------------
    foreach {n value} {1 NaN 2 nan 3 inf 4 -Inf 5 1e999 6 abc 7 0x10 8 {} 9 1.2.3} {
        test liberty-4.$n "'$value' in a delay table fails" -body {
            liberty::write [path value$n.lib] [with_point cell_rise 3 3 $value]
        } -returnCodes error -result "liberty: arc A cell_rise at row 3, column 3 is not a finite number: '$value'"
    }

    test liberty-4.10 {NaN in an energy table fails} -body {
        liberty::write [path nanpower.lib] [with_point fall_power 0 6 NaN]
    } -returnCodes error -result "liberty: arc A fall_power at row 0, column 6 is not a finite number: 'NaN'"

    test liberty-4.11 {NaN as VIH+ fails} -body {
        liberty::write [path nanvih.lib] [with vih_rise NaN]
    } -returnCodes error -result "liberty: vih_rise is not a finite number: 'NaN'"

    test liberty-4.12 {text as a capacitance fails} -body {
        liberty::write [path textcap.lib] [with capacitance {A {rise 0.0029 fall low}}]
    } -returnCodes error -result "liberty: fall capacitance of A is not a finite number: 'low'"

    test liberty-4.13 {inf as a leakage fails} -body {
        liberty::write [path infleak.lib] [with leakage {{!A 43.5} {A inf}}]
    } -returnCodes error -result "liberty: leakage when A is not a finite number: 'inf'"

    # --- corners ------------------------------------------------------------------------------
    test liberty-5.1 {an unknown corner fails} -body {
        liberty::write [path nokit.lib] [with corner nokit_1p00V_0C]
    } -returnCodes error -match glob -result "liberty: unknown corner 'nokit_1p00V_0C'; known: *typ_1p20V_25C*"

    # --- values not above zero, with the case just inside --------------------------------------
    foreach {n table value} {1 cell_rise 0 2 cell_fall -0.1 3 rise_transition 0 4 fall_transition -1e-9} {
        test liberty-6.$n "$table $value at one point fails" -body {
            liberty::write [path nonpos$n.lib] [with_point $table 6 6 $value]
        } -returnCodes error -result "liberty: arc A $table at row 6, column 6 is not above zero: $value"
    }

    test liberty-6.5 {a delay of 1e-9 ns passes} -body {
        file tail [liberty::write [path tiny.lib] [with_point cell_rise 0 0 1e-9]]
    } -result tiny.lib

    test liberty-6.6 {a rise capacitance of 0 fails} -body {
        liberty::write [path cap0.lib] [with capacitance {A {rise 0 fall 0.0028}}]
    } -returnCodes error -result "liberty: rise capacitance of A is not above zero: 0"

    test liberty-6.7 {a negative fall capacitance fails} -body {
        liberty::write [path capneg.lib] [with capacitance {A {rise 0.0029 fall -0.0028}}]
    } -returnCodes error -result "liberty: fall capacitance of A is not above zero: -0.0028"

    test liberty-6.8 {a leakage of 0 fails} -body {
        liberty::write [path leak0.lib] [with leakage {{!A 0} {A 65.2}}]
    } -returnCodes error -result "liberty: leakage when !A is not above zero: 0"

    test liberty-6.9 {a negative leakage fails} -body {
        liberty::write [path leakneg.lib] [with leakage {{!A 43.5} {A -65.2}}]
    } -returnCodes error -result "liberty: leakage when A is not above zero: -65.2"

    test liberty-6.10 {an area of 0 fails} -body {
        liberty::write [path area0.lib] [with area 0]
    } -returnCodes error -result "liberty: area is not above zero: 0"

    test liberty-6.11 {leakage in the other order gives the same mean} -body {
        set f [liberty::write [path leakswap.lib] [with leakage {{A 65.2} {!A 43.5}}]]
        attr [cell_body $f] cell_leakage_power
    } -result 54.35

    # --- thresholds ----------------------------------------------------------------------------
    test liberty-7.1 {VIH+ equal to VDD (1.2 V at typ) fails} -body {
        liberty::write [path vdd.lib] [with vih_rise 1.2]
    } -returnCodes error -result "liberty: vih_rise 1.2 V is outside (0, 1.2 V) at typ_1p20V_25C"

    test liberty-7.2 {VIH+ 0.1 mV below VDD passes, at 99.9917 %} -body {
        attr [lib_body [liberty::write [path vddm.lib] [with vih_rise 1.1999]]] input_threshold_pct_rise
    } -result 99.9917

    test liberty-7.3 {VIH+ of 1.1 V passes at typ and fails at slow (1.08 V)} -body {
        set d [with vih_rise 1.1]
        liberty::write [path typ11.lib] $d
        dict set d corner slow_1p08V_125C
        liberty::write [path slow11.lib] $d
    } -returnCodes error -result "liberty: vih_rise 1.1 V is outside (0, 1.08 V) at slow_1p08V_125C"

    test liberty-7.4 {VIH- of 0 V fails} -body {
        liberty::write [path zero.lib] [with vih_fall 0]
    } -returnCodes error -result "liberty: vih_fall 0.0 V is outside (0, 1.2 V) at typ_1p20V_25C"

    test liberty-7.5 {VIH- of 0.1 mV passes, at 0.0083 %} -body {
        attr [lib_body [liberty::write [path zerop.lib] [with vih_fall 0.0001]]] input_threshold_pct_fall
    } -result 0.0083

    test liberty-7.6 {a negative VIH- fails} -body {
        liberty::write [path negvih.lib] [with vih_fall -0.1]
    } -returnCodes error -result "liberty: vih_fall -0.1 V is outside (0, 1.2 V) at typ_1p20V_25C"

    test liberty-7.7 {VIH+ equal to VIH- fails} -body {
        set d [good]
        dict set d vih_rise 0.6
        dict set d vih_fall 0.6
        liberty::write [path equal.lib] $d
    } -returnCodes error -result "liberty: vih_rise 0.6 V is not above vih_fall 0.6 V"

    test liberty-7.8 {VIH+ and VIH- swapped fails} -body {
        set d [good]
        dict set d vih_rise 0.4315
        dict set d vih_fall 0.7765
        liberty::write [path swapped.lib] $d
    } -returnCodes error -result "liberty: vih_rise 0.4315 V is not above vih_fall 0.7765 V"

    test liberty-7.9 {VIH+ 0.1 mV above VIH- passes} -body {
        set d [good]
        dict set d vih_rise 0.6001
        dict set d vih_fall 0.6
        set lib [lib_body [liberty::write [path close.lib] $d]]
        list [attr $lib input_threshold_pct_rise] [attr $lib input_threshold_pct_fall]
    } -result {50.0083 50.0000}

    test liberty-7.10 {VIH+ that rounds to 100.0000 % at 4 decimals fails} -body {
        liberty::write [path round.lib] [with vih_rise 1.1999999]
    } -returnCodes error -match glob -result "liberty: thresholds 100.0000 % and 35.9583 % do not lie apart inside (0, 100) at*4 decimals"

    # --- names, pins, arcs ----------------------------------------------------------------------
    test liberty-8.1 {the kit's footprint "inv" fails} -body {
        liberty::write [path inv.lib] [with footprint inv]
    } -returnCodes error -match glob -result "liberty: footprint 'inv' does not start with serac_*"

    test liberty-8.2 {a function naming a pin that is not an input fails} -body {
        liberty::write [path fnpin.lib] [with function !B]
    } -returnCodes error -result "liberty: function '!B' names 'B', which is not an input"

    test liberty-8.3 {a function with unbalanced parentheses fails} -body {
        liberty::write [path fnpar.lib] [with function !(A]
    } -returnCodes error -result "liberty: function '!(A' has unbalanced parentheses"

    test liberty-8.4 {an arc from a pin that is not an input fails} -body {
        liberty::write [path arcpin.lib] [with arcs [list [dict create related B \
            sense negative_unate tables [tables]]]]
    } -returnCodes error -result "liberty: arc 0: related pin 'B' is not an input"

    test liberty-8.5 {two arcs from A fail} -body {
        set arc [dict create related A sense negative_unate tables [tables]]
        liberty::write [path twoarcs.lib] [with arcs [list $arc $arc]]
    } -returnCodes error -result "liberty: arc 1: a second arc from A"

    test liberty-8.6 {an unknown timing sense fails} -body {
        liberty::write [path sense.lib] [with arcs [list [dict create related A \
            sense inverting tables [tables]]]]
    } -returnCodes error -match glob -result "liberty: arc 0: timing_sense 'inverting' is not one of *"

    test liberty-8.7 {an input without an arc fails} -body {
        set d [good]
        dict set d inputs {A B}
        dict set d capacitance {A {rise 0.0029 fall 0.0028} B {rise 0.0029 fall 0.0028}}
        liberty::write [path noarc.lib] $d
    } -returnCodes error -result "liberty: input B has no arc"

    test liberty-8.8 {an input without capacitance fails} -body {
        liberty::write [path nocap.lib] [with capacitance {}]
    } -returnCodes error -result "liberty: no capacitance for input A"

    test liberty-8.9 {a leakage state given twice fails} -body {
        liberty::write [path twice.lib] [with leakage {{!A 43.5} {!A 65.2}}]
    } -returnCodes error -result "liberty: leakage state '!A' is given twice"

    test liberty-8.10 {the output named as an input fails} -body {
        liberty::write [path outin.lib] [with output A]
    } -returnCodes error -result "liberty: output pin A is also an input"

    # --- a failed write leaves no file -------------------------------------------------------
    test liberty-9.1 {a failed write deletes an earlier OUT and leaves no .part} -body {
        set f [liberty::write [path stale.lib] [good]]
        catch {liberty::write $f [with corner nokit_1p00V_0C]}
        list [file exists $f] [file exists $f.part]
    } -result {0 0}

    test liberty-9.2 {a folder that does not exist fails} -body {
        liberty::write [path nofolder/x.lib] [good]
    } -returnCodes error -match glob -result "liberty: cannot write *nofolder/x.lib.part: *"

    cleanupTests
}
namespace delete ::liberty_test
