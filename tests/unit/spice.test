# spice.test: tcltest cases for char/spice.tcl.
#   tclsh tests/unit/spice.test      (or sourced by tests/unit/all.tcl)
# Scratch files go to build/unit/spice/ under the project root. Cases 6.5 and 6.6 run ngspice on
# a resistor divider; they and 6.1 need ngspice on PATH and $PDK_ROOT with the ihp-sg13g2 kit.
# Cases 7.x put a shell stand-in for ngspice first on PATH.

package require tcltest
namespace import ::tcltest::*

namespace eval ::spice_test {
    namespace import ::tcltest::*
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable scratch [file join $root build unit spice]
    source [file join $root char spice.tcl]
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

    # A log as ngspice-45 writes it for tests/cases/stinv_loop.sp (shortened), with the
    # gmin-stepping warnings of the down sweep, which are not errors.
    variable good {
Circuit: * stinv_loop: hysteresis loop of serac_stinv_r1_1, schematic, mos_tt, 1.20 v, 25 c

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

No. of Data Rows : 12001
vih_rise            =  7.732488e-01
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed

No. of Data Rows : 12001
vih_fall            =  4.328511e-01
loop_width = 0.340398
centre_offset = 0.00305
Note: Simulation executed from .control section
}
    variable names {vih_rise vih_fall loop_width centre_offset}

    # A copy of the good log with one line changed.
    proc variant {name from to} {
        variable good
        if {[string first $from $good] < 0} {
            error "test setup: '$from' is not in the good log"
        }
        return [write $name [string map [list $from $to] $good]]
    }

    # --- scan: the pass case --------------------------------------------------------------
    test spice-1.1 {scan reads every measure of a good log} -body {
        set m [spice::scan [write good.log $good] $names]
        list [dict get $m vih_rise] [dict get $m vih_fall] [dict get $m loop_width] \
            [dict get $m centre_offset] [dict size $m]
    } -result {7.732488e-01 4.328511e-01 0.340398 0.00305 4}

    test spice-1.2 {scan takes ngspice's trig/targ annotations after the number} -body {
        set log [variant annot.log "loop_width = 0.340398" \
            "loop_width = 0.340398 targ= 1.0e-09 trig= 6.6e-10"]
        dict get [spice::scan $log $names] loop_width
    } -result 0.340398

    # --- scan: each failure ---------------------------------------------------------------
    test spice-2.1 {a missing log fails and names it} -body {
        spice::scan [file join $scratch absent.log] $names
    } -returnCodes error -match glob -result "spice: no log *absent.log"

    test spice-2.2 {a garbled value fails as unparsed} -body {
        spice::scan [variant garbled.log "vih_fall            =  4.328511e-01" \
            "vih_fall            =  4.32x511e-01"] $names
    } -returnCodes error -match glob -result "spice: *garbled.log line *: unparsed measure line: vih_fall*"

    test spice-2.3 {an empty value fails as unparsed} -body {
        spice::scan [variant empty.log "loop_width = 0.340398" "loop_width = "] $names
    } -returnCodes error -match glob -result "*empty.log line *: unparsed measure line: loop_width =*"

    test spice-2.4 {nan is not a number} -body {
        spice::scan [variant nan.log "centre_offset = 0.00305" "centre_offset = nan"] $names
    } -returnCodes error -match glob -result "*nan.log line *: unparsed measure line*"

    test spice-2.5 {a failed control-mode measure fails} -body {
        spice::scan [variant failedmeas.log "vih_fall            =  4.328511e-01" \
            " meas dc vih_fall when v(y)=0.6 rise=1 failed!"] $names
    } -returnCodes error -match glob -result "spice: *failedmeas.log: line *: failed measure: meas dc vih_fall*"

    test spice-2.6 {a measure printed as failed fails} -body {
        spice::scan [variant failedvalue.log "vih_fall            =  4.328511e-01" \
            "vih_fall            =  failed"] $names
    } -returnCodes error -match glob -result "*failedvalue.log: line *: failed measure: vih_fall*"

    test spice-2.7 {a measure whose vector is not found fails} -body {
        spice::scan [variant notfound.log "vih_fall            =  4.328511e-01" \
            "meas dc vih_fall: vector v(z) not found"] $names
    } -returnCodes error -match glob -result "*notfound.log: line *: failed measure*"

