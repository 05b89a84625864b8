# loadindex.test: tcltest cases for the load index of each output (SERAC architecture, section 6):
# setup::loads and setup::output_loads (char/setup.tcl), which make an output's index from the end
# that its cell.tcl states, and char/loadindex.tcl, which checks that end against a Liberty file.
#   tclsh tests/unit/loadindex.test      (or sourced by tests/unit/all.tcl)
# The Liberty texts are synthetic and written to build/unit/loadindex/. No ngspice run here; `make
# check-loadindex` runs the check on the built Liberty.
package require tcltest
namespace import ::tcltest::*

set ::loadindex_test_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $::loadindex_test_root char loadindex.tcl]

namespace eval ::loadindex_test {
    namespace import ::tcltest::*
    variable root $::loadindex_test_root
    variable scratch [file join $root build unit loadindex]
    file delete -force $scratch
    file mkdir $scratch

    proc put {name text} {
        variable scratch
        set p [file join $scratch $name]
        set f [open $p w]
        puts -nonewline $f $text
        close $f
        return $p
    }

    variable kit1 {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}

    # --- setup::loads ----------------------------------------------------------------------------
    test loads-1.1 {an end of 0.3 pF gives the kit's _1 index itself} -body {
        setup::loads 0.3
    } -result {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}

    # By hand for 65 fF: 23.4 fF x (65 / 23.4)^s, s = ln(kit point / 23.4 fF) / ln(300 / 23.4):
    # s = 0.2002, 0.3993, 0.5995, 0.7998 -> 28.71, 35.17, 43.16, 52.96 fF, rounded to 0.1 fF.
    test loads-1.2 {an end of 65 fF: 1 fF, 23.4 fF and the kit's log shares up to 65 fF} -body {
        setup::loads 0.0650
    } -result {0.001 0.0234 0.0287 0.0352 0.0432 0.053 0.065}

    test loads-1.3 {every index holds 1 fF and 23.4 fF, increases and ends at its end} -body {
        set bad {}
        foreach e {0.024 0.05 0.1283 0.132 0.2407 0.2999 0.3} {
            set i [setup::loads $e]
            if {[lrange $i 0 1] ne {0.001 0.0234} || [lindex $i end] != $e || [llength $i] != 7} {
                lappend bad $e
            }
            foreach a [lrange $i 0 end-1] b [lrange $i 1 end] {
                if {$b <= $a} { lappend bad $e }
            }
        }
        set bad
    } -result {}

