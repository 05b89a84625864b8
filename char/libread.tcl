# libread.tcl: a reader of Liberty files (SERAC architecture, section 6). Plain Tcl; sourced by
# char/verilog.tcl (the Verilog models) and char/datasheet.tcl (the datasheets).
#
#   libread::parse PATH                   -> the statements of a Liberty file (see below)
#   libread::find BODY KIND NAME          -> the statements of BODY of kind KIND and name NAME
#   libread::simple BODY NAME WHERE PATH  -> the value of the one simple attribute NAME, or ""
#   libread::unique_group BODY NAME WHAT PATH -> the one group NAME of BODY, or ""
#   libread::numbers ARGS WHAT PATH LINE  -> the numbers of a complex attribute's arguments
#   libread::table GROUP WHAT PATH KEYS   -> the indices KEYS and the values of a table group
#   libread::at GROUP SLEW LOAD WHAT PATH -> a two-index table group at one of its points
#
# The reader takes what Liberty files hold: groups `name (args) { ... }`, simple attributes
# `name : value ;`, complex attributes `name (args) ;`, quoted strings, /* */ comments and
# backslash-newline continuation. A statement is a list:
#   {group NAME ARGS BODY LINE}   {simple NAME VALUE LINE}   {complex NAME ARGS LINE}
# ARGS is a list of words (quotes removed), BODY a list of statements, LINE the line where the
# statement starts. Anything else (an unbalanced brace, a stray word or semicolon, an unclosed
# string or comment) fails and names the line.
#
# A table group carries its own indices (index_1, and index_2 for a two-index table) and one
# values attribute: one string of index_2 values for each index_1 point, or, with index_1 alone,
# one string of index_1 values. A missing or repeated index or values, an empty index, a count
# of rows or values that does not match the indices, and an index or table value that is not a
# finite number fail. A table is read at a point only where that point is on both of its indices.
#
# Every error starts with "libread:" and names the file, and the line where it can. The procs are
# those of the global namespace ::libread, whatever namespace the file is sourced from.

