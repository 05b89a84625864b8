# verilog.tcl: a Verilog model of one cell, written from the cell's Liberty file (SERAC
# architecture, section 6). Plain Tcl; char/write_verilog.tcl sources it under Magic, the unit
# tests under tclsh.
#
#   verilog::parse PATH              -> the statements of a Liberty file (see below)
#   verilog::write LIB CELL OUT      -> OUT; the model of cell CELL of the Liberty file LIB
#
# The reader takes what Liberty files hold: groups `name (args) { ... }`, simple attributes
# `name : value ;`, complex attributes `name (args) ;`, quoted strings, /* */ comments and
# backslash-newline continuation. A statement is a list:
#   {group NAME ARGS BODY LINE}   {simple NAME VALUE LINE}   {complex NAME ARGS LINE}
# ARGS is a list of words (quotes removed), BODY a list of statements, LINE the line where the
# statement starts. Anything else (an unbalanced brace, a stray word or semicolon, an unclosed
# string or comment) fails and names the line.
#
# The model follows the kit's sg13g2_stdcell.v (module sg13g2_inv_1): `timescale, `celldefine,
# the ports with outputs first, then inputs, a function and a specify block. The function is a
# continuous assignment translated from the Liberty function, which may hold only pin names
# (inputs of the cell), ! & | ^ and parentheses. Liberty binds ! first, then ^, then &, then |
# (Liberty Reference Manual, pin group, function attribute), Verilog binds & before ^, so every
# binary operation is written in parentheses. The specify block has one path per timing arc,
# (A => Y) = (rise, fall), with rise = cell_rise and fall = cell_fall read at the middle point
# of the table's own index_1 (input slew) and index_2 (load): the 4th of 7 points on the kit's
# grid, 0.3294 ns and 0.0648 pF. Every cell_rise and cell_fall of the cell must have the same
# middle point, which the header states. Delays are in ns; `timescale 1ns/1ps rounds them to
# 1 ps.
#
# Every error starts with "verilog:". A missing file, garbled Liberty, no cell CELL (or two), a
# cell with no timing arc, an output without function, a pin that is neither input nor output,
# a timing type other than combinational, an arc without cell_rise or cell_fall, a table without
# index_1 or index_2, a table whose point count does not match its indices, an even number of
# index points, an index or table value that is not a finite number, a cell_rise or cell_fall
# not above zero at the middle point, a timing group with a `when' (state-dependent paths are not
# written), a cell with ff, latch, statetable, bus or bundle groups, and a function with any other
# character or a name that is not an input all fail. OUT is deleted first and written only when
# all is read, so a failed call leaves no OUT.

namespace eval verilog {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable name {^[A-Za-z_][A-Za-z0-9_]*$}
}

# ---------------------------------------------------------------------------------------------
# The reader.

# The tokens of TEXT, each {KIND TEXT LINE}; KIND is word, string or one of ( ) { } : ; ,
proc verilog::tokens {text path} {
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
            error "verilog: $path line $line: a backslash that does not end the line"
        }
        if {$c eq "/" && [string index $text [expr {$i + 1}]] eq "*"} {
            set end [string first "*/" $text [expr {$i + 2}]]
            if {$end < 0} {
                error "verilog: $path line $line: a comment that is never closed"
            }
            set body [string range $text $i [expr {$end + 1}]]
            incr line [regexp -all {\n} $body]
            set i [expr {$end + 2}]
            continue
        }
        if {$c eq "\""} {
            set end [string first "\"" $text [expr {$i + 1}]]
            if {$end < 0} {
                error "verilog: $path line $line: a string that is never closed"
            }
            set body [string range $text [expr {$i + 1}] [expr {$end - 1}]]
            # A string may run over lines with backslash-newline (values rows do not, but the
            # format allows it).
            regsub -all {\\[ \t\r]*\n} $body {} clean
            if {[string first "\n" $clean] >= 0} {
                error "verilog: $path line $line: a string that runs over a line end"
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
        error "verilog: $path line $line: unexpected character '$c'"
    }
    return $tokens
}

