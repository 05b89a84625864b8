# seq.test: tcltest cases for the flip-flop characteriser's own procs (char/seq.tcl) and its
# Liberty writer (char/libff.tcl). No ngspice run here: make lib runs the jobs, and signoff's arcs
# check simulates their figures again. The measures below are synthetic, each worked by hand in
# its comment. Scratch files go to build/unit/seq/.
package require tcltest
namespace import ::tcltest::*

set ::seq_test_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $::seq_test_root char seq.tcl]
source [file join $::seq_test_root char libff.tcl]
source [file join $::seq_test_root char libread.tcl]

namespace eval ::seq_test {
    namespace import ::tcltest::*
    variable root $::seq_test_root
    variable scratch [file join $root build unit seq]
    file delete -force $scratch
    file mkdir $scratch

    # --- trial_pass: Q and Q_N within 10% of their rails (0.12 V at 1.2 V).
    test pass-1.1 {Q at 1.2 V and Q_N at 0 V pass when Q = 1 is wanted} -body {
        seq::trial_pass recovery {q 1.2 qn 0.0 want 1} 1.2
    } -result 1
    test pass-1.2 {Q 0.121 V below its rail, just past 10%, does not pass} -body {
        seq::trial_pass recovery {q 1.079 qn 0.0 want 1} 1.2
    } -result 0
    test pass-1.3 {Q 0.119 V below its rail, just inside 10%, passes} -body {
        seq::trial_pass recovery {q 1.081 qn 0.0 want 1} 1.2
    } -result 1
    test pass-1.4 {Q_N just past 10% fails a wanted 0} -body {
        seq::trial_pass removal {q 0.0 qn 1.079 want 0} 1.2
    } -result 0
    test pass-1.5 {both outputs at the other state do not pass} -body {
        seq::trial_pass removal {q 1.2 qn 0.0 want 0} 1.2
    } -result 0
    test pass-1.6 {a garbled level fails} -body {
        seq::trial_pass removal {q abc qn 0.0 want 0} 1.2
    } -returnCodes error -result {seq: trial of removal: level 'abc' is not a number}
    test pass-1.7 {a missing level fails} -body {
        seq::trial_pass removal {q 0.0 want 0} 1.2
    } -returnCodes error -result {seq: trial of removal has no 'qn'}

    # --- bisect: a trial that works for d >= limit. Window 0.1 ns, resolution 1 ps.
    proc works_from {limit d} { return [expr {$d >= $limit}] }
    test bisect-1.1 {a limit inside the first bracket is found to 1 ps, from above} -body {
        lassign [seq::bisect [list ::seq_test::works_from 0.0371] 0.0] v runs
        list [expr {$v >= 0.0371 && $v - 0.0371 <= 0.001}] $runs
    } -result {1 10}
    test bisect-1.2 {a limit far above the start is found by widening} -body {
        lassign [seq::bisect [list ::seq_test::works_from 1.234] 0.0] v runs
        expr {$v >= 1.234 && $v - 1.234 <= 0.001}
    } -result 1
    test bisect-1.3 {a limit far below the start is found by widening down} -body {
        lassign [seq::bisect [list ::seq_test::works_from -0.9] 0.5] v runs
        expr {$v >= -0.9 && $v + 0.9 <= 0.001}
    } -result 1
    test bisect-1.4 {with a floor above the limit the floor is the result} -body {
        lassign [seq::bisect [list ::seq_test::works_from 0.05] 0.3 0.2] v runs
        set v
    } -result 0.2
    test bisect-1.5 {with a floor below the limit the limit is found} -body {
        lassign [seq::bisect [list ::seq_test::works_from 0.25] 0.3 0.2] v runs
        expr {$v >= 0.25 && $v - 0.25 <= 0.001}
    } -result 1
    test bisect-1.6 {a trial that never works fails} -body {
        seq::bisect [list ::seq_test::works_from 1e9] 0.0
    } -returnCodes error -match glob -result {seq: no working value up to *}
    test bisect-1.7 {a trial that always works, with no floor, fails} -body {
        seq::bisect [list ::seq_test::works_from -1e9] 0.0
    } -returnCodes error -match glob -result {seq: every value down to * works}

