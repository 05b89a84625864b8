# datasheet.test: tcltest cases for char/datasheet.tcl.
#   tclsh tests/unit/datasheet.test      (or sourced by tests/unit/all.tcl)
# Scratch files go to build/unit/datasheet/ under the project root. Each case that runs the
# generator copies serac_stinv_r1_1's inputs (cells/, build/lib/, build/char/.../dc/) to a project
# root of its own there, then removes or spoils one; the kit's Liberty comes from $PDK_ROOT. The
# cases need `make lib` to have been run: without its output they fail.

package require tcltest
namespace import ::tcltest::*

namespace eval ::datasheet_test {
    namespace import ::tcltest::*
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable scratch [file join $root build unit datasheet]
    variable cell serac_stinv_r1_1
    # At global level, so that the namespaces it and its sources make are the global ones.
    uplevel #0 [list source [file join $root char datasheet.tcl]]
    file delete -force $scratch
    file mkdir $scratch

    # A project root NAME under the scratch folder with the generator's inputs for serac_stinv_r1_1.
    proc fresh {name} {
        variable root
        variable scratch
        variable cell
        set r [file join $scratch $name]
        set paths [list cells/$cell/cell.tcl]
        foreach corner [setup::corners] {
            lappend paths build/lib/$corner/$cell.lib
            foreach f {up.dat down.dat} { lappend paths build/char/$cell/$corner/dc/$f }
        }
        foreach p $paths {
            file mkdir [file dirname [file join $r $p]]
            file copy [file join $root $p] [file join $r $p]
        }
        return $r
    }
    proc slurp {p} {
        set f [open $p rb]
        set t [read $f]
        close $f
        return $t
    }
    # Replace the first FROM in file P with TO; FROM must be there.
    proc spoil {p from to} {
        set t [slurp $p]
        set i [string first $from $t]
        if {$i < 0} { error "test setup: '$from' is not in $p" }
        set f [open $p wb]
        puts -nonewline $f [string replace $t $i [expr {$i + [string length $from] - 1}] $to]
        close $f
    }
    proc gen {r} {
        variable cell
        datasheet::generate $r $cell [file join $r out]
    }
    proc outputs {r} {
        variable cell
        glob -nocomplain -tails -directory [file join $r out] *
    }

    # --- missing and garbled inputs fail, name the file and leave no output ----------------
    test datasheet-1.1 {a missing Liberty file fails, names it and removes the old output} -body {
        set r [fresh nolib]
        file delete [file join $r build lib slow_1p08V_125C $cell.lib]
        file mkdir [file join $r out]
        foreach ext {md svg} { close [open [file join $r out $cell.$ext] w] }
        list [catch {gen $r} msg] $msg [outputs $r]
    } -match glob -result "1 {verilog: no Liberty file */build/lib/slow_1p08V_125C/$cell.lib} {}"

    test datasheet-1.2 {a missing sweep file fails and names it} -body {
        set r [fresh nosweep]
        file delete [file join $r build char $cell typ_1p20V_25C dc down.dat]
        list [catch {gen $r} msg] $msg [outputs $r]
    } -match glob -result "1 {thresholds: no sweep data */build/char/$cell/typ_1p20V_25C/dc/down.dat} {}"

    test datasheet-1.3 {a garbled sweep line fails and names the file and line} -body {
        set r [fresh garbled]
        spoil [file join $r build char $cell slow_1p08V_125C dc up.dat] \
            " 1.00000000e-04  1.00000000e-04" " 1.00000000e-04  1.0000x000e-04"
        list [catch {gen $r} msg] $msg [outputs $r]
    } -match glob -result "1 {thresholds: */build/char/$cell/slow_1p08V_125C/dc/up.dat line 3: '1.0000x000e-04' is not a number} {}"

    test datasheet-1.4 {sweeps swapped (up.dat going down) fail} -body {
        set r [fresh swapped]
        set d [file join $r build char $cell typ_1p20V_25C dc]
        file rename [file join $d up.dat] [file join $d x.dat]
        file rename [file join $d down.dat] [file join $d up.dat]
        file rename [file join $d x.dat] [file join $d down.dat]
        gen $r
    } -returnCodes error -match glob -result "datasheet: */typ_1p20V_25C/dc/up.dat: the input does not go up"

    test datasheet-1.6 {a garbled Liberty (a missing semicolon) fails and names the file} -body {
        set r [fresh garbledlib]
        spoil [file join $r build lib typ_1p20V_25C $cell.lib] "area : 10.8864;" "area : 10.8864"
        gen $r
    } -returnCodes error -match glob -result "verilog: */build/lib/typ_1p20V_25C/$cell.lib line *: unparsed*"

    test datasheet-1.7 {a missing kit Liberty fails and names it} -setup {
        set saved $::env(PDK_ROOT)
        set ::env(PDK_ROOT) [file join $scratch nokit]
    } -body {
        gen [fresh nokit]
    } -cleanup {
        set ::env(PDK_ROOT) $saved
    } -returnCodes error -match glob -result "verilog: no Liberty file */nokit/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

