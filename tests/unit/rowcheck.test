# Tests of scripts/rowcheck.tcl, and the row checks on the project's own files: the template's
# numbers equal the README's, and every committed .mag draws that row. Run by tests/unit/all.tcl.
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts rowcheck.tcl]
namespace eval serac {}
source [file join $root layout template.tcl]

set tmp [file join $root build unit rowcheck]
file delete -force $tmp
file mkdir $tmp

proc put {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}
proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }

set readme [file join $root README.md]
set nums [rowcheck::readme_numbers $readme]
set cells [lsort [glob -nocomplain -tails -directory [file join $root cells] -type d *]]

test readme-1 {the README's numbers equal the template's} -body {
    rowcheck::compare "template against README" [rowcheck::template_numbers] $nums
} -result ok

test readme-2 {the slice is a whole number of sites} -body {
    rowcheck::slice $nums
} -result ok

test readme-3 {a missing README fails} -body {
    rowcheck::readme_numbers [file join $tmp none.md]
} -returnCodes error -match glob -result {*none.md is missing}

test readme-4 {a garbled NWell row fails, naming the file} -body {
    set t [regsub {NWell from y = 1.75 um} [slurp $readme] {NWell from y = one um}]
    rowcheck::readme_numbers [put [file join $tmp garbled.md] $t]
} -returnCodes error -match glob -result {*garbled.md: cannot read the row*}

test readme-5 {a missing row fails} -body {
    set t [regsub -line {^\| ntap1 under VDD.*$} [slurp $readme] {}]
    rowcheck::readme_numbers [put [file join $tmp norow.md] $t]
} -returnCodes error -match glob -result {*norow.md: the row 'ntap1 under VDD' is missing}

test compare-1 {a value 0.001 um off fails} -body {
    rowcheck::compare t [dict replace [rowcheck::template_numbers] nw_y1 1.751] $nums
} -returnCodes error -match glob -result {*nw_y1 1.751 against 1.75*}

test compare-2 {a value 0.0004 um off passes} -body {
    rowcheck::compare t [dict replace [rowcheck::template_numbers] nw_y1 1.7504] $nums
} -result ok

test compare-3 {a value 0.001 um low fails too} -body {
    rowcheck::compare t [dict replace [rowcheck::template_numbers] rail_w 0.439] $nums
} -returnCodes error -match glob -result {*rail_w 0.439 against 0.44*}

test slice-1 {a slice width 0.01 um off fails} -body {
    rowcheck::slice [dict replace $nums slice_um 46.09]
} -returnCodes error -match glob -result {*96 sites*not 46.09 um}

test cells-0 {there are cells to check} -body {
    expr {[llength $cells] >= 3}
} -result 1

foreach c $cells {
    test mag-$c "the committed $c.mag draws the row" -body {
        expr {[rowcheck::mag_row [file join $root cells $c $c.mag] $nums] >= 1}
    } -result 1
}

# Planted faults in copies of one committed .mag.
set mag0 [file join $root cells [lindex $cells 0] [lindex $cells 0].mag]

test mag-missing {a missing .mag fails} -body {
    rowcheck::mag_row [file join $tmp none.mag] $nums
} -returnCodes error -match glob -result {*none.mag is missing}

test mag-garbled {a broken rect line fails with its line number} -body {
    set t [regsub {\nrect (-?[0-9]+) } [slurp $mag0] "\nrect \\1 x "]
    rowcheck::mag_row [put [file join $tmp garbled.mag] $t] $nums
} -returnCodes error -match glob -result {*garbled.mag:*: cannot read*}

test mag-nwell {an NWell edge moved by one grid step fails} -body {
    set t [slurp $mag0]
    regexp {<< nwell >>\nrect (-?[0-9]+) (-?[0-9]+) } $t -> x1 y1
    set t [regsub {<< nwell >>\nrect (-?[0-9]+) (-?[0-9]+) } $t "<< nwell >>\nrect \\1 [expr {$y1 + 1}] "]
    rowcheck::mag_row [put [file join $tmp nwell.mag] $t] $nums
} -returnCodes error -match glob -result {*nwell.mag: NWell*}

test mag-tap {a tap contact moved by one grid step fails} -body {
    set t [slurp $mag0]
    regexp {<< psubdiffcont >>\nrect (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)} $t -> a b c d
    set t [string map [list "<< psubdiffcont >>\nrect $a $b $c $d" "<< psubdiffcont >>\nrect [expr {$a + 1}] $b [expr {$c + 1}] $d"] $t]
    rowcheck::mag_row [put [file join $tmp tap.mag] $t] $nums
} -returnCodes error -match glob -result {*tap.mag: psubdiffcont at*}

test mag-rail {a hole in a rail fails} -body {
    # Keep only the metal1 rects that lie above the VSS rail.
    set out {}
    set layer ""
    foreach line [split [slurp $mag0] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} { lappend out $line; continue }
        if {$layer eq "metal1" && [regexp {^rect \S+ (-?[0-9]+) } $line -> y1] && $y1 < 0} continue
        lappend out $line
    }
    rowcheck::mag_row [put [file join $tmp rail.mag] [join $out \n]] $nums
} -returnCodes error -match glob -result {*rail.mag: the VSS rail has a hole*}

test mag-bbox {a cell without FIXED_BBOX fails} -body {
    set t [regsub -line {^string FIXED_BBOX.*$} [slurp $mag0] {}]
    rowcheck::mag_row [put [file join $tmp nobbox.mag] $t] $nums
} -returnCodes error -match glob -result {*nobbox.mag has no FIXED_BBOX}

cleanupTests
