# check_pg.test: tcltest cases for block/check_pg.tcl, the power-grid check of the routed
# serac_slice on the nets VDD, VSS, VDDC and VSSC.
#   tclsh tests/block/check_pg.test      (after make block; ODB=path names another final odb)
# Input: the final odb of the block flow, from the environment variable ODB, by default
# build/block/results/ihp-sg13g2/serac_slice/base/6_final.odb under the project root. It is only
# read. Each case copies it to build/unit/check_pg/CASE/copy.odb, changes the copy with a short
# openroad script written here (CASE/edit.tcl), then runs
#   ODB=CASE/copy.odb openroad -exit -no_init -threads 1 block/check_pg.tcl
# and checks its exit status and its messages. A missing final odb fails every case that copies it.
# Every openroad run is single-threaded (-threads 1). A status other than the one a case expects
# fails the case.
# Cases 2 and 3 are just past the limit: the grid of case 2 has one shape more than the passing
# grid (a floating Metal5 box on VSSC), the grid of case 3 one shape fewer (one VSSC Metal3 stripe).
# The file ends with tcltest's totals and exits 1 if a case failed or was skipped.

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass error}

namespace eval ::check_pg_test {
    namespace import ::tcltest::*
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable script [file join $root block check_pg.tcl]
    variable odb [file join $root build block results ihp-sg13g2 serac_slice base 6_final.odb]
    if {[info exists ::env(ODB)]} { set odb [file normalize [file join $root $::env(ODB)]] }
    variable scratch [file join $root build unit check_pg]
    file delete -force $scratch
    file mkdir $scratch
    puts "final odb: $odb"
    if {![file isfile $odb]} { puts "final odb: MISSING (make block writes it); its cases fail" }

    # A fresh folder for one case.
    proc casedir {name} {
        variable scratch
        set dir [file join $scratch $name]
        file delete -force $dir
        file mkdir $dir
        return $dir
    }

    # The final odb copied into the case's folder; an error if the final odb is missing.
    proc copy {name} {
        variable odb
        if {![file isfile $odb]} { error "the final odb $odb is missing (make block writes it)" }
        set path [file join [casedir $name] copy.odb]
        file copy $odb $path
        return $path
    }

    # Runs openroad on a script file with ODB set; returns {status output}, stderr with stdout.
    # A missing openroad makes env exit 127, a status that no case accepts.
    proc openroad {tclfile odbpath} {
        set code [catch {exec env ODB=$odbpath openroad -exit -no_init -threads 1 \
            $tclfile 2>@1} out opts]
        if {$code == 0} { return [list 0 $out] }
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { return [list [lindex $ec 2] $out] }
        return [list "error: $ec" $out]
    }

    # Writes TEXT (openroad Tcl that reads $::env(ODB), changes it and writes it back) to
    # CASE/edit.tcl and runs it on the copy. The text must print "edit: done" at its end.
    proc edit {copy text} {
        set tclfile [file join [file dirname $copy] edit.tcl]
        set f [open $tclfile w]
        puts $f "read_db \$::env(ODB)\nset block \[ord::get_db_block\]\n$text"
        puts $f "write_db \$::env(ODB)\nputs {edit: done}"
        close $f
        lassign [openroad $tclfile $copy] status out
        if {$status != 0 || ![string match "*edit: done*" $out]} {
            error "test setup: edit.tcl on $copy exited with status $status:\n$out"
        }
        return $out
    }

    # Runs block/check_pg.tcl on ODBPATH; returns {status output}.
    proc check {odbpath} {
        variable script
        return [openroad $script $odbpath]
    }

    # The nets whose "passed" line the output holds, in order.
    proc passed {out} {
        set nets {}
        foreach {line net} [regexp -all -inline -line \
                {^check_pg.tcl: check_power_grid -net (\S+) \((?:POWER|GROUND)\) passed$} $out] {
            lappend nets $net
        }
        return $nets
    }

    # Per-case wall time, printed after each case.
    variable t0 0
    proc start {} { variable t0; set t0 [clock milliseconds] }
    proc stop {name} {
        variable t0
        puts [format "   %s: %.1f s wall" $name [expr {([clock milliseconds] - $t0) / 1000.0}]]
    }

    # --- the pass case -----------------------------------------------------------------------
    test check_pg-1 {the unchanged copy passes: exit 0, one "passed" line for each of 4 nets} \
    -setup {start} -cleanup {stop check_pg-1} -body {
        lassign [check [copy pass]] status out
        list $status [passed $out]
    } -result {0 {VDD VSS VDDC VSSC}}