    test datasheet-1.8 {the command line: an unknown cell exits 1 and names its cell.tcl} -body {
        list [catch {exec [info nameofexecutable] [file join $root char datasheet.tcl] serac_none_1 \
            [file join $scratch cli_none]} msg] [string match "*cells/serac_none_1/cell.tcl is missing*" $msg] \
            [lindex $::errorCode 0] [lindex $::errorCode 2] [file exists [file join $scratch cli_none]]
    } -result {1 1 CHILDSTATUS 1 0}

    test datasheet-1.9 {a cell.tcl without thresholds schmitt fails and names it} -body {
        set r [fresh notschmitt]
        spoil [file join $r cells $cell cell.tcl] "thresholds schmitt" "thresholds fixed"
        gen $r
    } -returnCodes error -match glob -result "datasheet: cells/$cell/cell.tcl: not a Schmitt cell*"

    # --- the output ------------------------------------------------------------------------
    test datasheet-3.1 {two runs give the same bytes (one of them the command line)} -body {
        set r [fresh twice]
        lassign [gen $r] md svg
        exec [info nameofexecutable] [file join $root char datasheet.tcl] $cell [file join $scratch cli]
        list [expr {[slurp $md] eq [slurp [file join $scratch cli $cell.md]]}] \
            [expr {[slurp $svg] eq [slurp [file join $scratch cli $cell.svg]]}] \
            [expr {[file size $svg] < 60000}]
    } -result {1 1 1}

    test datasheet-3.2 {VIH+ of r1 at typ is the Liberty's pct x VDD (about 0.7765 V)} -body {
        set lib [slurp [file join $root build lib typ_1p20V_25C $cell.lib]]
        regexp {input_threshold_pct_rise : ([0-9.]+);} $lib -> pct
        set want [format %.4f [expr {$pct * 1.2 / 100.0}]]
        lassign [gen [fresh vih]] md svg
        regexp -line {^\| typ_1p20V_25C \| 1.20 \| ([0-9.]+) \|} [slurp $md] -> got
        # The picture's circle: x = 60 px + VIH+ x 350 px/V.
        set cx [format %.1f [expr {60 + $pct * 1.2 / 100.0 * 350}]]
        list $want [expr {$got eq $want}] [string match "*<circle cx=\"$cx\" cy=\"240.0\"*" [slurp $svg]]
    } -result {0.7765 1 1}

    test datasheet-3.3 {the picture keeps both points of a jump and every 50th point, no more} -body {
        set vin {}
        set vout {}
        for {set i 0} {$i <= 120} {incr i} {
            lappend vin [expr {$i * 1e-4}]
            lappend vout [expr {$i < 73 ? 1.2 : 0.0}]
        }
        lmap {a b} [datasheet::decimate $vin $vout] {format %.4f $a}
    } -result {0.0000 0.0050 0.0072 0.0073 0.0100 0.0120}

    test datasheet-3.4 {a step of 10.1 mV is kept as a jump, one of 9.9 mV is not} -body {
        set vin {}
        set vout {}
        for {set i 0} {$i <= 100} {incr i} {
            lappend vin [expr {$i * 1e-4}]
            lappend vout [expr {$i < 20 ? 1.0 : ($i < 70 ? 0.9899 : 0.9800)}]
        }
        lmap {a b} [datasheet::decimate $vin $vout] {format %.4f $a}
    } -result {0.0000 0.0019 0.0020 0.0050 0.0100}

    # --- the picture's axes: 0 to the highest VDD, rounded up to 0.2 V -----------------------
    proc corner {vdd} {
        set s [dict create vin [list 0.0 $vdd] vout [list $vdd 0.0]]
        dict create vdd $vdd up $s down [dict create vin [list $vdd 0.0] vout [list 0.0 $vdd]] rise 0.7 fall 0.4
    }
    test datasheet-4.1 {axes to 1.4 V for 1.32 V and 1.08 V, the higher first} -body {
        set t [datasheet::svg c [dict create a [corner 1.32] b [corner 1.08]]]
        list [string match "*>1.4</text>*" $t] [string match "*>1.6</text>*" $t]
    } -result {1 0}

    test datasheet-4.2 {axes to 1.4 V for 1.08 V and 1.32 V, the higher second} -body {
        set t [datasheet::svg c [dict create a [corner 1.08] b [corner 1.32]]]
        list [string match "*>1.4</text>*" $t] [string match "*>1.6</text>*" $t]
    } -result {1 0}

    test datasheet-4.3 {axes to 1.2 V for 1.20 V and 1.08 V} -body {
        set t [datasheet::svg c [dict create a [corner 1.20] b [corner 1.08]]]
        list [string match "*>1.2</text>*" $t] [string match "*>1.4</text>*" $t]
    } -result {1 0}

    cleanupTests
}
