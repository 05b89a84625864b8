# libtools.test: tcltest cases for scripts/libtools.tcl, Yosys's and OpenSTA's reads of the
# project's Liberty (the hit latch's issue, part 1).
#   tclsh tests/unit/libtools.test      (or sourced by tests/unit/all.tcl)
# Cases 1.x and 2.x judge synthetic reports and logs (no tool run). Cases 3.x run yosys and sta
# (both must be on PATH; a case fails without them) on copies in build/unit/libtools/: the
# committed lib/ at both corners must pass; a copy with the planted patch
# tests/faults/hitlatch_preset_clear.patch (the latch group of preset and clear) must fail in
# Yosys and in OpenSTA; a garbled copy, an empty folder and a missing folder must fail.
package require tcltest
namespace import ::tcltest::*

namespace eval ::libtools_test {
    namespace import ::tcltest::*
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable scratch [file join $root build unit libtools]
    source [file join $root scripts libtools.tcl]
    file delete -force $scratch
    file mkdir $scratch

    # A report_power table as OpenSTA 3.1 prints it, with the figures of the dict F (row -> total).
    proc report {{f {}} {drop ""} {garble ""}} {
        set totals [dict merge {Sequential 1.2568e-07 Combinational 3.0144e-06 Clock 0.0000e+00
            Macro 0.0000e+00 Pad 0.0000e+00 Total 3.1401e-06} $f]
        set lines [list "Group                  Internal  Switching    Leakage      Total" \
            "                          Power      Power      Power      Power (Watts)" \
            "----------------------------------------------------------------"]
        foreach row {Sequential Combinational Clock Macro Pad - Total} {
            if {$row eq "-"} {
                lappend lines "----------------------------------------------------------------"
                continue
            }
            if {$row eq $drop} continue
            set t [dict get $totals $row]
            set fig [format "%-20s 1.0000e-09 2.0000e-09 3.0000e-10 %s  10.0%%" $row $t]
            if {$row eq $garble} { set fig [string map {2.0000e-09 2.00x0e-09} $fig] }
            lappend lines $fig
        }
        lappend lines "                          56.4%      43.5%       0.1%"
        return [join $lines \n]
    }