# Parse the statements of TOKENS from position POS (a variable name in the caller) until a
# closing brace (INNER 1) or the end (INNER 0).
proc verilog::statements {tokensVar posVar path inner} {
    upvar 1 $tokensVar tokens $posVar pos
    set out {}
    set n [llength $tokens]
    while 1 {
        if {$pos >= $n} {
            if {$inner} {
                set last [lindex $tokens end 2]
                error "verilog: $path line $last: unbalanced braces: the file ends inside a group"
            }
            return $out
        }
        lassign [lindex $tokens $pos] kind text line
        if {$kind eq "\}"} {
            if {!$inner} {
                error "verilog: $path line $line: unbalanced braces: a '\}' closes no group"
            }
            incr pos
            return $out
        }
        if {$kind ne "word"} {
            error "verilog: $path line $line: unparsed: a statement cannot start with '$text'"
        }
        set name $text
        incr pos
        lassign [lindex $tokens $pos] kind text l2
        if {$kind eq ":"} {
            # Simple attribute: name : value ;  (value: one word or one string)
            incr pos
            lassign [lindex $tokens $pos] kind value l3
            if {$kind ne "word" && $kind ne "string"} {
                error "verilog: $path line $line: unparsed: no value after '$name :'"
            }
            incr pos
            lassign [lindex $tokens $pos] kind text l4
            if {$kind ne ";"} {
                error "verilog: $path line $line: unparsed: '$name : $value' is not ended by ';'"
            }
            incr pos
            lappend out [list simple $name $value $line]
        } elseif {$kind eq "("} {
            incr pos
            set args {}
            set expect arg
            while 1 {
                if {$pos >= $n} {
                    error "verilog: $path line $line: unparsed: '$name (' is never closed"
                }
                lassign [lindex $tokens $pos] kind text l3
                incr pos
                if {$kind eq ")"} {
                    if {$expect eq "arg" && [llength $args] > 0} {
                        error "verilog: $path line $l3: unparsed: ',' before ')' in '$name'"
                    }
                    break
                }
                if {$expect eq "arg" && ($kind eq "word" || $kind eq "string")} {
                    lappend args $text
                    set expect comma
                } elseif {$expect eq "comma" && $kind eq ","} {
                    set expect arg
                } else {
                    error "verilog: $path line $l3: unparsed: '$text' in the arguments of '$name'"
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
                error "verilog: $path line $line: unparsed: '$name (...)' is followed by neither\
                    ';' nor '\{'"
            }
        } else {
            error "verilog: $path line $line: unparsed: '$name' is followed by '$text', not ':'\
                or '('"
        }
    }
}

proc verilog::parse {path} {
    if {![file exists $path]} {
        error "verilog: no Liberty file $path"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "verilog: $path is not a readable file"
    }
    if {[catch {open $path r} f]} {
        error "verilog: cannot read $path: $f"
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
proc verilog::find {body kind name} {
    set out {}
    foreach s $body {
        if {[lindex $s 0] eq $kind && [lindex $s 1] eq $name} {
            lappend out $s
        }
    }
    return $out
}

# The value of the one simple attribute NAME of BODY; "" when absent; two fail.
proc verilog::simple {body name where path} {
    set found [find $body simple $name]
    if {[llength $found] > 1} {
        error "verilog: $path line [lindex $found 1 3]: $where has '$name' twice"
    }
    if {![llength $found]} {
        return ""
    }
    return [lindex $found 0 2]
}

# The numbers of a complex attribute's arguments: each argument split at commas and blanks.
proc verilog::numbers {args_ what path line} {
    variable number
    set out {}
    foreach arg $args_ {
        foreach w [split [string map {, " "} $arg] " \t"] {
            if {$w eq ""} {
                continue
            }
            if {![regexp $number $w] || ![string is double -strict $w]
                || [catch {expr {double($w)}} d] || abs($d) > 1.7976931348623157e308} {
                error "verilog: $path line $line: $what: '$w' is not a finite number"
            }
            lappend out $w
        }
    }
    return $out
}

# A table group (cell_rise or cell_fall): index_1, index_2, values; returns a dict
# slew, load (the middle index values), value (the middle value), i, j, n1, n2.
proc verilog::middle {group what path} {
    set body [lindex $group 3]
    set line [lindex $group 4]
    set ix {}
    foreach key {index_1 index_2} {
        set found [find $body complex $key]
        if {[llength $found] != 1} {
            error "verilog: $path line $line: $what has [expr {[llength $found] ? "more than one" : "no"}]\
                $key (a table must carry its own indices)"
        }
        set vals [numbers [lindex $found 0 2] "$what $key" $path [lindex $found 0 3]]
        if {[llength $vals] == 0} {
            error "verilog: $path line $line: $what $key is empty"
        }
        if {[llength $vals] % 2 == 0} {
            error "verilog: $path line $line: $what $key has [llength $vals] points, an even\
                number, so no middle point"
        }
        dict set ix $key $vals
    }
    set found [find $body complex values]
    if {[llength $found] != 1} {
        error "verilog: $path line $line: $what has [expr {[llength $found] ? "more than one" : "no"}] values"
    }
    set vline [lindex $found 0 3]
    set rows [lindex $found 0 2]
    set n1 [llength [dict get $ix index_1]]
    set n2 [llength [dict get $ix index_2]]
    if {[llength $rows] != $n1} {
        error "verilog: $path line $vline: $what has [llength $rows] rows of values for $n1\
            index_1 points"
    }
    set table {}
    set r 0
    foreach row $rows {
        set vals [numbers [list $row] "$what values" $path $vline]
        if {[llength $vals] != $n2} {
            error "verilog: $path line $vline: $what row [expr {$r + 1}] has [llength $vals]\
                values for $n2 index_2 points"
        }
        lappend table $vals
        incr r
    }
    set i [expr {($n1 - 1) / 2}]
    set j [expr {($n2 - 1) / 2}]
    set value [lindex $table $i $j]
    if {$value <= 0} {
        error "verilog: $path line $vline: $what at the middle point is $value, not above zero"
    }
    return [dict create slew [lindex [dict get $ix index_1] $i] load [lindex [dict get $ix index_2] $j] \
        value $value i $i j $j n1 $n1 n2 $n2]
}

# ---------------------------------------------------------------------------------------------
# The function: Liberty -> Verilog.

proc verilog::fn_tokens {function} {
    set out {}
    set s $function
    while {[string length [string trim $s]]} {
        set s [string trimleft $s " "]
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $s -> tok s]} {
            lappend out [list name $tok]
        } elseif {[string first [string index $s 0] "!&|^()"] >= 0} {
            lappend out [list op [string index $s 0]]
            set s [string range $s 1 end]
        } else {
            error "verilog: function '$function': '[string index $s 0]' is not a pin name or\
                one of ! & | ^ ( )"
        }
    }
    return $out
}

# Recursive descent with Liberty's binding: | lowest, then &, then ^, then !.
proc verilog::fn_parse {function inputs} {
    set toks [fn_tokens $function]
    if {![llength $toks]} {
        error "verilog: the function is empty"
    }
    set pos 0
    set tree [fn_or toks pos $function $inputs]
    if {$pos < [llength $toks]} {
        error "verilog: function '$function': unexpected '[lindex $toks $pos 1]'"
    }
    return $tree
}

proc verilog::fn_binary {tv pv function inputs op next} {
    upvar 1 $tv toks $pv pos
    set left [$next toks pos $function $inputs]
    while {$pos < [llength $toks] && [lindex $toks $pos] eq [list op $op]} {
        incr pos
        set right [$next toks pos $function $inputs]
        set left "($left $op $right)"
    }
    return $left
}

proc verilog::fn_or {tv pv function inputs} {
    upvar 1 $tv toks $pv pos
    return [fn_binary toks pos $function $inputs | fn_and]
}

proc verilog::fn_and {tv pv function inputs} {
    upvar 1 $tv toks $pv pos
    return [fn_binary toks pos $function $inputs & fn_xor]
}

proc verilog::fn_xor {tv pv function inputs} {
    upvar 1 $tv toks $pv pos
    return [fn_binary toks pos $function $inputs ^ fn_not]
}

proc verilog::fn_not {tv pv function inputs} {
    upvar 1 $tv toks $pv pos
    if {$pos >= [llength $toks]} {
        error "verilog: function '$function' ends where an operand is due"
    }
    lassign [lindex $toks $pos] kind tok
    incr pos
    if {$kind eq "name"} {
        if {$tok ni $inputs} {
            error "verilog: function '$function' names '$tok', which is not an input of the cell"
        }
        return $tok
    }
    if {$tok eq "!"} {
        return "~[fn_not toks pos $function $inputs]"
    }
    if {$tok eq "("} {
        set inner [fn_or toks pos $function $inputs]
        if {$pos >= [llength $toks] || [lindex $toks $pos] ne {op )}} {
            error "verilog: function '$function': a '(' is never closed"
        }
        incr pos
        return $inner
    }
    error "verilog: function '$function': '$tok' where an operand is due"
}

