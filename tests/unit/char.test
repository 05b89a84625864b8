# char.test: tcltest cases for the characteriser's own procs: the threshold reader
# (char/thresholds.tcl), the figures of a table row (char/jobs.tcl), a cell's pins, and the CPU
# table (char/runs.tcl). No ngspice run here: make lib runs the jobs, and signoff's arcs check
# simulates their figures again. Scratch files go to build/unit/char/.
package require tcltest
namespace import ::tcltest::*

# The modules define global namespaces (char, spice, thresholds, setup, runs): source them at the
# global level.
set ::char_test_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $::char_test_root char jobs.tcl]
source [file join $::char_test_root char runs.tcl]

namespace eval ::char_test {
    namespace import ::tcltest::*
    variable root $::char_test_root
    variable scratch [file join $root build unit char]
    file delete -force $scratch
    file mkdir $scratch

    proc write {name text} {
        variable scratch
        set path [file join $scratch $name]
        file mkdir [file dirname $path]
        set f [open $path w]
        puts -nonewline $f $text
        close $f
        return $path
    }

    # --- thresholds: a Schmitt-like pair of sweeps, VDD 1.2 V, thresholds 0.75 V and 0.45 V.
    # The output folds between two points 0.1 V apart. By hand: VIH+ = 0.7 + 0.1 x 0.58 / 1.18
    # = 0.7492 V; VIH- = 0.5 - 0.1 x 0.58 / 1.18 = 0.4508 V.
    variable up   [dict create vin {0.0 0.5 0.7 0.8 1.0 1.2} vout {1.2 1.19 1.18 0.0 0.0 0.0}]
    variable down [dict create vin {1.2 1.0 0.5 0.4 0.2 0.0} vout {0.0 0.01 0.02 1.2 1.2 1.2}]

    test th-1.1 {up sweep first: VIH+ and VIH- by interpolation at VDD/2} -body {
        set r [thresholds::loop $up $down 1.2]
        format "%.4f %.4f" [dict get $r vih_rise] [dict get $r vih_fall]
    } -result {0.7492 0.4508}

    test th-1.2 {down sweep first gives the same thresholds} -body {
        set r [thresholds::loop $down $up 1.2]
        format "%.4f %.4f" [dict get $r vih_rise] [dict get $r vih_fall]
    } -result {0.7492 0.4508}

    test th-1.3 {an output that never crosses VDD/2 fails, and is not read as 0 V} -body {
        thresholds::loop [dict create vin {0.0 0.6 1.2} vout {1.2 1.0 0.7}] $down 1.2
    } -returnCodes error -match glob -result {thresholds: the output never crosses 0.6 V while the input goes rise}

    test th-1.4 {an output that crosses VDD/2 twice in one sweep fails} -body {
        thresholds::loop [dict create vin {0.0 0.4 0.8 1.2} vout {1.2 0.0 1.2 0.0}] $down 1.2
    } -returnCodes error -match glob -result {*crosses 0.6 V 3 times*}

