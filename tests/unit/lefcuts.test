# lefcuts.test: tcltest cases for scripts/magic/lefcuts.tcl, which puts a cell's via cuts into the
# LEF that Magic writes.
#   tclsh tests/unit/lefcuts.test      (or sourced by tests/unit/all.tcl)
# The LEF text is written here, in the form of Magic's "lef write -nomaster": a pin A with a
# Metal1 pad and a Metal2 bar, a pin VDD on Metal1, and an OBS on Metal1.

package require tcltest
namespace import ::tcltest::*

namespace eval ::lefcuts_test {
    namespace import ::tcltest::*
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    uplevel #0 [list source [file join $root scripts magic lefcuts.tcl]]

    variable pins {VERSION 5.7 ;
MACRO t
  CLASS CORE ;
  SIZE 2.000 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 1.000 0.700 1.300 ;
      LAYER Metal2 ;
        RECT 0.400 1.050 1.800 1.250 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.000 4.000 ;
    END
  END VDD
}
    variable obs {  OBS
      LAYER Metal1 ;
        RECT 1.000 2.000 1.300 2.300 ;
  END
}
    variable tail {END t
END LIBRARY
}
    # A Via1 cut on pin A's pad, and one on the OBS pad (whose Metal2 is not in the LEF).
    variable onpin {Via1 {{0.455 1.055 0.645 1.245}}}
    variable onobs {Via1 {{1.055 2.055 1.245 2.245}}}

    # The lines of TEXT from the one that starts with FROM to the one that starts with TO.
    proc between {text from to} {
        set out {}
        set on 0
        foreach line [split $text "\n"] {
            set t [string trim $line]
            if {!$on && [string match "$from*" $t]} { set on 1 }
            if {$on} { lappend out $t }
            if {$on && [string match "$to*" $t] && $t ne [lindex $out 0]} break
        }
        return $out
    }

    test lefcuts-1 {a cut on a pin's two metals goes into the pin's PORT, before its END} -body {
        variable pins; variable obs; variable tail; variable onpin
        between [lefcuts::merge "$pins$obs$tail" $onpin] "PIN A" "END A"
    } -result {{PIN A} {DIRECTION INPUT ;} {USE SIGNAL ;} PORT {LAYER Metal1 ;} {RECT 0.400 1.000 0.700 1.300 ;} {LAYER Metal2 ;} {RECT 0.400 1.050 1.800 1.250 ;} {LAYER Via1 ;} {RECT 0.455 1.055 0.645 1.245 ;} END {END A}}

    test lefcuts-2 {a cut on no pin goes into OBS, before its END} -body {
        variable pins; variable obs; variable tail; variable onobs
        between [lefcuts::merge "$pins$obs$tail" $onobs] OBS "END t"
    } -result {OBS {LAYER Metal1 ;} {RECT 1.000 2.000 1.300 2.300 ;} {LAYER Via1 ;} {RECT 1.055 2.055 1.245 2.245 ;} END {END t}}

    test lefcuts-3 {with no OBS in the LEF, one is made before the macro's END} -body {
        variable pins; variable tail; variable onobs
        between [lefcuts::merge "$pins$tail" $onobs] "END VDD" "END LIBRARY"
    } -result {{END VDD} OBS {LAYER Via1 ;} {RECT 1.055 2.055 1.245 2.245 ;} END {END t} {END LIBRARY}}

    test lefcuts-4 {no cut: the text comes back unchanged} -body {
        variable pins; variable obs; variable tail
        expr {[lefcuts::merge "$pins$obs$tail" {}] eq "$pins$obs$tail"}
    } -result 1

    test lefcuts-5 {Via1 and Via2 cuts of one pin: a LAYER line before each layer's cuts} -body {
        variable obs; variable tail
        set text {MACRO t
  PIN S
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 1.000 1.000 ;
      LAYER Metal2 ;
        RECT 0.000 0.000 1.000 1.000 ;
      LAYER Metal3 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END S
}
        between [lefcuts::merge "$text$tail" {Via1 {{0.1 0.1 0.29 0.29} {0.5 0.5 0.69 0.69}} Via2 {{0.1 0.1 0.29 0.29}}}] "LAYER Via1" END
    } -result {{LAYER Via1 ;} {RECT 0.100 0.100 0.290 0.290 ;} {RECT 0.500 0.500 0.690 0.690 ;} {LAYER Via2 ;} {RECT 0.100 0.100 0.290 0.290 ;} END}

