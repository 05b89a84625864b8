# Tests of scripts/magic/magcheck.tcl under tclsh (no Magic run): the .mag line checker, the row
# outline of FIXED_BBOX, and the output checks of GDS, LEF and SPICE. Every failure must name the
# file it judged. Planted faults go into copies of the first cell's committed .mag and of its
# built views under build/ (make views writes them; make unit runs it first).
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
    variable mag [file join $root cells $cell $cell.mag]
    variable gds [file join $root build gds $cell.gds]
    variable lef [file join $root build lef $cell.lef]
    variable spice [file join $root build pex $cell.spice]
    variable info [magcheck::check_file $mag]
    variable ports [magcheck::portnames $info]

    # A copy of the cell's .mag named NAME.mag, with "magscale SCALE" as its third line (none if
    # SCALE is empty) and FIXED_BBOX set to BBOX; returns its path. row_size reads only these two.
    proc bbox_mag {name scale bbox} {
        variable mag
        set lines [split [slurp $mag] \n]
        if {$scale ne ""} {
            set lines [linsert $lines 2 "magscale $scale"]
        }
        set lines [lmap l $lines {
            expr {[string match "string FIXED_BBOX *" $l] ? "string FIXED_BBOX $bbox" : $l}
        }]
        return [put $name.mag [join $lines \n]]
    }
    proc row {name scale bbox} {
        set path [bbox_mag $name $scale $bbox]
        return [magcheck::row_size [magcheck::check_file $path] $path]
    }

    # --- check_file
    test file-1 "the committed $cell.mag passes check_file" -body {
        dict get $info cell
    } -result $cell

    test file-2 {a .mag whose tech line names another kit (nokit) fails, naming the file and line 2} -body {
        magcheck::check_file [put othertech.mag [regsub -line {^tech .*$} [slurp $mag] {tech nokit}]]
    } -returnCodes error -match glob -result {*/othertech.mag:2: tech 'nokit' is not ihp-sg13g2}

    # --- row_size. Without magscale one unit is one lambda, 10 nm; "magscale 1 2" makes it 5 nm,
    # so one unit is the smallest step off the 0.48 um site and the 3.78 um row.
    test row-1 {FIXED_BBOX 0 0 576 756 at magscale 1 2 (2.880 by 3.780 um, six sites) passes} -body {
        row grid {1 2} {0 0 576 756}
    } -result {2880 3780}

    test row-2 {a FIXED_BBOX width 0.005 um past six sites fails} -body {
        row wide {1 2} {0 0 577 756}
    } -returnCodes error -match glob -result {*/wide.mag: FIXED_BBOX width 2.885 um is not a whole number*}

    test row-3 {a FIXED_BBOX width 0.005 um short of six sites fails} -body {
        row narrow {1 2} {0 0 575 756}
    } -returnCodes error -match glob -result {*/narrow.mag: FIXED_BBOX width 2.875 um is not a whole number*}

    test row-4 {a FIXED_BBOX height of 3.785 um fails} -body {
        row high {1 2} {0 0 576 757}
    } -returnCodes error -match glob -result {*/high.mag: FIXED_BBOX height 3.785 um is not the row height 3.780 um}

    test row-5 {a FIXED_BBOX height of 3.775 um fails} -body {
        row low {1 2} {0 0 576 755}
    } -returnCodes error -match glob -result {*/low.mag: FIXED_BBOX height 3.775 um is not the row height*}

    test row-6 {a FIXED_BBOX of the right size moved 0.005 um in x fails} -body {
        row shiftx {1 2} {1 0 577 756}
    } -returnCodes error -match glob -result {*/shiftx.mag: FIXED_BBOX '1 0 577 756' does not start at 0 0}

    test row-7 {a FIXED_BBOX of the right size moved 0.005 um in y fails} -body {
        row shifty {1 2} {0 1 576 757}
    } -returnCodes error -match glob -result {*/shifty.mag: FIXED_BBOX '0 1 576 757' does not start at 0 0}

    test row-8 {a FIXED_BBOX width of 2880.5 nm at magscale 1 20 fails as off the 1 nm grid} -body {
        row halfnm {1 20} {0 0 5761 7560}
    } -returnCodes error -match glob -result {*/halfnm.mag: FIXED_BBOX '0 0 5761 7560' is off the 1 nm grid}

    test row-9 {FIXED_BBOX 0 0 288 378 without magscale (10 nm units) passes as 2.880 by 3.780 um} -body {
        row lambda {} {0 0 288 378}
    } -result {2880 3780}

    test row-10 {a .mag without FIXED_BBOX fails, naming the file} -body {
        set path [put nobbox.mag [regsub -line {^string FIXED_BBOX .*\n} [slurp $mag] {}]]
        magcheck::row_size [magcheck::check_file $path] $path
    } -returnCodes error -match glob -result {*/nobbox.mag: no FIXED_BBOX property*}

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

    # --- gds_scan, on the built GDS and cut or garbled copies
    test gds-1 "the built $cell.gds scans, with a structure $cell" -body {
        expr {$cell in [dict get [magcheck::gds_scan $gds] structs]}
    } -result 1

    test gds-2 {a GDS one byte short (ENDLIB cut in half) fails} -body {
        magcheck::gds_scan [put cut1.gds [string range [slurp $gds] 0 end-1]]
    } -returnCodes error -match glob -result {*/cut1.gds: record header cut short at byte *}

    test gds-3 {a GDS cut at the record boundary before ENDLIB fails} -body {
        magcheck::gds_scan [put cut4.gds [string range [slurp $gds] 0 end-4]]
    } -returnCodes error -match glob -result {*/cut4.gds: no ENDLIB record*}

    test gds-4 {a GDS cut to its first 1000 bytes fails} -body {
        magcheck::gds_scan [put cut1000.gds [string range [slurp $gds] 0 999]]
    } -returnCodes error -match glob -result {*/cut1000.gds: *}

    test gds-5 {a GDS with one byte after ENDLIB fails} -body {
        magcheck::gds_scan [put trail.gds "[slurp $gds]\0"]
    } -returnCodes error -match glob -result {*/trail.gds: 1 bytes after ENDLIB}

    test gds-6 {a GDS whose first record is LIBNAME (type 0x02), not HEADER, fails} -body {
        set d [slurp $gds]
        magcheck::gds_scan [put type.gds "[string range $d 0 1]\x02[string range $d 3 end]"]
    } -returnCodes error -match glob -result {*/type.gds: does not start with a GDSII HEADER record}

    test gds-7 {a GDS whose first record length is odd (5) fails} -body {
        set d [slurp $gds]
        magcheck::gds_scan [put oddlen.gds "\x00\x05[string range $d 2 end]"]
    } -returnCodes error -match glob -result {*/oddlen.gds: bad record length 5 at byte 0}

    test gds-8 {a text file in place of a GDS fails} -body {
        magcheck::gds_scan [put text.gds "not a gds file\n"]
    } -returnCodes error -match glob -result {*/text.gds: bad record length * at byte 0}

    # --- check_lef, on the built LEF and edited copies; the outline is the .mag's FIXED_BBOX.
    variable size [magcheck::row_size $info $mag]
    proc lefcheck {path} {
        variable cell
        variable size
        variable ports
        variable info
        magcheck::check_lef $path $cell {*}$size $ports [dict get $info props]
    }
    # The built LEF with its SIZE line replaced by LINE (none if LINE is empty).
    proc lef_with {name line} {
        variable lef
        set t [slurp $lef]
        if {$line eq ""} {
            set t [regsub -line {^ *SIZE .*\n} $t {}]
        } else {
            set t [regsub -line {^ *SIZE .*$} $t $line]
        }
        return [put $name.lef $t]
    }
    proc um {nm} { format %.3f [expr {$nm / 1000.0}] }

    test lef-1 "the built $cell.lef passes, with the SIZE of FIXED_BBOX" -body {
        expr {[dict get [lefcheck $lef] size] eq [list [um [lindex $size 0]] [um [lindex $size 1]]]}
    } -result 1

    test lef-2 {a LEF SIZE 0.005 um wider than FIXED_BBOX (not a whole number of sites) fails} -body {
        lefcheck [lef_with wide "  SIZE [um [expr {[lindex $size 0] + 5}]] BY 3.780 ;"]
    } -returnCodes error -match glob -result {*/wide.lef: SIZE * BY 3.780 differs from FIXED_BBOX*}

    test lef-3 {a LEF SIZE 0.005 um narrower than FIXED_BBOX fails} -body {
        lefcheck [lef_with narrow "  SIZE [um [expr {[lindex $size 0] - 5}]] BY 3.780 ;"]
    } -returnCodes error -match glob -result {*/narrow.lef: SIZE * differs from FIXED_BBOX*}

    test lef-4 {a LEF SIZE 0.001 um wider than FIXED_BBOX fails} -body {
        lefcheck [lef_with wide1nm "  SIZE [um [expr {[lindex $size 0] + 1}]] BY 3.780 ;"]
    } -returnCodes error -match glob -result {*/wide1nm.lef: SIZE * differs from FIXED_BBOX*}

    test lef-5 {a LEF SIZE height of 3.785 um fails} -body {
        lefcheck [lef_with high "  SIZE [um [lindex $size 0]] BY 3.785 ;"]
    } -returnCodes error -match glob -result {*/high.lef: SIZE * BY 3.785 differs from FIXED_BBOX*}

    test lef-6 {a LEF without a SIZE line fails} -body {
        lefcheck [lef_with nosize ""]
    } -returnCodes error -match glob -result "*/nosize.lef: MACRO $cell has no SIZE"

    test lef-7 {a LEF SIZE with a non-numeric width fails, naming the line} -body {
        lefcheck [lef_with badsize "  SIZE 2.88x BY 3.780 ;"]
    } -returnCodes error -match glob -result {*/badsize.lef:*: bad SIZE line*}

    # --- check_spice, on the built netlist and broken ones
    proc spicecheck {path} {
        variable cell
        variable ports
        magcheck::check_spice $path $cell $ports [list $cell]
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
    } -returnCodes error -match glob -result {*/swapped.spice: .subckt ports * differ from the .mag port order*}

    cleanupTests
}
namespace delete ::magcheck_test