    test spice-2.8 {a missing measure fails and names it} -body {
        spice::scan [variant missing.log "centre_offset = 0.00305\n" ""] $names
    } -returnCodes error -match glob -result "spice: *missing.log: missing measure centre_offset"

    test spice-2.9 {an ngspice error line fails} -body {
        spice::scan [variant error.log "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n" \
            "Error on line 2 or its substitute:\n  m.xdut.mn0 xdut.vx a 0 0 sg13_lv_nmos\ncould not find a valid modelname\n"] $names
    } -returnCodes error -match glob -result "spice: *error.log: line *: ngspice error: Error on line 2*"

    test spice-2.10 {an aborted simulation fails} -body {
        spice::scan [variant aborted.log "Note: Simulation executed from .control section" \
            "doAnalyses: iteration limit reached\nrun simulation(s) aborted"] $names
    } -returnCodes error -match glob -result "*aborted.log: line *: ngspice error: doAnalyses: iteration limit reached*"

    test spice-2.11 {a name given twice with unequal values fails, larger first} -body {
        spice::scan [variant twice1.log "loop_width = 0.340398" \
            "loop_width = 0.340398\nloop_width = 0.340397"] $names
    } -returnCodes error -match glob -result "*twice1.log line *: loop_width given twice, 0.340398 and 0.340397"

    test spice-2.12 {a name given twice with unequal values fails, smaller first} -body {
        spice::scan [variant twice2.log "loop_width = 0.340398" \
            "loop_width = 0.340397\nloop_width = 0.340398"] $names
    } -returnCodes error -match glob -result "*twice2.log line *: loop_width given twice, 0.340397 and 0.340398"

    # --- check_centre: |centre - VDD/2| <= 20 mV ------------------------------------------
    test spice-3.1 {centre 19.9 mV high passes} -body {
        spice::check_centre {centre_offset 0.0199}
    } -result 0.0199

    test spice-3.2 {centre 19.9 mV low passes} -body {
        spice::check_centre {centre_offset -0.0199}
    } -result -0.0199

    test spice-3.3 {centre 20.1 mV high fails} -body {
        spice::check_centre {centre_offset 0.0201}
    } -returnCodes error -result "spice: loop centre off VDD/2 by +20.1 mV, limit 20.0 mV"

    test spice-3.4 {centre 20.1 mV low fails} -body {
        spice::check_centre {centre_offset -0.0201}
    } -returnCodes error -result "spice: loop centre off VDD/2 by -20.1 mV, limit 20.0 mV"

    test spice-3.5 {a missing centre fails} -body {
        spice::check_centre {vih_rise 0.77 vih_fall 0.43}
    } -returnCodes error -result "spice: missing measure centre_offset"

    test spice-3.6 {a garbled centre fails} -body {
        spice::check_centre {centre_offset 0.0o5}
    } -returnCodes error -result "spice: measure centre_offset is not a number: '0.0o5'"

    # --- loop_figures: the deck's width and centre against a second computation ------------
    test spice-4.1 {loop figures of a good log} -body {
        set f [spice::loop_figures [spice::scan [write good2.log $good] $names] 1.20]
        format "%.6f %.6f" [dict get $f loop_width] [dict get $f centre_offset]
    } -result "0.340398 0.003050"

    test spice-4.2 {swapped edges (VIH+ below VIH-) fail} -body {
        spice::loop_figures {vih_rise 0.4328511 vih_fall 0.7732488 loop_width -0.340398 centre_offset 0.00305} 1.20
    } -returnCodes error -match glob -result "spice: no loop: vih_rise 0.4328511 V is not above vih_fall 0.7732488 V"

    test spice-4.3 {a width that disagrees with the thresholds fails} -body {
        spice::loop_figures {vih_rise 0.7732488 vih_fall 0.4328511 loop_width 0.34 centre_offset 0.00305} 1.20
    } -returnCodes error -match glob -result "spice: loop_width 0.34 V differs from*"

    test spice-4.4 {a centre taken against the wrong supply fails} -body {
        spice::loop_figures {vih_rise 0.7732488 vih_fall 0.4328511 loop_width 0.3403977 centre_offset 0.00305} 1.08
    } -returnCodes error -match glob -result "spice: centre_offset 0.00305 V differs from*"

