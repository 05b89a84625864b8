# second.test: tcltest cases for tests/cases/second.tcl, the comparison of the second
# simulation (design finding S5) and the readers it uses.
#   tclsh tests/unit/second.test      (or sourced by tests/unit/all.tcl)
# Scratch files go to build/unit/second/ under the project root. No case runs ngspice; the
# driver tests/cases/run_second.tcl runs the ramps.

package require tcltest
namespace import ::tcltest::*

# second.tcl calls ::spice:: and ::thresholds::, so all three are sourced at global level.
namespace eval ::second_test {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}
foreach ::second_test::file {char/spice.tcl char/thresholds.tcl tests/cases/second.tcl} {
    source [file join $::second_test::root $::second_test::file]
}

namespace eval ::second_test {
    namespace import ::tcltest::*
    variable scratch [file join $root build unit second]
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

    # DC figures of serac_stinv_r1_1's CDL at tt (tests/cases/run_loop.tcl).
    variable dc {vih_rise 0.7732488 vih_fall 0.4328511}
    # dc with KEY moved by MV millivolts.
    proc moved {key mv} {
        variable dc
        dict set d vih_rise [dict get $dc vih_rise]
        dict set d vih_fall [dict get $dc vih_fall]
        dict set d $key [expr {[dict get $dc $key] + $mv * 1e-3}]
        return $d
    }
    proc mV {result} {
        list [format %+.2f [expr {[dict get $result vih_rise] * 1e3}]] \
            [format %+.2f [expr {[dict get $result vih_fall] * 1e3}]]
    }

    # --- 1. compare: 4.9 mV passes, 5.1 mV fails, above and below, on VIH+ and on VIH- -------
    test second-1.1 {VIH+ 4.9 mV above DC passes} -body {
        mV [second::compare $dc [moved vih_rise 4.9]]
    } -result {+4.90 +0.00}

    test second-1.2 {VIH+ 4.9 mV below DC passes} -body {
        mV [second::compare $dc [moved vih_rise -4.9]]
    } -result {-4.90 +0.00}

    test second-1.3 {VIH- 4.9 mV above DC passes} -body {
        mV [second::compare $dc [moved vih_fall 4.9]]
    } -result {+0.00 +4.90}

    test second-1.4 {VIH- 4.9 mV below DC passes} -body {
        mV [second::compare $dc [moved vih_fall -4.9]]
    } -result {+0.00 -4.90}

    test second-1.5 {VIH+ 5.1 mV above DC fails with both values and the difference} -body {
        second::compare $dc [moved vih_rise 5.1]
    } -returnCodes error \
        -result "second: ramp off DC by more than 5.00 mV: VIH+ (vih_rise): DC 0.773249 V, ramp 0.778349 V, difference +5.10 mV"

    test second-1.6 {VIH+ 5.1 mV below DC fails} -body {
        second::compare $dc [moved vih_rise -5.1]
    } -returnCodes error \
        -result "second: ramp off DC by more than 5.00 mV: VIH+ (vih_rise): DC 0.773249 V, ramp 0.768149 V, difference -5.10 mV"

    test second-1.7 {VIH- 5.1 mV above DC fails} -body {
        second::compare $dc [moved vih_fall 5.1]
    } -returnCodes error \
        -result "second: ramp off DC by more than 5.00 mV: VIH- (vih_fall): DC 0.432851 V, ramp 0.437951 V, difference +5.10 mV"

    test second-1.8 {VIH- 5.1 mV below DC fails} -body {
        second::compare $dc [moved vih_fall -5.1]
    } -returnCodes error \
        -result "second: ramp off DC by more than 5.00 mV: VIH- (vih_fall): DC 0.432851 V, ramp 0.427751 V, difference -5.10 mV"

    test second-1.9 {both thresholds off: both are named} -body {
        second::compare $dc {vih_rise 0.78 vih_fall 0.42}
    } -returnCodes error -match glob \
        -result "second: ramp off DC by more than 5.00 mV: VIH+ (vih_rise): * +6.75 mV; VIH- (vih_fall): * -12.85 mV"