# ---------------------------------------------------------------------------------------------
# The writer.

proc verilog::unique_group {body name what path} {
    set found [find $body group $name]
    if {[llength $found] > 1} {
        error "verilog: $path line [lindex $found 1 4]: $what has more than one $name"
    }
    return [lindex $found 0]
}

# Read cell CELL of the Liberty file LIB: dict library, pins (list of {name direction}),
# functions (dict output -> Verilog expression, Liberty text), paths (list of dicts).
proc verilog::read_cell {lib cell} {
    set top [parse $lib]
    set libs [find $top group library]
    if {[llength $libs] != 1 || [llength $top] != 1} {
        error "verilog: $lib holds [llength $top] statements at the top, not one library group"
    }
    set library [lindex $libs 0 2 0]
    set cells {}
    foreach g [find [lindex $libs 0 3] group cell] {
        if {[lindex $g 2 0] eq $cell} {
            lappend cells $g
        }
    }
    if {![llength $cells]} {
        error "verilog: $lib has no cell $cell"
    }
    if {[llength $cells] > 1} {
        error "verilog: $lib has cell $cell twice"
    }
    set body [lindex $cells 0 3]
    foreach kind {ff latch ff_bank latch_bank statetable bus bundle} {
        if {[llength [find $body group $kind]]} {
            error "verilog: $lib: cell $cell has a $kind group; only combinational cells are written"
        }
    }
    set pins {}
    set inputs {}
    set outputs {}
    foreach p [find $body group pin] {
        set pname [lindex $p 2 0]
        if {[llength [lindex $p 2]] != 1 || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pname]} {
            error "verilog: $lib line [lindex $p 4]: pin ([lindex $p 2]) is not one plain name"
        }
        if {$pname in $inputs || $pname in $outputs} {
            error "verilog: $lib line [lindex $p 4]: pin $pname is given twice"
        }
        set dir [simple [lindex $p 3] direction "pin $pname" $lib]
        switch -- $dir {
            input { lappend inputs $pname }
            output { lappend outputs $pname }
            default {
                error "verilog: $lib line [lindex $p 4]: pin $pname has direction '$dir', not\
                    input or output"
            }
        }
        dict set pins $pname $p
    }
    if {![llength $outputs]} {
        error "verilog: $lib: cell $cell has no output pin"
    }
    set functions {}
    set paths {}
    foreach out $outputs {
        set p [dict get $pins $out]
        set function [simple [lindex $p 3] function "pin $out" $lib]
        if {$function eq ""} {
            error "verilog: $lib line [lindex $p 4]: output $out has no function"
        }
        dict set functions $out [list [fn_parse $function $inputs] $function]
        foreach t [find [lindex $p 3] group timing] {
            set tb [lindex $t 3]
            set tl [lindex $t 4]
            set related [simple $tb related_pin "timing of $out" $lib]
            if {$related ni $inputs} {
                error "verilog: $lib line $tl: timing of $out: related_pin '$related' is not an\
                    input of $cell"
            }
            set type [simple $tb timing_type "timing of $out" $lib]
            if {$type ne "" && $type ne "combinational"} {
                error "verilog: $lib line $tl: timing of $out from $related: timing_type '$type'\
                    is not combinational"
            }
            if {[llength [find $tb simple when]]} {
                error "verilog: $lib line $tl: timing of $out from $related has a 'when';\
                    state-dependent paths are not written"
            }
            set sense [simple $tb timing_sense "timing of $out" $lib]
            set d [dict create from $related to $out sense $sense line $tl]
            foreach key {cell_rise cell_fall} {
                set g [unique_group $tb $key "timing of $out from $related" $lib]
                if {$g eq ""} {
                    error "verilog: $lib line $tl: timing of $out from $related has no $key"
                }
                dict set d $key [middle $g "$key of $related -> $out" $lib]
            }
            lappend paths $d
        }
    }
    if {![llength $paths]} {
        error "verilog: $lib: cell $cell has no timing arc"
    }
    # One stated point for the whole cell.
    set first [dict get [lindex $paths 0] cell_rise]
    foreach d $paths {
        foreach key {cell_rise cell_fall} {
            set m [dict get $d $key]
            if {[dict get $m slew] != [dict get $first slew]
                || [dict get $m load] != [dict get $first load]} {
                error "verilog: $lib line [dict get $d line]: $key of [dict get $d from] ->\
                    [dict get $d to] has its middle point at [dict get $m slew] ns,\
                    [dict get $m load] pF, not at [dict get $first slew] ns,\
                    [dict get $first load] pF as the first table"
            }
        }
    }
    set ordered {}
    foreach pin [concat $outputs $inputs] {
        lappend ordered [list $pin [expr {$pin in $outputs ? "output" : "input"}]]
    }
    return [dict create library $library pins $ordered functions $functions paths $paths \
        point $first]
}

