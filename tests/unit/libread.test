# libread.test: tcltest cases for char/libread.tcl, the Liberty reader.
#   tclsh tests/unit/libread.test      (or sourced by tests/unit/all.tcl)
# Scratch files go to build/unit/libread/ under the project root. The Liberty texts are synthetic
# and written here, with every table point of its own value, so that a wrong row, a wrong column
# or a swapped index shows. The writer's own cases are in tests/unit/verilog.test.

package require tcltest
namespace import ::tcltest::*

namespace eval ::libread_test {
    namespace import ::tcltest::*
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable scratch [file join $root build unit libread]
    source [file join $root char libread.tcl]
    file delete -force $scratch
    file mkdir $scratch

    proc path {name} {
        variable scratch
        return [file join $scratch $name]
    }
    proc put {name text} {
        set p [path $name]
        set f [open $p w]
        puts -nonewline $f $text
        close $f
        return $p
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
        set t "    $name (TIMING_DELAY_7x7ds1) \{\n"
        if {$idx1 ne ""} {
            append t "      index_1 (\"[join $idx1 {, }]\");\n"
        }
        if {$idx2 ne ""} {
            append t "      index_2 (\"[join $idx2 {, }]\");\n"
        }
        set rs {}
        foreach r $rows {
            lappend rs "        \"[join $r {, }]\""
        }
        append t "      values ( \\\n[join $rs ", \\\n"] \\\n      );\n"
        append t "    \}\n"
        return $t
    }

    # The first group of file NAME, written with TEXT inside a library group: its one table.
    proc group_of {name text} {
        set top [libread::parse [put $name "library (tlib) \{\n$text\}\n"]]
        return [lindex $top 0 3 0]
    }

    # libread::at of the table TEXT, written to NAME, at SLEW and LOAD (default: the library's
    # stated point, 0.3294 ns and 0.0234 pF).
    proc at_of {name text {slew 0.3294} {load 0.0234}} {
        return [libread::at [group_of $name $text] $slew $load "cell_rise" [path $name]]
    }

    # --- statements ----------------------------------------------------------------------------
    test libread-1.1 {the reader reports the statements and lines of a small file} -body {
        set p [put small.lib "/* c */\nlibrary (x) \{\n  a : 1;\n  b (\"p, q\", r);\n  g () \{\n  \}\n\}\n"]
        libread::parse $p
    } -result {{group library x {{simple a 1 3} {complex b {{p, q} r} 4} {group g {} {} 5}} 2}}

    test libread-1.2 {comments over lines and backslash-newline inside an index and a string} -body {
        variable kit1
        variable kit2
        set t [table cell_rise $kit1 $kit2 [grid 1.0 7 7]]
        set t [string map [list "      index_1 (\"[join $kit1 {, }]\");" \
            "/* a comment\n   over two lines */\n      index_1 (\"0.0186, 0.0966, 0.174, \\\n0.3294, 0.6408, 1.263, 2.5074\" \\\n );"] $t]
        set m [at_of cont.lib $t 0.3294 0.0648]
        list [dict get $m slew] [dict get $m load] [dict get $m value]
    } -result {0.3294 0.0648 1.33}

    test libread-1.3 {find picks statements by kind and name} -body {
        set body [lindex [libread::parse [put find.lib "library (x) \{\n  a : 1;\n  a (2);\n  a () \{\n  \}\n  b : 3;\n  a : 4;\n\}\n"]] 0 3]
        list [libread::find $body simple a] [libread::find $body complex a] \
            [llength [libread::find $body group a]] [libread::find $body simple c]
    } -result {{{simple a 1 2} {simple a 4 7}} {{complex a 2 3}} 1 {}}

    test libread-1.4 {simple: the value, "" when absent} -body {
        set body [lindex [libread::parse [put simple.lib "library (x) \{\n  a : \"v w\";\n\}\n"]] 0 3]
        list [libread::simple $body a x [path simple.lib]] [libread::simple $body b x [path simple.lib]]
    } -result {{v w} {}}