    # --- the grid one shape away from the passing one ------------------------------------------
    # Case 2, just past the limit (one shape more): a new special wire of VSSC holding one Metal5
    # box, 2.0 um by 1.0 um at x = 48.0 to 50.0 um, y = 0.6 to 1.6 um, in the die's bottom margin.
    # The edit fails the case if any special shape, block pin, instance or routed wire of the
    # block comes within 1.0 um of the box; a routed wire counts as the box round its path
    # points, grown by 1.0 um on each side.
    test check_pg-2 {a floating Metal5 box added to VSSC as a new special wire fails (PSM-0038)} \
    -setup {start} -cleanup {stop check_pg-2} -body {
        set copy [copy float]
        edit $copy {
set box {48000 600 50000 1600}
lassign {47000 -400 51000 2600} hx0 hy0 hx1 hy1
proc near {name x0 y0 x1 y1} {
    upvar hx0 hx0 hy0 hy0 hx1 hx1 hy1 hy1
    if {$x0 < $hx1 && $x1 > $hx0 && $y0 < $hy1 && $y1 > $hy0} {
        error "edit: $name ($x0 $y0 $x1 $y1) lies within 1 um of the new box"
    }
}
foreach n [$block getNets] {
    foreach sw [$n getSWires] {
        foreach b [$sw getWires] { near [$n getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax] }
    }
    set w [$n getWire]
    if {$w eq "NULL"} { continue }
    set d [odb::dbWireDecoder]
    $d begin $w
    set xs {}
    set ys {}
    while {[set op [$d next]] != $odb::dbWireDecoder_END_DECODE} {
        if {$op == $odb::dbWireDecoder_POINT || $op == $odb::dbWireDecoder_POINT_EXT} {
            lassign [$d getPoint] x y
            lappend xs $x
            lappend ys $y
        }
    }
    if {[llength $xs]} {
        near "[$n getName] (routed)" \
            [expr {[tcl::mathfunc::min {*}$xs] - 1000}] \
            [expr {[tcl::mathfunc::min {*}$ys] - 1000}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 1000}] \
            [expr {[tcl::mathfunc::max {*}$ys] + 1000}]
    }
}
foreach bt [$block getBTerms] {
    foreach p [$bt getBPins] {
        foreach b [$p getBoxes] { near "pin [$bt getName]" [$b xMin] [$b yMin] [$b xMax] [$b yMax] }
    }
}
foreach i [$block getInsts] {
    set b [$i getBBox]
    near [$i getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]
}
set sw [odb::dbSWire_create [$block findNet VSSC] ROUTED]
odb::dbSBox_create $sw [[[ord::get_db] getTech] findLayer Metal5] {*}$box STRIPE
}
        lassign [check $copy] status out
        list $status [passed $out] \
            [string match {*\[WARNING PSM-0038\] Unconnected shape on net VSSC at (48.000um,\
 0.600um) - (50.000um, 1.600um), layer: Metal5.*} $out] \
            [string match {*\[ERROR PSM-0069\] Check connectivity failed on VSSC.*} $out]
    } -result {1 {VDD VSS VDDC} 1 1}

    # Case 3, just past the limit (one shape fewer): the lowest VSSC Metal3 stripe of the copy
    # (in the final odb this file was first run on: x = 6.30 to 51.40 um, y = 4.52 to 4.72 um,
    # over the VSSC straps of row 0) is destroyed; its Metal3-Metal4 vias stay. A serac_tcnt_1
    # on that row whose cell spans no VSSC Metal4 stripe then has no shape that reaches its VSSC
    # pin (in that odb: u_cnt0, at x = 10.08 to 17.28 um). The edit lists those counters and
    # fails the case if there is none; the check must name each of them and no other (PSM-0039).
    test check_pg-3 {the lowest VSSC Metal3 stripe deleted fails, naming each counter cut off} \
    -setup {start} -cleanup {stop check_pg-3} -body {
        set copy [copy stripe]
        set out [edit $copy {
set m3 {}
set m4 {}
foreach sw [[$block findNet VSSC] getSWires] {
    foreach b [$sw getWires] {
        if {[$b isVia]} { continue }
        switch [[$b getTechLayer] getName] {
            Metal3 { lappend m3 $b }
            Metal4 { lappend m4 [list [$b xMin] [$b xMax]] }
        }
    }
}
if {![llength $m3]} { error "edit: VSSC has no Metal3 stripe" }
set low [lindex [lsort -command {apply {{a b} {expr {[$a yMin] - [$b yMin]}}}} $m3] 0]
lassign [list [$low xMin] [$low yMin] [$low xMax] [$low yMax]] x0 y0 x1 y1
set cut {}
foreach i [$block getInsts] {
    if {[[$i getMaster] getName] ne "serac_tcnt_1"} { continue }
    set b [$i getBBox]
    if {[$b yMin] > $y0 || [$b yMax] < $y1} { continue }
    set under 0
    foreach s $m4 {
        if {[lindex $s 0] < [$b xMax] && [lindex $s 1] > [$b xMin]} { set under 1 }
    }
    if {!$under} { lappend cut [$i getName] }
}
if {![llength $cut]} {
    error "edit: every counter under the stripe ($x0 $y0 $x1 $y1) lies under a Metal4 stripe"
}
odb::dbSBox_destroy $low
puts "edit: deleted VSSC Metal3 ($x0 $y0 $x1 $y1); cut off: [lsort $cut]"
}]
        regexp -line {^edit: deleted VSSC Metal3 \(([^)]*)\); cut off: (.*)$} $out -> box cut
        puts "   deleted VSSC Metal3 box ($box) DBU; counters cut off: $cut"
        lassign [check $copy] status out
        set named {}
        foreach {m inst} [regexp -all -inline {Unconnected instance (\S+)/VSSC} $out] {
            lappend named $inst
        }
        list $status [passed $out] [expr {[lsort $named] eq [lsort $cut]}] \
            [string match {*\[ERROR PSM-0069\] Check connectivity failed on VSSC.*} $out]
    } -result {1 {VDD VSS VDDC} 1 1}

    # --- the net checks of check_pg.tcl --------------------------------------------------------
    test check_pg-4 {VDDC set to sig type SIGNAL fails with the "not POWER or GROUND" message} \
    -setup {start} -cleanup {stop check_pg-4} -body {
        set copy [copy signal]
        edit $copy {[$block findNet VDDC] setSigType SIGNAL}
        lassign [check $copy] status out
        list $status [passed $out] \
            [string match "*check_pg.tcl: VDDC is of type SIGNAL, not POWER or GROUND*" $out]
    } -result {1 {VDD VSS} 1}

    # The counter cells are dont_touch in the block flow and odb refuses to disconnect their
    # terms (ODB-0370), so the edit clears dont_touch on the instances of VSSC before it
    # destroys the net.
    test check_pg-5 {net VSSC removed fails with "has no net VSSC"} \
    -setup {start} -cleanup {stop check_pg-5} -body {
        set copy [copy nonet]
        edit $copy {
set net [$block findNet VSSC]
foreach it [$net getITerms] { [$it getInst] setDoNotTouch 0 }
$net setDoNotTouch 0
odb::dbNet_destroy $net
if {[$block findNet VSSC] ne "NULL"} { error "edit: net VSSC is still there" }
}
        lassign [check $copy] status out
        list $status [passed $out] \
            [string match "*check_pg.tcl: the block has no net VSSC*" $out]
    } -result {1 {VDD VSS VDDC} 1}

    # --- the odb itself ----------------------------------------------------------------------
    test check_pg-6 {a missing odb file fails (ORD-0007)} \
    -setup {start} -cleanup {stop check_pg-6} -body {
        lassign [check [file join [casedir missing] none.odb]] status out
        list $status [passed $out] \
            [string match {*\[ERROR ORD-0007\] *none.odb does not exist.*} $out]
    } -result {1 {} 1}

    test check_pg-7 {a garbled odb (11 bytes of text) fails} \
    -setup {start} -cleanup {stop check_pg-7} -body {
        set path [file join [casedir garbled] copy.odb]
        set f [open $path w]
        puts -nonewline $f "not an odb\n"
        close $f
        lassign [check $path] status out
        list $status [passed $out] [string match "*database file is not an OpenDB Database*" $out]
    } -result {1 {} 1}

    # Totals: tcltest resets its counts in cleanupTests, so they are read first.
    variable failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
    variable total $::tcltest::numTests(Total)
    cleanupTests
}
exit [expr {$::check_pg_test::failed > 0 || $::check_pg_test::total == 0 ? 1 : 0}]