    # Limits: the cut's centre on the pin's edge belongs to the pin; 0.001 um past it, to no pin on
    # Metal2 while still on the Metal1 pad, which is an error.
    test lefcuts-6 {a cut centred on the pad's right edge, x = 0.700 um, is the pin's} -body {
        variable pins; variable tail
        llength [lsearch -all [split [lefcuts::merge "$pins$tail" {Via1 {{0.605 1.055 0.795 1.245}}}] "\n"] "*LAYER Via1*"]
    } -result 1

    test lefcuts-7 {a cut centred 0.001 um below pin A's Metal2 bar, on its Metal1 pad, fails} -body {
        variable pins; variable tail
        lefcuts::merge "$pins$tail" {Via1 {{0.455 0.954 0.645 1.144}}}
    } -returnCodes error -match glob -result {Via1 cut at (0.550, 1.049) um joins Metal1 of 'A' with Metal2 of ''}

    test lefcuts-8 {a Via2 cut on pin A's Metal2 with no Metal3 pin shape fails} -body {
        variable pins; variable tail
        lefcuts::merge "$pins$tail" {Via2 {{0.455 1.055 0.645 1.245}}}
    } -returnCodes error -match glob -result {Via2 cut at * joins Metal2 of 'A' with Metal3 of ''}

    test lefcuts-9 {a cut in the shapes of two pins fails} -body {
        variable pins; variable tail
        set two [string map {"END VDD" "END VDD\n  PIN B\n    PORT\n      LAYER Metal1 ;\n        RECT 0.400 1.000 0.700 1.300 ;\n    END\n  END B"} $pins]
        lefcuts::merge "$two$tail" [set ::lefcuts_test::onpin]
    } -returnCodes error -match glob -result {Via1 cut at * lies in the shapes of pins A B}

    test lefcuts-10 {an unknown cut layer fails} -body {
        variable pins; variable tail
        lefcuts::merge "$pins$tail" {Cont {{0.455 1.055 0.645 1.245}}}
    } -returnCodes error -result {unknown cut layer 'Cont'}

    test lefcuts-11 {a cut that is not four numbers fails} -body {
        variable pins; variable tail
        lefcuts::merge "$pins$tail" {Via1 {{0.455 1.055 0.645}}}
    } -returnCodes error -result {Via1 cut '0.455 1.055 0.645' is not x1 y1 x2 y2}

    test lefcuts-12 {a LEF cut short inside a PIN fails} -body {
        variable pins
        lefcuts::merge [string range $pins 0 [string first "END A" $pins]-1] {}
    } -returnCodes error -result {MACRO t ends inside its PIN block}

    test lefcuts-13 {a RECT line with three numbers fails} -body {
        variable pins; variable tail
        lefcuts::merge [string map {"RECT 0.000 3.560 2.000 4.000" "RECT 0.000 3.560 2.000"} "$pins$tail"] {}
    } -returnCodes error -match glob -result {line *: cannot read 'RECT 0.000 3.560 2.000 ;' in PIN VDD}

    test lefcuts-14 {a text with no MACRO fails} -body {
        lefcuts::merge "VERSION 5.7 ;\nEND LIBRARY\n" {}
    } -returnCodes error -result {no MACRO}

    test lefcuts-15 {an END of another name inside a PIN fails} -body {
        variable pins; variable tail
        lefcuts::merge [string map {"END A" "END B"} "$pins$tail"] {}
    } -returnCodes error -match glob -result {line *: 'END B' inside PIN A}

    # The committed LEF of serac_tcnt_1 holds every Via1 and Via2 cut of the cell, as the GDS has
    # them (29 and 9, counted in build/gds/serac_tcnt_1.gds with KLayout, 2026-12-23), and Q's
    # cuts in Q's PORT.
    test lefcuts-16 {lef/serac_tcnt_1.lef: 29 Via1 and 9 Via2 cuts, four of them in Q's PORT} -body {
        variable root
        set f [open [file join $root lef serac_tcnt_1.lef]]
        set text [read $f]
        close $f
        set n [dict create Via1 0 Via2 0]
        set layer ""
        foreach line [split $text "\n"] {
            set w [regexp -all -inline {[^\s;]+} $line]
            if {[lindex $w 0] eq "LAYER"} { set layer [lindex $w 1] }
            if {[lindex $w 0] eq "RECT" && [dict exists $n $layer]} { dict incr n $layer }
        }
        set q [between $text "PIN Q" "END Q"]
        list $n [llength [lsearch -all [lrange $q [lsearch $q "LAYER Via1*"] end] "RECT*"]]
    } -result {{Via1 29 Via2 9} 4}

    cleanupTests
}
namespace delete ::lefcuts_test
