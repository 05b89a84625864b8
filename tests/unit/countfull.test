# countfull.test: tcltest cases for tests/cases/countfull.tcl, the checks of the counting bench's
# short run against a full 10 ps run (tests/cases/run_count.tcl -full; design review, finding U4).
#   tclsh tests/unit/countfull.test      (or sourced by tests/unit/all.tcl)
# No case runs ngspice; the periods, peaks and logs are planted (logs under build/unit/countfull/).

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] char spice.tcl]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tests cases countfull.tcl]

namespace eval ::countfull_test {
    namespace import ::tcltest::*
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable scratch [file join $root build unit countfull]
    file delete -force $scratch
    file mkdir $scratch

    proc write {name text} {
        variable scratch
        set path [file join $scratch $name]
        set f [open $path w]
        puts -nonewline $f $text
        close $f
        return $path
    }

    # Measures as the full run prints them: every period's four peaks at BASE (A), but those of
    # SET (a dict "figure n" -> value).
    proc measures {{base 1e-4} {set {}}} {
        set m [dict create]
        foreach f {all c pos neg} {
            for {set n 40} {$n <= 295} {incr n} {
                dict set m p$f$n [format %.9e $base]
            }
        }
        dict for {key value} $set {
            lassign $key f n
            dict set m p$f$n [format %.9e $value]
        }
        return $m
    }

    # The run's own peak of each figure: the greatest period of MEASURES.
    proc runpeaks {periods} {
        set out [dict create]
        foreach f {all c pos neg} {
            set best 0
            dict for {n v} [dict get $periods $f] {
                if {$v > $best} { set best $v }
            }
            dict set out $f $best
        }
        return $out
    }

    # The short run's peaks (uA): the full run's, times RATIO.
    proc shortpeaks {full {ratio 1.0}} {
        set out [dict create]
        dict for {f v} $full {
            dict set out $f [expr {$v * 1e6 * $ratio}]
        }
        return $out
    }

    # The bench's short window: 255 and 17 edges.
    variable window [::countfull::window_edges 255 17]

    # Run peak_check on periods with one peak SET (dict) over a base of 1e-4 A.
    proc check {set {ratio 1.0}} {
        variable window
        set p [::countfull::periods [measures 1e-4 $set]]
        set full [runpeaks $p]
        ::countfull::peak_check $p $window $full [shortpeaks $full $ratio]
    }

    # --- circuit -----------------------------------------------------------------------------

    test circuit-1.1 {the circuit is every line but the title, the .control block and .end} -body {
        ::countfull::circuit "* title\nV1 a 0 1\n.ic v(a)=1\n.control\ntran 1n 2n\n.endc\nR1 a 0 1k\n.end\n"
    } -result "V1 a 0 1\n.ic v(a)=1\nR1 a 0 1k"

    test circuit-1.2 {the bench deck's own circuit holds its sources, both counters' eight bits and their .ic} -body {
        variable root
        set f [open [file join $root benches count.sp]]
        set text [::countfull::circuit [read $f]]
        close $f
        list [regexp -all -line {^X[0-7] .* serac_tcnt_1$} $text] [regexp -all -line {^XK[0-7] .* sg13g2_dfrbpq_1$} $text] \
            [regexp -all -line {^XI[0-7] .* sg13g2_inv_1$} $text] [regexp -all -line {^\.ic } $text] [regexp -line {^VCLKA } $text] \
            [regexp -line {^VRSTB } $text] [regexp -nocase -line {^\s*(tran|meas|\.control|\.endc|\.end)\M} $text]
    } -result {8 8 8 5 1 1 0}

    test circuit-2.1 {a deck without .control fails} -body {
        ::countfull::circuit "* title\nV1 a 0 1\n.end\n"
    } -returnCodes error -result {countfull: the bench deck has 0 .control blocks, not one}

