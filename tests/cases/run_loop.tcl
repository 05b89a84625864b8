# run_loop.tcl: hysteresis loop of each Schmitt inverter's CDL schematic, per corner.
#
#   tclsh tests/cases/run_loop.tcl ?CORNER ...?      (from any folder; default: tt ss ff)
#
# Runs tests/cases/stinv_loop.sp through char/spice.tcl, one ngspice process at a time, each in
# build/cases/stinv_loop/<cell>/<corner>/. Prints the table and writes it to
# build/cases/stinv_loop/table.txt. Exits 1 if any run fails, or if the loop centre of
# serac_stinv_r1_1 at tt is more than 20 mV off VDD/2; tt must be among the corners.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root char spice.tcl]
source [file join $root tests cases table.tcl]

set cells {serac_stinv_r0p25_1 serac_stinv_r1_1 serac_stinv_r4_1}
# corner -> model section, supply (V), temperature (C); as the kit's Liberty corners.
set corners {
    tt {mos_tt 1.20 25}
    ss {mos_ss 1.08 125}
    ff {mos_ff 1.32 -40}
}
set wanted [expr {[llength $argv] ? $argv : [dict keys $corners]}]
foreach corner $wanted {
    if {![dict exists $corners $corner]} {
        puts stderr "run_loop: unknown corner '$corner'; known: [dict keys $corners]"
        exit 1
    }
}
if {"tt" ni $wanted} {
    puts stderr "run_loop: the r1 centre check needs tt among the corners"
    exit 1
}

set deck [file join $root tests cases stinv_loop.sp]
set out [file join $root build cases stinv_loop]
set names {vih_rise vih_fall loop_width centre_offset}
set failures {}
set rows {}
set results [dict create]

foreach cell $cells {
    foreach corner $wanted {
        lassign [dict get $corners $corner] section vdd temp
        set rundir [file join $out $cell $corner]
        file delete -force $rundir
        file mkdir $rundir
        set start [clock milliseconds]
        if {[catch {
            set cdl [file join $root cells $cell $cell.cdl]
            spice::cdl_netlist $cdl [file join $rundir $cell.spice]
            set filled [spice::fill $deck [dict create CELL $cell NETLIST $cell.spice \
                SECTION $section VDD $vdd TEMP $temp] [file join $rundir stinv_loop.sp]]
            set measures [spice::run $filled $rundir $names]
            set loop [spice::loop_figures $measures $vdd]
        } message]} {
            lappend failures "$cell $corner: $message"
            lappend rows [list $cell $corner FAILED - - - -]
            continue
        }
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        dict set results $cell $corner $loop
        lappend rows [list $cell $corner \
            [format %.4f [dict get $loop vih_rise]] [format %.4f [dict get $loop vih_fall]] \
            [format %.1f [expr {[dict get $loop loop_width] * 1e3}]] \
            [format %+.1f [expr {[dict get $loop centre_offset] * 1e3}]] \
            [format %.2f $seconds]]
    }
}

set header {cell corner {VIH+ V} {VIH- V} {width mV} {centre offset mV} {run s}}
set lines {}
lappend lines "Hysteresis loop, schematic (cells/<cell>/<cell>.cdl), two-direction DC sweep in 0.1 mV steps"
lappend lines "(tests/cases/stinv_loop.sp). Corners: tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V 125 C,"
lappend lines "ff = mos_ff 1.32 V -40 C. Centre offset = (VIH+ + VIH-)/2 - VDD/2."
lappend lines ""
lappend lines [case::table $header $rows]
lappend lines ""

# The check: r1's centre at tt.
set verdict 0
if {![dict exists $results serac_stinv_r1_1 tt]} {
    lappend lines "serac_stinv_r1_1 at tt: no result, so the centre check fails"
    set verdict 1
} elseif {[catch {spice::check_centre [dict get $results serac_stinv_r1_1 tt] 0.020} message]} {
    lappend lines "serac_stinv_r1_1 at tt: FAIL: $message"
    set verdict 1
} else {
    lappend lines [format "serac_stinv_r1_1 at tt: centre offset %+.1f mV, limit 20 mV: pass" \
        [expr {$message * 1e3}]]
}
foreach failure $failures {
    lappend lines "FAILED RUN: $failure"
    set verdict 1
}

set text [join $lines \n]
puts $text
file mkdir $out
set f [open [file join $out table.txt] w]
puts $f $text
close $f
exit $verdict