    test libread-1.5 {simple: an attribute given twice fails and names the second line} -body {
        set body [lindex [libread::parse [put twice.lib "library (x) \{\n  a : 1;\n  a : 2;\n\}\n"]] 0 3]
        libread::simple $body a "library x" [path twice.lib]
    } -returnCodes error -match glob -result "libread: *twice.lib line 3: library x has 'a' twice"

    test libread-1.6 {unique_group: the group, "" when absent, two fail} -body {
        set body [lindex [libread::parse [put groups.lib "library (x) \{\n  g (1) \{\n  \}\n  g (2) \{\n  \}\n  h (3) \{\n  \}\n\}\n"]] 0 3]
        list [libread::unique_group $body h x [path groups.lib]] \
            [libread::unique_group $body k x [path groups.lib]] \
            [catch {libread::unique_group $body g "library x" [path groups.lib]} msg] \
            [string match "libread: *groups.lib line 4: library x has more than one g" $msg]
    } -result {{group h 3 {} 6} {} 1 1}

    test libread-1.7 {numbers: arguments split at commas and blanks} -body {
        libread::numbers {{0.1, 2e-3 -4} {.5}} x [path x.lib] 1
    } -result {0.1 2e-3 -4 .5}

    test libread-1.8 {numbers: 1.7e308 passes, 1e309 (past the largest double) fails} -body {
        list [libread::numbers {1.7e308} x [path x.lib] 1] \
            [catch {libread::numbers {1e309} "cell_rise values" [path x.lib] 9} msg] $msg
    } -match glob -result {1.7e308 1 {libread: *x.lib line 9: cell_rise values: '1e309' is not a finite number}}

    # --- tables --------------------------------------------------------------------------------
    test libread-2.1 {the stated point of a 7 x 7 table on the kit's grid: row 4, column 2} -body {
        variable kit1
        variable kit2
        at_of seven.lib [table cell_rise $kit1 $kit2 [grid 1.0 7 7]]
    } -result {slew 0.3294 load 0.0234 value 1.31 i 3 j 1 n1 7 n2 7}

    test libread-2.2 {a point of a 5 x 3 table: its own indices} -body {
        at_of five.lib [table cell_rise {0.01 0.02 0.5 0.7 0.9} {0.001 0.05 0.2} [grid 1.0 5 3]] 0.5 0.05
    } -result {slew 0.5 load 0.05 value 1.21 i 2 j 1 n1 5 n2 3}

    test libread-2.3 {a 1 x 1 table at its one point} -body {
        at_of one.lib [table cell_rise {0.1} {0.01} {{0.5}}] 0.1 0.01
    } -result {slew 0.1 load 0.01 value 0.5 i 0 j 0 n1 1 n2 1}

    test libread-2.3b {the stated point on an index that ends at 65 fF: column 2 still} -body {
        variable kit1
        at_of own.lib [table cell_rise $kit1 {0.001 0.0234 0.0287 0.0352 0.0432 0.053 0.065} [grid 1.0 7 7]]
    } -result {slew 0.3294 load 0.0234 value 1.31 i 3 j 1 n1 7 n2 7}

    test libread-2.4 {a table of one index: index_1 and one row of values} -body {
        set g [group_of mpw.lib [table rise_constraint {0.0186 2.5074} "" {{0.08 2.1}}]]
        libread::table $g "rise_constraint" [path mpw.lib] {index_1}
    } -result {index_1 {0.0186 2.5074} index_2 {} rows {{0.08 2.1}}}

    test libread-2.5 {a 2 x 2 table read whole} -body {
        set g [group_of cons.lib [table fall_constraint {0.0186 2.5074} {0.0186 2.5074} [grid 0.7 2 2]]]
        libread::table $g "fall_constraint" [path cons.lib]
    } -result {index_1 {0.0186 2.5074} index_2 {0.0186 2.5074} rows {{0.7 0.71} {0.8 0.81}}}

