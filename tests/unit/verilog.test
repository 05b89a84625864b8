# verilog.test: tcltest cases for char/verilog.tcl and char/write_verilog.tcl.
#   tclsh tests/unit/verilog.test      (or sourced by tests/unit/all.tcl)
# Scratch files go to build/unit/verilog/ under the project root. The Liberty files are
# synthetic (written here, or by char/liberty.tcl) with every table point of its own value, so a
# wrong row, a wrong column or rise and fall swapped show; one case reads the kit's
# sg13g2_stdcell_typ_1p20V_25C.lib from $PDK_ROOT. Cases 5.x run char/write_verilog.tcl under
# Magic (3 Magic runs); they need magic on PATH and $PDK_ROOT with the ihp-sg13g2 kit.

package require tcltest
namespace import ::tcltest::*

namespace eval ::verilog_test {
    namespace import ::tcltest::*
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable scratch [file join $root build unit verilog]
    source [file join $root char liberty.tcl]
    source [file join $root char verilog.tcl]
    file delete -force $scratch
    file mkdir $scratch

    proc path {name} {
        variable scratch
        return [file join $scratch $name]
    }
    proc put {name text} {
        set p [path $name]
        file mkdir [file dirname $p]
        set f [open $p w]
        puts -nonewline $f $text
        close $f
        return $p
    }
    proc slurp {p} {
        set f [open $p rb]
        set t [read $f]
        close $f
        return $t
    }
    # The lines of file P, trimmed, that match the glob PATTERN.
    proc lines {p pattern} {
        set out {}
        foreach l [split [slurp $p] \n] {
            set l [string trim $l]
            if {[string match $pattern $l]} {
                lappend out $l
            }
        }
        return $out
    }

    # N1 x N2 values: BASE + 0.1 * row + 0.01 * column (row and column from 0).
    proc grid {base n1 n2} {
        set m {}
        for {set i 0} {$i < $n1} {incr i} {
            set r {}
            for {set j 0} {$j < $n2} {incr j} {
                lappend r [format %.6g [expr {$base + 0.1 * $i + 0.01 * $j}]]
            }
            lappend m $r
        }
        return $m
    }

