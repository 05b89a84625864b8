# run_second.tcl: second simulation of the thresholds of serac_stinv_r1_1 at tt (design finding
# S5): a slow two-direction transient ramp (tests/cases/stinv_ramp.sp) on each netlist whose DC
# thresholds exist, compared with those DC figures within 5 mV.
#
#   tclsh tests/cases/run_second.tcl      (from any folder; no arguments)
#
# Netlists and their DC figures (both two-direction DC sweeps in 0.1 mV steps):
#   extracted  build/extracted/serac_stinv_r1_1.spice (signoff extract); DC from the
#              characteriser, build/char/serac_stinv_r1_1/typ_1p20V_25C/dc/dc.dict
#   cdl        build/cases/stinv_loop/serac_stinv_r1_1/tt/serac_stinv_r1_1.spice
#              (tests/cases/run_loop.tcl tt); DC from stinv_loop.log beside it
# tt = mos_tt, 1.20 V, 25 C, as in run_loop.tcl and the kit's typ_1p20V_25C Liberty corner.
#
# One ngspice process at a time, each in build/cases/second_run/<netlist>/, with the netlist
# copied in unchanged. Prints the table and writes it to build/cases/second_run/table.txt.
# Exits 1 when a run fails, when a DC figure file is missing or older than its netlist, when
# the wrdata points lie further apart than TMAX, when the Tcl and ngspice readings of one
# crossing differ by more than 10 uV, or when a threshold is off its DC figure by more than
# 5 mV. From the same ramp data it also reads VIH+ on the wrong edge (the falling half's
# crossing put where VIH+ belongs) and both thresholds at the wrong output level (10% of VDD
# in place of 50%); each must fail the comparison. One that passes is printed as a listed miss
# of the comparison and does not change the exit status.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root char spice.tcl]
source [file join $root char thresholds.tcl]
source [file join $root tests cases second.tcl]
source [file join $root tests cases table.tcl]

set cell serac_stinv_r1_1
set section mos_tt
set vdd 1.20
set temp 25
# The ramp (s): hold, edge, longest time step. See the deck for why TMAX = 1 ns.
set thold 200e-9
set tedge 10e-6
set tmax 1e-9
set limit 0.005
# Tcl reading against ngspice's meas reading of the same crossing (V).
set agree 10e-6
# The wrong output level, a fraction of VDD.
set wrong_fraction 0.10

set deck [file join $root tests cases stinv_ramp.sp]
set out [file join $root build cases second_run]
set netlists [list \
    extracted [list [file join $root build extracted $cell.spice] \
        dict [file join $root build char $cell typ_1p20V_25C dc dc.dict]] \
    cdl [list [file join $root build cases stinv_loop $cell tt $cell.spice] \
        log [file join $root build cases stinv_loop $cell tt stinv_loop.log]]]