    test second-1.10 {swapped edges fail: VIH- read where VIH+ belongs} -body {
        second::compare $dc [list vih_rise [dict get $dc vih_fall] vih_fall [dict get $dc vih_fall]]
    } -returnCodes error -match glob -result "*VIH+ (vih_rise): DC 0.773249 V, ramp 0.432851 V, difference -340.40 mV"

    test second-1.11 {a limit of 0.010 V passes 5.1 mV} -body {
        mV [second::compare $dc [moved vih_fall 5.1] 0.010]
    } -result {+0.00 +5.10}

    test second-1.12 {a garbled limit fails} -body {
        second::compare $dc $dc 5mV
    } -returnCodes error -result "second: the limit is not a positive number of volts: '5mV'"

    test second-1.13 {a limit of inf fails} -body {
        second::compare $dc $dc inf
    } -returnCodes error -result "second: the limit is not a positive number of volts: 'inf'"

    # --- 2. compare: missing and garbled figures -------------------------------------------
    test second-2.1 {a DC dict without vih_rise fails} -body {
        second::compare {vih_fall 0.4328511} $dc
    } -returnCodes error -result "second: the DC figures have no vih_rise"

    test second-2.2 {a ramp dict without vih_fall fails} -body {
        second::compare $dc {vih_rise 0.7732488}
    } -returnCodes error -result "second: the ramp figures have no vih_fall"

    test second-2.3 {a garbled DC value fails} -body {
        second::compare {vih_rise 0.77x2 vih_fall 0.4328511} $dc
    } -returnCodes error -result "second: the DC vih_rise is not a number: '0.77x2'"

    test second-2.4 {a garbled ramp value fails} -body {
        second::compare $dc {vih_rise 0.7732488 vih_fall nan}
    } -returnCodes error -result "second: the ramp vih_fall is not a number: 'nan'"

    test second-2.5 {an empty ramp value fails} -body {
        second::compare $dc {vih_rise {} vih_fall 0.43}
    } -returnCodes error -result "second: the ramp vih_rise is not a number: ''"

    test second-2.6 {figures that are not a dict fail} -body {
        second::compare $dc {vih_rise 0.77 vih_fall}
    } -returnCodes error -result "second: the ramp figures are not a dict: 'vih_rise 0.77 vih_fall'"

    # --- 3. the DC readers ------------------------------------------------------------------
    test second-3.1 {dc_dict reads the characteriser's dict} -body {
        second::dc_dict [write dc.dict "vih_rise 0.7765488023236706\nvih_fall 0.43145120776352297\nleak_low 9.5e-11\n"]
    } -result {vih_rise 0.7765488023236706 vih_fall 0.43145120776352297}

    test second-3.2 {a missing dc.dict fails} -body {
        second::dc_dict [file join $scratch absent.dict]
    } -returnCodes error -match glob -result "second: no DC figures *absent.dict"

    test second-3.3 {a dc.dict without vih_fall fails and names the file} -body {
        second::dc_dict [write nofall.dict "vih_rise 0.7765\n"]
    } -returnCodes error -match glob -result "second: the *nofall.dict figures have no vih_fall"

    test second-3.4 {a dc.dict that is not a dict fails} -body {
        second::dc_dict [write odd.dict "vih_rise 0.7765 vih_fall\n"]
    } -returnCodes error -match glob -result "second: *odd.dict is not a Tcl dict"

    test second-3.5 {a garbled dc.dict value fails} -body {
        second::dc_dict [write garbled.dict "vih_rise 0.7765 vih_fall 0.43o1\n"]
    } -returnCodes error -match glob -result "second: the *garbled.dict vih_fall is not a number: '0.43o1'"

    variable log "Circuit: * stinv_loop\n\nNo. of Data Rows : 12001\nvih_rise            =  7.732488e-01\nNo. of Data Rows : 12001\nvih_fall            =  4.328511e-01\nloop_width = 0.340398\ncentre_offset = 0.00305\n"

    test second-3.6 {dc_log reads a stinv_loop log} -body {
        second::dc_log [write loop.log $log]
    } -result {vih_rise 0.7732488 vih_fall 0.4328511}