    foreach {n name i1 i2 rows keys message} {
        6 noidx1.lib "" {0.001 0.01 0.1} {{1 2 3} {4 5 6} {7 8 9}} {index_1 index_2}
            {has no index_1 (a table must carry its own indices)}
        7 noidx2.lib {0.1 0.2 0.3} "" {{1 2 3} {4 5 6} {7 8 9}} {index_1 index_2}
            {has no index_2 (a table must carry its own indices)}
        8 empty.lib {} {0.001} {} {index_1 index_2}
            {index_1 is empty}
        9 hole.lib {0.1 0.2 0.3} {0.001 0.01 0.1} {{1 2 3} {4 5} {7 8 9}} {index_1 index_2}
            {row 2 has 2 values for 3 index_2 points}
        10 rows2.lib {0.1 0.2 0.3} {0.001 0.01 0.1} {{1 2 3} {4 5 6}} {index_1 index_2}
            {has 2 rows of values for 3 index_1 points}
        11 onerows.lib {0.1 0.2} "" {{1 2} {3 4}} {index_1}
            {has 2 rows of values for one index}
        12 onehole.lib {0.1 0.2} "" {{1}} {index_1}
            {row 1 has 1 values for 2 index_1 points}
        13 onetwo.lib {0.1 0.2} {0.1 0.2} {{1 2} {3 4}} {index_1}
            {has an index_2, and a table of 1 index is read here}
        14 nan.lib {0.1 0.2} {0.1 0.2} {{1 nan} {3 4}} {index_1 index_2}
            {values: 'nan' is not a finite number}
        15 inf.lib {0.1 Inf} {0.1 0.2} {{1 2} {3 4}} {index_1 index_2}
            {index_1: 'Inf' is not a finite number}
    } {
        test libread-2.$n "a bad table fails: $message" -body {
            if {$name eq "empty.lib"} {
                set text "    cell_rise (x) \{\n      index_1 (\"\");\n      index_2 (\"0.001\");\n      values (\"1\");\n    \}\n"
            } else {
                set text [table cell_rise $i1 $i2 $rows]
            }
            libread::table [group_of $name $text] "cell_rise of A -> Y" [path $name] $keys
        } -returnCodes error -match glob -result "libread: *$name line *: cell_rise of A -> Y*$message"
    }

    test libread-2.16 {a table without values fails} -body {
        set g [group_of novalues.lib "    cell_rise (x) \{\n      index_1 (\"0.1\");\n      index_2 (\"0.1\");\n    \}\n"]
        libread::table $g "cell_rise of A -> Y" [path novalues.lib]
    } -returnCodes error -match glob -result "libread: *novalues.lib line 2: cell_rise of A -> Y has no values"

    test libread-2.17 {a table with two index_1 fails} -body {
        set g [group_of twoidx.lib "    cell_rise (x) \{\n      index_1 (\"0.1\");\n      index_1 (\"0.2\");\n      index_2 (\"0.1\");\n      values (\"1\");\n    \}\n"]
        libread::table $g "cell_rise of A -> Y" [path twoidx.lib]
    } -returnCodes error -match glob -result "libread: *twoidx.lib line 2: cell_rise of A -> Y has more than one index_1*"

    test libread-2.18 {a slew that is not a point of index_1 fails} -body {
        variable kit2
        at_of noslew.lib [table cell_rise {0.01 0.1 0.5 1.0 2.0 2.5} $kit2 [grid 1.0 6 7]]
    } -returnCodes error -match glob -result "libread: *noslew.lib line *: cell_rise index_1 has no point 0.3294 (0.01, 0.1, 0.5, 1.0, 2.0, 2.5)"

    test libread-2.19 {a load that is not a point of index_2 fails} -body {
        variable kit1
        at_of noload.lib [table cell_rise $kit1 {0.001 0.01 0.1 0.3} [grid 1.0 7 4]]
    } -returnCodes error -match glob -result "libread: *noload.lib line *: cell_rise index_2 has no point 0.0234 (0.001, 0.01, 0.1, 0.3)"

