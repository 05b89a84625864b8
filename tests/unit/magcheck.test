# Tests of scripts/magic/magcheck.tcl under tclsh (no Magic run): the output checks of LEF and
# SPICE and the written-and-not-empty check. Every failure must name the file it judged. Planted
# faults go into copies of the first cell's built views under build/ (make views writes them;
# make unit runs it first).
# Run by tests/unit/all.tcl. Scratch files go to build/unit/magcheck/ under the project root.
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. .. scripts magic magcheck.tcl]

namespace eval ::magcheck_test {
    namespace import ::tcltest::*
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable tmp [file join $root build unit magcheck]
    file delete -force $tmp
    file mkdir $tmp

    proc slurp {path} { set f [open $path rb]; set t [read $f]; close $f; return $t }
    proc put {name text} {
        variable tmp
        set path [file join $tmp $name]
        set f [open $path wb]; puts -nonewline $f $text; close $f
        return $path
    }

    variable cell [lindex [lsort [glob -tails -directory [file join $root cells] -type d *]] 0]
    variable lef [file join $root build lef $cell.lef]
    variable spice [file join $root build pex $cell.spice]
    variable ports [dict get [serac::cell_def $root $cell] ports]

    # --- nonempty
    test nonempty-1 {nonempty on a missing file fails, naming it} -body {
        magcheck::nonempty [file join $tmp none.gds]
    } -returnCodes error -match glob -result {*/none.gds: was not written}

    test nonempty-2 {nonempty on an empty file fails, naming it} -body {
        magcheck::nonempty [put empty.gds ""]
    } -returnCodes error -match glob -result {*/empty.gds: is empty}

    test nonempty-3 {nonempty on a one-byte file passes} -body {
        magcheck::nonempty [put one.gds "\0"]
    } -result {}

    # --- check_lef, on the built LEF and edited copies
    test lef-1 "the built $cell.lef passes" -body {
        magcheck::check_lef $lef $cell
    } -result {}

    test lef-2 {a LEF cut before END LIBRARY fails} -body {
        magcheck::check_lef [put cut.lef [regsub -line {^END LIBRARY.*$} [slurp $lef] {}]] $cell
    } -returnCodes error -match glob -result {*/cut.lef: no END LIBRARY*}

    test lef-3 {a LEF of another cell fails} -body {
        magcheck::check_lef [put other.lef [string map [list $cell other_1] [slurp $lef]]] $cell
    } -returnCodes error -match glob -result "*/other.lef: expected one MACRO $cell, found 'other_1'"

    test lef-4 {an empty LEF fails} -body {
        magcheck::check_lef [put empty.lef ""] $cell
    } -returnCodes error -match glob -result {*/empty.lef: is empty}

    # --- check_spice, on the built netlist and broken ones
    proc spicecheck {path} {
        variable cell
        variable ports
        magcheck::check_spice $path $cell $ports
    }

    test spice-1 "the built $cell.spice passes, with devices" -body {
        expr {[dict get [spicecheck $spice] devices] > 0}
    } -result 1

    test spice-2 {an empty netlist fails} -body {
        spicecheck [put empty.spice ""]
    } -returnCodes error -match glob -result {*/empty.spice: is empty}

    test spice-3 {a text file in place of a netlist fails} -body {
        spicecheck [put text.spice "this is not a netlist\n"]
    } -returnCodes error -match glob -result {*/text.spice: expected one .subckt and one .ends, found 0 and 0}

    test spice-4 {the built netlist without its .ends line fails} -body {
        spicecheck [put noends.spice [regsub -line {^\.ends.*$} [slurp $spice] {}]]
    } -returnCodes error -match glob -result {*/noends.spice: expected one .subckt and one .ends, found 1 and 0}

    test spice-5 {the built netlist with its first two ports swapped fails} -body {
        set p [lreplace $ports 0 1 [lindex $ports 1] [lindex $ports 0]]
        spicecheck [put swapped.spice [regsub -line {^\.subckt .*$} [slurp $spice] ".subckt $cell [join $p]"]]
    } -returnCodes error -match glob -result {*/swapped.spice: .subckt ports * differ from cell.tcl's*}

    cleanupTests
}
namespace delete ::magcheck_test
