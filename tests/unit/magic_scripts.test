# Tests of the Magic batch scripts scripts/magic/gds.tcl, lef.tcl and pex.tcl: a missing or garbled
# input makes Magic exit 1 with a message naming the file; a good run exits 0 and writes its view.
# Run by tests/unit/all.tcl. Scratch files go to build/unit/magic_scripts/ under the project root.
# The failure cases use one cell, the first under cells/; 21 Magic runs in all.
package require tcltest
namespace import ::tcltest::*

namespace eval ::magic_scripts_test {
    namespace import ::tcltest::*
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable tmp [file join $root build unit magic_scripts]
    file delete -force $tmp
    file mkdir $tmp
    variable rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

    # Run scripts/magic/NAME.tcl from the project root with the environment variables ENV (a dict)
    # set and CELL, SRC, OUT otherwise unset; returns {exit-code output}.
    proc run {name env} {
        variable root
        variable rc
        set vars {}
        dict for {k v} $env { lappend vars $k=$v }
        set here [pwd]
        cd $root
        try {
            set code [catch {exec env -u CELL -u SRC -u OUT {*}$vars \
                magic -dnull -noconsole -rcfile $rc [file join $root scripts magic $name.tcl] \
                </dev/null 2>@1} out opts]
        } finally {
            cd $here
        }
        if {$code} {
            set ec [dict get $opts -errorcode]
            return [list [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}] $out]
        }
        return [list 0 $out]
    }
    proc slurp {path} { set f [open $path rb]; set t [read $f]; close $f; return $t }
    proc put {path text} {
        file mkdir [file dirname $path]
        set f [open $path wb]; puts -nonewline $f $text; close $f
        return $path
    }

    variable cell [lindex [lsort [glob -tails -directory [file join $root cells] -type d *]] 0]
    variable mag [file join $root cells $cell $cell.mag]

    # Inputs shared by the three scripts.
    # garbled/CELL.mag: the first rect line with its x2 replaced by 'abc'.
    variable lines [split [slurp $mag] \n]
    variable bad [lsearch -regexp $lines {^rect }]
    variable garbled [put [file join $tmp garbled $cell.mag] \
        [join [lreplace $lines $bad $bad [regsub {^rect (\S+) (\S+) \S+ } [lindex $lines $bad] {rect \1 \2 abc }]] \n]]
    # nosuchcell.mag: the real cell's text under the name of a cell that the project does not have.
    variable unknown [put [file join $tmp nosuchcell.mag] [slurp $mag]]
    # real/CELL.mag: an unchanged copy, for CELL=nosuchcell.
    variable real [put [file join $tmp real $cell.mag] [slurp $mag]]
    variable missing [file join $tmp missing $cell.mag]

    # Output file of each script.
    variable ext {gds gds lef lef pex spice}

    foreach s {gds lef pex} {
        test $s-nocell "$s.tcl with CELL unset exits 1, naming CELL" -body {
            lassign [run $s [list OUT [file join $tmp $s-nocell]]] status out
            list $status [string match "*$s.tcl: error: CELL is not set*" $out]
        } -result {1 1}

        test $s-nosrc "$s.tcl with SRC naming a file that does not exist exits 1, naming the path" -body {
            lassign [run $s [list CELL $cell SRC $missing OUT [file join $tmp $s-nosrc]]] status out
            list $status [string match "*$s.tcl: error: $missing: no such file*" $out]
        } -result {1 1}

        test $s-garbled "$s.tcl on a .mag with 'abc' in a rect line exits 1, naming the file" -body {
            lassign [run $s [list CELL $cell SRC $garbled OUT [file join $tmp $s-garbled]]] status out
            list $status [string match "*$s.tcl: error: $garbled: Magic loaded cell*" $out]
        } -result {1 1}

        test $s-srcname "$s.tcl with SRC .../nosuchcell.mag and CELL $cell exits 1, naming the file" -body {
            lassign [run $s [list CELL $cell SRC $unknown OUT [file join $tmp $s-srcname]]] status out
            list $status [string match "*$s.tcl: error: $unknown:*" $out]
        } -result {1 1}

        test $s-cellname "$s.tcl with CELL nosuchcell and SRC a copy of $cell.mag exits 1, naming the file" -body {
            lassign [run $s [list CELL nosuchcell SRC $real OUT [file join $tmp $s-cellname]]] status out
            list $status [string match "*$s.tcl: error: $real:*" $out]
        } -result {1 1}

        test $s-unknown "$s.tcl with CELL nosuchcell and SRC nosuchcell.mag holding $cell exits 1, naming the file" -body {
            lassign [run $s [list CELL nosuchcell SRC $unknown OUT [file join $tmp $s-unknown]]] status out
            list $status [string match "*$s.tcl: error: *nosuchcell.mag*" $out]
        } -result {1 1}

        test $s-good "$s.tcl on $cell (default SRC) exits 0 and writes a non-empty $cell.[dict get $ext $s]" -body {
            set dir [file join $tmp $s-good]
            lassign [run $s [list CELL $cell OUT $dir]] status out
            set f [file join $dir $cell.[dict get $ext $s]]
            list $status [expr {[file exists $f] && [file size $f] > 0}] \
                [llength [glob -nocomplain -directory $dir *.part.*]]
        } -result {0 1 0}
    }

    cleanupTests
}
namespace delete ::magic_scripts_test