    variable kit1 {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable kit2 {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}

    # A table group as the kit writes it; IDX1 or IDX2 "" leaves that index out.
    proc table {name idx1 idx2 rows} {
        set t "          $name (TIMING_DELAY_7x7ds1) \{\n"
        if {$idx1 ne ""} {
            append t "            index_1 (\"[join $idx1 {, }]\");\n"
        }
        if {$idx2 ne ""} {
            append t "            index_2 (\"[join $idx2 {, }]\");\n"
        }
        set rs {}
        foreach r $rows {
            lappend rs "              \"[join $r {, }]\""
        }
        append t "            values ( \\\n[join $rs ", \\\n"] \\\n            );\n"
        append t "          \}\n"
        return $t
    }

    # A timing group from PIN with cell_rise and cell_fall (the two table texts).
    proc timing {pin rise fall} {
        return "        timing () \{\n          related_pin : \"$pin\";\n          timing_sense :\
            negative_unate;\n          timing_type : combinational;\n$rise$fall        \}\n"
    }

    # A library of one cell tcell: output Y with FUNCTION and the timing groups TIMINGS, and the
    # inputs INPUTS.
    proc lib {function timings {inputs A}} {
        set t "/* a synthetic library */\nlibrary (tlib) \{\n  delay_model : table_lookup;\n"
        append t "  cell (tcell) \{\n    area : 1;\n    pin (Y) \{\n      direction : \"output\";\n"
        append t "      function : \"$function\";\n$timings    \}\n"
        foreach pin $inputs {
            append t "    pin ($pin) \{\n      direction : \"input\";\n      capacitance : 0.002;\n    \}\n"
        }
        append t "  \}\n\}\n"
        return $t
    }

    # The good synthetic library: 7 x 7 on the kit's grid, rise 1.33 and fall 2.33 at the middle.
    proc good_text {} {
        variable kit1
        variable kit2
        return [lib !A [timing A [table cell_rise $kit1 $kit2 [grid 1.0 7 7]] \
            [table cell_fall $kit1 $kit2 [grid 2.0 7 7]]]]
    }

    # The good text with FROM replaced by TO (FROM must be in it).
    proc variant {name from to} {
        set text [good_text]
        if {[string first $from $text] < 0} {
            error "test setup: '$from' is not in the good library"
        }
        return [put $name [string map [list $from $to] $text]]
    }

    # --- good models ---------------------------------------------------------------------------
    test verilog-1.1 {a library of char/liberty.tcl: rise and fall from the middle point} -body {
        # cell_rise[i][j] = 0.1 + 0.01 i + 0.001 j, cell_fall = 0.2 + ...: middle (3, 3) gives
        # 0.133 and 0.233; row 2 would give 0.123, column 2 0.132.
        set tables {}
        foreach {key base} {cell_rise 0.1 cell_fall 0.2 rise_transition 0.3 fall_transition 0.4
            rise_power 0.005 fall_power 0.006} {
            set m {}
            for {set i 0} {$i < 7} {incr i} {
                set r {}
                for {set j 0} {$j < 7} {incr j} {
                    lappend r [format %.6g [expr {$base + 0.01 * $i + 0.001 * $j}]]
                }
                lappend m $r
            }
            dict set tables $key $m
        }
        set data [dict create corner typ_1p20V_25C cell serac_stinv_r1_1 area 10.8864 \
            footprint serac_stinv_r1 inputs A output Y function !A vih_rise 0.7765 \
            vih_fall 0.4315 arcs [list [dict create related A sense negative_unate \
            tables $tables]] capacitance {A {rise 0.0029 fall 0.0028}} \
            leakage {{!A 43.5} {A 65.2}}]
        set l [liberty::write [path serac_stinv_r1_1_typ_1p20V_25C.lib] $data]
        set v [verilog::write $l serac_stinv_r1_1 [path good.v]]
        list [file tail $v] [lines $v *=>*] [lines $v assign*] [lines $v module*] \
            [lines $v {[io]*put *}] [lines $v `*]
    } -result {good.v {{(A => Y) = (0.133, 0.233); // negative_unate}} {{assign Y = ~A; // Liberty: !A}} {{module serac_stinv_r1_1 (Y, A);}} {{output Y;} {input A;}} {{`timescale 1ns/1ps} `celldefine `endcelldefine}}

    test verilog-1.2 {the header names the Liberty file, the point and the writer} -body {
        set t [slurp [path good.v]]
        list [string match "// serac_stinv_r1_1: Verilog model generated by char/write_verilog.tcl\
            from the Liberty file serac_stinv_r1_1_typ_1p20V_25C.lib (library\
            serac_stinv_r1_1_typ_1p20V_25C); do not edit.\n*" $t] \
            [string match "*input slew 0.3294 ns\n// (index_1, point 4 of 7) and load 0.0648 pF\
                (index_2, point 4 of 7).\n*" $t]
    } -result {1 1}