proc rel {path} {
    global root
    set prefix $root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

proc mv {v} {
    return [format %+.2f [expr {$v * 1e3}]]
}

set t1 $thold
set t2 [expr {$thold + $tedge}]
set t3 [expr {2 * $thold + $tedge}]
set t4 [expr {2 * $thold + 2 * $tedge}]
set tstop [expr {3 * $thold + 2 * $tedge}]
set split [expr {$t2 + $thold / 2.0}]
set slope [expr {$vdd / $tedge * 1e-6}]
set bound [expr {$vdd / $tedge * $tmax * 1e3}]

file mkdir $out
set failures {}
set listed {}
set checks {}
set rows {}
foreach {name spec} $netlists {
    lassign $spec netlist kind dcfile
    set rundir [file join $out $name]
    file delete -force $rundir
    file mkdir $rundir
    set seconds -
    if {[catch {
        if {![file readable $netlist]} {
            error "no netlist [rel $netlist]"
        }
        if {$kind eq "dict"} {
            set dc [second::dc_dict $dcfile]
        } else {
            set dc [second::dc_log $dcfile]
        }
        # Figures older than the netlist were not computed on it: the run goes on, and fails.
        if {[file mtime $dcfile] < [file mtime $netlist]} {
            lappend failures "$name: the DC figures [rel $dcfile] are older than the netlist [rel $netlist]"
        }
        file copy $netlist [file join $rundir $cell.spice]
        set filled [spice::fill $deck [dict create CELL $cell NETLIST $cell.spice \
            SECTION $section VDD $vdd TEMP $temp THOLD $thold TEDGE $tedge TMAX $tmax \
            T1 $t1 T2 $t2 T3 $t3 T4 $t4 TSTOP $tstop DATA ramp.dat \
            SLOPE_MV_NS [format %.3g $slope] BOUND_MV [format %.3g $bound]] \
            [file join $rundir stinv_ramp.sp]]
        set start [clock milliseconds]
        set measures [spice::run $filled $rundir {vih_rise_ngspice vih_fall_ngspice time_points}]
        set seconds [format %.2f [expr {([clock milliseconds] - $start) / 1000.0}]]
        set data [thresholds::read_data [file join $rundir ramp.dat]]
        set step [second::max_step $data]
        # wrdata prints 8 significant digits: 1e-13 s of rounding at 20 us.
        if {$step > $tmax * 1.001} {
            error [format "wrdata points %.4g s apart, more than TMAX %.4g s" $step $tmax]
        }
        lassign [second::halves $data $split] rising falling
        set tran [thresholds::loop $rising $falling $vdd]
        foreach key {vih_rise vih_fall} {
            set ng [spice::value $measures ${key}_ngspice]
            if {abs([dict get $tran $key] - $ng) > $agree} {
                error [format "%s: Tcl reading %.7f V, ngspice meas %.7f V, more than %.0f uV apart" \
                    $key [dict get $tran $key] $ng [expr {$agree * 1e6}]]
            }
        }
    } message]} {
        lappend failures "$name: $message"
        lappend rows [list $name FAILED - - - - - - $seconds]
        continue
    }
    set verdict pass
    if {[catch {second::compare $dc $tran $limit} message]} {
        lappend failures "$name: $message"
        set verdict FAIL
    }
    lappend rows [list $name \
        [format %.4f [dict get $dc vih_rise]] [format %.4f [dict get $tran vih_rise]] \
        [mv [expr {[dict get $tran vih_rise] - [dict get $dc vih_rise]}]] \
        [format %.4f [dict get $dc vih_fall]] [format %.4f [dict get $tran vih_fall]] \
        [mv [expr {[dict get $tran vih_fall] - [dict get $dc vih_fall]}]] \
        $verdict $seconds]

    # The comparison's own checks, from the same ramp data. They tell something only where the
    # reading at the right edge and level passes.
    if {$verdict ne "pass"} {
        lappend checks "$name: wrong edge and wrong level not judged: the reading at VDD/2 fails already"
        continue
    }
    set wrong_edge [dict create vih_rise [dict get $tran vih_fall] vih_fall [dict get $tran vih_fall]]
    if {[catch {second::at_level $rising $falling [expr {$wrong_fraction * $vdd}]} wrong_level]} {
        lappend failures "$name: reading at [expr {round($wrong_fraction * 100)}]% of VDD: $wrong_level"
        continue
    }
    foreach {what figures} [list \
        "VIH- read where VIH+ belongs (wrong edge)" $wrong_edge \
        "both read at [expr {round($wrong_fraction * 100)}]% of VDD, not 50% (wrong level)" $wrong_level] {
        set shown [format "VIH+ %.4f V, VIH- %.4f V" [dict get $figures vih_rise] [dict get $figures vih_fall]]
        if {[catch {second::compare $dc $figures $limit} message]} {
            lappend checks "$name: $what: $shown: fails the comparison, as it must"
        } else {
            set d [second::compare $dc $figures 1.0]
            lappend listed [format "%s: %s: %s, off DC by %s and %s mV: passes the comparison" \
                $name $what $shown [mv [dict get $d vih_rise]] [mv [dict get $d vih_fall]]]
        }
    }
}

set header {netlist {VIH+ DC V} {VIH+ ramp V} {diff mV} {VIH- DC V} {VIH- ramp V} {diff mV} {5 mV} {run s}}
set lines {}
lappend lines "Second simulation of $cell at tt ($section, $vdd V, $temp C): VIH+ and VIH- from a"
lappend lines [format "two-direction transient ramp (tests/cases/stinv_ramp.sp), %.0f us per edge, time step at" [expr {$tedge * 1e6}]]
lappend lines [format "most %.0f ns (reading bound %.2f mV), against the two-direction DC sweeps in 0.1 mV steps." \
    [expr {$tmax * 1e9}] $bound]
lappend lines "DC: extracted = the characteriser's dc.dict, cdl = tests/cases/run_loop.tcl's stinv_loop.log."
lappend lines "diff = ramp - DC. run s = wall time of the ngspice run."
lappend lines ""
lappend lines [case::table $header $rows]
lappend lines ""
lappend lines "Checks of the comparison on the same ramp data:"
if {![llength $checks] && ![llength $listed]} {
    lappend lines "  none: no ramp was read"
}
foreach check $checks {
    lappend lines "  $check"
}
foreach miss $listed {
    lappend lines "  LISTED MISS (the comparison does not catch it): $miss"
}
set verdict 0
foreach failure $failures {
    lappend lines "FAILED: $failure"
    set verdict 1
}
if {!$verdict} {
    lappend lines "Both netlists: VIH+ and VIH- within 5 mV of DC: pass"
}

set text [join $lines \n]
puts $text
set f [open [file join $out table.txt] w]
puts $f $text
close $f
exit $verdict
