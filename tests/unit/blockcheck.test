# blockcheck.test: tcltest cases for scripts/blockcheck.tcl.
#   tclsh tests/unit/blockcheck.test      (or sourced by tests/unit/all.tcl)
# Every input is written here from text under build/unit/blockcheck/ (.gitignore hides *.def).
# The DEF text is the head of a final DEF of serac_slice from an ORFS run, with its three SERAC
# components; the netlists are block/serac_slice.v and that run's final Verilog netlist.

package require tcltest
namespace import ::tcltest::*

namespace eval ::blockcheck_test {
    namespace import ::tcltest::*
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable scratch [file join $root build unit blockcheck]
    variable script [file join $root scripts blockcheck.tcl]
    uplevel #0 [list source $script]
    file delete -force $scratch
    file mkdir $scratch

    proc write {name text} {
        variable scratch
        set path [file join $scratch $name]
        set f [open $path w]
        puts -nonewline $f $text
        close $f
        return $path
    }

    variable head {VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN serac_slice ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 55680 15120 ) ;
}
    variable tail {TRACKS X 480 DO 115 STEP 480 LAYER Metal1 ;
TRACKS Y 480 DO 31 STEP 480 LAYER Metal1 ;
COMPONENTS 3 ;
    - u_fe serac_stinv_r1_1 + PLACED ( 24480 3780 ) N ;
    - u_spare0 serac_stinv_r0p25_1 + PLACED ( 24960 7560 ) FS ;
    - u_spare1 serac_stinv_r4_1 + PLACED ( 27360 3780 ) N ;
END COMPONENTS
END DESIGN
}
    variable row0 "ROW ROW_0 CoreSite 4800 3780 N DO 96 BY 1 STEP 480 0 ;\n"
    variable row1 "ROW ROW_1 CoreSite 4800 7560 FS DO 96 BY 1 STEP 480 0 ;\n"

    # A DEF with the sample's head and tail around ROWS (text), checked at 96 sites of 0.48 um.
    proc rows {name text} {
        variable head
        variable tail
        return [blockcheck::rows [write $name.def "$head$text$tail"] 96 0.48]
    }

    # --- rows: the pass case ----------------------------------------------------------------
    test rows-1 {the sample DEF passes: 2 rows of 96 sites, 46.08 um from x = 4.8 um} -body {
        set r [rows good "$row0$row1"]
        list [dict get $r rows] [dict get $r sites] [dict get $r width_um] [dict get $r x0_um]
    } -result {2 96 46.08 4.8}

    # --- rows: each failure -----------------------------------------------------------------
    test rows-2.1 {a DEF one site wider (97) fails} -body {
        rows wide [string map {"DO 96" "DO 97"} "$row0$row1"]
    } -returnCodes error -match glob -result {*wide.def:7: row ROW_0 is 97 sites wide, not 96}

    test rows-2.2 {a DEF one site narrower (95) fails} -body {
        rows narrow [string map {"DO 96" "DO 95"} "$row0$row1"]
    } -returnCodes error -match glob -result {*narrow.def:7: row ROW_0 is 95 sites wide, not 96}

    test rows-2.3 {rows of 96 then 97 sites fail on the second} -body {
        rows r96_97 "$row0[string map {"DO 96" "DO 97"} $row1]"
    } -returnCodes error -match glob -result {*r96_97.def:8: row ROW_1 is 97 sites wide, not 96}

    test rows-2.4 {rows of 97 then 96 sites fail on the first} -body {
        rows r97_96 "[string map {"DO 96" "DO 97"} $row0]$row1"
    } -returnCodes error -match glob -result {*r97_96.def:7: row ROW_0 is 97 sites wide, not 96}

    test rows-2.5 {rows with unequal x origins fail} -body {
        rows xorig "$row0[string map {"CoreSite 4800" "CoreSite 5280"} $row1]"
    } -returnCodes error -match glob -result {*xorig.def:8: row ROW_1 starts at x = 5280 DBU, row ROW_0 at x = 4800 DBU}

    test rows-2.6 {a STEP of 490 DBU fails} -body {
        rows step "$row0[string map {"STEP 480" "STEP 490"} $row1]"
    } -returnCodes error -match glob -result {*step.def:8: row ROW_1 steps 490 DBU, not 480 (0.48 um)}

    test rows-2.7 {a site other than CoreSite fails} -body {
        rows site "[string map {CoreSite CoreSite2} $row0]$row1"
    } -returnCodes error -match glob -result {*site.def:7: row ROW_0 has site CoreSite2, not CoreSite}

    test rows-2.8 {a garbled ROW line fails with its line number} -body {
        rows garbled "ROW ROW_0 CoreSite 4800 3780 N DO ninety BY 1 STEP 480 0 ;\n$row1"
    } -returnCodes error -match glob -result {*garbled.def:7: cannot read 'ROW ROW_0 CoreSite*DO ninety*'}

    test rows-2.9 {a vertical row (DO 1 BY 96) fails} -body {
        rows vertical "ROW ROW_0 CoreSite 4800 3780 N DO 1 BY 96 STEP 0 3780 ;\n"
    } -returnCodes error -match glob -result {*vertical.def:7: row ROW_0 is not horizontal*}

    test rows-2.10 {a DEF with no ROW line fails} -body {
        rows norow ""
    } -returnCodes error -match glob -result {*norow.def has no ROW line}

    test rows-2.11 {a DEF with no UNITS line fails} -body {
        variable head
        variable tail
        set t [string map {"UNITS DISTANCE MICRONS 1000 ;\n" ""} "$head$row0$row1$tail"]
        blockcheck::rows [write nounits.def $t] 96 0.48
    } -returnCodes error -match glob -result {*nounits.def has no UNITS DISTANCE MICRONS line}

    test rows-2.12 {a missing DEF fails} -body {
        variable scratch
        blockcheck::rows [file join $scratch none.def] 96 0.48
    } -returnCodes error -match glob -result {*none.def is missing}

    # --- instances --------------------------------------------------------------------------
    variable source [file join $root block serac_slice.v]
    variable final {module serac_slice (DISC,
    EN,
    HIT_N,
    SPARE0_A,
    SPARE0_Y,
    SPARE1_A,
    SPARE1_Y);
 input DISC;
 input EN;
 output HIT_N;
 input SPARE0_A;
 output SPARE0_Y;
 input SPARE1_A;
 output SPARE1_Y;


 serac_stinv_r1_1 u_fe (.A(DISC),
    .Y(HIT_N));
 serac_stinv_r0p25_1 u_spare0 (.A(SPARE0_A),
    .Y(SPARE0_Y));
 serac_stinv_r4_1 u_spare1 (.A(SPARE1_A),
    .Y(SPARE1_Y));
endmodule
}
    # The final netlist with one piece of text changed.
    proc final {name from to} {
        variable final
        if {[string first $from $final] < 0} { error "test setup: '$from' is not in the netlist" }
        return [write $name.v [string map [list $from $to] $final]]
    }

    test inst-1 {the source and the final netlist of the run pass} -body {
        set r [blockcheck::instances $source [write final.v $final]]
        list [dict get $r kept] [dict get $r added]
    } -result {{{u_fe serac_stinv_r1_1} {u_spare0 serac_stinv_r0p25_1} {u_spare1 serac_stinv_r4_1}} {}}

    test inst-2 {u_fe exchanged for sg13g2_inv_1 fails, naming u_fe and both cells} -body {
        blockcheck::instances $source [final swap serac_stinv_r1_1 sg13g2_inv_1]
    } -returnCodes error -match glob -result {*swap.v: instance u_fe *wanted serac_stinv_r1_1, found sg13g2_inv_1}

    test inst-3 {an instance missing from the final netlist fails} -body {
        blockcheck::instances $source [final gone " serac_stinv_r4_1 u_spare1 (.A(SPARE1_A),\n    .Y(SPARE1_Y));\n" ""]
    } -returnCodes error -match glob -result {*gone.v: instance u_spare1 is missing, wanted serac_stinv_r4_1, found none}

    test inst-4 {an extra kit buffer passes and comes back as added} -body {
        set r [blockcheck::instances $source [final buf "endmodule" \
            " sg13g2_buf_1 output1 (.A(net1),\n    .X(HIT_N));\nendmodule"]]
        list [llength [dict get $r kept]] [dict get $r added]
    } -result {3 {{output1 sg13g2_buf_1}}}

    test inst-5 {an escaped name in the final netlist is read as u_fe} -body {
        set r [blockcheck::instances $source [final escaped " u_fe (" " \\u_fe  ("]]
        lindex [dict get $r kept] 0
    } -result {u_fe serac_stinv_r1_1}

    test inst-6 {a source with no instance fails} -body {
        blockcheck::instances [write empty.v "module serac_slice (input wire A);\n// none\nendmodule\n"] \
            [write final.v $final]
    } -returnCodes error -match glob -result {*empty.v has no instance}

    test inst-7 {a missing final netlist fails} -body {
        blockcheck::instances $source [file join $scratch none.v]
    } -returnCodes error -match glob -result {*none.v is missing}

    test inst-8 {a garbled statement in the final module fails} -body {
        blockcheck::instances $source [final garbled " serac_stinv_r4_1 u_spare1 (" " serac_stinv_r4_1 u_spare1 ((("]
    } -returnCodes error -match glob -result {*garbled.v: cannot read 'serac_stinv_r4_1 u_spare1 ( ( (*'}

    test inst-9 {a file with no module fails} -body {
        blockcheck::instances $source [write nomodule.v "serac_stinv_r1_1 u_fe (.A(DISC), .Y(HIT_N));\n"]
    } -returnCodes error -match glob -result {*nomodule.v holds 0 modules, not one}

    # --- the script as a program ------------------------------------------------------------
    test main-1 {the script exits 0 on the samples and prints both lines} -body {
        variable head
        variable tail
        exec [info nameofexecutable] $script [write main.def "$head$row0$row1$tail"] $source \
            [write final.v $final]
    } -result "rows: 2 rows of 96 CoreSite sites, 46.08 um, from x = 4.80 um\ninstances: 3 of 3 kept with their cells; added by the flow: none"

    test main-2 {the script exits 1 on the 97-site DEF and names the failure} -body {
        variable head
        variable tail
        set def [write main97.def "$head[string map {"DO 96" "DO 97"} $row0$row1]$tail"]
        set code [catch {exec [info nameofexecutable] $script $def $source [write final.v $final]} out opts]
        list $code [lindex [dict get $opts -errorcode] 0] [lindex [dict get $opts -errorcode] 2] \
            [string match "*rows: FAIL *main97.def:7: row ROW_0 is 97 sites wide, not 96*" $out]
    } -result {1 CHILDSTATUS 1 1}

    cleanupTests
}