    test loads-2.1 {just past the upper limit: 0.3001 pF fails} -body {
        setup::loads 0.3001
    } -returnCodes error -result {setup: load index end 0.3001 pF is above the kit's `_1` end, 0.3 pF}

    test loads-2.2 {at the lower limit: 23.4 fF fails, it is not above it} -body {
        setup::loads 0.0234
    } -returnCodes error -result {setup: load index end 0.0234 pF is not above 23.4 fF}

    # 23.8 fF: 23.48, 23.56, 23.64 fF round to 23.5, 23.6, 23.6 fF; 23.9 fF gives 23.5 to 23.8 fF.
    test loads-2.3 {just above 23.4 fF the points repeat at 0.1 fF: 23.8 fF fails, 23.9 fF passes} -body {
        list [catch {setup::loads 0.0238}] [catch {setup::loads 0.0239}]
    } -result {1 0}

    test loads-2.4 {an end not stated to 0.1 fF fails} -body {
        setup::loads 0.06505
    } -returnCodes error -result {setup: load index end 0.06505 pF is not stated to 0.1 fF}

    test loads-2.5 {a garbled end fails} -body {
        list [catch {setup::loads 65fF} m1] $m1 [catch {setup::loads nan} m2] $m2 [catch {setup::loads ""} m3]
    } -result {1 {setup: load index end '65fF' is not a number} 1 {setup: load index end 'nan' is not a number} 1}

    # --- setup::output_loads ---------------------------------------------------------------------
    variable def [dict create name c1 pins {A input Q output QN output VDD power VSS ground} \
        load_end {Q 0.0650 QN 0.1283}]

    test out-1.1 {each output has its own index} -body {
        list [setup::output_loads $def Q] [setup::output_loads $def QN]
    } -result {{0.001 0.0234 0.0287 0.0352 0.0432 0.053 0.065} {0.001 0.0234 0.0329 0.0462 0.0649 0.0913 0.1283}}

    test out-1.2 {a definition without load_end fails} -body {
        setup::output_loads [dict remove $def load_end] Q
    } -returnCodes error -result {setup: c1: cell.tcl has no load_end (the end of each output's load index, pF)}

    test out-1.3 {an output without an end fails} -body {
        setup::output_loads [dict replace $def load_end {Q 0.065}] Q
    } -returnCodes error -result {setup: c1: load_end gives no end for output QN}

    test out-1.4 {an end for an input fails} -body {
        setup::output_loads [dict replace $def load_end {Q 0.065 QN 0.1 A 0.1}] Q
    } -returnCodes error -result {setup: c1: load_end names A, which is not an output}

    test out-1.5 {an input asked for fails} -body {
        setup::output_loads $def A
    } -returnCodes error -result {setup: c1: A is not an output}

    test out-1.6 {a garbled end names its output} -body {
        setup::output_loads [dict replace $def load_end {Q 0.065 QN big}] QN
    } -returnCodes error -result {setup: c1: output QN: load index end 'big' is not a number}

    test out-1.7 {a load_end that is not a list of pairs fails} -body {
        setup::output_loads [dict replace $def load_end {Q 0.065 QN}] Q
    } -returnCodes error -result {setup: c1: load_end is not a list of output and end}

    # --- end_for: where the transition reaches 2.5074 ns ------------------------------------------
    variable L {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}

    # Between 64.8 and 108 fF: 64.8 + (2.5074 - 2.0) / (3.0 - 2.0) x 43.2 = 86.7 fF.
    test end-1.1 {linear between the two points that bracket the target} -body {
        loadindex::end_for $L {0.1 0.5 1.0 2.0 3.0 4.0 5.0}
    } -result 0.0867

    # Beyond the last point: 0.3 + (2.5074 - 2.4) / (2.4 - 1.6) x 0.12 = 0.3161 pF, capped at 0.3.
    test end-1.2 {below the target at 0.3 pF: the end is 0.3 pF} -body {
        loadindex::end_for $L {0.1 0.2 0.3 0.5 0.9 1.6 2.4}
    } -result 0.3

    # On from the last two points: 0.13 + (2.5074 - 2.3) / (2.3 - 1.5) x 0.03 = 0.1378 pF.
    test end-1.3 {below the target at a smaller last point: on from the last two points} -body {
        loadindex::end_for {0.001 0.0234 0.04 0.06 0.08 0.1 0.13} {0.1 0.3 0.5 0.8 1.1 1.5 2.3}
    } -result 0.1378

    test end-1.4 {the target reached at 23.4 fF fails: no index of the rule holds it} -body {
        loadindex::end_for $L {0.1 2.6 3.0 4.0 5.0 6.0 7.0}
    } -returnCodes error -match glob -result {loadindex: the transition is 2.6 ns at 0.0234 pF, at or above the target 2.5074 ns at or below 23.4 fF}

    test end-1.5 {a garbled transition fails} -body {
        loadindex::end_for $L {0.1 0.5 1.0 x 3.0 4.0 5.0}
    } -returnCodes error -result {loadindex: 'x' is not a number}

    test end-1.6 {a count of transitions other than of loads fails} -body {
        loadindex::end_for $L {0.1 0.5 1.0}
    } -returnCodes error -result {loadindex: 3 transitions for 7 loads (two or more of each)}

    # --- greatest: the greater transition at each load, in both orders ---------------------------
    test great-1.1 {the greater of two rows at each point, rise first} -body {
        loadindex::greatest {1 2 3} {{1.0 5.0 2.0} {2.0 4.0 3.0}}
    } -result {2.0 5.0 3.0}
    test great-1.2 {the same, the other row first} -body {
        loadindex::greatest {1 2 3} {{2.0 4.0 3.0} {1.0 5.0 2.0}}
    } -result {2.0 5.0 3.0}
    test great-1.3 {a row of another length fails} -body {
        loadindex::greatest {1 2 3} {{2.0 4.0 3.0} {1.0 5.0}}
    } -returnCodes error -result {loadindex: a row of 2 transitions for 3 loads}

    # --- the check on a Liberty file -------------------------------------------------------------
    # A synthetic Liberty of cell c1 with outputs Q and QN; each transition table is 7 x 7 on the
    # kit's index_1, with the middle row (0.3294 ns) given and the other rows of 0.05 ns.
    proc trow {mid} {
        set rows {}
        for {set i 0} {$i < 7} {incr i} {
            lappend rows [expr {$i == 3 ? $mid : [lrepeat 7 0.05]}]
        }
        return $rows
    }
    proc table {name idx2 rows} {
        variable kit1
        set rs {}
        foreach r $rows { lappend rs "\"[join $r {, }]\"" }
        return "        $name (t) \{\n          index_1 (\"[join $kit1 {, }]\");\n          index_2 (\"[join $idx2 {, }]\");\n          values ([join $rs {, }]);\n        \}\n"
    }
    # PINS: a list of {NAME MAXCAP IDX2 RISE FALL TYPE}, RISE and FALL the middle rows.
    proc lib {name pins} {
        set t "library (l) \{\n  cell (c1) \{\n    pin (A) \{\n      direction : input;\n    \}\n"
        foreach p $pins {
            lassign $p pin maxcap idx2 rise fall type
            append t "    pin ($pin) \{\n      direction : output;\n"
            if {$maxcap ne ""} { append t "      max_capacitance : $maxcap;\n" }
            append t "      timing () \{\n        related_pin : \"A\";\n        timing_type : $type;\n"
            append t [table cell_rise $idx2 [trow [lrepeat 7 0.1]]]
            append t [table rise_transition $idx2 [trow $rise]]
            append t [table fall_transition $idx2 [trow $fall]]
            append t "      \}\n      internal_power () \{\n        related_pin : \"A\";\n"
            append t [table rise_power $idx2 [trow [lrepeat 7 0.001]]]
            append t "      \}\n    \}\n"
        }
        append t "  \}\n\}\n"
        return [put $name $t]
    }
    variable iq {0.001 0.0234 0.0287 0.0352 0.0432 0.053 0.065}
    variable iqn {0.001 0.0234 0.0329 0.0462 0.0649 0.0913 0.1283}
    # Rows whose last point is T (ns); the other points below it.
    proc ending {t} { return [list 0.1 0.4 0.6 0.9 1.2 1.6 $t] }

    proc judge_all {path {d ""}} {
        variable def
        if {$d eq ""} { set d $def }
        set pins [loadindex::read_pins $path c1]
        set out {}
        foreach pin {Q QN} {
            set r [loadindex::judge $d $pin [dict get $pins $pin]]
            lappend out [dict get $r ok]
        }
        return $out
    }

    test check-1.1 {both outputs at their ends, each transition within 5% of 2.5074 ns: pass} -body {
        judge_all [lib ok.lib [list [list Q 0.065 $iq [ending 2.45] [ending 1.0] combinational] \
            [list QN 0.1283 $iqn [ending 2.6] [ending 1.0] combinational]]]
    } -result {1 1}

    # 5% of 2.5074 ns is 0.12537 ns: the band is 2.38203 to 2.63277 ns.
    test check-1.2 {just past the upper limit, 2.6330 ns, fails; 2.6325 ns passes} -body {
        list {*}[judge_all [lib hi.lib [list [list Q 0.065 $iq [ending 2.6330] [ending 1.0] combinational] \
            [list QN 0.1283 $iqn [ending 2.6325] [ending 1.0] combinational]]]]
    } -result {0 1}

    test check-1.3 {just past the lower limit, 2.3818 ns, fails; 2.3822 ns passes} -body {
        judge_all [lib lo.lib [list [list Q 0.065 $iq [ending 2.3818] [ending 1.0] combinational] \
            [list QN 0.1283 $iqn [ending 2.3822] [ending 1.0] combinational]]]
    } -result {0 1}

    test check-1.4 {the greater transition decides, fall above rise: the fall fails} -body {
        judge_all [lib g1.lib [list [list Q 0.065 $iq [ending 2.5] [ending 2.7] combinational] \
            [list QN 0.1283 $iqn [ending 2.5] [ending 1.0] combinational]]]
    } -result {0 1}

    test check-1.5 {the greater transition decides, rise above fall: the rise fails} -body {
        judge_all [lib g2.lib [list [list Q 0.065 $iq [ending 2.7] [ending 2.5] combinational] \
            [list QN 0.1283 $iqn [ending 2.5] [ending 1.0] combinational]]]
    } -result {0 1}

    test check-1.6 {a three_state_disable arc's transition is left out} -body {
        judge_all [lib dis.lib [list [list Q 0.065 $iq [ending 2.5] [ending 1.0] combinational] \
            [list QN 0.1283 $iqn [ending 9.0] [ending 9.0] three_state_disable] \
            ]]
    } -returnCodes error -result "loadindex: [file join $scratch dis.lib]: output QN of c1 has no transition table"

    variable d03 [dict create name c1 pins {A input Q output QN output VDD power VSS ground} \
        load_end {Q 0.3 QN 0.3}]
    variable k2 {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    test check-2.1 {an end of 0.3 pF: below the target passes, more than 5% above it fails} -body {
        judge_all [lib end03.lib [list [list Q 0.3 $k2 [ending 0.9] [ending 0.5] combinational] \
            [list QN 0.3 $k2 [ending 2.6330] [ending 1.0] combinational]]] $d03
    } -result {1 0}

    test check-2.2 {an end of 0.3 pF, 2.6325 ns at 0.3 pF (inside 5% above): passes} -body {
        judge_all [lib end03b.lib [list [list Q 0.3 $k2 [ending 2.6325] [ending 0.5] combinational] \
            [list QN 0.3 $k2 [ending 0.5] [ending 1.0] combinational]]] $d03
    } -result {1 1}

    test check-3.1 {a table on another index_2 fails and names it} -body {
        set p [lib idx.lib [list [list Q 0.065 $k2 [ending 2.5] [ending 1.0] combinational] \
            [list QN 0.1283 $iqn [ending 2.5] [ending 1.0] combinational]]]
        set r [loadindex::judge $def Q [dict get [loadindex::read_pins $p c1] Q]]
        list [dict get $r ok] [string match "Q timing from A cell_rise (line *) has index_2 0.001, 0.0234, 0.039,*not 0.001, 0.0234, 0.0287,*" [dict get $r why]]
    } -result {0 1}

    test check-3.2 {a max_capacitance other than the last point fails} -body {
        set p [lib mc.lib [list [list Q 0.3 $iq [ending 2.5] [ending 1.0] combinational] \
            [list QN 0.1283 $iqn [ending 2.5] [ending 1.0] combinational]]]
        set r [loadindex::judge $def Q [dict get [loadindex::read_pins $p c1] Q]]
        list [dict get $r ok] [dict get $r why]
    } -result {0 {max_capacitance is '0.3', not the index's last point 0.065 pF}}

    test check-3.3 {a missing max_capacitance fails} -body {
        set p [lib nomc.lib [list [list Q "" $iq [ending 2.5] [ending 1.0] combinational] \
            [list QN 0.1283 $iqn [ending 2.5] [ending 1.0] combinational]]]
        dict get [loadindex::judge $def Q [dict get [loadindex::read_pins $p c1] Q]] ok
    } -result 0

    # 53 fF + (2.5074 - 1.6) / (3.0 - 1.6) x 12 fF = 60.8 fF.
    test check-3.4 {a stale end prints the end that the Liberty gives} -body {
        set p [lib stale.lib [list [list Q 0.065 $iq {0.1 0.4 0.6 0.9 1.2 1.6 3.0} [ending 1.0] combinational] \
            [list QN 0.1283 $iqn [ending 2.5] [ending 1.0] combinational]]]
        set r [loadindex::judge $def Q [dict get [loadindex::read_pins $p c1] Q]]
        list [dict get $r ok] [dict get $r found] [dict get $r why]
    } -result {0 0.0608 {the transition at 65.0 fF is 3.0000 ns, more than 5% off the target 2.5074 ns: the end is 60.8 fF}}

    test check-3.5 {a missing Liberty file fails} -body {
        loadindex::read_pins [file join $scratch none.lib] c1
    } -returnCodes error -match glob -result {libread: no Liberty file *none.lib}

    test check-3.6 {a garbled Liberty file fails} -body {
        loadindex::read_pins [put garbled.lib "library (l) \{\n  cell (c1) \{\n    pin (Q) \{\n"] c1
    } -returnCodes error -match glob -result {libread: *garbled.lib line *: unbalanced braces*}

    test check-3.7 {a transition table without the middle slew fails} -body {
        set f [open [lib noslew_src.lib [list [list Q 0.065 $iq [ending 2.5] [ending 1.0] combinational] \
            [list QN 0.1283 $iqn [ending 2.5] [ending 1.0] combinational]]]]
        set text [read $f]
        close $f
        loadindex::read_pins [put noslew.lib [string map {0.3294 0.33} $text]] c1
    } -returnCodes error -match glob -result {loadindex: *noslew.lib: Q timing from A rise_transition (line *) has no index_1 point 0.3294 ns}

    test check-3.8 {a cell that the file does not hold fails} -body {
        loadindex::read_pins [lib ok2.lib [list [list Q 0.065 $iq [ending 2.5] [ending 1.0] combinational]]] c2
    } -returnCodes error -match glob -result {loadindex: *ok2.lib holds 0 cells c2}

    # rows: the cell's definition against its Liberty in a folder, as make check-loadindex runs it.
    proc project {name def lib} {
        variable scratch
        set r [file join $scratch $name]
        file mkdir [file join $r cells c1] [file join $r lib]
        set f [open [file join $r cells c1 cell.tcl] w]
        puts $f "set cell [list $def]"
        close $f
        file copy -force $lib [file join $r lib c1.lib]
        return $r
    }
    variable defr [dict create name c1 layout x sizes {} ports {A Q QN} \
        pins {A input Q output QN output} load_end {Q 0.0650 QN 0.1283}]
    # Q: 2.5 ns at 65 fF, on from 53 fF (1.6 ns): 65 + 0.0074 / 0.9 x 12 = 65.1 fF. QN: 91.3 fF
    # (1.6 ns) to 128.3 fF (2.51 ns): 91.3 + 0.9074 / 0.91 x 37 = 128.2 fF.
    test rows-1.1 {rows and text: one row per output, four decimals for the transition} -body {
        set r [project rows1 $defr [lib rows1.lib [list [list Q 0.065 $iq [ending 2.5] [ending 1.0] combinational] \
            [list QN 0.1283 $iqn [ending 2.51] [ending 1.0] combinational]]]]
        set rows [loadindex::rows $r [file join $r lib] c1]
        lrange [split [loadindex::text $rows] \n] 2 end
    } -result {{| c1 | Q | 65.0 | 2.5000 | 65.1 | pass |} {| c1 | QN | 128.3 | 2.5100 | 128.2 | pass |}}
    test rows-1.2 {an output of cell.tcl that the Liberty lacks fails} -body {
        set r [project rows2 $defr [lib rows2.lib [list [list Q 0.065 $iq [ending 2.5] [ending 1.0] combinational]]]]
        loadindex::rows $r [file join $r lib] c1
    } -returnCodes error -match glob -result {loadindex: *c1.lib: c1 has no output QN}
    test rows-1.3 {an output of the Liberty that cell.tcl lacks fails} -body {
        set d [dict replace $defr pins {A input Q output} load_end {Q 0.065}]
        set r [project rows3 $d [lib rows3.lib [list [list Q 0.065 $iq [ending 2.5] [ending 1.0] combinational] \
            [list QN 0.1283 $iqn [ending 2.5] [ending 1.0] combinational]]]]
        loadindex::rows $r [file join $r lib] c1
    } -returnCodes error -match glob -result {loadindex: *c1.lib: output QN is not a pin of cells/c1/cell.tcl}
    test rows-1.4 {a failed output is a row that fails, with its reason} -body {
        set r [project rows4 $defr [lib rows4.lib [list [list Q 0.065 $iq [ending 2.7] [ending 1.0] combinational] \
            [list QN 0.1283 $iqn [ending 2.5] [ending 1.0] combinational]]]]
        set rows [loadindex::rows $r [file join $r lib] c1]
        list [dict get [lindex $rows 0] ok] [string match "*| fail: the transition at 65.0 fF is 2.7000 ns*" [loadindex::text $rows]]
    } -result {0 1}

    test check-3.9 {the project's cells: every one states an end per output that setup::loads takes} -body {
        set bad {}
        foreach dir [glob -directory [file join $root cells] -type d *] {
            set d [serac::cell_def $root [file tail $dir]]
            dict for {pin kind} [dict get $d pins] {
                if {$kind eq "output" && [catch {setup::output_loads $d $pin} m]} { lappend bad $m }
            }
        }
        set bad
    } -result {}

    cleanupTests
}
namespace delete ::loadindex_test