namespace eval ::libread {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# ---------------------------------------------------------------------------------------------
# Tokens and statements.

# The tokens of TEXT, each {KIND TEXT LINE}; KIND is word, string or one of ( ) { } : ; ,
proc ::libread::tokens {text path} {
    set tokens {}
    set line 1
    set i 0
    set n [string length $text]
    while {$i < $n} {
        set c [string index $text $i]
        if {$c eq "\n"} {
            incr line
            incr i
            continue
        }
        if {[string is space $c]} {
            incr i
            continue
        }
        if {$c eq "\\"} {
            # Continuation: a backslash, blanks, then the end of the line.
            if {[regexp -start $i {\A\\[ \t\r]*\n} $text m]} {
                incr i [string length $m]
                incr line
                continue
            }
            error "libread: $path line $line: a backslash that does not end the line"
        }
        if {$c eq "/" && [string index $text [expr {$i + 1}]] eq "*"} {
            set end [string first "*/" $text [expr {$i + 2}]]
            if {$end < 0} {
                error "libread: $path line $line: a comment that is never closed"
            }
            set body [string range $text $i [expr {$end + 1}]]
            incr line [regexp -all {\n} $body]
            set i [expr {$end + 2}]
            continue
        }
        if {$c eq "\""} {
            set end [string first "\"" $text [expr {$i + 1}]]
            if {$end < 0} {
                error "libread: $path line $line: a string that is never closed"
            }
            set body [string range $text [expr {$i + 1}] [expr {$end - 1}]]
            # A string may run over lines with backslash-newline (values rows do not, but the
            # format allows it).
            regsub -all {\\[ \t\r]*\n} $body {} clean
            if {[string first "\n" $clean] >= 0} {
                error "libread: $path line $line: a string that runs over a line end"
            }
            lappend tokens [list string $clean $line]
            incr line [regexp -all {\n} $body]
            set i [expr {$end + 1}]
            continue
        }
        if {[string first $c "(){}:;,"] >= 0} {
            lappend tokens [list $c $c $line]
            incr i
            continue
        }
        if {[regexp -start $i {\A[A-Za-z0-9_.+\-!&|^*'\[\]<>=$#@~]+} $text m]} {
            lappend tokens [list word $m $line]
            incr i [string length $m]
            continue
        }
        error "libread: $path line $line: unexpected character '$c'"
    }
    return $tokens
}

# Parse the statements of TOKENS from position POS (a variable name in the caller) until a
# closing brace (INNER 1) or the end (INNER 0).
proc ::libread::statements {tokensVar posVar path inner} {
    upvar 1 $tokensVar tokens $posVar pos
    set out {}
    set n [llength $tokens]
    while 1 {
        if {$pos >= $n} {
            if {$inner} {
                set last [lindex $tokens end 2]
                error "libread: $path line $last: unbalanced braces: the file ends inside a group"
            }
            return $out
        }
        lassign [lindex $tokens $pos] kind text line
        if {$kind eq "\}"} {
            if {!$inner} {
                error "libread: $path line $line: unbalanced braces: a '\}' closes no group"
            }
            incr pos
            return $out
        }
        if {$kind ne "word"} {
            error "libread: $path line $line: unparsed: a statement cannot start with '$text'"
        }
        set name $text
        incr pos
        lassign [lindex $tokens $pos] kind text l2
        if {$kind eq ":"} {
            # Simple attribute: name : value ;  (value: one word or one string)
            incr pos
            lassign [lindex $tokens $pos] kind value l3
            if {$kind ne "word" && $kind ne "string"} {
                error "libread: $path line $line: unparsed: no value after '$name :'"
            }
            incr pos
            lassign [lindex $tokens $pos] kind text l4
            if {$kind ne ";"} {
                error "libread: $path line $line: unparsed: '$name : $value' is not ended by ';'"
            }
            incr pos
            lappend out [list simple $name $value $line]
        } elseif {$kind eq "("} {
            incr pos
            set args {}
            set expect arg
            while 1 {
                if {$pos >= $n} {
                    error "libread: $path line $line: unparsed: '$name (' is never closed"
                }
                lassign [lindex $tokens $pos] kind text l3
                incr pos
                if {$kind eq ")"} {
                    if {$expect eq "arg" && [llength $args] > 0} {
                        error "libread: $path line $l3: unparsed: ',' before ')' in '$name'"
                    }
                    break
                }
                if {$expect eq "arg" && ($kind eq "word" || $kind eq "string")} {
                    lappend args $text
                    set expect comma
                } elseif {$expect eq "comma" && $kind eq ","} {
                    set expect arg
                } else {
                    error "libread: $path line $l3: unparsed: '$text' in the arguments of '$name'"
                }
            }
            lassign [lindex $tokens $pos] kind text l4
            if {$kind eq ";"} {
                incr pos
                lappend out [list complex $name $args $line]
            } elseif {$kind eq "\{"} {
                incr pos
                set body [statements tokens pos $path 1]
                lappend out [list group $name $args $body $line]
            } else {
                error "libread: $path line $line: unparsed: '$name (...)' is followed by neither\
                    ';' nor '\{'"
            }
        } else {
            error "libread: $path line $line: unparsed: '$name' is followed by '$text', not ':'\
                or '('"
        }
    }
}

proc ::libread::parse {path} {
    if {![file exists $path]} {
        error "libread: no Liberty file $path"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "libread: $path is not a readable file"
    }
    if {[catch {open $path r} f]} {
        error "libread: cannot read $path: $f"
    }
    set text [read $f]
    close $f
    set tokens [tokens $text $path]
    set pos 0
    return [statements tokens pos $path 0]
}

# ---------------------------------------------------------------------------------------------
# Helpers on parsed statements.

# The statements of BODY of kind KIND and name NAME.
proc ::libread::find {body kind name} {
    set out {}
    foreach s $body {
        if {[lindex $s 0] eq $kind && [lindex $s 1] eq $name} {
            lappend out $s
        }
    }
    return $out
}

# The value of the one simple attribute NAME of BODY; "" when absent; two fail.
proc ::libread::simple {body name where path} {
    set found [find $body simple $name]
    if {[llength $found] > 1} {
        error "libread: $path line [lindex $found 1 3]: $where has '$name' twice"
    }
    if {![llength $found]} {
        return ""
    }
    return [lindex $found 0 2]
}

# The one group NAME of BODY; "" when absent; two fail.
proc ::libread::unique_group {body name what path} {
    set found [find $body group $name]
    if {[llength $found] > 1} {
        error "libread: $path line [lindex $found 1 4]: $what has more than one $name"
    }
    return [lindex $found 0]
}

# The numbers of a complex attribute's arguments: each argument split at commas and blanks.
proc ::libread::numbers {args_ what path line} {
    variable number
    set out {}
    foreach arg $args_ {
        foreach w [split [string map {, " "} $arg] " \t"] {
            if {$w eq ""} {
                continue
            }
            if {![regexp $number $w] || ![string is double -strict $w]
                || [catch {expr {double($w)}} d] || abs($d) > 1.7976931348623157e308} {
                error "libread: $path line $line: $what: '$w' is not a finite number"
            }
            lappend out $w
        }
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# Tables.

# A table group with the indices KEYS ({index_1 index_2} or {index_1}): dict index_1, index_2
# (empty with KEYS {index_1}) and rows (a list of rows, each a list of numbers: one row for each
# index_1 point with two indices, one row of index_1 values with one). An index that KEYS does
# not name fails too: the table would have another shape than the one read.
proc ::libread::table {group what path {keys {index_1 index_2}}} {
    set body [lindex $group 3]
    set line [lindex $group 4]
    set ix [dict create index_1 {} index_2 {}]
    foreach key {index_1 index_2} {
        set found [find $body complex $key]
        if {$key ni $keys} {
            if {[llength $found]} {
                error "libread: $path line $line: $what has an $key, and a table of\
                    [llength $keys] index is read here"
            }
            continue
        }
        if {[llength $found] != 1} {
            error "libread: $path line $line: $what has [expr {[llength $found] ? "more than one" : "no"}]\
                $key (a table must carry its own indices)"
        }
        set vals [numbers [lindex $found 0 2] "$what $key" $path [lindex $found 0 3]]
        if {[llength $vals] == 0} {
            error "libread: $path line $line: $what $key is empty"
        }
        dict set ix $key $vals
    }
    set found [find $body complex values]
    if {[llength $found] != 1} {
        error "libread: $path line $line: $what has [expr {[llength $found] ? "more than one" : "no"}] values"
    }
    set vline [lindex $found 0 3]
    set rows [lindex $found 0 2]
    set n1 [llength [dict get $ix index_1]]
    set n2 [llength [dict get $ix index_2]]
    if {"index_2" ni $keys} {
        # One index: one row of index_1 values.
        set want_rows 1
        set per_row $n1
        set across index_1
    } else {
        set want_rows $n1
        set per_row $n2
        set across index_2
    }
    if {[llength $rows] != $want_rows} {
        error "libread: $path line $vline: $what has [llength $rows] rows of values for\
            [expr {$want_rows == 1 && $across eq "index_1" ? "one index" : "$n1 index_1 points"}]"
    }
    set table {}
    set r 0
    foreach row $rows {
        set vals [numbers [list $row] "$what values" $path $vline]
        if {[llength $vals] != $per_row} {
            error "libread: $path line $vline: $what row [expr {$r + 1}] has [llength $vals]\
                values for $per_row $across points"
        }
        lappend table $vals
        incr r
    }
    return [dict create index_1 [dict get $ix index_1] index_2 [dict get $ix index_2] rows $table]
}

# A two-index table group (cell_rise, cell_fall, ...) at the point SLEW (ns, on index_1) and LOAD
# (pF, on index_2), each of which must be a point of the table's own index (within 1e-9): dict
# slew, load, value, i, j (the point, from 0), n1, n2 (the point counts).
proc ::libread::at {group slew load what path} {
    set line [lindex $group 4]
    set t [table $group $what $path {index_1 index_2}]
    set pos {}
    foreach key {index_1 index_2} want [list $slew $load] {
        set k -1
        set i 0
        foreach v [dict get $t $key] {
            if {abs($v - $want) <= 1e-9} { set k $i; break }
            incr i
        }
        if {$k < 0} {
            error "libread: $path line $line: $what $key has no point $want\
                ([join [dict get $t $key] {, }])"
        }
        lappend pos $k
    }
    lassign $pos i j
    return [dict create slew [lindex [dict get $t index_1] $i] load [lindex [dict get $t index_2] $j] \
        value [lindex [dict get $t rows] $i $j] i $i j $j \
        n1 [llength [dict get $t index_1]] n2 [llength [dict get $t index_2]]]
}