proc verilog::write {lib cell out} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        error "verilog: cell name '$cell' is not a plain name"
    }
    file delete -force $out
    set d [read_cell $lib $cell]
    set point [dict get $d point]
    set outputs {}
    set inputs {}
    foreach p [dict get $d pins] {
        lassign $p pin dir
        if {$dir eq "output"} { lappend outputs $pin } else { lappend inputs $pin }
    }
    set o {}
    lappend o "// $cell: Verilog model generated by char/write_verilog.tcl from the Liberty file\
        [file tail $lib] (library [dict get $d library]); do not edit."
    lappend o "// Path delays (ns): cell_rise and cell_fall at the middle point of each table, input\
        slew [dict get $point slew] ns"
    lappend o "// (index_1, point [expr {[dict get $point i] + 1}] of [dict get $point n1]) and load\
        [dict get $point load] pF (index_2, point [expr {[dict get $point j] + 1}] of\
        [dict get $point n2])."
    lappend o "`timescale 1ns/1ps"
    lappend o "`celldefine"
    lappend o "module $cell ([join [concat $outputs $inputs] {, }]);"
    lappend o ""
    foreach pin $outputs {
        lappend o "\toutput $pin;"
    }
    if {[llength $inputs]} {
        lappend o "\tinput [join $inputs {, }];"
    }
    lappend o ""
    lappend o "\t// Function"
    foreach pin $outputs {
        lassign [dict get $d functions $pin] expr function
        lappend o "\tassign $pin = $expr; // Liberty: $function"
    }
    lappend o ""
    lappend o "\t// Timing"
    lappend o "\tspecify"
    foreach p [dict get $d paths] {
        set rise [format %.6g [dict get $p cell_rise value]]
        set fall [format %.6g [dict get $p cell_fall value]]
        set sense [dict get $p sense]
        lappend o "\t\t([dict get $p from] => [dict get $p to]) = ($rise, $fall);\
            // [expr {$sense eq "" ? "no timing_sense" : $sense}]"
    }
    lappend o "\tendspecify"
    lappend o ""
    lappend o "endmodule"
    lappend o "`endcelldefine"
    if {[catch {open $out w} f]} {
        error "verilog: cannot write $out: $f"
    }
    try {
        fconfigure $f -translation lf -encoding ascii
        puts $f [join $o \n]
    } finally {
        close $f
    }
    return $out
}