    test libread-2.20 {a table is read at a point, not judged: 0 and a negative value pass} -body {
        set a [at_of zero.lib [table cell_rise {0.1 0.2 0.3} {0.1} {{1} {0} {3}}] 0.2 0.1]
        set b [at_of negative.lib [table cell_rise {0.1 0.2 0.3} {0.1} {{1} {-2} {3}}] 0.2 0.1]
        list [dict get $a value] [dict get $b value]
    } -result {0 -2}

    test libread-2.21 {a point 1e-9 off an index point is that point; 2e-9 off is none} -body {
        variable kit1
        variable kit2
        set t [table cell_rise $kit1 $kit2 [grid 1.0 7 7]]
        list [dict get [at_of near.lib $t 0.3294 [expr {0.0234 + 0.9e-9}]] value] \
            [catch {at_of near2.lib $t 0.3294 [expr {0.0234 + 2e-9}]}]
    } -result {1.31 1}

    # --- a missing or garbled file -------------------------------------------------------------
    test libread-3.1 {a missing Liberty file fails and names it} -body {
        libread::parse [path absent.lib]
    } -returnCodes error -match glob -result "libread: no Liberty file *absent.lib"

    test libread-3.2 {a folder in place of the file fails} -body {
        file mkdir [path folder.lib]
        libread::parse [path folder.lib]
    } -returnCodes error -match glob -result "libread: *folder.lib is not a readable file"

    foreach {n name text message} {
        3 open.lib "library (x) \{\n  a : 1;\n  g () \{\n  \}\n"
            {line 4: unbalanced braces: the file ends inside a group}
        4 extra.lib "library (x) \{\n  a : 1;\n\}\n\}\n"
            {line 4: unbalanced braces: a '\}' closes no group}
        5 unparsed.lib "library (x) \{\n  area : 1;\n  this is garbled;\n\}\n"
            {line 3: unparsed: 'this' is followed by 'is', not ':' or '('}
        6 nosemi.lib "library (x) \{\n  area : 1\n\}\n"
            {line 2: unparsed: 'area : 1' is not ended by ';'}
        7 comment.lib "/* a synthetic library\nlibrary (x) \{\n\}\n"
            {line 1: a comment that is never closed}
        8 string.lib "library (x) \{\n  function : \"!A;\n  b : \"x\";\n\}\n"
            {line 2: a string that runs over a line end}
        9 endstring.lib "library (x) \{\n  function : \"!A"
            {line 2: a string that is never closed}
        10 backslash.lib "library (x) \{\n  a : 1; \\ b\n\}\n"
            {line 2: a backslash that does not end the line}
        11 character.lib "library (x) \{\n  a : 1;\n  b : %;\n\}\n"
            {line 3: unexpected character '%'}
        12 comma.lib "library (x) \{\n  b (1, );\n\}\n"
            {line 2: unparsed: ',' before ')' in 'b'}
        13 paren.lib "library (x) \{\n  b (1, 2"
            {line 2: unparsed: 'b (' is never closed}
        14 colon.lib "library (x) \{\n  : 1;\n\}\n"
            {line 2: unparsed: a statement cannot start with ':'}
        15 neither.lib "library (x) \{\n  b (1) c;\n\}\n"
            {line 2: unparsed: 'b (...)' is followed by neither ';' nor '\{'}
        16 novalue.lib "library (x) \{\n  a : ;\n\}\n"
            {line 2: unparsed: no value after 'a :'}
        17 twocommas.lib "library (x) \{\n  b (1,, 2);\n\}\n"
            {line 2: unparsed: ',' in the arguments of 'b'}
    } {
        test libread-3.$n "a garbled file fails and names the line: $message" -body {
            libread::parse [put $name $text]
        } -returnCodes error -match glob -result "libread: *$name $message"
    }

    cleanupTests
}
namespace delete ::libread_test
