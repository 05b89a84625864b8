# arcs.test: tcltest cases for the table jobs' own procs (char/arcs.tcl) and the Liberty writer of
# the latch and the tri-state driver (char/libgen.tcl). No ngspice run here: make lib runs the
# jobs, and signoff's arcs check simulates their figures again. The measures are synthetic, each
# worked by hand in its comment. Scratch files go to build/unit/arcs/.
package require tcltest
namespace import ::tcltest::*

set ::arcs_test_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $::arcs_test_root char arcs.tcl]
source [file join $::arcs_test_root char libgen.tcl]
source [file join $::arcs_test_root char libread.tcl]

namespace eval ::arcs_test {
    namespace import ::tcltest::*
    variable root $::arcs_test_root
    variable scratch [file join $root build unit arcs]
    file delete -force $scratch
    file mkdir $scratch

    variable def [dict create name t ports {A OE Z VDD VSS} \
        pins {A input OE input Z output VDD power VSS ground} \
        tables {up {pin A edge rise side {OE 1} start {Z 0} out Z out_edge rise}
                dn {pin A edge fall side {OE 1} start {Z 1} out Z out_edge fall}}]

    # --- table_figures: one load (0.01 pF), VDD 1.2 V, windows 10 ns and 5 ns, leakage 1 nW.
    # Rising output: energy 1.2 V x 2e-13 C = 2.4e-13 J, less C V^2 = 1.44e-14 J and 1e-17 J:
    # 0.22559 pJ. Back edge: 1.2 x 5e-14 = 6e-14 J less 5e-18 J: 0.059995 pJ. Input charge
    # -2.4e-15 C over 1 copy and 1.2 V: 0.002 pF.
    proc m {args} {
        return [dict merge [dict create d_1 1e-10 s_1 2e-11 end_1 1.2 \
            q_vdd_1_1 -2e-13 q_vss_1_1 1e-13 q_vdd_1_2 -5e-14 q_vss_1_2 0 qin -2.4e-15] $args]
    }
    test fig-1.1 {a rising output's figures, worked by hand} -body {
        set r [arcs::table_figures [m] $def [dict get $def tables up] 1.2 {0.01} {10.0 5.0} 1e-9 0.3294 4]
        list [dict get $r delay] [dict get $r transition] [format %.5f [dict get $r energy]] \
            [format %.6f [dict get $r back_energy]] [format %.4g [dict get $r cap]]
    } -result {0.1 0.02 0.22559 0.059995 0.002}
    test fig-1.2 {a falling output: no load charge is taken off} -body {
        set r [arcs::table_figures [m end_1 0.0 qin 2.4e-15] $def [dict get $def tables dn] 1.2 {0.01} {10.0 5.0} 1e-9 0.3294 4]
        format %.5f [dict get $r energy]
    } -result 0.23999
    test fig-1.3 {an output 0.0121 V short of its rail at the window's end, just past 1%, fails} -body {
        arcs::table_figures [m end_1 1.1879] $def [dict get $def tables up] 1.2 {0.01} {10.0 5.0} 1e-9 0.3294 4
    } -returnCodes error -result {arcs: copy 1 is at 1.1879 V at the end of window 1, not within 1% of 1.2 V}
    test fig-1.4 {an output 0.0119 V short of its rail, just inside 1%, passes} -body {
        dict get [arcs::table_figures [m end_1 1.1881] $def [dict get $def tables up] 1.2 {0.01} {10.0 5.0} 1e-9 0.3294 4] delay
    } -result 0.1
    test fig-1.5 {an input charge of the wrong sign fails} -body {
        arcs::table_figures [m qin 2.4e-15] $def [dict get $def tables up] 1.2 {0.01} {10.0 5.0} 1e-9 0.3294 4
    } -returnCodes error -result {arcs: the input source's charge has the wrong sign: 2.4e-15 C}
    test fig-1.6 {a garbled measure fails} -body {
        arcs::table_figures [m d_1 x] $def [dict get $def tables up] 1.2 {0.01} {10.0 5.0} 1e-9 0.3294 4
    } -returnCodes error -result {spice: measure d_1 is not a number: 'x'}

    # --- table_settle: the corner's settling, or six time constants of a pull resistor and the
    # last load if longer. 10 kohm x 0.3 pF x 6 = 18 ns; 10 kohm x 0.1 pF x 6 = 6 ns.
    test settle-1.1 {no pull: the corner's settling} -body {
        list [arcs::table_settle typ_1p20V_25C {pin A} {0.001 0.3}] [arcs::table_settle slow_1p08V_125C {pin A} {0.001 0.3}]
    } -result {10.0 16.0}
    test settle-1.2 {a pull whose tail is the longer: the tail} -body {
        arcs::table_settle slow_1p08V_125C {pin A pull {1 10000}} {0.001 0.3}
    } -result 18.0
    test settle-1.3 {a pull whose tail is the shorter: the corner's settling} -body {
        arcs::table_settle slow_1p08V_125C {pin A pull {1 10000}} {0.001 0.1}
    } -result 16.0
    test settle-1.4 {a garbled resistor or an unknown corner fails} -body {
        list [catch {arcs::table_settle typ_1p20V_25C {pin A pull {1 10k}} {0.001 0.3}} m1] $m1 \
            [catch {arcs::table_settle nokit_corner {pin A} {0.3}} m2] $m2
    } -result {1 {arcs: pull resistor '10k' is not a number of ohms above zero} 1 {arcs: no settling time for corner 'nokit_corner'}}

    # --- ic and spec.
    test ic-1.1 {outputs by their net, inner nodes by the copy's path} -body {
        arcs::ic {Z 1 s 0} 3 {Z z3} 1.2
    } -result {v(z3)=1.2 v(x3.s)=0.0}
    test ic-1.2 {a level other than 0 or 1 fails} -body {
        arcs::ic {Z 2} 1 {Z z1} 1.2
    } -returnCodes error -result {arcs: start level of Z is '2', not 0 or 1}
    test spec-1.1 {an unknown table fails} -body {
        arcs::spec $def side tables
    } -returnCodes error -result {arcs: t: no tables entry 'side'; known: up dn}
    test spec-1.2 {a table without its output fails} -body {
        arcs::spec [dict set def tables {up {pin A edge rise side {} start {} out_edge rise}}] up tables
    } -returnCodes error -result {arcs: t: tables entry up has no 'out'}

    # --- libgen.
    proc t7 {base} {
        set rows {}
        for {set i 0} {$i < 7} {incr i} {
            set row {}
            for {set j 0} {$j < 7} {incr j} { lappend row [expr {$base + $i * 0.01 + $j * 0.001}] }
            lappend rows $row
        }
        return $rows
    }
    proc gdata {args} {
        set z [dict create name Z direction output \
            attrs {function "\"A\"" three_state "\"!OE\"" capacitance 0.004 max_capacitance 0.3} \
            index_2 {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3} \
            timing [list [dict create related A type combinational sense positive_unate when "" \
                          tables [dict create cell_rise [t7 1] rise_transition [t7 2] cell_fall [t7 3] fall_transition [t7 4]]] \
                         [dict create related OE type three_state_disable sense negative_unate when "" \
                          tables [dict create cell_rise [t7 5] cell_fall [t7 6]]]] \
            power [list [dict create related A tables [dict create rise_power [t7 7] fall_power [t7 -8]]]]]
        set a [dict create name A direction input attrs {capacitance 0.002} \
            timing [list [dict create related A type min_pulse_width sense "" when "" tables [dict create rise_constraint {0.05 4.179}]]] \
            power [list [dict create related "" tables [dict create rise_power {1 2 3 4 5 6 7}]]]]
        set oe [dict create name OE direction input attrs {capacitance 0.001} timing {} power {}]
        return [dict merge [dict create corner typ_1p20V_25C cell tb area 18.144 footprint serac_tb \
            state "" pins [list $z $a $oe] leakage {{A&OE 10.0} {!A&!OE 12.0}}] $args]
    }
    test gen-1.1 {the library reads back: three_state, the disable delays, the pulse width} -body {
        set path [liberty::write_gen [file join $scratch tb.lib] [gdata]]
        set top [libread::parse $path]
        set lib [lindex [libread::find $top group library] 0 3]
        set cell [lindex [libread::find $lib group cell] 0 3]
        set out {}
        foreach p [libread::find $cell group pin] {
            set b [lindex $p 3]
            if {[lindex $p 2] eq "Z"} {
                lappend out [libread::simple $b three_state Z $path]
                foreach t [libread::find $b group timing] {
                    if {[libread::simple [lindex $t 3] timing_type t $path] eq "three_state_disable"} {
                        set g [lindex [libread::find [lindex $t 3] group cell_fall] 0]
                        lappend out [lindex [libread::find [lindex $g 3] complex values] 0 2 0]
                    }
                }
            }
            if {[lindex $p 2] eq "A"} {
                set t [lindex [libread::find $b group timing] 0]
                set g [lindex [libread::find [lindex $t 3] group rise_constraint] 0]
                lappend out [lindex [libread::find [lindex $g 3] complex values] 0 2]
            }
        }
        set out
    } -result {!OE {6, 6.001, 6.002, 6.003, 6.004, 6.005, 6.006} {{0.05, 4.179}}}
    test gen-1.2 {a negative delay fails and writes nothing} -body {
        set path [file join $scratch tb2.lib]
        set d [gdata]
        set z [lindex [dict get $d pins] 0]
        set t [lindex [dict get $z timing] 0]
        dict set t tables cell_rise [lreplace [t7 1] 0 0 {-1 1 1 1 1 1 1}]
        dict set z timing [lreplace [dict get $z timing] 0 0 $t]
        dict set d pins [lreplace [dict get $d pins] 0 0 $z]
        list [catch {liberty::write_gen $path $d} msg] $msg [file exists $path]
    } -result {1 {liberty: Z timing from A cell_rise at row 0, column 0 is not above zero: -1} 0}
    test gen-1.3 {a timing group related to no pin fails} -body {
        set d [gdata]
        set oe [dict create name OE direction input attrs {} \
            timing [list [dict create related EN type min_pulse_width sense "" when "" tables [dict create rise_constraint {0.1 4.2}]]] power {}]
        dict set d pins [lreplace [dict get $d pins] 2 2 $oe]
        liberty::write_gen [file join $scratch tb3.lib] $d
    } -returnCodes error -result {liberty: pin OE: timing related to 'EN', which is not a pin}
    test gen-1.4 {a pulse width of zero fails} -body {
        set d [gdata]
        set a [lindex [dict get $d pins] 1]
        dict set a timing [list [dict create related A type min_pulse_width sense "" when "" tables [dict create rise_constraint {0 4.179}]]]
        dict set d pins [lreplace [dict get $d pins] 1 1 $a]
        liberty::write_gen [file join $scratch tb4.lib] $d
    } -returnCodes error -result {liberty: A timing from A rise_constraint is not above zero: 0}
    test gen-1.6 {an output without index_2, or with a max_capacitance off its last point, fails} -body {
        set d [gdata]
        set z [lindex [dict get $d pins] 0]
        set d1 $d; dict set d1 pins [lreplace [dict get $d pins] 0 0 [dict remove $z index_2]]
        set z2 $z; dict set z2 attrs [string map {"max_capacitance 0.3" "max_capacitance 0.2999"} [dict get $z attrs]]
        set d2 $d; dict set d2 pins [lreplace [dict get $d pins] 0 0 $z2]
        set z3 $z; dict set z3 attrs [string map {"max_capacitance 0.3" ""} [dict get $z attrs]]
        set d3 $d; dict set d3 pins [lreplace [dict get $d pins] 0 0 $z3]
        list [catch {liberty::write_gen [file join $scratch tb7.lib] $d1} m1] $m1 \
            [catch {liberty::write_gen [file join $scratch tb8.lib] $d2} m2] $m2 \
            [catch {liberty::write_gen [file join $scratch tb9.lib] $d3} m3] $m3
    } -result {1 {liberty: output Z has no index_2} 1 {liberty: output Z: max_capacitance is '0.2999', not the last point of its index_2, 0.3 pF} 1 {liberty: output Z: max_capacitance is '', not the last point of its index_2, 0.3 pF}}
    test gen-1.7 {an output's tables carry its own index_2; an input with an index_2 fails} -body {
        set d [gdata]
        set z [lindex [dict get $d pins] 0]
        dict set z index_2 {0.001 0.0234 0.0287 0.0352 0.0432 0.053 0.065}
        dict set z attrs [string map {"max_capacitance 0.3" "max_capacitance 0.065"} [dict get $z attrs]]
        dict set d pins [lreplace [dict get $d pins] 0 0 $z]
        set path [liberty::write_gen [file join $scratch tb10.lib] $d]
        set f [open $path]; set text [read $f]; close $f
        set a [lindex [dict get $d pins] 1]
        dict set a index_2 {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
        dict set d pins [lreplace [dict get $d pins] 1 1 $a]
        list [regexp -all {index_2 \("0.001, 0.0234, 0.0287, 0.0352, 0.0432, 0.053, 0.065"\)} $text] \
            [catch {liberty::write_gen [file join $scratch tb11.lib] $d} m] $m
    } -result {8 1 {liberty: input A has an index_2}}
    test gen-1.5 {a missing key fails} -body {
        liberty::write_gen [file join $scratch tb5.lib] [dict remove [gdata] state]
    } -returnCodes error -result {liberty: DATA has no key 'state'}

    # --- libgen: setup and hold, 2 x 2 (index_1 the constrained pin's slew, index_2 the related
    # pin's), any sign, with the template CONSTRAINT_2x2 only where used.
    proc cdata {type tn rows {pin OE}} {
        set d [gdata]
        set i [expr {$pin eq "OE" ? 2 : 0}]
        set p [lindex [dict get $d pins] $i]
        dict set p timing [concat [dict get $p timing] [list [dict create related A type $type sense "" when "" \
            tables [dict create $tn $rows]]]]
        dict set d pins [lreplace [dict get $d pins] $i $i $p]
        return $d
    }
    test gen-2.1 {a setup and a hold read back, 2 x 2 with both indices, negative values kept} -body {
        set d [cdata setup_rising fall_constraint {{0.1172 0.5859} {0.5 0.9398}}]
        set oe [lindex [dict get $d pins] 2]
        dict lappend oe timing [dict create related A type hold_rising sense "" when "" \
            tables [dict create fall_constraint {{-0.1164 -0.5852} {-0.4992 -0.9391}}]]
        dict set d pins [lreplace [dict get $d pins] 2 2 $oe]
        set path [liberty::write_gen [file join $scratch c1.lib] $d]
        set top [libread::parse $path]
        set lib [lindex [libread::find $top group library] 0 3]
        set out {}
        foreach tpl [libread::find $lib group lu_table_template] {
            if {[lindex $tpl 2] eq "CONSTRAINT_2x2"} {
                lappend out [lindex $tpl 2] [libread::simple [lindex $tpl 3] variable_2 t $path]
            }
        }
        set cell [lindex [libread::find $lib group cell] 0 3]
        foreach p [libread::find $cell group pin] {
            if {[lindex $p 2] ne "OE"} continue
            foreach tg [libread::find [lindex $p 3] group timing] {
                set g [lindex [libread::find [lindex $tg 3] group fall_constraint] 0]
                set tb [libread::table $g t $path]
                lappend out [libread::simple [lindex $tg 3] timing_type t $path] [lindex $g 2] \
                    [dict get $tb index_2] [dict get $tb rows]
            }
        }
        set out
    } -result {CONSTRAINT_2x2 related_pin_transition setup_rising CONSTRAINT_2x2 {0.0186 2.5074} {{0.1172 0.5859} {0.5 0.9398}} hold_rising CONSTRAINT_2x2 {0.0186 2.5074} {{-0.1164 -0.5852} {-0.4992 -0.9391}}}
    test gen-2.2 {without a setup, hold, recovery or removal no 2 x 2 template is written} -body {
        set path [liberty::write_gen [file join $scratch c2.lib] [gdata]]
        set f [open $path]; set text [read $f]; close $f
        regexp {CONSTRAINT_2x2} $text
    } -result 0
    test gen-2.3 {a setup of one row fails; a garbled value fails} -body {
        list [catch {liberty::write_gen [file join $scratch c3.lib] [cdata setup_rising fall_constraint {{0.1 0.2}}]} a] $a \
            [catch {liberty::write_gen [file join $scratch c3.lib] [cdata hold_rising fall_constraint {{0.1 x} {0.3 0.4}}]} b] $b \
            [file exists [file join $scratch c3.lib]]
    } -result {1 {liberty: OE timing from A fall_constraint is not 2 rows} 1 {liberty: OE timing from A fall_constraint is not a finite number: 'x'} 0}
    test gen-2.4 {a 2 x 2 table under min_pulse_width fails; two values under setup fail} -body {
        list [catch {liberty::write_gen [file join $scratch c4.lib] [cdata min_pulse_width rise_constraint {{0.1 0.2} {0.3 0.4}}]} a] $a \
            [catch {liberty::write_gen [file join $scratch c4.lib] [cdata setup_falling rise_constraint {0.1 0.2}]} b] $b
    } -result {1 {liberty: OE timing from A rise_constraint is not a finite number: '0.1 0.2'} 1 {liberty: OE timing from A rise_constraint is not a list of 2 numbers}}
    test gen-2.5 {a setup on an output fails; a delay table under setup fails; a constraint under combinational fails} -body {
        list [catch {liberty::write_gen [file join $scratch c5.lib] [cdata setup_rising fall_constraint {{0.1 0.2} {0.3 0.4}} Z]} a] $a \
            [catch {liberty::write_gen [file join $scratch c5.lib] [cdata setup_rising cell_rise [t7 1]]} b] $b \
            [catch {liberty::write_gen [file join $scratch c5.lib] [cdata combinational fall_constraint {{0.1 0.2} {0.3 0.4}}]} c] $c
    } -result {1 {liberty: Z timing from A fall_constraint: a setup_rising group on an output} 1 {liberty: OE timing from A cell_rise: table cell_rise under timing_type 'setup_rising'} 1 {liberty: OE timing from A fall_constraint: a constraint table under timing_type 'combinational'}}

    # --- scripts/second_arcs.tcl: the tolerance of a point and the Liberty reading.
    namespace eval :: [list source [file join $root scripts second_arcs.tcl]]
    test second-1.1 {a delay 5.1% off the Liberty's fails above and below, 4.9% passes; the Liberty is the reference} -body {
        list [second::within delay 1.0 1.051] [second::within delay 1.0 1.049] \
            [second::within delay 1.051 1.0] [second::within delay 1.0 0.949]
    } -result {0 1 1 0}
    test second-1.2 {below 40 ps the 2 ps bound rules: 2.1 ps off fails, 1.9 ps passes} -body {
        list [second::within delay 0.030 0.0321] [second::within delay 0.030 0.0319]
    } -result {0 1}
    test second-1.3 {an energy 1.36 times the Liberty's fails, 1.34 passes, either way} -body {
        list [second::within energy 0.01 0.0136] [second::within energy 0.01 0.0134] \
            [second::within energy 0.0136 0.01] [second::within energy 0.0134 0.01]
    } -result {0 1 0 1}
    test second-1.4 {energies of opposite sign fail} -body {
        second::within energy 0.001 -0.001
    } -result 0
    test second-1.5 {a garbled figure fails} -body {
        second::within delay 1.0 abc
    } -returnCodes error -result {second: 'abc' is not a number}
    test second-1.6 {a Liberty without the entry fails} -body {
        set path [liberty::write_gen [file join $scratch tb6.lib] [gdata]]
        second::lib_value $path tb {Z OE three_state_enable "" timing cell_rise}
    } -returnCodes error -match glob -result {second: *: 0 tables cell_rise of Z from OE (three_state_enable ), not one}

    # --- setup and hold (cell.tcl's constraints): the stimulus, the verdict and the 2 x 2 bisection.
    variable setup {pin RST edge fall related HIT_N related_edge rise order before start {Q 0 s 0 sn 1} want {Q 1}}
    variable hold {pin RST edge fall related HIT_N related_edge rise order after start {Q 0 s 0 sn 1} want {Q 0}}
    # Slews 0.06 and 0.12 ns: ramps 0.1 and 0.2 ns; d = 0.05 ns; reference time 3.0 + 0.1 + 0.2
    # + 0.05 = 3.35 ns; the end 3.35 + 0.05 + 0.3 + trial_settle (4 ns) = 7.7 ns.
    test cons-1.1 {setup: RST's 50% point d before HIT_N's, RST falling, HIT_N rising} -body {
        set st [arcs::cons_stimulus $setup 0.05 0.06 0.12 1.2]
        list [lmap v [dict get $st pin] {format %.4g $v}] [lmap v [dict get $st related] {format %.4g $v}] \
            [format %.4g [dict get $st te]] [format %.4g [dict get $st tend]]
    } -result {{0 1.2 3.25 1.2 3.35 0} {0 0 3.25 0 3.45 1.2} 3.35 7.7}
    test cons-1.2 {hold: RST's 50% point d after HIT_N's} -body {
        set st [arcs::cons_stimulus $hold 0.05 0.06 0.12 1.2]
        lmap v [dict get $st pin] {format %.4g $v}
    } -result {0 1.2 3.35 1.2 3.45 0}
    test cons-1.3 {a negative d: setup's RST after HIT_N, the reference time as for +d} -body {
        set st [arcs::cons_stimulus $setup -0.05 0.06 0.12 1.2]
        list [lmap v [dict get $st pin] {format %.4g $v}] [format %.4g [dict get $st te]]
    } -result {{0 1.2 3.35 1.2 3.45 0} 3.35}
    test cons-1.4 {a garbled d, a zero slew, an unknown order or edge fail} -body {
        list [catch {arcs::cons_stimulus $setup x 0.06 0.12 1.2} a] $a \
            [catch {arcs::cons_stimulus $setup 0.1 0 0.12 1.2} b] $b \
            [catch {arcs::cons_stimulus [dict replace $setup order during] 0.1 0.06 0.12 1.2} c] $c \
            [catch {arcs::cons_stimulus [dict replace $setup related_edge up] 0.1 0.06 0.12 1.2} e] $e
    } -result {1 {arcs: constraint trial: 'x' is not a number} 1 {arcs: constraint trial: slews 0 and 0.12 ns must be above zero} 1 {arcs: constraint order is 'during', not before or after} 1 {arcs: constraint related_edge is 'up', not rise or fall}}
    test cons-2.1 {a trial works with Q 0.119 V short of 1.2 V, not 0.121 V short} -body {
        list [arcs::cons_pass $setup {Q 1.081} 1.2] [arcs::cons_pass $setup {Q 1.079} 1.2] \
            [arcs::cons_pass $hold {Q 0.119} 1.2] [arcs::cons_pass $hold {Q 0.121} 1.2]
    } -result {1 0 1 0}
    test cons-2.2 {an output in between is no work, either way} -body {
        list [arcs::cons_pass $setup {Q 0.6} 1.2] [arcs::cons_pass $hold {Q 0.6} 1.2]
    } -result {0 0}
    test cons-2.3 {every output of want must be at its level, in either order} -body {
        set s [dict replace $setup want {Q 1 QN 0}]
        list [arcs::cons_pass $s {Q 1.2 QN 0.0} 1.2] [arcs::cons_pass $s {Q 1.2 QN 1.2} 1.2] \
            [arcs::cons_pass $s {Q 0.0 QN 0.0} 1.2]
    } -result {1 0 0}
    test cons-2.4 {a missing or garbled level, no want, a want level of 2 fail} -body {
        list [catch {arcs::cons_pass $setup {} 1.2} a] $a [catch {arcs::cons_pass $setup {Q abc} 1.2} b] $b \
            [catch {arcs::cons_pass [dict remove $setup want] {Q 1.2} 1.2} c] $c \
            [catch {arcs::cons_pass [dict replace $setup want {Q 2}] {Q 1.2} 1.2} e] $e
    } -result {1 {arcs: constraint trial gives no level of Q} 1 {arcs: constraint trial: level of Q 'abc' is not a number} 1 {arcs: constraint has no 'want'} 1 {arcs: want level of Q is '2', not 0 or 1}}

    # arcs::constraint with the trial replaced by a model: setup works for d >= 0.1 + 0.3 s1 +
    # 0.2 s2 ns (s1 RST's slew, s2 HIT_N's: unequal, so rows and columns show), hold for
    # d >= -(that) + 0.0008 ns. The cell is a synthetic hit latch under build/unit/arcs/root.
    proc model {s1 s2 order d} {
        set lim [expr {0.1 + 0.3 * $s1 + 0.2 * $s2}]
        if {$order eq "after"} { set lim [expr {0.0008 - $lim}] }
        lappend ::arcs_test::tries [list $s1 $s2 $d]
        return [expr {$d >= $lim}]
    }
    proc with_model {body} {
        variable scratch
        set r [file join $scratch root]
        file mkdir [file join $r cells hl]
        set f [open [file join $r cells hl cell.tcl] w]
        puts $f "set cell \[dict create name hl layout x sizes {} ports {HIT_N RST Q VDD VSS}\
            pins {HIT_N input RST input Q output VDD power VSS ground}\
            constraints {setup {$::arcs_test::setup} hold {$::arcs_test::hold}\
            bad {[dict replace $::arcs_test::setup pin Q]}}\]"
        close $f
        rename ::arcs::cons_trial ::arcs_test::real_trial
        proc ::arcs::cons_trial {def s corner netlist s1 s2 dir d} {
            ::arcs_test::model $s1 $s2 [dict get $s order] $d
        }
        set saved $::arcs::root
        set ::arcs::root $r
        set ::arcs_test::tries {}
        try {
            uplevel 1 $body
        } finally {
            set ::arcs::root $saved
            rename ::arcs::cons_trial {}
            rename ::arcs_test::real_trial ::arcs::cons_trial
        }
    }
    # Each value within 1 ps above its limit: the table's rows are RST's slew, its columns HIT_N's.
    proc near {values order} {
        set out {}
        foreach row $values s1 {0.0186 2.5074} {
            foreach v $row s2 {0.0186 2.5074} {
                set lim [expr {0.1 + 0.3 * $s1 + 0.2 * $s2}]
                if {$order eq "after"} { set lim [expr {0.0008 - $lim}] }
                lappend out [expr {$v >= $lim - 1e-4 && $v - $lim <= 0.0011}]
            }
        }
        return $out
    }
    test cons-3.1 {setup: the 2 x 2 table, each point within 1 ps above its limit, RST's slew on the rows} -body {
        with_model {
            set r [arcs::constraint hl typ_1p20V_25C none setup [file join $scratch cons setup]]
        }
        list [dict get $r name] [near [dict get $r values] before] [expr {[dict get $r runs] == [llength $tries]}]
    } -result {setup {1 1 1 1} 1}
    test cons-3.2 {hold: negative values, each within 1 ps above its limit} -body {
        with_model {
            set r [arcs::constraint hl typ_1p20V_25C none hold [file join $scratch cons hold]]
        }
        list [near [dict get $r values] after] [expr {[lindex [dict get $r values] 0 0] < 0}]
    } -result {{1 1 1 1} 1}
    test cons-3.3 {each point starts from its neighbour's result: its first try is that result + 100 ps} -body {
        with_model {
            set r [arcs::constraint hl typ_1p20V_25C none setup [file join $scratch cons setup2]]
        }
        # The first point starts from 0 (first try 0.1 ns); each next point's first try is the
        # point before + 0.1 ns (its first bracket's upper end), in the order of the rows.
        set firsts {}
        set seen {}
        foreach tr $tries {
            lassign $tr s1 s2 d
            if {"$s1 $s2" ni $seen} { lappend seen "$s1 $s2"; lappend firsts $d }
        }
        set v [concat {*}[dict get $r values]]
        list [format %.4f [lindex $firsts 0]] \
            [lmap f [lrange $firsts 1 end] p [lrange $v 0 end-1] {expr {abs($f - $p - 0.1) < 1e-4}}] $seen
    } -result {0.1000 {1 1 1} {{0.0186 0.0186} {0.0186 2.5074} {2.5074 0.0186} {2.5074 2.5074}}}
    test cons-3.4 {a constraint whose pin is not an input fails; an unknown name fails} -body {
        with_model {
            set a [catch {arcs::constraint hl typ_1p20V_25C none bad [file join $scratch cons bad]} ma]
            set b [catch {arcs::constraint hl typ_1p20V_25C none none [file join $scratch cons none]} mb]
        }
        list $a $ma $b $mb
    } -result {1 {arcs: hl: constraint bad: 'Q' is not an input} 1 {arcs: hl: no constraints entry 'none'; known: setup hold bad}}
    test cons-3.5 {a constraint without its related pin fails} -body {
        arcs::spec [dict create name hl constraints [list s [dict remove $setup related]]] s constraints
    } -returnCodes error -result {arcs: hl: constraints entry s has no 'related'}

    cleanupTests
}
namespace delete ::arcs_test