    test circuit-2.2 {a .control block without .endc fails} -body {
        ::countfull::circuit "* title\nV1 a 0 1\n.control\ntran 1n 2n\n.end\n"
    } -returnCodes error -result {countfull: the bench deck's .control block has no .endc}

    test circuit-2.3 {two .control blocks fail} -body {
        ::countfull::circuit "* t\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n"
    } -returnCodes error -result {countfull: the bench deck has 2 .control blocks, not one}

    test circuit-2.4 {a deck without .end fails} -body {
        ::countfull::circuit "* t\nV1 a 0 1\n.control\nop\n.endc\n"
    } -returnCodes error -result {countfull: the bench deck has no .end}

    test circuit-2.5 {.endc without .control fails} -body {
        ::countfull::circuit "* t\nV1 a 0 1\n.endc\n.end\n"
    } -returnCodes error -result {countfull: the bench deck has .endc without .control}

    # --- window_edges ------------------------------------------------------------------------

    test window-1.1 {255 and 17 edges: the wrap at edge 256 and the 16 edges after it} -body {
        set w [::countfull::window_edges 255 17]
        list [llength $w] [lindex $w 0] [lindex $w end]
    } -result {17 256 272}

    test window-1.2 {a window that runs past edge 295 goes on at edge 40: 37 and 38 at 294 and 295, 39 and 40 at 40 and 41} -body {
        ::countfull::window_edges 37 4
    } -result {40 41 294 295}

    test window-1.3 {the counts 0 to 38 are at edges 257 to 295: one edge from 0} -body {
        ::countfull::window_edges 0 1
    } -result {257}

    test window-1.4 {256 edges hold every period} -body {
        llength [::countfull::window_edges 100 256]
    } -result {256}

    test window-2.1 {a first count of 256 fails} -body {
        ::countfull::window_edges 256 1
    } -returnCodes error -result {countfull: the short run's first count is 256, outside [0, 255]}

    test window-2.2 {0 edges fail, 257 edges fail} -body {
        list [catch {::countfull::window_edges 0 0}] [catch {::countfull::window_edges 0 257}]
    } -result {1 1}

    test window-2.3 {a count that is not an integer fails} -body {
        ::countfull::window_edges 2.5 1
    } -returnCodes error -result {countfull: the short run's first count is not an integer: '2.5'}

    # --- periods -----------------------------------------------------------------------------

    test periods-1.1 {256 periods of each figure, read as numbers} -body {
        set p [::countfull::periods [measures 1e-4 {{pos 272} 9e-5}]]
        list [dict size [dict get $p all]] [expr {[dict get $p pos 272] == 9e-5}] [expr {[dict get $p neg 40] == 1e-4}]
    } -result {256 1 1}

    test periods-2.1 {a missing period fails} -body {
        ::countfull::periods [dict remove [measures] pc100]
    } -returnCodes error -result {countfull: the full run has no peak pc100}

    test periods-2.2 {a garbled period fails} -body {
        ::countfull::periods [dict replace [measures] pneg295 1.2.3]
    } -returnCodes error -match glob -result {spice: measure pneg295 is not a number*}

    test periods-2.3 {a period of 0 A fails} -body {
        ::countfull::periods [dict replace [measures] pall40 0]
    } -returnCodes error -result {countfull: the full run's peak pall40 is not positive: 0.0}

    # --- edge_of and peak_times --------------------------------------------------------------

    test edge-1.1 {969.05 ns is edge 194 rising; 1361.55 ns is edge 272 falling} -body {
        list [::countfull::edge_of 969.05e-9] [::countfull::edge_of 1361.55e-9]
    } -result {{194 rising} {272 falling}}

    test edge-1.2 {the bounds of a period: 1.25 ns before its edge rising, 1.25 ns after it falling} -body {
        list [::countfull::edge_of 967.76e-9] [::countfull::edge_of 967.74e-9] \
            [::countfull::edge_of 970.24e-9] [::countfull::edge_of 970.26e-9]
    } -result {{194 rising} {193 falling} {194 rising} {194 falling}}

    test edge-2.1 {a time that is not a number fails} -body {
        ::countfull::edge_of 1e-9x
    } -returnCodes error -result {countfull: a time that is not a number: '1e-9x'}

    variable log_lines {
        "m_full_peak_all     =  1.472554e-04 at=  9.690500e-07"
        "m_full_peak_c       =  1.479719e-04 at=  3.290500e-07"
        "m_full_peak_pos     =  9.069201e-05 at=  1.361550e-06"
        "m_full_peak_neg     =  1.472554e-04 at=  9.690500e-07"
    }

    test times-1.1 {the time of each peak from its at=} -body {
        variable log_lines
        set t [::countfull::peak_times [write full.log [join $log_lines \n]]]
        list [expr {[dict get $t pos] == 1.36155e-6}] [expr {[dict get $t c] == 3.2905e-7}]
    } -result {1 1}

    test times-2.1 {a log without the time of a peak fails} -body {
        variable log_lines
        ::countfull::peak_times [write notime.log [join [lreplace $log_lines 2 2 "m_full_peak_pos = 9.069201e-05"] \n]]
    } -returnCodes error -match glob -result {countfull: *notime.log: 0 lines m_full_peak_pos with a time, not one}

    test times-2.2 {a garbled time fails} -body {
        variable log_lines
        ::countfull::peak_times [write garbled.log [join [lreplace $log_lines 0 0 "m_full_peak_all = 1.47e-04 at= 9.6x"] \n]]
    } -returnCodes error -match glob -result {countfull: *garbled.log: the time of m_full_peak_all is not a number: '9.6x'}

    test times-2.3 {a missing log fails} -body {
        variable scratch
        ::countfull::peak_times [file join $scratch none.log]
    } -returnCodes error -match glob -result {countfull: no log *none.log}

    # --- time_check --------------------------------------------------------------------------

    test timecheck-1.1 {the peak's time lies in a period of that peak: its edge and half} -body {
        set p [::countfull::periods [measures 1e-4 {{all 200} 1.2e-4}]]
        ::countfull::time_check $p all 999.05e-9 1.2e-4
    } -result {200 rising}

    test timecheck-1.2 {equal peaks at edges 72 and 200, the time at 200: passes} -body {
        set p [::countfull::periods [measures 1e-4 [dict create {all 72} 1.2e-4 {all 200} 1.2e-4]]]
        ::countfull::time_check $p all 1001.55e-9 1.2e-4
    } -result {200 falling}

    test timecheck-1.3 {a time in a period whose peak is lower fails, either order of the two} -body {
        set p1 [::countfull::periods [measures 1e-4 [dict create {all 72} 1.2e-4 {all 200} 1.19e-4]]]
        set p2 [::countfull::periods [measures 1e-4 [dict create {all 72} 1.19e-4 {all 200} 1.2e-4]]]
        list [catch {::countfull::time_check $p1 all 999.05e-9 1.2e-4} m] $m \
             [catch {::countfull::time_check $p2 all 999.05e-9 1.2e-4}]
    } -result {1 {countfull: all: the run's peak 0.00012 A lies at edge 200 by its time, whose period's peak is 0.000119 A} 0}

    test timecheck-1.4 {the period's peak 0.9e-6 off the run's passes, 1.1e-6 off fails} -body {
        set p1 [::countfull::periods [measures 1e-4 {{pos 100} 1.0000009e-4}]]
        set p2 [::countfull::periods [measures 1e-4 {{pos 100} 1.0000011e-4}]]
        list [catch {::countfull::time_check $p1 pos 499.05e-9 1e-4}] \
             [catch {::countfull::time_check $p2 pos 499.05e-9 1e-4}]
    } -result {0 1}

    test timecheck-2.1 {a time outside the wrap window fails} -body {
        set p [::countfull::periods [measures]]
        ::countfull::time_check $p all 100e-9 1e-4
    } -returnCodes error -match glob -result {countfull: all: the run's peak at 1e-07 s lies outside the periods of the wrap window (edge 20)}

    test timecheck-2.2 {a garbled peak or figure fails} -body {
        set p [::countfull::periods [measures]]
        list [catch {::countfull::time_check $p all 999e-9 x}] [catch {::countfull::time_check $p vdd 999e-9 1e-4}]
    } -result {1 1}

    # --- peak_check (a) ----------------------------------------------------------------------

    test peak-1.1 {the full run's peak in the window (edge 257): rows with its edge and count} -body {
        lindex [check {{all 257} 1.2e-4}] 0
    } -result {all 120.0000 257 0 120.0000 120.0000 1.00000}

    test peak-1.2 {outside the window and 0.00099 above the window's best: passes} -body {
        lindex [check {{all 194} 1.00099e-4}] 0
    } -result {all 100.0990 194 193 100.0000 100.0990 1.00000}

    test peak-1.3 {outside the window and 0.00101 above the window's best: fails} -body {
        check {{all 194} 1.00101e-4}
    } -returnCodes error -match glob -result {countfull: all: the full run's peak 100.1010 uA (edge 194, from count 193) is not in the short window*}

    test peak-1.4 {two unequal peaks, in either order: the greater one is judged} -body {
        list [catch {check [dict create {c 194} 1.2e-4 {c 260} 1.1e-4]}] \
             [catch {check [dict create {c 194} 1.1e-4 {c 260} 1.2e-4]}]
    } -result {1 0}

    test peak-1.5 {equal peaks in and out of the window pass} -body {
        lindex [check [dict create {neg 194} 1.2e-4 {neg 258} 1.2e-4]] 3
    } -result {neg 120.0000 194 193 120.0000 120.0000 1.00000}

    test peak-2.1 {the short run 0.989 and 1.011 of the full run's peak fails, 0.991 and 1.009 pass} -body {
        list [catch {check {} 0.989}] [catch {check {} 1.011}] [catch {check {} 0.991}] [catch {check {} 1.009}]
    } -result {1 1 0 0}

    test peak-2.2 {a run peak that is not the largest period fails} -body {
        set p [::countfull::periods [measures]]
        set full [dict replace [runpeaks $p] pos 1.01e-4]
        ::countfull::peak_check $p [::countfull::window_edges 255 17] $full [shortpeaks [runpeaks $p]]
    } -returnCodes error -match glob -result {countfull: pos: the largest period's peak 0.0001 A is not the run's peak 0.000101 A*}

    test peak-2.3 {a missing short peak fails} -body {
        set p [::countfull::periods [measures]]
        ::countfull::peak_check $p [::countfull::window_edges 255 17] [runpeaks $p] [dict remove [shortpeaks [runpeaks $p]] c]
    } -returnCodes error -result {countfull: the short run's peak of 'c' is missing}

    test peak-2.4 {a garbled full peak fails} -body {
        set p [::countfull::periods [measures]]
        ::countfull::peak_check $p [::countfull::window_edges 255 17] [dict replace [runpeaks $p] all x] [shortpeaks [runpeaks $p]]
    } -returnCodes error -result {countfull: the full run's peak of 'all' is not a positive number: 'x'}

    test peak-2.5 {an empty window fails} -body {
        set p [::countfull::periods [measures]]
        ::countfull::peak_check $p {} [runpeaks $p] [shortpeaks [runpeaks $p]]
    } -returnCodes error -result {countfull: the short window holds no period of the full run}

    # --- top ---------------------------------------------------------------------------------

    test top-1.1 {the largest periods, greatest first, in either order of edges} -body {
        set p1 [::countfull::periods [measures 1e-4 [dict create {pos 100} 1.3e-4 {pos 200} 1.2e-4]]]
        set p2 [::countfull::periods [measures 1e-4 [dict create {pos 100} 1.2e-4 {pos 200} 1.3e-4]]]
        list [::countfull::top $p1 pos 3] [::countfull::top $p2 pos 2]
    } -result {{{100 99 130.0000} {200 199 120.0000} {40 39 100.0000}} {{200 199 130.0000} {100 99 120.0000}}}

    test top-2.1 {a figure without periods fails, and 0 periods} -body {
        set p [::countfull::periods [measures]]
        list [catch {::countfull::top $p vddc 3} m] $m [catch {::countfull::top $p all 0}]
    } -result {1 {countfull: no periods of 'vddc'} 1}

    # --- count_check -------------------------------------------------------------------------

    test count-1.1 {255 and 17 edges: 255 at the start, 16 at the end} -body {
        ::countfull::count_check 255 17 255 16
    } -result {255 16}

    test count-1.2 {a wrong start or end fails, a spoilt read (-1) too} -body {
        list [catch {::countfull::count_check 255 17 247 16}] [catch {::countfull::count_check 255 17 255 15}] \
            [catch {::countfull::count_check 255 17 255 -1}]
    } -result {1 1 1}

    test count-1.3 {a garbled read fails} -body {
        ::countfull::count_check 255 17 255 x
    } -returnCodes error -result {countfull: the count at the short window's end is not an integer: 'x'}

    # --- charge_check (b) --------------------------------------------------------------------

    test charge-1.1 {0.991 and 1.009 pass, 0.989 and 1.011 fail} -body {
        list [format %.3f [::countfull::charge_check charge_fc 45.405 45.818]] \
             [format %.3f [::countfull::charge_check charge_fc 46.231 45.818]] \
             [catch {::countfull::charge_check charge_fc 45.313 45.818}] \
             [catch {::countfull::charge_check charge_fc 46.322 45.818}]
    } -result {0.991 1.009 1 1}

    test charge-1.2 {the full run's charge twice the bench's fails, half of it too} -body {
        list [catch {::countfull::charge_check charge_fc 91.6 45.8}] [catch {::countfull::charge_check charge_fc 22.9 45.8}]
    } -result {1 1}

    test charge-2.1 {a garbled or zero charge fails} -body {
        list [catch {::countfull::charge_check charge_fc x 45.8} m1] $m1 [catch {::countfull::charge_check charge_fc 45.8 0} m2] $m2
    } -result {1 {countfull: the full run's charge_fc is not a positive number: 'x'} 1 {countfull: the bench's charge_fc is not a positive number: '0'}}

    cleanupTests
}