    test th-1.5 {a non-inverting output fails} -body {
        thresholds::loop [dict create vin {0.0 0.8 1.2} vout {0.0 1.2 1.2}] $down 1.2
    } -returnCodes error -match glob -result {*the output goes rise*an inverting cell's goes fall}

    test th-1.6 {two sweeps with the input rising fail} -body {
        thresholds::loop $up $up 1.2
    } -returnCodes error -match glob -result {*both sweeps have the input going rise}

    test th-1.7 {a loop the wrong way round (VIH+ below VIH-) fails} -body {
        thresholds::loop [dict create vin {0.0 0.3 0.5 1.2} vout {1.2 1.2 0.0 0.0}] \
            [dict create vin {1.2 0.7 0.5 0.0} vout {0.0 0.0 1.2 1.2}] 1.2
    } -returnCodes error -match glob -result {thresholds: no loop:*}

    test th-2.1 {read_data reads ngspice's wrdata with names} -body {
        set d [thresholds::read_data [write good.dat " v-sweep  v(a)  v(y)\n 0.0e+00 0.0e+00 1.2e+00\n 1.0e-04 1.0e-04 1.19e+00\n"]]
        dict get $d v(y)
    } -result {1.2e+00 1.19e+00}

    test th-2.2 {a missing data file fails} -body {
        thresholds::read_data [file join $scratch none.dat]
    } -returnCodes error -match glob -result {thresholds: no sweep data *none.dat}

    test th-2.3 {a garbled value fails, naming the line} -body {
        thresholds::read_data [write bad.dat " v-sweep v(a) v(y)\n 0.0 0.0 1.2\n 0.1 0.1 1.1x\n"]
    } -returnCodes error -match glob -result {*bad.dat line 3: '1.1x' is not a number}

    test th-2.4 {a short line fails} -body {
        thresholds::read_data [write short.dat " v-sweep v(a) v(y)\n 0.0 0.0\n"]
    } -returnCodes error -match glob -result {*short.dat line 2: 2 values for 3 columns}

    test th-2.5 {a header with no data fails} -body {
        thresholds::read_data [write empty.dat " v-sweep v(a) v(y)\n"]
    } -returnCodes error -match glob -result {*empty.dat holds no data}

    # --- row figures: one load (1 fF), VDD 1.2 V, window 20.2 ns, leakage 100 pW.
    # By hand: fall edge, 1 fC from the supply: 1.2 fJ - 100 pW x 20.2 ns = 1.19798 fJ.
    # Rise edge, 3 fC: 3.6 fJ - 1 fF x 1.44 V^2 - 2.02 aJ = 2.15798 fJ.
    # Input charge 13.2 fC over one copy and 1.2 V: 11 fF (a row run divides by its seven copies).
    variable times [dict create window 20.2]
    variable m [dict create cell_rise_1 2.0e-10 cell_fall_1 1.5e-10 rise_transition_1 1.0e-10 \
        fall_transition_1 8.0e-11 q_fall_1 -1.0e-15 q_rise_1 -3.0e-15 y_low_1 0.001 y_high_1 1.199 \
        qa_rise -1.32e-14 qa_fall 1.32e-14]
    proc figures {{changes {}}} {
        variable m
        variable times
        set r [char::row_figures [dict merge $m $changes] 1.2 {0.001} $times 1.0e-10]
        dict set r loads 0.001
        return $r
    }

    test row-1.1 {delays and transitions in ns} -body {
        set r [figures]
        format "%.3f %.3f %.3f %.3f" [dict get $r cell_rise] [dict get $r cell_fall] \
            [dict get $r rise_transition] [dict get $r fall_transition]
    } -result {0.200 0.150 0.100 0.080}

    test row-1.2 {energies against the hand calculation (pJ)} -body {
        set r [figures]
        format "%.8f %.8f" [dict get $r fall_power] [dict get $r rise_power]
    } -result {0.00119798 0.00215798}

    test row-1.3 {pin capacitance against the hand calculation (pF), both edges} -body {
        set r [figures]
        format "%.7f %.7f" [dict get $r cap_rise] [dict get $r cap_fall]
    } -result {0.0110000 0.0110000}

    test row-1.4 {unequal rise and fall charges stay on their own edges} -body {
        set r [figures {qa_rise -1.4e-14 qa_fall 1.26e-14}]
        format "%.4f %.4f" [expr {[dict get $r cap_rise] * 1e3}] [dict get $r cap_fall]
    } -result {11.6667 0.0105}

    test row-2.1 {an output 1.1% of VDD above 0 V at the end of its window fails} -body {
        figures {y_low_1 0.0132}
    } -returnCodes error -match glob -result {char: output 1 is at 0.0132 V*not within 1% of 0 V}

    test row-2.2 {an output 0.9% of VDD above 0 V passes} -body {
        dict exists [figures {y_low_1 0.0108}] cell_rise
    } -result 1

    test row-2.3 {an output 1.1% of VDD below VDD at the end of its window fails} -body {
        figures {y_high_1 1.1868}
    } -returnCodes error -match glob -result {char: output 1 is at 1.1868 V*within 1% of 1.2 V}

    test row-2.4 {a negative delay fails} -body {
        figures {cell_fall_1 -1.0e-12}
    } -returnCodes error -match glob -result {char: cell_fall_1 is -1e-12 s; it must be positive}

    test row-2.5 {a missing measure fails} -body {
        char::row_figures [dict remove $m q_rise_1] 1.2 {0.001} $times 1.0e-10
    } -returnCodes error -match glob -result {spice: missing measure q_rise_1}

    test row-2.6 {a NaN fails} -body {
        figures {q_fall_1 nan}
    } -returnCodes error -match glob -result {spice: measure q_fall_1 is not a number*}

    test row-2.7 {an input charge of the wrong sign fails} -body {
        figures {qa_rise 1.32e-14}
    } -returnCodes error -match glob -result {char: the input source's charge has the wrong sign*}

    # --- a cell's pins
    test pins-1 {one input, output, power and ground} -body {
        char::pins [dict create name x pins {A input Y output VDD power VSS ground}]
    } -result {input A output Y power VDD ground VSS}

    test pins-2 {a second input fails} -body {
        char::pins [dict create name x pins {A input B input Y output VDD power VSS ground}]
    } -returnCodes error -result {char: x: the characteriser takes cells with one input pin}

    test pins-3 {the instance line follows the port order} -body {
        char::instance [dict create name x ports {VSS Y A VDD} pins {A input Y output VDD power VSS ground}] \
            1 {input a output y1 power vdd1 ground vss}
    } -result {X1 vss y1 a vdd1 x}

    # --- CPU table
    proc cpu_tree {name {bad {}}} {
        write [file join $name cells c1 cell.tcl] "set cell {name c1 layout x sizes {} ports {}}\n"
        foreach job $runs::jobs {
            set text [expr {$job eq $bad ? "1.2s 0.1" : "1.00 0.25"}]
            write [file join $name build char c1 k1 $job.cpu] "$text\n"
        }
        return [file join $::char_test::scratch $name]
    }
    # A flip-flop: leak (2 states), clk1-7, clr1-7, five constraint jobs of 10 runs each, each
    # job 2.0 s: 20 jobs, 2 + 14 + 50 = 66 runs, 40.0 s, 0.61 s a run.
    proc ff_tree {name {runs 10}} {
        write [file join $name cells f1 cell.tcl] \
            "set cell {name f1 kind ff layout x sizes {} ports {} leakage {a {} {} b {} {}}}\n"
        set jobs [list leak]
        for {set r 1} {$r <= 7} {incr r} { lappend jobs clk$r clr$r }
        foreach k $runs::ff_kinds {
            lappend jobs $k
            write [file join $name build char f1 k1 $k cons.dict] "kind $k\nvalues {}\nruns $runs\n"
        }
        foreach job $jobs {
            write [file join $name build char f1 k1 $job.cpu] "1.50 0.50\n"
        }
        return [file join $::char_test::scratch $name]
    }

    test runs-1 {eight jobs of 1.25 s: 10.0 s} -body {
        lindex [split [runs::table [cpu_tree good] c1 k1] \n] 2
    } -result {| c1 | k1 | 8 | 10.0 | 1.25 |}

    test runs-2 {a missing CPU file fails} -body {
        set r [cpu_tree missing]
        file delete [file join $r build char c1 k1 row3.cpu]
        runs::table $r c1 k1
    } -returnCodes error -match glob -result {runs: no CPU time *row3.cpu}

    test runs-3 {a garbled CPU file fails} -body {
        runs::table [cpu_tree garbled row5] c1 k1
    } -returnCodes error -match glob -result {runs: *row5.cpu: not 'user sys' seconds*}

    test runs-4 {a flip-flop counts its leakage states and each constraint job's runs} -body {
        lindex [split [runs::table [ff_tree ff] f1 k1] \n] 2
    } -result {| f1 | k1 | 66 | 40.0 | 0.61 |}

    test runs-5 {a constraint job without a count of runs fails} -body {
        runs::table [ff_tree ffbad x] f1 k1
    } -returnCodes error -match glob -result {runs: *recovery*cons.dict gives no count of runs}

    # A latch: leak (2 states), one table of seven rows, one pulse width of 5 runs and a setup and
    # a hold (cell.tcl's constraints) of 40 and 45 runs, each job 1.0 s: 11 jobs, 2 + 7 + 5 + 40 +
    # 45 = 99 runs, 11.0 s.
    proc latch_tree {name {hold 45}} {
        write [file join $name cells l1 cell.tcl] \
            "set cell {name l1 kind latch layout x sizes {} ports {} leakage {a {} {} b {} {}}\
            tables {t {}} pulses {p {}} constraints {setup {} hold {}}}\n"
        set jobs [list leak setup hold p]
        for {set r 1} {$r <= 7} {incr r} { lappend jobs t$r }
        write [file join $name build char l1 k1 p pulse.dict] "name p\nvalues {}\nruns 5\n"
        write [file join $name build char l1 k1 setup cons.dict] "name setup\nvalues {}\nruns 40\n"
        write [file join $name build char l1 k1 hold cons.dict] "name hold\nvalues {}\nruns $hold\n"
        foreach job $jobs {
            write [file join $name build char l1 k1 $job.cpu] "0.75 0.25\n"
        }
        return [file join $::char_test::scratch $name]
    }

    test runs-6 {a latch counts each setup and hold job's runs} -body {
        lindex [split [runs::table [latch_tree latch] l1 k1] \n] 2
    } -result {| l1 | k1 | 99 | 11.0 | 0.11 |}

    test runs-7 {a setup or hold job without its result fails; one with a garbled count fails} -body {
        set r [latch_tree latchnohold]
        file delete [file join $r build char l1 k1 hold cons.dict]
        set a [catch {runs::table $r l1 k1} ma]
        set b [catch {runs::table [latch_tree latchbad x] l1 k1} mb]
        list $a [string match "runs: no constraint result *hold/cons.dict" $ma] $b [string match "runs: *hold/cons.dict gives no count of runs" $mb]
    } -result {1 1 1 1}

    cleanupTests
}
namespace delete ::char_test