    test spice-4.5 {a missing threshold fails} -body {
        spice::loop_figures {vih_fall 0.4328511 loop_width 0.34 centre_offset 0.00305} 1.20
    } -returnCodes error -result "spice: missing measure vih_rise"

    # --- cdl_netlist and fill -------------------------------------------------------------
    test spice-5.1 {CDL device lines become calls of the kit's subcircuit models} -body {
        set cdl [write a.cdl ".SUBCKT a A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\nMN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\nMP0 Y A VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1\n.ENDS\n"]
        spice::cdl_netlist $cdl [file join $scratch a.spice]
        lrange [split [spice::read_text [file join $scratch a.spice]] \n] 1 3
    } -result {{*.PININFO A:I Y:O VDD:B VSS:B} {XMN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1} {XMP0 Y A VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1}}

    test spice-5.2 {a device of another model fails} -body {
        set cdl [write b.cdl ".SUBCKT b A Y VDD VSS\nMN0 Y A VSS VSS nokit_nmos w=1u l=0.13u\n.ENDS\n"]
        spice::cdl_netlist $cdl [file join $scratch b.spice]
    } -returnCodes error -match glob -result "spice: *b.cdl line 2: not a device of the kit: MN0*"

    test spice-5.3 {a missing CDL fails} -body {
        spice::cdl_netlist [file join $scratch absent.cdl] [file join $scratch c.spice]
    } -returnCodes error -match glob -result "spice: no CDL file *absent.cdl"

    test spice-5.4 {a CDL without .SUBCKT fails} -body {
        spice::cdl_netlist [write d.cdl "MN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"] [file join $scratch d.spice]
    } -returnCodes error -match glob -result "spice: *d.cdl holds no .SUBCKT"

    test spice-5.5 {fill replaces every placeholder} -body {
        set t [write t.sp "* @CELL@\n.lib cornerMOSlv.lib @SECTION@\n"]
        spice::read_text [spice::fill $t {CELL x SECTION mos_tt} [file join $scratch t.out]]
    } -result "* x\n.lib cornerMOSlv.lib mos_tt\n"

    test spice-5.6 {fill fails on a placeholder without a value} -body {
        set t [write t2.sp "* @CELL@ @VDD@\n"]
        spice::fill $t {CELL x} [file join $scratch t2.out]
    } -returnCodes error -match glob -result "spice: *t2.sp: no value for @VDD@"

    test spice-5.7 {fill fails on a value without a placeholder} -body {
        set t [write t3.sp "* @CELL@\n"]
        spice::fill $t {CELL x TEMP 25} [file join $scratch t3.out]
    } -returnCodes error -match glob -result "spice: *t3.sp has no placeholder @TEMP@"