    test verilog-1.3 {a hand-written library on the kit's grid: 1.33 and 2.33} -body {
        set v [verilog::write [put good.lib [good_text]] tcell [path good2.v]]
        lines $v *=>*
    } -result {{(A => Y) = (1.33, 2.33); // negative_unate}}

    test verilog-1.4 {a 5 x 3 table: the point is read from the table's own indices} -body {
        set i1 {0.01 0.02 0.5 0.7 0.9}
        set i2 {0.001 0.05 0.2}
        set l [put five.lib [lib !A [timing A [table cell_rise $i1 $i2 [grid 1.0 5 3]] \
            [table cell_fall $i1 $i2 [grid 2.0 5 3]]]]]
        set v [verilog::write $l tcell [path five.v]]
        list [lines $v *=>*] [lines $v "*input slew*"] [lines $v "*(index_1*"]
    } -result {{{(A => Y) = (1.21, 2.21); // negative_unate}} {{// Path delays (ns): cell_rise and cell_fall at the middle point of each table, input slew 0.5 ns}} {{// (index_1, point 3 of 5) and load 0.05 pF (index_2, point 2 of 3).}}}

    test verilog-1.5 {two inputs: one path each, in the library's order, outputs first} -body {
        variable kit1
        variable kit2
        set ta [timing A [table cell_rise $kit1 $kit2 [grid 1.0 7 7]] \
            [table cell_fall $kit1 $kit2 [grid 2.0 7 7]]]
        set tb [timing B [table cell_rise $kit1 $kit2 [grid 3.0 7 7]] \
            [table cell_fall $kit1 $kit2 [grid 4.0 7 7]]]
        set v [verilog::write [put nand.lib [lib !(A&B) $ta$tb {A B}]] tcell [path nand.v]]
        list [lines $v module*] [lines $v input*] [lines $v assign*] [lines $v *=>*]
    } -result {{{module tcell (Y, A, B);}} {{input A, B;}} {{assign Y = ~(A & B); // Liberty: !(A&B)}} {{(A => Y) = (1.33, 2.33); // negative_unate} {(B => Y) = (3.33, 4.33); // negative_unate}}}

    test verilog-1.6 {the kit's sg13g2_inv_1: its middle point, row 4 column 4} -body {
        set l [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
            sg13g2_stdcell_typ_1p20V_25C.lib]
        set v [verilog::write $l sg13g2_inv_1 [path kit_inv_1.v]]
        list [lines $v *=>*] [lines $v assign*]
    } -result {{{(A => Y) = (0.363301, 0.33725); // negative_unate}} {{assign Y = ~A; // Liberty: !(A)}}}

    test verilog-1.7 {comments over lines and backslash-newline inside an index and a string} -body {
        set l [variant cont.lib "            index_1 (\"0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074\");" \
            "/* a comment\n   over two lines */\n            index_1 (\"0.0186, 0.0966, 0.174, \\\n0.3294, 0.6408, 1.263, 2.5074\" \\\n );"]
        set v [verilog::write $l tcell [path cont.v]]
        lines $v *=>*
    } -result {{(A => Y) = (1.33, 2.33); // negative_unate}}

    test verilog-1.8 {the reader reports the statements and lines of a small file} -body {
        set p [put small.lib "/* c */\nlibrary (x) \{\n  a : 1;\n  b (\"p, q\", r);\n  g () \{\n  \}\n\}\n"]
        verilog::parse $p
    } -result {{group library x {{simple a 1 3} {complex b {{p, q} r} 4} {group g {} {} 5}} 2}}

    # --- the function --------------------------------------------------------------------------
    foreach {n function inputs result} {
        1 !A A ~A
        2 !(A) A ~A
        3 A&B^C {A B C} {(A & (B ^ C))}
        4 A^B&C {A B C} {((A ^ B) & C)}
        5 A|B&C {A B C} {(A | (B & C))}
        6 !(A|B)&C {A B C} {(~(A | B) & C)}
        7 A^B^C {A B C} {((A ^ B) ^ C)}
        8 {!A & B} {A B} {(~A & B)}
    } {
        test verilog-2.$n "Liberty '$function' becomes '$result'" -body {
            verilog::fn_parse $function $inputs
        } -result $result
    }

    foreach {n function message} {
        9 A*B {'*' is not a pin name or one of ! & | ^ ( )}
        10 A+B {'+' is not a pin name or one of ! & | ^ ( )}
        11 A' {''' is not a pin name or one of ! & | ^ ( )}
        12 {A B} {unexpected 'B'}
        13 (A {a '(' is never closed}
        14 A) {unexpected ')'}
        15 A& {ends where an operand is due}
        16 !Z {names 'Z', which is not an input of the cell}
        17 1 {'1' is not a pin name or one of ! & | ^ ( )}
    } {
        test verilog-2.$n "Liberty '$function' fails" -body {
            verilog::fn_parse $function {A B}
        } -returnCodes error -match glob -result "verilog: function '$function'*$message"
    }

    test verilog-2.18 {an empty function fails} -body {
        verilog::fn_parse "" A
    } -returnCodes error -result "verilog: the function is empty"

    # --- each failure --------------------------------------------------------------------------
    test verilog-3.1 {a missing Liberty file fails and names it} -body {
        verilog::write [path absent.lib] tcell [path absent.v]
    } -returnCodes error -match glob -result "verilog: no Liberty file *absent.lib"

    test verilog-3.2 {a missing closing brace fails (unbalanced braces)} -body {
        set t [good_text]
        verilog::write [put open.lib [string range $t 0 [string last "\}" $t]-1]] tcell [path x.v]
    } -returnCodes error -match glob -result "verilog: *open.lib line *: unbalanced braces: the file ends inside a group"

    test verilog-3.3 {an extra closing brace fails (unbalanced braces)} -body {
        verilog::write [put extra.lib "[good_text]\}\n"] tcell [path x.v]
    } -returnCodes error -match glob -result "verilog: *extra.lib line 47: unbalanced braces: a '\}' closes no group"

    test verilog-3.4 {an unparsed line fails and names it} -body {
        verilog::write [variant unparsed.lib "    area : 1;" "    area : 1;\n    this is garbled;"] \
            tcell [path x.v]
    } -returnCodes error -match glob -result "verilog: *unparsed.lib line 6: unparsed: 'this' is followed by 'is', not ':' or '('"

    test verilog-3.5 {a simple attribute without ';' fails} -body {
        verilog::write [variant nosemi.lib "    area : 1;" "    area : 1"] tcell [path x.v]
    } -returnCodes error -match glob -result "verilog: *nosemi.lib line 5: unparsed: 'area : 1' is not ended by ';'"

    test verilog-3.6 {a comment that is never closed fails} -body {
        verilog::write [variant comment.lib "/* a synthetic library */" "/* a synthetic library"] \
            tcell [path x.v]
    } -returnCodes error -match glob -result "verilog: *comment.lib line 1: a comment that is never closed"

    test verilog-3.7 {a string that is never closed fails} -body {
        verilog::write [variant string.lib "function : \"!A\";" "function : \"!A;"] tcell [path x.v]
    } -returnCodes error -match glob -result "verilog: *string.lib line *: a string that runs over a line end"

    test verilog-3.8 {a cell that the library does not have fails} -body {
        verilog::write [put good.lib [good_text]] nocell [path x.v]
    } -returnCodes error -match glob -result "verilog: *good.lib has no cell nocell"

    test verilog-3.9 {a cell with no timing arc fails} -body {
        verilog::write [put noarc.lib [lib !A ""]] tcell [path x.v]
    } -returnCodes error -match glob -result "verilog: *noarc.lib: cell tcell has no timing arc"

    test verilog-3.10 {a table without index_1 fails} -body {
        variable kit2
        set l [put noidx1.lib [lib !A [timing A [table cell_rise "" $kit2 [grid 1.0 7 7]] \
            [table cell_fall "" $kit2 [grid 2.0 7 7]]]]]
        verilog::write $l tcell [path x.v]
    } -returnCodes error -match glob -result "verilog: *noidx1.lib line *: cell_rise of A -> Y has no index_1 (a table must carry its own indices)"

    test verilog-3.11 {a table without index_2 fails} -body {
        variable kit1
        variable kit2
        set l [put noidx2.lib [lib !A [timing A [table cell_rise $kit1 $kit2 [grid 1.0 7 7]] \
            [table cell_fall $kit1 "" [grid 2.0 7 7]]]]]
        verilog::write $l tcell [path x.v]
    } -returnCodes error -match glob -result "verilog: *noidx2.lib line *: cell_fall of A -> Y has no index_2 (a table must carry its own indices)"

    test verilog-3.12 {a row with a missing point fails} -body {
        variable kit1
        variable kit2
        set m [grid 2.0 7 7]
        lset m 3 [lrange [lindex $m 3] 0 5]
        set l [put hole.lib [lib !A [timing A [table cell_rise $kit1 $kit2 [grid 1.0 7 7]] \
            [table cell_fall $kit1 $kit2 $m]]]]
        verilog::write $l tcell [path x.v]
    } -returnCodes error -match glob -result "verilog: *hole.lib line *: cell_fall of A -> Y row 4 has 6 values for 7 index_2 points"

    test verilog-3.13 {six rows for seven index_1 points fail} -body {
        variable kit1
        variable kit2
        set l [put rows6.lib [lib !A [timing A \
            [table cell_rise $kit1 $kit2 [lrange [grid 1.0 7 7] 0 5]] \
            [table cell_fall $kit1 $kit2 [grid 2.0 7 7]]]]]
        verilog::write $l tcell [path x.v]
    } -returnCodes error -match glob -result "verilog: *rows6.lib line *: cell_rise of A -> Y has 6 rows of values for 7 index_1 points"

    test verilog-3.14 {an even number of index_1 points fails (no middle)} -body {
        set i1 {0.01 0.1 0.5 1.0 2.0 2.5}
        variable kit2
        set l [put even.lib [lib !A [timing A [table cell_rise $i1 $kit2 [grid 1.0 6 7]] \
            [table cell_fall $i1 $kit2 [grid 2.0 6 7]]]]]
        verilog::write $l tcell [path x.v]
    } -returnCodes error -match glob -result "verilog: *even.lib line *: cell_rise of A -> Y index_1 has 6 points, an even number, so no middle point"

    test verilog-3.15 {an even number of index_2 points fails (no middle)} -body {
        variable kit1
        set i2 {0.001 0.01 0.1 0.3}
        set l [put even2.lib [lib !A [timing A [table cell_rise $kit1 $i2 [grid 1.0 7 4]] \
            [table cell_fall $kit1 $i2 [grid 2.0 7 4]]]]]
        verilog::write $l tcell [path x.v]
    } -returnCodes error -match glob -result "verilog: *even2.lib line *: cell_rise of A -> Y index_2 has 4 points, an even number, so no middle point"

    test verilog-3.16 {an arc without cell_fall fails} -body {
        variable kit1
        variable kit2
        set l [put nofall.lib [lib !A [timing A [table cell_rise $kit1 $kit2 [grid 1.0 7 7]] ""]]]
        verilog::write $l tcell [path x.v]
    } -returnCodes error -match glob -result "verilog: *nofall.lib line *: timing of Y from A has no cell_fall"

    test verilog-3.17 {NaN in a table fails} -body {
        verilog::write [variant nan.lib "\"1.3, 1.31, " "\"1.3, nan, "] tcell [path x.v]
    } -returnCodes error -match glob -result "verilog: *nan.lib line *: cell_rise of A -> Y values: 'nan' is not a finite number"

    test verilog-3.18 {a middle value of 0 fails} -body {
        verilog::write [variant zero.lib "1.3, 1.31, 1.32, 1.33, " "1.3, 1.31, 1.32, 0, "] \
            tcell [path x.v]
    } -returnCodes error -match glob -result "verilog: *zero.lib line *: cell_rise of A -> Y at the middle point is 0, not above zero"

    test verilog-3.25 {a middle value of 1e-6 ns passes} -body {
        set v [verilog::write [variant tiny.lib "1.3, 1.31, 1.32, 1.33, " "1.3, 1.31, 1.32, 1e-6, "] \
            tcell [path tiny.v]]
        lines $v *=>*
    } -result {{(A => Y) = (1e-06, 2.33); // negative_unate}}

    test verilog-3.19 {cell_fall with a middle point of its own fails (one stated point)} -body {
        variable kit1
        set i2 {0.001 0.0234 0.039 0.07 0.108 0.18 0.3}
        variable kit2
        set l [put twopoints.lib [lib !A [timing A [table cell_rise $kit1 $kit2 [grid 1.0 7 7]] \
            [table cell_fall $kit1 $i2 [grid 2.0 7 7]]]]]
        verilog::write $l tcell [path x.v]
    } -returnCodes error -match glob -result "verilog: *twopoints.lib line *: cell_fall of A -> Y has its middle point at 0.3294 ns, 0.07 pF, not at 0.3294 ns, 0.0648 pF as the first table"

    test verilog-3.20 {an output without function fails} -body {
        verilog::write [variant nofunc.lib "      function : \"!A\";\n" ""] tcell [path x.v]
    } -returnCodes error -match glob -result "verilog: *nofunc.lib line *: output Y has no function"

    test verilog-3.21 {a timing type other than combinational fails} -body {
        verilog::write [variant rising.lib "timing_type : combinational;" "timing_type : rising_edge;"] \
            tcell [path x.v]
    } -returnCodes error -match glob -result "verilog: *rising.lib line *: timing of Y from A: timing_type 'rising_edge' is not combinational"

    test verilog-3.22 {a related pin that is not an input fails} -body {
        verilog::write [variant related.lib "related_pin : \"A\";" "related_pin : \"C\";"] \
            tcell [path x.v]
    } -returnCodes error -match glob -result "verilog: *related.lib line *: timing of Y: related_pin 'C' is not an input of tcell"

    test verilog-3.23 {a failed write deletes an earlier OUT} -body {
        set v [verilog::write [put good.lib [good_text]] tcell [path stale.v]]
        catch {verilog::write [path absent.lib] tcell $v}
        file exists $v
    } -result 0

    test verilog-3.24 {an OUT in a folder that does not exist fails} -body {
        verilog::write [put good.lib [good_text]] tcell [path nofolder/x.v]
    } -returnCodes error -match glob -result "verilog: cannot write *nofolder/x.v: *"

    # --- char/write_verilog.tcl under Magic ----------------------------------------------------
    variable rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

    # Run char/write_verilog.tcl from the project root with ENV (a dict) set and CELL, LIB and OUT
    # otherwise unset; returns {exit-code output}.
    proc magic {env} {
        variable root
        variable rc
        set vars {}
        dict for {k v} $env { lappend vars $k=$v }
        set here [pwd]
        cd $root
        try {
            set code [catch {exec env -u CELL -u LIB -u OUT {*}$vars \
                magic -dnull -noconsole -rcfile $rc [file join $root char write_verilog.tcl] \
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

    test verilog-5.1 {write_verilog.tcl on a good library exits 0 and writes OUT/CELL.v} -body {
        set dir [path magic-good]
        lassign [magic [list CELL tcell LIB [put good.lib [good_text]] OUT $dir]] status out
        set v [file join $dir tcell.v]
        list $status [expr {[file exists $v] && [file size $v] > 0}] [lines $v *=>*] \
            [llength [glob -nocomplain -directory $dir *.part.v]]
    } -result {0 1 {{(A => Y) = (1.33, 2.33); // negative_unate}} 0}

    test verilog-5.2 {write_verilog.tcl with a missing LIB exits 1, naming it} -body {
        set dir [path magic-nolib]
        lassign [magic [list CELL tcell LIB [path absent.lib] OUT $dir]] status out
        list $status [string match "*char/write_verilog.tcl: error: [path absent.lib]: no such file*" $out] \
            [llength [glob -nocomplain -directory $dir *]]
    } -result {1 1 0}

    test verilog-5.3 {write_verilog.tcl on a cell the library lacks exits 1 and leaves no file} -body {
        set dir [path magic-nocell]
        lassign [magic [list CELL nocell LIB [put good.lib [good_text]] OUT $dir]] status out
        list $status [string match "*char/write_verilog.tcl: error: verilog: *good.lib has no cell nocell*" $out] \
            [llength [glob -nocomplain -directory $dir *]]
    } -result {1 1 0}

    cleanupTests
}
namespace delete ::verilog_test