    # --- 1. the report ---------------------------------------------------------------------
    test libtools-1.1 {a full report passes} -body {
        libtools::judge_power [report]
    } -result {}
    test libtools-1.2 {the rows' four figures are read} -body {
        dict get [libtools::power_rows [report]] Sequential
    } -result {1.0000e-09 2.0000e-09 3.0000e-10 1.2568e-07}
    foreach {n row} {3 Sequential 4 Pad 5 Total} {
        test libtools-1.$n "a report without the row $row fails" -body {
            libtools::judge_power [report {} $row]
        } -result "libtools: report_power has no row $row"
    }
    test libtools-1.6 {a garbled figure fails} -body {
        libtools::judge_power [report {} "" Clock]
    } -result {libtools: report_power row Clock: '2.00x0e-09' is not a number}
    test libtools-1.7 {a row with three figures fails} -body {
        libtools::judge_power [string map {"3.0000e-10 1.2568e-07" "1.2568e-07"} [report]]
    } -result {libtools: report_power row Sequential is not four figures and a share: 'Sequential           1.0000e-09 2.0000e-09 1.2568e-07  10.0%'}
    test libtools-1.8 {a Sequential total of zero fails (no activity reached the sequential cells)} -body {
        libtools::judge_power [report {Sequential 0.0000e+00}]
    } -result {libtools: report_power's Sequential total is 0.0000e+00 W, not above zero}
    test libtools-1.9 {a Sequential total just above zero passes} -body {
        libtools::judge_power [report {Sequential 1.0000e-30}]
    } -result {}
    test libtools-1.10 {a Total of zero fails} -body {
        libtools::judge_power [report {Total 0.0000e+00}]
    } -result {libtools: report_power's Total is 0.0000e+00 W, not above zero}
    test libtools-1.11 {two Total rows fail} -body {
        libtools::judge_power "[report]\n[lindex [split [report] \n] end-1]"
    } -result {libtools: report_power has two rows Total}
    test libtools-1.12 {an empty log fails} -body {
        libtools::judge_power ""
    } -result {libtools: report_power has no row Sequential}

    # --- 2. the runs' verdicts and scripts ---------------------------------------------------
    test libtools-2.1 {sta's exit 139 is a segmentation fault, whatever the log} -body {
        libtools::judge_run sta 139 [report]
    } -result {libtools: sta exited 139 (signal 11, a segmentation fault)}
    test libtools-2.2 {Yosys's exit 1 names its ERROR line} -body {
        libtools::judge_run yosys 1 "7. Executing Liberty frontend: x.lib\nERROR: Latch cell x has no data_in and/or enable attribute.\n"
    } -result {libtools: yosys exited 1: ERROR: Latch cell x has no data_in and/or enable attribute.}
    test libtools-2.3 {exit 0 with an Error line fails} -body {
        libtools::judge_run sta 0 "Error: x.lib line 3, syntax error\n[report]"
    } -result {libtools: sta: Error: x.lib line 3, syntax error}
    test libtools-2.4 {sta's exit 0 with the full report passes; Yosys's exit 0 passes} -body {
        list [libtools::judge_run sta 0 [report]] [libtools::judge_run yosys 0 "Imported 1 cell types from liberty file."]
    } -result {{} {}}
    test libtools-2.5 {sta's exit 0 without the report fails} -body {
        libtools::judge_run sta 0 "Warning: nothing"
    } -result {libtools: report_power has no row Sequential}
    test libtools-2.6 {a garbled exit code fails} -body {
        libtools::judge_run sta x [report]
    } -result {libtools: sta: exit code 'x'}
    test libtools-2.7 {Yosys reads as ORFS's synth_stdcells.tcl: with -lib, then without} -body {
        libtools::yosys_script {a.lib b.lib}
    } -result {{read_liberty -overwrite -setattr liberty_cell -lib a.lib b.lib} {read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses a.lib b.lib}}
    test libtools-2.8 {the OpenSTA script: the slice, its constraints, report_power, no global activity} -body {
        set s [libtools::sta_script {a.lib} v.v c.sdc]
        list [regexp {set_power_activity} $s] [lrange [split $s \n] 1 end]
    } -result {0 {{read_verilog {v.v}} {link_design serac_slice} {read_sdc {c.sdc}} {report_power -digits 4}}}
    test libtools-2.9 {no Liberty file to read fails} -body {
        libtools::sta_script {} v.v c.sdc
    } -returnCodes error -result {libtools: no Liberty file to read}

    # --- 3. the tools on the project's Liberty and on changed copies --------------------------
    variable corners {typ_1p20V_25C slow_1p08V_125C}
    # A copy of lib/ under NAME.
    proc copylib {name} {
        variable root; variable scratch; variable corners
        set to [file join $scratch $name lib]
        foreach c $corners {
            file mkdir [file join $to $c]
            foreach f [glob -directory [file join $root lib $c] *.lib] { file copy $f [file join $to $c] }
        }
        return $to
    }
    test libtools-3.1 {the committed lib/: Yosys and OpenSTA pass at both corners} -body {
        set out {}
        foreach c $corners { lappend out [libtools::corner [file join $root lib] [file join $scratch clean] $c] }
        set out
    } -result {{yosys {} sta {}} {yosys {} sta {}}}
    test libtools-3.2 {planted: the latch group of preset and clear fails Yosys and OpenSTA at both corners} -body {
        set lib [copylib planted]
        set out {}
        foreach c $corners {
            set f [file join $lib $c serac_hitlatch_1.lib]
            exec patch --no-backup-if-mismatch -s -f $f [file join $root tests faults hitlatch_preset_clear.patch]
            set r [libtools::corner $lib [file join $scratch planted out] $c]
            lappend out [dict get $r yosys] [dict get $r sta]
        }
        set out
    } -result [lrepeat 2 {libtools: yosys exited 1: ERROR: Latch cell serac_hitlatch_1 has no data_in and/or enable attribute.} {libtools: sta exited 139 (signal 11, a segmentation fault)}]
    test libtools-3.3 {a garbled Liberty (cut off after its latch group) fails both tools} -body {
        set lib [copylib garbled]
        set f [file join $lib typ_1p20V_25C serac_hitlatch_1.lib]
        set h [open $f]; set t [read $h]; close $h
        set h [open $f w]; puts -nonewline $h [string range $t 0 [string first "pin (Q)" $t]-1]; close $h
        set r [libtools::corner $lib [file join $scratch garbled out] typ_1p20V_25C]
        list [string match "libtools: yosys exited 1*" [dict get $r yosys]] [expr {[dict get $r sta] ne ""}]
    } -result {1 1}
    test libtools-3.4 {a corner folder with no Liberty file fails} -body {
        file mkdir [file join $scratch empty lib typ_1p20V_25C]
        libtools::corner [file join $scratch empty lib] [file join $scratch empty out] typ_1p20V_25C
    } -returnCodes error -match glob -result {libtools: */empty/lib/typ_1p20V_25C holds no Liberty file}
    test libtools-3.5 {a missing corner folder fails} -body {
        libtools::corner [file join $scratch none] [file join $scratch none out] typ_1p20V_25C
    } -returnCodes error -match glob -result {libtools: no Liberty folder */none/typ_1p20V_25C}
    test libtools-3.6 {the script's own exit: 1 on the planted copy, 0 on lib/} -body {
        set a [catch {exec tclsh [file join $root scripts libtools.tcl] [file join $scratch planted lib] \
            [file join $scratch planted run] typ_1p20V_25C} ma]
        set b [catch {exec tclsh [file join $root scripts libtools.tcl] [file join $root lib] \
            [file join $scratch clean run] typ_1p20V_25C} mb]
        list $a [lindex [split $ma \n] end-1] $b [lindex [split $mb \n] end]
    } -result {1 {libtools: 0 of 2 runs passed} 0 {libtools: 2 of 2 runs passed}}

    cleanupTests
}
namespace delete ::libtools_test