    # --- spiceinit and run ----------------------------------------------------------------
    test spice-6.1 {the run folder's .spiceinit names the kit and sets one thread} -body {
        set text [spice::read_text [spice::spiceinit [file join $scratch init]]]
        list [regexp {\$PDK\M} $text] [regexp {\$PDK_ROOT} $text] \
            [regexp {osdi\s+'[^']*/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'} $text] \
            [regexp {(?n)^set num_threads=1$} $text] [regexp {(?n)^option itl1=100 itl2=50 itl4=10$} $text]
    } -result {0 0 1 1 1}

    test spice-6.2 {a kit that is not installed fails} -setup {
        set saved $spice::kit
        set spice::kit nokit
    } -body {
        spice::spiceinit [file join $scratch init2]
    } -cleanup {
        set spice::kit $saved
    } -returnCodes error -match glob -result "spice: no kit .spiceinit at */nokit/libs.tech/ngspice/.spiceinit"

    test spice-6.3 {an unset PDK_ROOT fails} -setup {
        set saved $::env(PDK_ROOT)
        unset ::env(PDK_ROOT)
    } -body {
        spice::spiceinit [file join $scratch init3]
    } -cleanup {
        set ::env(PDK_ROOT) $saved
    } -returnCodes error -result "spice: PDK_ROOT is not set"

    test spice-6.4 {ngspice missing from PATH fails} -setup {
        set saved $::env(PATH)
        set ::env(PATH) [file join $scratch nobin]
    } -body {
        spice::run [write r0.sp "* r\n.end\n"] [file join $scratch run0] {}
    } -cleanup {
        set ::env(PATH) $saved
        unset -nocomplain ::auto_execs(ngspice)
    } -returnCodes error -result "spice: ngspice is not on PATH"

    variable divider "* divider\nR1 in mid 1k\nR2 mid 0 3k\nV1 in 0 1.2\n.control\nop\nlet vm = v(mid)\necho \"vmid = \$&vm\"\n.endc\n.end\n"

    test spice-6.5 {run: ngspice on a divider returns its measure} -body {
        set m [spice::run [write run1/divider.sp $divider] [file join $scratch run1] {vmid}]
        expr {abs([dict get $m vmid] - 0.9) < 1e-9}
    } -result 1

    test spice-6.6 {run: an ngspice error in the deck fails and names the log} -body {
        spice::run [write run2/bad.sp [string map {"R2 mid 0 3k" "R2 mid 0 3k\nM9 mid in 0 0 nokit_nmos"} $divider]] \
            [file join $scratch run2] {vmid}
    } -returnCodes error -match glob -result "spice: *run2/bad.log: line *: ngspice error: *"

    test spice-6.7 {run: a missing deck fails} -body {
        spice::run [file join $scratch run3 absent.sp] [file join $scratch run3] {vmid}
    } -returnCodes error -match glob -result "spice: no deck *absent.sp"

    # A stand-in for ngspice on PATH: writes LOGTEXT (if any) to the -o file, then ends as told.
    proc fake {name logtext ending} {
        variable scratch
        set bin [file join $scratch $name]
        file mkdir $bin
        set script [write $name/ngspice "#!/bin/sh\nwhile \[ \$# -gt 0 \]; do \[ \"\$1\" = -o \] && log=\$2; shift; done\n"]
        set f [open $script a]
        if {$logtext ne ""} {
            puts $f "cat > \"\$log\" <<'EOF'\n$logtext\nEOF"
        }
        puts $f $ending
        close $f
        file attributes $script -permissions 0755
        return $bin
    }

    test spice-7.1 {run: a clean log but a non-zero exit status fails} -setup {
        set saved $::env(PATH)
        set ::env(PATH) [fake fake1 $good "exit 3"]:$saved
    } -body {
        spice::run [write run4/loop.sp "* r\n.end\n"] [file join $scratch run4] $names
    } -cleanup {
        set ::env(PATH) $saved
        unset -nocomplain ::auto_execs(ngspice)
    } -returnCodes error -match glob -result "spice: ngspice exited with status 3; see *run4/loop.log"

    test spice-7.2 {run: ngspice killed by a signal fails} -setup {
        set saved $::env(PATH)
        set ::env(PATH) [fake fake2 $good {kill -9 $$}]:$saved
    } -body {
        spice::run [write run5/loop.sp "* r\n.end\n"] [file join $scratch run5] $names
    } -cleanup {
        set ::env(PATH) $saved
        unset -nocomplain ::auto_execs(ngspice)
    } -returnCodes error -match glob -result "spice: ngspice ended abnormally on *loop.sp: *"

    test spice-7.3 {run: ngspice that writes no log fails} -setup {
        set saved $::env(PATH)
        set ::env(PATH) [fake fake3 "" "exit 0"]:$saved
    } -body {
        spice::run [write run6/loop.sp "* r\n.end\n"] [file join $scratch run6] $names
    } -cleanup {
        set ::env(PATH) $saved
        unset -nocomplain ::auto_execs(ngspice)
    } -returnCodes error -match glob -result "spice: no log *run6/loop.log"

    test spice-7.4 {run: the stand-in's clean log and zero exit pass} -setup {
        set saved $::env(PATH)
        set ::env(PATH) [fake fake4 $good "exit 0"]:$saved
    } -body {
        dict get [spice::run [write run7/loop.sp "* r\n.end\n"] [file join $scratch run7] $names] vih_rise
    } -cleanup {
        set ::env(PATH) $saved
        unset -nocomplain ::auto_execs(ngspice)
    } -result 7.732488e-01

    cleanupTests
}