    # --- roles from a definition.
    variable def [dict create name t ports {CLK CLR Q Q_N VDD VSS} clock CLK clear CLR \
        ff {IQ Q IQN Q_N} pins {CLK input CLR input Q output Q_N output VDD power VSS ground}]
    test roles-1.1 {roles of a plain definition} -body {
        seq::roles $def
    } -result {clock CLK clear CLR q Q qn Q_N supplies {VDD power VSS ground}}
    test roles-1.2 {a clock that is not an input fails} -body {
        seq::roles [dict replace $def clock Q]
    } -returnCodes error -result {seq: t: clock pin 'Q' is not an input}
    test roles-1.3 {a definition without a clear fails} -body {
        seq::roles [dict remove $def clear]
    } -returnCodes error -result {seq: t: cell.tcl has no 'clear'}
    test roles-1.4 {a pin with no role fails} -body {
        seq::roles [dict replace $def pins {CLK input CLR input Q output Q_N output EN input VDD power VSS ground}]
    } -returnCodes error -result {seq: t: pin EN (input) has no role}

    # --- clk_figures: one load (0.01 pF), VDD 1.2 V, supplies VDD (power) and VSS (ground).
    # Window 10 ns, leakage 1 nW: 1e-17 J a window. Copy 1 on Q, copy 2 on Q_N.
    # Q rise_power = 1.2 x 2e-15 C ... window 1: q_vdd = -2e-13 C, energy 2.4e-13 J; less the
    # load's C V^2 = 1e-14 x 1.44 = 1.44e-14 J and 1e-17 J: 2.2559e-13 J = 0.22559 pJ.
    # Q fall_power: window 3, q_vdd = -1e-13 C: 1.2e-13 - 1e-17 J = 0.11999 pJ.
    # Clock fall: windows 2 and 4 of copy 1, -5e-14 and -7e-14 C: mean 7.2e-14 J, less 1e-17:
    # 0.07199 pJ. Clock charge: -4e-15, +3e-15, -2e-15, +1e-15 C over 2 copies and 1.2 V:
    # rise 3e-15 / 2.4 = 1.25e-3 pF, fall 2e-15 / 2.4 = 8.3333e-4 pF.
    variable roles2 {clock CLK clear CLR q Q qn Q_N supplies {VDD power VSS ground}}
    proc clk_m {args} {
        set m [dict create d1_1 1e-10 d2_1 2e-10 s1_1 3e-11 s2_1 4e-11 \
            d1_2 5e-11 d2_2 6e-11 s1_2 7e-11 s2_2 8e-11 \
            end_1_1 1.2 end_1_2 1.2 end_1_3 0 end_1_4 0 end_2_1 0 end_2_2 0 end_2_3 1.2 end_2_4 1.2 \
            q_vdd_1_1 -2e-13 q_vdd_1_2 -5e-14 q_vdd_1_3 -1e-13 q_vdd_1_4 -7e-14 \
            q_vss_1_1 1e-13 q_vss_1_2 1e-13 q_vss_1_3 1e-13 q_vss_1_4 1e-13 \
            qc_1 -4e-15 qc_2 3e-15 qc_3 -2e-15 qc_4 1e-15]
        return [dict merge $m $args]
    }
    test clk-1.1 {a clock row's figures, worked by hand} -body {
        set r [seq::clk_figures [clk_m] $roles2 1.2 {q {0.01} qn {0.02}} {10.0 10.0 10.0 10.0} 1e-9 0.3294 4]
        list [dict get $r q_rise] [dict get $r q_fall] [dict get $r qn_fall] [dict get $r qn_rise] \
            [format %.5f [dict get $r q_rise_power]] [format %.5f [dict get $r q_fall_power]] \
            [format %.5f [dict get $r clock_fall_power]] \
            [format %.6g [dict get $r cap_rise]] [format %.6g [dict get $r cap_fall]]
    } -result {0.1 0.2 0.05 0.06 0.22559 0.11999 0.07199 0.00125 0.000833333}
    test clk-1.2 {an output 0.0121 V short of its rail at a window's end, just past 1%, fails} -body {
        seq::clk_figures [clk_m end_1_2 1.1879] $roles2 1.2 {q {0.01} qn {0.02}} {10.0 10.0 10.0 10.0} 1e-9 0.3294 4
    } -returnCodes error -result {seq: copy 1 is at 1.1879 V at the end of window 2, not within 1% of 1.2 V}
    test clk-1.2b {an output 0.0119 V short of its rail, just inside 1%, passes} -body {
        dict get [seq::clk_figures [clk_m end_2_1 0.0119] $roles2 1.2 {q {0.01} qn {0.02}} {10.0 10.0 10.0 10.0} 1e-9 0.3294 4] q_rise
    } -result 0.1
    test clk-1.6 {Q's energy takes Q's own load index: Q_N's other index changes nothing} -body {
        set a [seq::clk_figures [clk_m] $roles2 1.2 {q {0.01} qn {0.5}} {10.0 10.0 10.0 10.0} 1e-9 0.3294 4]
        set b [seq::clk_figures [clk_m] $roles2 1.2 {q {0.02} qn {0.02}} {10.0 10.0 10.0 10.0} 1e-9 0.3294 4]
        # 20 fF on Q: 2.4e-13 - 2.88e-14 - 1e-17 J = 0.21119 pJ.
        list [format %.5f [dict get $a q_rise_power]] [format %.5f [dict get $b q_rise_power]] [dict get $a loads]
    } -result {0.22559 0.21119 {q {0.01} qn {0.5}}}
    test clk-1.7 {load indices of unequal length, or a missing one, fail} -body {
        list [catch {seq::clk_figures [clk_m] $roles2 1.2 {q {0.01} qn {0.01 0.02}} {10.0 10.0 10.0 10.0} 1e-9 0.3294 4} m1] $m1 \
            [catch {seq::clk_figures [clk_m] $roles2 1.2 {q {0.01}} {10.0 10.0 10.0 10.0} 1e-9 0.3294 4} m2] $m2
    } -result {1 {seq: the load indices of q and qn have 1 and 2 points; a row needs the same number, above zero} 1 {seq: no load index for qn}}
    test clk-1.3 {a delay that is not positive fails} -body {
        seq::clk_figures [clk_m d2_2 -1e-12] $roles2 1.2 {q {0.01} qn {0.02}} {10.0 10.0 10.0 10.0} 1e-9 0.3294 4
    } -returnCodes error -result {seq: d2_2 is -1e-12 s; it must be positive}
    test clk-1.4 {a clock charge of the wrong sign fails} -body {
        seq::clk_figures [clk_m qc_2 -3e-15] $roles2 1.2 {q {0.01} qn {0.02}} {10.0 10.0 10.0 10.0} 1e-9 0.3294 4
    } -returnCodes error -match glob -result {seq: the clock source's charge has the wrong sign*}
    test clk-1.5 {a missing measure fails} -body {
        seq::clk_figures [dict remove [clk_m] q_vdd_1_3] $roles2 1.2 {q {0.01} qn {0.02}} {10.0 10.0 10.0 10.0} 1e-9 0.3294 4
    } -returnCodes error -result {spice: missing measure q_vdd_1_3}

    # --- clr_figures: one load, four copies: 1 Q clock high, 2 Q_N clock high, 3 Q clock low,
    # 4 Q_N clock low. The slower clock state's delay is taken, in either order.
    proc clr_m {args} {
        set m [dict create]
        foreach k {1 2 3 4} before {1.2 0 1.2 0} after {0 1.2 0 1.2} {
            dict set m d_$k [expr {$k * 1e-10}]
            dict set m s_$k [expr {$k * 1e-11}]
            dict set m pre_$k $before
            # Three windows: a fourth is neither measured nor read.
            foreach w {1 2 3} {
                dict set m end_${k}_$w $after
                dict set m q_vdd_${k}_$w [expr {-$k * 1e-14 - $w * 1e-15}]
                dict set m q_vss_${k}_$w 0
            }
        }
        dict set m qr_2 2.4e-15
        dict set m qr_3 -4.8e-15
        return [dict merge $m $args]
    }
    test clr-1.1 {the clock-low copies are slower: their delays and energy are taken} -body {
        set r [seq::clr_figures [clr_m] $roles2 1.2 {q {0.01} qn {0.02}} {10.0 10.0 10.0 10.0} 0.0 0.3294 4]
        list [dict get $r q_fall] [dict get $r q_fall_tr] [dict get $r qn_rise] [dict get $r qn_rise_tr] \
            [format %.6g [dict get $r q_clear_power]] [format %.6g [dict get $r cap_rise]] \
            [format %.6g [dict get $r cap_fall]]
    } -result {0.3 0.03 0.4 0.04 0.0372 0.001 0.0005}
    test clr-1.2 {the clock-high copies slower, in the other order: theirs are taken} -body {
        set r [seq::clr_figures [clr_m d_1 9e-10 d_2 8e-10] $roles2 1.2 {q {0.01} qn {0.02}} {10.0 10.0 10.0 10.0} 0.0 0.3294 4]
        list [dict get $r q_fall] [dict get $r q_fall_tr] [dict get $r qn_rise] [dict get $r qn_rise_tr]
    } -result {0.9 0.01 0.8 0.02}
    test clr-1.3 {a copy not set before the clear fails} -body {
        seq::clr_figures [clr_m pre_3 1.0] $roles2 1.2 {q {0.01} qn {0.02}} {10.0 10.0 10.0 10.0} 0.0 0.3294 4
    } -returnCodes error -result {seq: copy 3 is at 1.0 V before the clear, not within 10% of 1.2 V}

    # --- leak_figures: power V x -i of the supplies at VDD, and of an input source held at VDD.
    test leak-1.1 {leakage per state and the mean} -body {
        set m [dict create i_vdd_1 -1e-11 i_vss_1 0 i_ck_1 0 i_cl_1 0 v_q_1 0 \
                           i_vdd_2 -2e-11 i_vss_2 0 i_ck_2 -1e-12 i_cl_2 0 v_q_2 1.2]
        set r [seq::leak_figures $m $roles2 1.2 {!CLK&!CLR&!Q CLK&!CLR&Q}]
        list [format %.4g [lindex [dict get $r states] 0 1]] [format %.4g [lindex [dict get $r states] 1 1]] \
            [format %.4g [dict get $r mean]]
    } -result {1.2e-11 2.52e-11 1.86e-11}
    test leak-1.2 {Q in the wrong state fails} -body {
        set m [dict create i_vdd_1 -1e-11 i_vss_1 0 i_ck_1 0 i_cl_1 0 v_q_1 1.2]
        seq::leak_figures $m $roles2 1.2 {!CLK&!CLR&!Q}
    } -returnCodes error -result {seq: leakage state !CLK&!CLR&!Q: Q is at 1.2 V, not 0.0 V}
    test leak-1.3 {leakage that is not positive fails} -body {
        set m [dict create i_vdd_1 1e-11 i_vss_1 0 i_ck_1 0 i_cl_1 0 v_q_1 0]
        seq::leak_figures $m $roles2 1.2 {!CLK&!CLR&!Q}
    } -returnCodes error -match glob -result {seq: leakage in state !CLK&!CLR&!Q is * W; it must be positive}

    # --- trial stimulus: a recovery trial puts the clear's release d before the clock edge.
    test stim-1.1 {recovery: the clear crosses 50% d ns before the clock does} -body {
        set s [seq::trial_stimulus recovery 0.25 0.0186 0.0186 1.2]
        set clr [dict get $s clear]; set clk [dict get $s clock]
        set tc [expr {([lindex $clr 2] + [lindex $clr 4]) / 2}]
        set tk [expr {([lindex $clk 2] + [lindex $clk 4]) / 2}]
        format %.6f [expr {$tk - $tc}]
    } -result 0.250000
    # A recovery or removal trial: te = 1 ns + the greater of |d| + r1/2 and r2/2, so that no edge
    # starts before 1 ns; tend = te + |d| + (r1 + r2)/2 + 4 ns, at least 4 ns after the later
    # edge's end. Each case gives the first edge's start and tend less the later edge's end.
    proc first_last {kind d s1 s2} {
        set st [seq::trial_stimulus $kind $d $s1 $s2 1.2]
        set clr [dict get $st clear]; set clk [dict get $st clock]
        set first [expr {min([lindex $clr 2], [lindex $clk 2])}]
        set last [expr {max([lindex $clr 4], [lindex $clk 4])}]
        format "%.4f %.4f" $first [expr {[dict get $st tend] - $last}]
    }
    # Ramps 1 and 0.1 ns, d 0.3 ns: te = 1 + 0.8; the clear's ramp 1.0 to 2.0 ns, the clock's
    # 1.75 to 1.85 ns; tend = 1.8 + 0.3 + 0.55 + 4 = 6.65 ns.
    test stim-1.3 {recovery, |d| + r1/2 the greater: the clear's ramp starts at 1 ns} -body {
        first_last recovery 0.3 0.6 0.06
    } -result {1.0000 4.6500}
    # Ramps 0.1 and 1 ns, d -0.2 ns: te = 1 + 0.5; the clock's ramp 1.0 to 2.0 ns, the clear's
    # 1.65 to 1.75 ns; tend = 1.5 + 0.2 + 0.55 + 4 = 6.25 ns.
    test stim-1.4 {recovery, r2/2 the greater: the clock's ramp starts at 1 ns} -body {
        first_last recovery -0.2 0.06 0.6
    } -result {1.0000 4.2500}
    # Ramps 0.1 and 1 ns, d 0.5 ns: te = 1 + 0.55; the clock's ramp 1.05 to 2.05 ns, the clear's
    # 2.0 to 2.1 ns; tend = 1.55 + 0.5 + 0.55 + 4 = 6.6 ns.
    test stim-1.5 {removal: no edge before 1 ns, the end at least 4 ns after the later edge} -body {
        first_last removal 0.5 0.06 0.6
    } -result {1.0500 4.5000}
    # --- start_for: the first guess of each point of a constraint table.
    test start-1.1 {the first point takes the default, the rest of the first row its left neighbour} -body {
        list [seq::start_for {} 0 0 0.2] [seq::start_for {{-0.27}} 0 1 0.0]
    } -result {0.2 -0.27}
    test start-1.2 {the first point of a row takes the point above it} -body {
        seq::start_for {{-0.27 -0.89}} 1 0 0.0
    } -result -0.27
    test start-1.3 {with both: left + up - diagonal, the row above rising} -body {
        seq::start_for {{-0.27 -0.89} {0.09}} 1 1 0.0
    } -result -0.53
    test start-1.4 {with both: the row above falling the other way} -body {
        seq::start_for {{0.27 0.89} {-0.09}} 1 1 0.0
    } -result 0.53
    test stim-1.2 {an unknown kind fails} -body {
        seq::trial_stimulus setup 0.1 0.0186 0.0186 1.2
    } -returnCodes error -result {seq: unknown constraint kind 'setup'}

    # --- libff: a complete data set; every table point of its own, so misplacement shows.
    proc t7 {base} {
        set rows {}
        for {set i 0} {$i < 7} {incr i} {
            set row {}
            for {set j 0} {$j < 7} {incr j} { lappend row [expr {$base + $i * 0.01 + $j * 0.001}] }
            lappend rows $row
        }
        return $rows
    }
    proc ffdata {args} {
        set d [dict create corner typ_1p20V_25C cell tff area 34.0 footprint serac_tff \
            clock CLK clear CLR q Q qn Q_N next_state IQN \
            index_2 [dict create Q {0.001 0.0234 0.0287 0.0352 0.0432 0.053 0.065} \
                Q_N {0.001 0.0234 0.0329 0.0462 0.0649 0.0913 0.1283}] \
            clk_q [dict create cell_rise [t7 1] cell_fall [t7 2] rise_transition [t7 3] \
                fall_transition [t7 4] rise_power [t7 5] fall_power [t7 6]] \
            clk_qn [dict create cell_rise [t7 7] cell_fall [t7 8] rise_transition [t7 9] fall_transition [t7 10]] \
            clr_q [dict create cell_fall [t7 11] fall_transition [t7 12] fall_power [t7 13]] \
            clr_qn [dict create cell_rise [t7 14] rise_transition [t7 15]] \
            clock_power [dict create fall_power {1 2 3 4 5 6 7}] \
            clear_power [dict create rise_power {-1 -2 -3 -4 -5 -6 -7} fall_power {8 9 10 11 12 13 14}] \
            capacitance [dict create CLK {rise 0.0012 fall 0.0011} CLR {rise 0.0009 fall 0.0008}] \
            recovery {{-0.01 -0.11} {0.19 0.1}} removal {{0.012 0.11} {-0.18 -0.09}} \
            mpw_clock_high {0.075 4.18} mpw_clock_low {0.067 4.18} mpw_clear {0.037 4.18} \
            leakage {{!CLK&!CLR&!Q 35.1} {CLK&CLR 29.9}}]
        return [dict merge $d $args]
    }
    test ff-1.1 {the library reads back: ff group, recovery table of the clear, arcs in place} -body {
        set path [liberty::write_ff [file join $scratch tff.lib] [ffdata]]
        set top [libread::parse $path]
        set lib [lindex [libread::find $top group library] 0 3]
        set cell [lindex [libread::find $lib group cell] 0 3]
        set ff [lindex [libread::find $cell group ff] 0]
        set out [list [lindex $ff 2] [libread::simple [lindex $ff 3] next_state ff $path]]
        foreach p [libread::find $cell group pin] {
            if {[lindex $p 2] ne "CLR"} continue
            foreach t [libread::find [lindex $p 3] group timing] {
                set type [libread::simple [lindex $t 3] timing_type t $path]
                set g [lindex [libread::find [lindex $t 3] group fall_constraint] 0]
                if {$type eq "recovery_rising"} {
                    lappend out $type [lindex [libread::find [lindex $g 3] complex values] 0 2]
                }
            }
        }
        set out
    } -result {{IQ IQN} IQN recovery_rising {{-0.01, -0.11} {0.19, 0.1}}}
    test ff-1.1b {each output has its own index_2 in every table and its last point as max_capacitance} -body {
        set path [file join $scratch tff.lib]
        set lib [lindex [libread::find [libread::parse $path] group library] 0 3]
        set cell [lindex [libread::find $lib group cell] 0 3]
        set out {}
        foreach p [libread::find $cell group pin] {
            set pb [lindex $p 3]
            if {[libread::simple $pb direction d $path] ne "output"} continue
            set idx {}
            foreach g $pb {
                if {[lindex $g 0] ne "group"} continue
                foreach t [lindex $g 3] {
                    set i2 [libread::find [lindex $t 3] complex index_2]
                    if {[lindex $t 0] eq "group" && [llength $i2]} {
                        lappend idx [string map {{ } {}} [lindex $i2 0 2 0]]
                    }
                }
            }
            lappend out [lindex $p 2] [libread::simple $pb max_capacitance m $path] [lsort -unique $idx] [llength $idx]
        }
        set out
    } -result {Q 0.065 0.001,0.0234,0.0287,0.0352,0.0432,0.053,0.065 9 Q_N 0.1283 0.001,0.0234,0.0329,0.0462,0.0649,0.0913,0.1283 6}
    test ff-1.1c {an index_2 for one output only, or a garbled one, fails} -body {
        list [catch {liberty::write_ff [file join $scratch tffi.lib] [ffdata index_2 {Q {0.001 0.0234 0.0287 0.0352 0.0432 0.053 0.065}}]} m1] $m1 \
            [catch {liberty::write_ff [file join $scratch tffj.lib] [ffdata index_2 {Q {0.001 0.0234 0.0287 0.0352 0.0432 0.053 0.065} Q_N {0.001 0.0234}}]} m2] $m2
    } -result {1 {liberty: index_2 must be given for Q and Q_N alone} 1 {liberty: index_2 of Q_N is not a list of 7 loads}}
    test ff-1.2 {a missing key fails and writes nothing} -body {
        set path [file join $scratch tff2.lib]
        catch {liberty::write_ff $path [dict remove [ffdata] removal]} msg
        list $msg [file exists $path]
    } -result {{liberty: DATA has no key 'removal'} 0}
    test ff-1.3 {a pulse width that is not above zero fails} -body {
        liberty::write_ff [file join $scratch tff3.lib] [ffdata mpw_clear {0 4.18}]
    } -returnCodes error -result {liberty: mpw_clear is not above zero: 0}
    test ff-1.4 {a garbled table value fails} -body {
        liberty::write_ff [file join $scratch tff4.lib] [ffdata clr_qn [dict create cell_rise [lreplace [t7 14] 3 3 {1 2 x 4 5 6 7}] rise_transition [t7 15]]]
    } -returnCodes error -match glob -result {liberty: clear to qn cell_rise at row 3, column 2 is not a finite number: 'x'}
    test ff-1.5 {a leakage state naming no pin fails} -body {
        liberty::write_ff [file join $scratch tff5.lib] [ffdata leakage {{!EN 1.0}}]
    } -returnCodes error -result {liberty: leakage state '!EN' names 'EN', which is not a pin}
    test ff-1.6 {a negative delay fails} -body {
        liberty::write_ff [file join $scratch tff6.lib] [ffdata clk_qn [dict create cell_rise [lreplace [t7 7] 0 0 {-1 1 1 1 1 1 1}] cell_fall [t7 8] rise_transition [t7 9] fall_transition [t7 10]]]
    } -returnCodes error -result {liberty: clock to qn cell_rise at row 0, column 0 is not above zero: -1}
    test ff-1.7 {a next_state naming an unknown name fails} -body {
        liberty::write_ff [file join $scratch tff7.lib] [ffdata next_state D]
    } -returnCodes error -result {liberty: next_state 'D' names 'D', which is neither IQ, IQN nor an input}

    cleanupTests
}
namespace delete ::seq_test