    test second-3.7 {a stinv_loop log with a failed measure fails} -body {
        second::dc_log [write failed.log [string map {"vih_fall            =  4.328511e-01" "meas dc vih_fall when v(y)=0.6 rise=1 failed!"} $log]]
    } -returnCodes error -match glob -result "spice: *failed.log: line *: failed measure*"

    test second-3.8 {a missing stinv_loop log fails} -body {
        second::dc_log [file join $scratch absent.log]
    } -returnCodes error -match glob -result "spice: no log *absent.log"

    # --- 4. the ramp data: split, step, reading at a level -----------------------------------
    # A ramp as the deck writes it: up 0 -> 1.2 V in 12 points, hold, down. The output falls
    # between 0.80 and 0.81 V of input and rises between 0.41 and 0.40 V.
    proc ramp {} {
        set rows {}
        set t 0.0
        foreach a {0.0 0.2 0.4 0.6 0.79 0.80 0.81 0.82 1.0 1.2 1.2} y {1.2 1.2 1.19 1.15 1.1 1.0 0.2 0.0 0.0 0.0 0.0} {
            lappend rows [list $t $a $y]
            set t [expr {$t + 1e-9}]
        }
        foreach a {1.0 0.6 0.42 0.41 0.40 0.39 0.2 0.0} y {0.0 0.02 0.05 0.1 1.1 1.18 1.2 1.2} {
            lappend rows [list $t $a $y]
            set t [expr {$t + 1e-9}]
        }
        set text "time v(a) v(y)\n"
        foreach row $rows {
            append text [format " %.8e  %.8e  %.8e\n" {*}$row]
        }
        return $text
    }
    variable split 10.5e-9

    test second-4.1 {the halves read as a loop at VDD/2} -body {
        set data [thresholds::read_data [write ramp.dat [ramp]]]
        lassign [second::halves $data $split] r f
        set l [thresholds::loop $r $f 1.2]
        format "%.5f %.5f" [dict get $l vih_rise] [dict get $l vih_fall]
    } -result "0.80500 0.40500"

    test second-4.2 {at_level at 10% of VDD reads further along each edge} -body {
        set data [thresholds::read_data [write ramp2.dat [ramp]]]
        lassign [second::halves $data $split] r f
        set l [second::at_level $r $f 0.12]
        format "%.5f %.5f" [dict get $l vih_rise] [dict get $l vih_fall]
    } -result "0.81400 0.40980"

    test second-4.3 {at_level fails where the output never reaches the level} -body {
        set data [thresholds::read_data [write ramp3.dat [ramp]]]
        lassign [second::halves $data $split] r f
        second::at_level $r $f 1.25
    } -returnCodes error -result "thresholds: the output never crosses 1.25 V while the input goes rise"

    test second-4.4 {at_level fails on halves given in the wrong order} -body {
        set data [thresholds::read_data [write ramp4.dat [ramp]]]
        lassign [second::halves $data $split] r f
        second::at_level $f $r 0.6
    } -returnCodes error -result "second: vih_rise at 0.6 V: the input goes fall and the output rise; want rise and fall"

    test second-4.5 {a split after the last point leaves the falling half empty and fails} -body {
        set data [thresholds::read_data [write ramp5.dat [ramp]]]
        second::halves $data 1.0
    } -returnCodes error -result "second: the falling half of the ramp has fewer than two points (split at 1.0 s)"

    test second-4.6 {data without v(y) fails} -body {
        second::halves [dict create time {0 1e-9} v(a) {0 0.1}] $split
    } -returnCodes error -result "second: the ramp data has no column v(y) (columns: time v(a))"

    test second-4.7 {max_step finds the longest interval, wherever it lies} -body {
        list [format %.3g [second::max_step {time {0 1e-9 3e-9 3.5e-9} v(a) {0 0 0 0} v(y) {0 0 0 0}}]] \
            [format %.3g [second::max_step {time {0 2e-9 3e-9 3.5e-9} v(a) {0 0 0 0} v(y) {0 0 0 0}}]]
    } -result {2e-09 2e-09}

    test second-4.8 {max_step fails on a time that does not increase} -body {
        second::max_step {time {0 1e-9 1e-9} v(a) {0 0 0} v(y) {0 0 0}}
    } -returnCodes error -result "second: the ramp's time does not increase at 1e-9 s"

    cleanupTests
}
