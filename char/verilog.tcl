# verilog.tcl: a Verilog model of one cell, written from the cell's Liberty file (SERAC
# architecture, section 6). Plain Tcl; char/write_verilog.tcl sources it under Magic, the unit
# tests under tclsh. The Liberty file is read by char/libread.tcl (namespace libread), whose
# header states the grammar it takes.
#
#   verilog::write LIB CELL OUT      -> OUT; the model of cell CELL of the Liberty file LIB
#   verilog::read_cell LIB CELL      -> what the model is written from (a dict)
#
# Three kinds of cell are written: combinational cells (three-state outputs among them), cells of
# exactly one ff group, and cells of exactly one latch group, either a set-reset latch (clear and
# preset, no enable) or a gated latch (enable and data_in, no clear or preset).
#
# The combinational model follows the kit's sg13g2_stdcell.v (module sg13g2_inv_1): `timescale,
# `celldefine, the ports with outputs first, then inputs, a function and a specify block. The
# function is a continuous assignment translated from the Liberty function, which may hold only
# pin names (inputs of the cell), ! & | ^ and parentheses. Liberty binds ! first, then ^, then &,
# then | (Liberty Reference Manual, pin group, function attribute), Verilog binds & before ^, so
# every binary operation is written in parentheses; !!X is written X. The specify block has one
# path per timing arc, (A => Y) = (rise, fall), with rise = cell_rise and fall = cell_fall read at
# the library's stated point (setup::stated; SERAC architecture, section 6): input slew 0.3294 ns,
# a point of every table's own index_1, and load 0.0234 pF, a point of every output's own index_2,
# whatever its end. The outputs of one cell may have load indices of their own; the stated point
# is on each of them, and the header states it. A table that lacks it fails. Delays are in ns;
# `timescale 1ns/1ps rounds them to 1 ps. Every delay written is a value of its table, as
# signoff's liberty check wants.
#
# A three-state output (a pin with three_state, the condition under which it floats) is written
# assign Z = OE ? A : 1'bz; for three_state "!OE" (a negated pin), and assign Z = C ? 1'bz : F;
# for any other three_state C. Its arcs: combinational from the pins that three_state does not
# name, and from each pin that it names one three_state_enable and one three_state_disable, each
# with cell_rise and cell_fall. They make one path in the six-delay form of IEEE 1364,
# (OE => Z) = (01, 10, 0z, z1, 1z, z0): z1 and z0 are the enable's cell_rise and cell_fall (Z
# leaves z for 1 or 0), 01 and 10 the same two; 0z is the disable's cell_rise and 1z its
# cell_fall. A disable's cell_rise stands for the output leaving 0 for z and its cell_fall for it
# leaving 1: so OpenSTA's Liberty reader builds the arcs (LibertyBuilder, makeTristateDisableArcs:
# cell_rise 0Z, cell_fall 1Z); the kit's sg13g2_stdcell.v gives sg13g2_ebufn_2 zero delays and
# says nothing of it.
#
# The model of a cell with one ff group (ff (IQ, IQN) { clocked_on; next_state; clear; preset })
# is behavioural, in the idiom of a cell model, with the kit's specify forms (module
# sg13g2_dfrbp_1) and no UDP: `reg IQ;` (the ff's first name), one always block on the clock's
# edge and the asserting edge of clear and preset, clear before preset before the clock, and one
# continuous assignment per output (IQ, or ~IQ for IQN); no `initial', so the state is x until a
# clear, a preset or a clock edge sets it. Accepted:
#   - clocked_on: a pin, or !pin for the falling edge; clear and preset (each optional): a pin
#     (active high, asserted on posedge) or !pin (active low, negedge);
#   - next_state: a function as above of the inputs and the ff's two names (IQN is written ~IQ);
#   - outputs whose function is IQ, IQN, !IQ or !IQN;
#   - on the outputs, timing groups rising_edge (clocked_on pin) or falling_edge (!pin) from the
#     clock: (posedge CLK => (Q : <next_state>)) = (cell_rise, cell_fall), with the next_state
#     as data for every output, as the kit's model has D for Q and Q_N; clear and preset from
#     the clear or preset pin: (posedge CLR => (Q : 1'b0)) = (cell_fall, cell_fall) for clear (the
#     output falls: the arc has cell_fall alone), (... => (Q_N : 1'b1)) = (cell_rise, cell_rise)
#     for preset. Each output has one arc from the clock and one from each of clear and preset,
#     and the timing type of the arc from clear or preset is the level the output takes;
#   - on the inputs, timing checks from the constraint groups: recovery_rising with
#     removal_rising (recovery_falling with removal_falling for !pin) of the clear or preset pin
#     against the clock -> $recrem(<releasing edge>, posedge CLK, recovery, removal), from the
#     table of the releasing edge (fall_constraint for a clear on CLR, rise_constraint for one on
#     !CLR); min_pulse_width of a pin against itself -> $width(posedge PIN, ...) from
#     rise_constraint (a high pulse) and $width(negedge PIN, ...) from fall_constraint.
# Delays are read as above, at the stated point. Each constraint table is read at its first
# point, the smallest slew on each index (the tables are 2 x 2 and 1 x 2, with no middle): every
# index must increase, every constraint table must have the same first point on index_1, and every
# two-index one the same on index_2; the header states them. A pulse width must be above zero;
# recovery and removal may take any sign.
#
# The model of a cell with one latch group (latch (IQ, IQN) { clear; preset; clear_preset_var1 })
# follows the Liberty in the same idiom: `reg IQ;`, always @* with the dominant one first
# (clear_preset_var1 L: clear; H: preset), e.g. for clear "RST", preset "!HIT_N", L:
#   always @* begin if (RST) IQ = 1'b0; else if (!HIT_N) IQ = 1'b1; end
# so that IQ = 0 while both are asserted and IQ holds while neither is (x until the first clear or
# preset; no `initial'). clear and preset are as for an ff, at least one of them;
# clear_preset_var1 (L or H) is required with both and refused with one. Outputs IQ, !IQ, and,
# with one of clear and preset only, IQN and !IQN. Arcs: clear and preset as for an ff,
# (negedge HIT_N => (Q : 1'b1)) = (cell_rise, cell_rise); and, with both, the release of the
# dominant one while the other is asserted: a combinational arc from the dominant pin whose when
# is the other's asserted condition, with the one table of the level the output takes
# (when "!HIT_N" from RST: cell_rise alone), written as a state-dependent path
#   if (!HIT_N) (negedge RST => (Q : 1'b1)) = (cell_rise, cell_rise);
# It is the one `when' that is accepted, on a latch cell, and each output must have it. Checks:
# min_pulse_width alone, as for an ff ($width(negedge HIT_N, ...) from fall_constraint, a low pulse;
# $width(posedge RST, ...) from rise_constraint), at the first index point.
#
# The model of a cell with one gated latch group (latch (IQ, IQN) { enable; data_in }), e.g. the
# hit latch's enable "(!HIT_N) | RST", data_in "!RST":
#   always @* begin if (~HIT_N | RST) IQ = ~RST; end
# (x until the enable first holds). A pin of the enable that data_in does not name opens the latch
# on one edge (posedge where the enable rises with it; a pin that opens it on both edges fails),
# and its arc is that edge's type (rising_edge or falling_edge), written as for an ff's clock, with
# (Q : 1'b1) or (Q : 1'b0) when it has cell_rise or cell_fall alone and (Q : <data_in>) with both;
# the pins of data_in have combinational arcs (data through the open latch), with or without a
# when (written if (<when>)), as (P => Q) with both tables or, with one, from the input edge that
# the sense gives: (posedge RST => (Q : 1'b0)) for cell_fall alone and negative_unate. Checks:
# min_pulse_width as above, and setup and hold of a pin of data_in against the closing edge of an
# enable pin (setup_rising and hold_rising where the latch closes on its rising edge), each table
# (rise_constraint: the data's posedge; fall_constraint: its negedge) read at its first point ->
# $setuphold(posedge HIT_N, negedge RST, setup, hold); either may take any sign. gated_paths below
# lists what fails.
#
# Every error of the writer starts with "verilog:", every error of the reader with "libread:".
# A missing file, garbled Liberty, no cell CELL (or two), a cell with no timing arc, an output
# without function, a pin that is neither input nor output, an arc without cell_rise or
# cell_fall, a table without index_1 or index_2, a table whose point count does not match its
# indices, a delay table whose indices lack the stated point, an index or table value that is not
# a finite number, a cell_rise or cell_fall not above zero at the stated point, a timing group
# with a `when' (state-dependent paths and checks are not written, but for a latch's release
# arc), a cell with ff_bank, latch_bank, statetable, bus or bundle groups or with both ff and latch
# groups, and a function with any other character or a name that is not an input all fail. In a combinational
# cell a timing type other than combinational, three_state_enable and three_state_disable fails;
# so do a three_state with any other character or naming anything but an input, an enable or
# disable arc on an output without three_state or from a pin that three_state does not name, a
# combinational arc from a pin that it names, a missing or second enable or disable arc, and
# one without cell_rise or cell_fall.
# In an ff cell these fail too: two ff groups; an ff that does not name two variables, or whose
# names are pins; an ff attribute other than the four above (clear_preset_var1, clocked_on_also,
# ...); a missing clocked_on or next_state; a clocked_on, clear or preset that is not one input
# or its negation, or two of them on one pin; a next_state naming an unknown name; an output
# whose function is not IQ, IQN, !IQ or !IQN; an output arc that is not rising_edge,
# falling_edge, clear or preset, or whose edge, pin or level does not match the ff; a missing or
# second arc from the clock, clear or preset; on the inputs, any other timing type (setup, hold,
# ...), a recovery without removal or the reverse, a missing table of the releasing edge or a
# table of the asserting edge, a min_pulse_width related to another pin or with no table, a second
# timing group of one type on one input, a table other than rise_constraint and fall_constraint
# in a constraint group, an index that does not increase, and constraint tables with different
# first points. In a latch cell these fail too: two latch groups; names as for an ff; an enable
# or data_in with any other attribute; in a set-reset latch any attribute other than clear,
# preset and clear_preset_var1;
# neither clear nor preset; both with no clear_preset_var1, or one other than L and H; a
# clear_preset_var1 with one of them; an IQN output with both; an output arc that is not clear,
# preset or the release arc, whose pin or level does not match, or a clear or preset arc with a
# when; a release arc from the other pin, with another when, or with the other table; a missing
# or second arc of one type from one pin; on the inputs, any timing type but min_pulse_width; a
# three_state on the output of an ff or latch cell. OUT is deleted first and written only when
# all is read, so a failed call leaves no OUT.

namespace eval verilog {
    variable name {^[A-Za-z_][A-Za-z0-9_]*$}
    # The point {slew ns, load pF} at which delays are read; read_cell sets it.
    variable point {}
}
source [file join [file dirname [file normalize [info script]]] libread.tcl]
namespace eval :: [list source [file join [file dirname [file normalize [info script]]] setup.tcl]]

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

# Recursive descent with Liberty's binding: | lowest, then &, then ^, then !. A name is one of
# INPUTS, written as it is, or a key of the dict NAMES (an ff's IQ and IQN), written as its value.
proc verilog::fn_parse {function inputs {names {}}} {
    set toks [fn_tokens $function]
    if {![llength $toks]} {
        error "verilog: the function is empty"
    }
    set pos 0
    set tree [fn_or toks pos $function $inputs $names]
    if {$pos < [llength $toks]} {
        error "verilog: function '$function': unexpected '[lindex $toks $pos 1]'"
    }
    return $tree
}

proc verilog::fn_binary {tv pv function inputs names op next} {
    upvar 1 $tv toks $pv pos
    set left [$next toks pos $function $inputs $names]
    while {$pos < [llength $toks] && [lindex $toks $pos] eq [list op $op]} {
        incr pos
        set right [$next toks pos $function $inputs $names]
        set left "($left $op $right)"
    }
    return $left
}

proc verilog::fn_or {tv pv function inputs names} {
    upvar 1 $tv toks $pv pos
    return [fn_binary toks pos $function $inputs $names | fn_and]
}

proc verilog::fn_and {tv pv function inputs names} {
    upvar 1 $tv toks $pv pos
    return [fn_binary toks pos $function $inputs $names & fn_xor]
}

proc verilog::fn_xor {tv pv function inputs names} {
    upvar 1 $tv toks $pv pos
    return [fn_binary toks pos $function $inputs $names ^ fn_not]
}

proc verilog::fn_not {tv pv function inputs names} {
    upvar 1 $tv toks $pv pos
    variable name
    if {$pos >= [llength $toks]} {
        error "verilog: function '$function' ends where an operand is due"
    }
    lassign [lindex $toks $pos] kind tok
    incr pos
    if {$kind eq "name"} {
        if {$tok in $inputs} {
            return $tok
        }
        if {[dict exists $names $tok]} {
            return [dict get $names $tok]
        }
        if {[dict size $names]} {
            error "verilog: function '$function' names '$tok', which is neither an input of the\
                cell nor [join [dict keys $names] { or }]"
        }
        error "verilog: function '$function' names '$tok', which is not an input of the cell"
    }
    if {$tok eq "!"} {
        set inner [fn_not toks pos $function $inputs $names]
        # !!X is X: an ff's !IQN is written IQ, not ~~IQ.
        if {[string index $inner 0] eq "~" && [regexp $name [string range $inner 1 end]]} {
            return [string range $inner 1 end]
        }
        return "~$inner"
    }
    if {$tok eq "("} {
        set inner [fn_or toks pos $function $inputs $names]
        if {$pos >= [llength $toks] || [lindex $toks $pos] ne {op )}} {
            error "verilog: function '$function': a '(' is never closed"
        }
        incr pos
        return $inner
    }
    error "verilog: function '$function': '$tok' where an operand is due"
}

# EXPR without its outer parentheses when one pair encloses all of it (fn_parse writes every
# binary operation in parentheses): for if (...).
proc verilog::bare {expr} {
    if {[string index $expr 0] ne "(" || [string index $expr end] ne ")"} {
        return $expr
    }
    set depth 0
    set n [string length $expr]
    for {set i 0} {$i < $n} {incr i} {
        set c [string index $expr $i]
        if {$c eq "("} { incr depth } elseif {$c eq ")"} { incr depth -1 }
        if {$depth == 0 && $i < $n - 1} { return $expr }
    }
    return [string range $expr 1 end-1]
}

# ---------------------------------------------------------------------------------------------
# The tables.

# A delay table at the stated point (libread::at), which must be above zero there.
proc verilog::delay {group what path} {
    variable point
    set m [libread::at $group {*}$point $what $path]
    if {[dict get $m value] <= 0} {
        error "verilog: $path line [lindex $group 4]: $what at the stated point is\
            [dict get $m value], not above zero"
    }
    return $m
}

# The first point of a constraint table (one index, or two): dict value, first (the first value
# of each index the table has), line. Each index must increase, so that its first point is its
# smallest slew.
proc verilog::first {group what path} {
    set keys [expr {[llength [libread::find [lindex $group 3] complex index_2]] ? {index_1 index_2}
        : {index_1}}]
    set t [libread::table $group $what $path $keys]
    set first {}
    foreach key $keys {
        set vals [dict get $t $key]
        foreach a [lrange $vals 0 end-1] b [lrange $vals 1 end] {
            if {$b <= $a} {
                error "verilog: $path line [lindex $group 4]: $what $key does not increase ($a,\
                    then $b), so its first point is not its smallest"
            }
        }
        lappend first [lindex $vals 0]
    }
    return [dict create value [lindex [dict get $t rows] 0 0] first $first line [lindex $group 4]]
}

# ---------------------------------------------------------------------------------------------
# The ff group.

# CLOCKED_ON, CLEAR or PRESET of an ff: one input pin or its negation. Returns {PIN EDGE TEXT}:
# EDGE is the edge that clocks (clocked_on) or asserts (clear, preset): posedge for PIN, negedge
# for !PIN; TEXT the Verilog condition that holds while it is asserted.
proc verilog::ff_pin {path line what text inputs {kind ff}} {
    if {![regexp {^\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $text -> bang pin] || $pin ni $inputs} {
        error "verilog: $path line $line: $kind $what '$text' is not one input pin or its negation\
            (!pin)"
    }
    return [list $pin [expr {$bang eq "" ? "posedge" : "negedge"}] \
        [expr {$bang eq "" ? $pin : "!$pin"}]]
}

# The two variables NAMES of an ff or latch group (KIND) at LINE: {IQ IQN}; each a plain name,
# no pin of the cell, and not the same.
proc verilog::storage_names {path line cell kind names pins} {
    variable name
    if {[llength $names] != 2} {
        error "verilog: $path line $line: $kind ([join $names {, }]) does not name two variables"
    }
    lassign $names iq iqn
    foreach n $names {
        if {![regexp $name $n]} {
            error "verilog: $path line $line: $kind variable '$n' is not a plain name"
        }
        if {[dict exists $pins $n]} {
            error "verilog: $path line $line: $kind variable $n is also a pin of $cell"
        }
    }
    if {$iq eq $iqn} {
        error "verilog: $path line $line: $kind ($iq, $iqn) names one variable twice"
    }
    return $names
}

# The ff group FF of cell CELL: dict iq iqn clock next {VERILOG LIBERTY} clear preset (each
# {PIN EDGE TEXT} or "").
proc verilog::read_ff {path cell ffs pins} {
    if {[llength $ffs] > 1} {
        error "verilog: $path line [lindex $ffs 1 4]: cell $cell has [llength $ffs] ff groups; a\
            model is written for one"
    }
    lassign [lindex $ffs 0] - - names body line
    lassign [storage_names $path $line $cell ff $names $pins] iq iqn
    set what "ff ($iq, $iqn)"
    foreach s $body {
        lassign $s kind key
        if {$kind ne "simple" || $key ni {clocked_on next_state clear preset}} {
            error "verilog: $path line [lindex $s end]: $what has '$key', which is not written; an\
                ff is written from clocked_on, next_state, clear and preset"
        }
    }
    set inputs {}
    dict for {pin p} $pins {
        if {[lindex $p 0] eq "input"} {
            lappend inputs $pin
        }
    }
    set d [dict create iq $iq iqn $iqn clear {} preset {}]
    foreach key {clocked_on next_state} {
        if {[libread::simple $body $key $what $path] eq ""} {
            error "verilog: $path line $line: $what has no $key"
        }
    }
    dict set d clock [ff_pin $path $line clocked_on [libread::simple $body clocked_on $what $path] \
        $inputs]
    set next [libread::simple $body next_state $what $path]
    if {[catch {fn_parse $next $inputs [dict create $iq $iq $iqn "~$iq"]} v]} {
        error "verilog: $path line $line: next_state of $what: [regsub {^verilog: } $v {}]"
    }
    dict set d next [list $v $next]
    set used [list [lindex [dict get $d clock] 0] clocked_on]
    foreach key {clear preset} {
        set text [libread::simple $body $key $what $path]
        if {$text eq ""} {
            continue
        }
        set p [ff_pin $path $line $key $text $inputs]
        if {[dict exists $used [lindex $p 0]]} {
            error "verilog: $path line $line: $what has [lindex $p 0] as $key and as\
                [dict get $used [lindex $p 0]]"
        }
        dict set used [lindex $p 0] $key
        dict set d $key $p
    }
    return $d
}

# clear or preset: what PIN is to the ff FF (read_ff); "" when it is neither.
proc verilog::ff_role {ff pin} {
    foreach key {clear preset} {
        if {[llength [dict get $ff $key]] && [lindex [dict get $ff $key] 0] eq $pin} {
            return $key
        }
    }
    return ""
}

# The function of output OUT of an ff cell: 0 for IQ or !IQN, 1 for IQN or !IQ.
proc verilog::ff_output {path line out function ff {kind ff}} {
    set iq [dict get $ff iq]
    set iqn [dict get $ff iqn]
    set bad "verilog: $path line $line: output $out has function '$function'; an output of\
        [expr {$kind eq "ff" ? "an ff" : "a $kind"}] cell is written for $iq, $iqn, !$iq or !$iqn"
    if {[catch {fn_parse $function {} [dict create $iq $iq $iqn "~$iq"]} v]} {
        error $bad
    }
    if {$v eq $iq} {
        return 0
    }
    if {$v eq "~$iq"} {
        return 1
    }
    error $bad
}

# The rise_constraint and fall_constraint tables of the timing group body TB (AT names it; LINE
# is its line): {key edge group first ...} for each that it has, edge posedge for the rise and
# negedge for the fall, first its first point (verilog::first). It fails when TB has neither.
proc verilog::constraint_tables {tb at path line} {
    set out {}
    foreach key {rise_constraint fall_constraint} edge {posedge negedge} {
        set g [libread::unique_group $tb $key $at $path]
        if {$g eq ""} {
            continue
        }
        lappend out $key $edge $g [first $g "$key of $at" $path]
    }
    if {![llength $out]} {
        error "verilog: $path line $line: $at has neither rise_constraint nor fall_constraint"
    }
    return $out
}

# The head of one timing group T (a libread group) of output OUT: its related pin, which must be an
# input of CELL, its timing_type, when and timing_sense. Returns {body line related type when at d},
# d the path's dict {from to type line sense} that the callers complete.
proc verilog::arc_head {path cell out t pins} {
    set tb [lindex $t 3]
    set tl [lindex $t 4]
    set related [libread::simple $tb related_pin "timing of $out" $path]
    if {![dict exists $pins $related] || [lindex [dict get $pins $related] 0] ne "input"} {
        error "verilog: $path line $tl: timing of $out: related_pin '$related' is not an\
            input of $cell"
    }
    set type [libread::simple $tb timing_type "timing of $out" $path]
    set when [libread::simple $tb when "timing of $out" $path]
    set sense [libread::simple $tb timing_sense "timing of $out" $path]
    set d [dict create from $related to $out type $type line $tl sense $sense]
    return [list $tb $tl $related $type $when "timing of $out from $related" $d]
}

# The arcs to the outputs of an ff cell: a list of path dicts from, to, type, sense, edge, data
# (Verilog), line, and cell_rise and cell_fall (verilog::delay; one of them for clear and preset).
proc verilog::ff_paths {path cell ff outputs pins functions} {
    lassign [dict get $ff clock] clock cedge
    set wanted [expr {$cedge eq "posedge" ? "rising_edge" : "falling_edge"}]
    set paths {}
    foreach out $outputs {
        set p [dict get $pins $out]
        set inverted [lindex [dict get $functions $out] 2]
        set from {}
        foreach t [libread::find [lindex $p 1] group timing] {
            lassign [arc_head $path $cell $out $t $pins] tb tl related type when at d
            if {[llength [libread::find $tb simple when]]} {
                error "verilog: $path line $tl: timing of $out from $related has a 'when';\
                    state-dependent paths are not written"
            }
            switch -- $type {
                rising_edge - falling_edge {
                    if {$related ne $clock} {
                        error "verilog: $path line $tl: $at: timing_type $type, and the ff is\
                            clocked on $clock"
                    }
                    if {$type ne $wanted} {
                        error "verilog: $path line $tl: $at: timing_type $type, and the ff is\
                            clocked on the [expr {$cedge eq "posedge" ? "rising" : "falling"}]\
                            edge of $clock (clocked_on '[lindex [dict get $ff clock] 2]')"
                    }
                    dict set d edge $cedge
                    dict set d data [lindex [dict get $ff next] 0]
                    set keys {cell_rise cell_fall}
                }
                clear - preset {
                    set role [ff_role $ff $related]
                    if {$role eq ""} {
                        error "verilog: $path line $tl: $at: timing_type $type, and $related is\
                            neither clear nor preset of the ff"
                    }
                    # The level the output takes while RELATED asserts: IQ is 0 under clear, 1
                    # under preset; an inverted output takes the other.
                    set level [expr {($role eq "preset") ^ $inverted}]
                    set right [expr {$level ? "preset" : "clear"}]
                    if {$type ne $right} {
                        error "verilog: $path line $tl: $at: timing_type $type, and $related\
                            ($role of the ff) sets $out to $level, which is Liberty's $right"
                    }
                    dict set d edge [lindex [dict get $ff $role] 1]
                    dict set d data "1'b$level"
                    set keys [expr {$level ? "cell_rise" : "cell_fall"}]
                    set other [expr {$level ? "cell_fall" : "cell_rise"}]
                    if {[llength [libread::find $tb group $other]]} {
                        error "verilog: $path line $tl: $at: a $type arc has $keys alone ($out\
                            goes to $level), not $other"
                    }
                }
                default {
                    error "verilog: $path line $tl: $at: timing_type '$type' is not written for\
                        an ff cell (rising_edge, falling_edge, clear, preset)"
                }
            }
            if {[dict exists $from $related]} {
                error "verilog: $path line $tl: $out has a second arc from $related"
            }
            dict set from $related $type
            foreach key $keys {
                set g [libread::unique_group $tb $key $at $path]
                if {$g eq ""} {
                    error "verilog: $path line $tl: $at has no $key"
                }
                dict set d $key [delay $g "$key of $related -> $out" $path]
            }
            lappend paths $d
        }
        foreach {key what} [list clock clocked_on clear clear preset preset] {
            set pin [lindex [dict get $ff $key] 0]
            if {$pin ne "" && ![dict exists $from $pin]} {
                error "verilog: $path line [lindex $p 2]: output $out has no arc from $pin\
                    ($what of the ff)"
            }
        }
    }
    return $paths
}

# ---------------------------------------------------------------------------------------------
# The latch group (an SR latch: clear and preset, no enable).

# The latch group of cell CELL (LATCHES: the cell's latch groups, one): dict kind latch, iq iqn,
# clear and preset (each {PIN EDGE TEXT} or "", as ff_pin), var1 (clear_preset_var1: L, H or "").
proc verilog::read_latch {path cell latches pins} {
    if {[llength $latches] > 1} {
        error "verilog: $path line [lindex $latches 1 4]: cell $cell has [llength $latches] latch\
            groups; a model is written for one"
    }
    lassign [lindex $latches 0] - - names body line
    lassign [storage_names $path $line $cell latch $names $pins] iq iqn
    set what "latch ($iq, $iqn)"
    foreach s $body {
        if {[lindex $s 0] eq "simple" && [lindex $s 1] in {enable data_in}} {
            return [read_gated $path $cell $iq $iqn $body $line $pins]
        }
    }
    foreach s $body {
        lassign $s kind key
        if {$kind ne "simple" || $key ni {clear preset clear_preset_var1}} {
            error "verilog: $path line [lindex $s end]: $what has '$key', which is not written; a\
                latch is written from clear, preset and clear_preset_var1"
        }
    }
    set inputs {}
    dict for {pin p} $pins {
        if {[lindex $p 0] eq "input"} {
            lappend inputs $pin
        }
    }
    set d [dict create kind latch iq $iq iqn $iqn clear {} preset {} var1 {}]
    set used {}
    foreach key {clear preset} {
        set text [libread::simple $body $key $what $path]
        if {$text eq ""} {
            continue
        }
        set p [ff_pin $path $line $key $text $inputs latch]
        if {[dict exists $used [lindex $p 0]]} {
            error "verilog: $path line $line: $what has [lindex $p 0] as $key and as\
                [dict get $used [lindex $p 0]]"
        }
        dict set used [lindex $p 0] $key
        dict set d $key $p
    }
    if {![dict size $used]} {
        error "verilog: $path line $line: $what has neither clear nor preset"
    }
    set var1 [libread::simple $body clear_preset_var1 $what $path]
    if {[dict size $used] == 2} {
        if {$var1 eq ""} {
            error "verilog: $path line $line: $what has clear and preset and no clear_preset_var1\
                (the state while both are asserted)"
        }
        if {$var1 ni {L H}} {
            error "verilog: $path line $line: $what has clear_preset_var1 '$var1'; L (clear\
                dominates) and H (preset dominates) are written"
        }
    } elseif {$var1 ne ""} {
        error "verilog: $path line $line: $what has clear_preset_var1 and not both clear and preset"
    }
    dict set d var1 $var1
    return $d
}

# The arcs to the outputs of a latch cell: as ff_paths, from the clear and the preset (timing types
# clear and preset), and, when the latch has both, the release of the dominant one while the other
# is asserted: a combinational arc from the dominant pin whose when is the other's asserted
# condition (clear_preset_var1 L: when "!HIT_N" on the arc from RST), written as a state-dependent
# path, cond (Verilog) and when (Liberty) set. It has cell_rise alone when the output rises then,
# cell_fall alone when it falls.
proc verilog::latch_paths {path cell latch outputs pins functions} {
    set both [expr {[llength [dict get $latch clear]] && [llength [dict get $latch preset]]}]
    set dominant ""
    if {$both} {
        set dominant [expr {[dict get $latch var1] eq "L" ? "clear" : "preset"}]
        set other [expr {$dominant eq "clear" ? "preset" : "clear"}]
    }
    set paths {}
    foreach out $outputs {
        set p [dict get $pins $out]
        set inverted [lindex [dict get $functions $out] 2]
        set from {}
        foreach t [libread::find [lindex $p 1] group timing] {
            lassign [arc_head $path $cell $out $t $pins] tb tl related type when at d
            set role [ff_role $latch $related]
            switch -- $type {
                clear - preset {
                    if {$when ne ""} {
                        error "verilog: $path line $tl: $at: a $type arc has a 'when'; on a latch\
                            cell a when is written only on the combinational arc that releases the\
                            dominant clear or preset while the other is asserted"
                    }
                    if {$role eq ""} {
                        error "verilog: $path line $tl: $at: timing_type $type, and $related is\
                            neither clear nor preset of the latch"
                    }
                    set level [expr {($role eq "preset") ^ $inverted}]
                    set right [expr {$level ? "preset" : "clear"}]
                    if {$type ne $right} {
                        error "verilog: $path line $tl: $at: timing_type $type, and $related\
                            ($role of the latch) sets $out to $level, which is Liberty's $right"
                    }
                    dict set d edge [lindex [dict get $latch $role] 1]
                }
                combinational {
                    if {$when eq ""} {
                        error "verilog: $path line $tl: $at: timing_type combinational without a\
                            'when'; on a latch cell a combinational arc is written only as the\
                            release of the dominant clear or preset while the other is asserted"
                    }
                    if {!$both} {
                        error "verilog: $path line $tl: $at has a 'when', and the latch has not both\
                            clear and preset: no release arc is written"
                    }
                    if {$role ne $dominant} {
                        error "verilog: $path line $tl: $at: a release arc is written from the\
                            dominant $dominant\
                            ([lindex [dict get $latch $dominant] 0], clear_preset_var1\
                            [dict get $latch var1]), not from $related"
                    }
                    set held [dict get $latch $other]
                    set want [fn_parse [lindex $held 2] [list [lindex $held 0]]]
                    if {[catch {fn_parse $when [dict keys $pins]} got] || $got ne $want} {
                        error "verilog: $path line $tl: $at has when '$when'; the release arc is\
                            written for when '[lindex $held 2]', the $other asserted"
                    }
                    # The dominant pin's releasing edge; the output goes where the other puts it.
                    set edge [lindex [dict get $latch $role] 1]
                    dict set d edge [expr {$edge eq "posedge" ? "negedge" : "posedge"}]
                    dict set d cond [lindex $held 2]
                    dict set d when $when
                    set level [expr {($other eq "preset") ^ $inverted}]
                    set role $other
                }
                default {
                    error "verilog: $path line $tl: $at: timing_type '$type' is not written for a\
                        latch cell (clear, preset, combinational with a when)"
                }
            }
            if {[dict exists $from "$related $type"]} {
                error "verilog: $path line $tl: $out has a second $type arc from $related"
            }
            dict set from "$related $type" 1
            dict set d data "1'b$level"
            set key [expr {$level ? "cell_rise" : "cell_fall"}]
            set other_key [expr {$level ? "cell_fall" : "cell_rise"}]
            if {[llength [libread::find $tb group $other_key]]} {
                error "verilog: $path line $tl: $at: a [expr {$type eq "combinational" ? "release" : $type}]\
                    arc has $key alone ($out goes to $level), not $other_key"
            }
            set g [libread::unique_group $tb $key $at $path]
            if {$g eq ""} {
                error "verilog: $path line $tl: $at has no $key"
            }
            dict set d $key [delay $g "$key of $related -> $out" $path]
            lappend paths $d
        }
        foreach role {clear preset} {
            set pin [lindex [dict get $latch $role] 0]
            if {$pin eq ""} {
                continue
            }
            if {![dict exists $from "$pin clear"] && ![dict exists $from "$pin preset"]} {
                error "verilog: $path line [lindex $p 2]: output $out has no arc from $pin ($role of\
                    the latch)"
            }
        }
        if {$both} {
            set pin [lindex [dict get $latch $dominant] 0]
            if {![dict exists $from "$pin combinational"]} {
                error "verilog: $path line [lindex $p 2]: output $out has no release arc from $pin\
                    (combinational, when\
                    '[lindex [dict get $latch $other] 2]')"
            }
        }
    }
    return $paths
}

# ---------------------------------------------------------------------------------------------
# The gated latch (latch (IQ, IQN) { enable; data_in }): IQ takes data_in while enable holds.

# The value (0 or 1) of a Verilog expression of fn_parse (names, ~ & | ^ and parentheses, every
# binary operation in parentheses) with each name at its level in the dict LEVELS.
proc verilog::fn_eval {vexpr levels} {
    set out {}
    foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[~&|^()]|\S} $vexpr] {
        if {[regexp {^[A-Za-z_]} $tok]} {
            if {![dict exists $levels $tok]} {
                error "verilog: '$vexpr': no level for $tok"
            }
            append out [expr {[dict get $levels $tok] ? 1 : 0}]
        } elseif {$tok eq "~"} {
            append out !
        } elseif {[string first $tok "&|^()"] >= 0} {
            append out $tok
        } else {
            error "verilog: '$vexpr': '$tok' is not a name or one of ~ & | ^ ( )"
        }
    }
    return [expr $out]
}

# The pins that a Liberty function TEXT names, in order of first use.
proc verilog::fn_names {text} {
    set out {}
    foreach tok [fn_tokens $text] {
        if {[lindex $tok 0] eq "name" && [lindex $tok 1] ni $out} {
            lappend out [lindex $tok 1]
        }
    }
    return $out
}

# The edge of PIN that opens the latch (makes ENABLE true, VERILOG as fn_parse writes it, over the
# pins NAMES): posedge or negedge. It fails when PIN opens it on both edges (a binate enable) or on
# neither.
proc verilog::opening_edge {path line enable text pin names} {
    set others [lsearch -all -inline -exact -not $names $pin]
    set n [llength $others]
    set up 0
    set down 0
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set levels {}
        for {set i 0} {$i < $n} {incr i} {
            dict set levels [lindex $others $i] [expr {($k >> $i) & 1}]
        }
        set e0 [fn_eval $enable [dict replace $levels $pin 0]]
        set e1 [fn_eval $enable [dict replace $levels $pin 1]]
        if {!$e0 && $e1} { set up 1 }
        if {$e0 && !$e1} { set down 1 }
    }
    if {$up && $down} {
        error "verilog: $path line $line: enable '$text' opens on both edges of $pin; a gated latch\
            is written for an enable that each pin opens on one edge"
    }
    if {!$up && !$down} {
        error "verilog: $path line $line: enable '$text' names $pin, which never opens it"
    }
    return [expr {$up ? "posedge" : "negedge"}]
}

# A gated latch (read_latch, once it finds enable or data_in): dict kind latch gated 1, iq iqn,
# enable and data ({VERILOG LIBERTY} each), dpins (the pins of data_in), gates (dict: each pin of
# the enable that data_in does not name -> the edge that opens the latch), clear preset var1 "".
proc verilog::read_gated {path cell iq iqn body line pins} {
    set what "latch ($iq, $iqn)"
    foreach s $body {
        lassign $s kind key
        if {$kind ne "simple" || $key ni {enable data_in}} {
            error "verilog: $path line [lindex $s end]: $what has enable or data_in and '$key'; a\
                gated latch is written from enable and data_in alone"
        }
    }
    set inputs {}
    dict for {pin p} $pins {
        if {[lindex $p 0] eq "input"} {
            lappend inputs $pin
        }
    }
    set d [dict create kind latch gated 1 iq $iq iqn $iqn clear {} preset {} var1 {}]
    foreach key {enable data_in} {
        set text [libread::simple $body $key $what $path]
        if {$text eq ""} {
            error "verilog: $path line $line: $what has [expr {$key eq "enable" ? "data_in" : "enable"}]\
                and no $key"
        }
        if {[catch {fn_parse $text $inputs} v]} {
            error "verilog: $path line $line: $key of $what: [regsub {^verilog: } $v {}]"
        }
        dict set d [expr {$key eq "enable" ? "enable" : "data"}] [list $v $text]
    }
    set etext [lindex [dict get $d enable] 1]
    set dpins [fn_names [lindex [dict get $d data] 1]]
    set epins [fn_names $etext]
    dict set d dpins $dpins
    set gates {}
    foreach pin $epins {
        if {$pin ni $dpins} {
            dict set gates $pin [opening_edge $path $line [lindex [dict get $d enable] 0] $etext $pin $epins]
        }
    }
    if {![dict size $gates]} {
        error "verilog: $path line $line: enable '$etext' names no pin but those of data_in\
            '[lindex [dict get $d data] 1]'; a gated latch is written with a pin that opens it alone"
    }
    dict set d gates $gates
    return $d
}

# The arcs to the outputs of a gated latch: from each pin of the enable that data_in does not name,
# its opening edge (rising_edge for posedge, falling_edge for negedge), with cell_rise, cell_fall
# or both, no when: (negedge HIT_N => (Q : 1'b1)) for cell_rise alone, (Q : 1'b0) for cell_fall
# alone, (Q : <data_in>) with both (~ for an inverted output); from each pin of data_in,
# combinational arcs (data through the open latch), each with or without a when (written as
# if (<when>)): with both tables (P => Q) = (rise, fall); with one, the input's edge from its
# sense, (posedge RST => (Q : 1'b0)) for cell_fall alone and negative_unate. Every pin of the
# enable has its edge arc and every pin of data_in a combinational one; two groups of one type,
# pin and when fail, and so do a when on an edge arc, an edge arc from a data pin or of the
# closing edge, a combinational arc from a pin that data_in does not name, and a one-table
# combinational arc that is not positive_unate or negative_unate.
proc verilog::gated_paths {path cell latch outputs pins functions} {
    set gates [dict get $latch gates]
    set dpins [dict get $latch dpins]
    set inputs {}
    dict for {pin p} $pins {
        if {[lindex $p 0] eq "input"} { lappend inputs $pin }
    }
    set paths {}
    foreach out $outputs {
        set p [dict get $pins $out]
        set inverted [lindex [dict get $functions $out] 2]
        set from {}
        foreach t [libread::find [lindex $p 1] group timing] {
            lassign [arc_head $path $cell $out $t $pins] tb tl related type when at d
            set sense [dict get $d sense]
            set keys {}
            foreach key {cell_rise cell_fall} {
                set g [libread::unique_group $tb $key $at $path]
                if {$g ne ""} {
                    dict set d $key [delay $g "$key of $related -> $out" $path]
                    lappend keys $key
                }
            }
            if {![llength $keys]} {
                error "verilog: $path line $tl: $at has neither cell_rise nor cell_fall"
            }
            switch -- $type {
                rising_edge - falling_edge {
                    if {![dict exists $gates $related]} {
                        error "verilog: $path line $tl: $at: timing_type $type, and $related is\
                            [expr {$related in $dpins ? "a pin of data_in, whose arcs are combinational" : "not in the enable"}]"
                    }
                    set edge [dict get $gates $related]
                    set right [expr {$edge eq "posedge" ? "rising_edge" : "falling_edge"}]
                    if {$type ne $right} {
                        error "verilog: $path line $tl: $at: timing_type $type, and the latch opens\
                            on the [expr {$edge eq "posedge" ? "rising" : "falling"}] edge of\
                            $related (enable '[lindex [dict get $latch enable] 1]'): $right"
                    }
                    if {$when ne ""} {
                        error "verilog: $path line $tl: $at: an edge arc has a 'when'; on a gated\
                            latch a when is written only on a combinational arc"
                    }
                    dict set d edge $edge
                    if {[llength $keys] == 2} {
                        set v [lindex [dict get $latch data] 0]
                        dict set d data [expr {$inverted ? "~$v" : $v}]
                    } else {
                        dict set d data [expr {$keys eq "cell_rise" ? "1'b1" : "1'b0"}]
                    }
                }
                combinational {
                    if {$related ni $dpins} {
                        error "verilog: $path line $tl: $at: timing_type combinational, and data_in\
                            '[lindex [dict get $latch data] 1]' does not name $related"
                    }
                    if {$when ne ""} {
                        if {[catch {fn_parse $when $inputs} cond]} {
                            error "verilog: $path line $tl: when of $at: [regsub {^verilog: } $cond {}]"
                        }
                        dict set d cond $cond
                        dict set d when $when
                    }
                    if {[llength $keys] == 1} {
                        if {$sense ni {positive_unate negative_unate}} {
                            error "verilog: $path line $tl: $at has [lindex $keys 0] alone and\
                                timing_sense '$sense'; its input edge is written from\
                                positive_unate or negative_unate"
                        }
                        set rise [expr {$keys eq "cell_rise"}]
                        set up [expr {$rise == ($sense eq "positive_unate")}]
                        dict set d edge [expr {$up ? "posedge" : "negedge"}]
                        dict set d data [expr {$rise ? "1'b1" : "1'b0"}]
                    }
                }
                default {
                    error "verilog: $path line $tl: $at: timing_type '$type' is not written for a\
                        gated latch (rising_edge, falling_edge, combinational)"
                }
            }
            set k [list $related $type $when]
            if {[dict exists $from $k]} {
                error "verilog: $path line $tl: $out has a second $type arc from $related\
                    [expr {$when eq "" ? "without a when" : "with when '$when'"}]"
            }
            dict set from $k 1
            lappend paths $d
        }
        dict for {pin edge} $gates {
            set type [expr {$edge eq "posedge" ? "rising_edge" : "falling_edge"}]
            if {![dict exists $from [list $pin $type ""]]} {
                error "verilog: $path line [lindex $p 2]: output $out has no $type arc from $pin\
                    (the edge that opens the latch)"
            }
        }
        foreach pin $dpins {
            if {![llength [dict filter $from key [list $pin combinational *]]]} {
                error "verilog: $path line [lindex $p 2]: output $out has no combinational arc from\
                    $pin (data_in)"
            }
        }
    }
    return $paths
}

# The timing checks of an ff or latch cell (FF: read_ff or read_latch; a latch takes
# min_pulse_width alone), from the timing groups of its inputs: a list of dicts kind (recrem or
# width), pin, edge, what (the Liberty source), value (width) or recovery and removal (recrem),
# clock and cedge (recrem), and the tables' first points (dict: what -> first).
proc verilog::ff_checks {path cell ff inputs pins} {
    set latch [expr {[dict exists $ff kind] && [dict get $ff kind] eq "latch"}]
    set gated [expr {$latch && [dict exists $ff gated]}]
    set setuphold {}
    if {$latch} {
        lassign {"" "" ""} clock cedge suffix
    } else {
        lassign [dict get $ff clock] clock cedge
        set suffix [expr {$cedge eq "posedge" ? "rising" : "falling"}]
    }
    set recrem {}
    set widths {}
    set firsts {}
    foreach pin $inputs {
        set p [dict get $pins $pin]
        set found {}
        foreach t [libread::find [lindex $p 1] group timing] {
            set tb [lindex $t 3]
            set tl [lindex $t 4]
            set related [libread::simple $tb related_pin "timing of $pin" $path]
            set type [libread::simple $tb timing_type "timing of $pin" $path]
            set at "$type of $pin"
            if {[llength [libread::find $tb simple when]]} {
                error "verilog: $path line $tl: $at has a 'when'; state-dependent checks are\
                    not written"
            }
            foreach s $tb {
                if {[lindex $s 0] eq "group" && [lindex $s 1] ni {rise_constraint fall_constraint}} {
                    error "verilog: $path line [lindex $s 4]: $at has a [lindex $s 1]; a\
                        constraint group is written from rise_constraint and fall_constraint"
                }
            }
            if {[dict exists $found $type]} {
                error "verilog: $path line $tl: $pin has a second $type"
            }
            dict set found $type $tl
            switch -glob -- $type {
                min_pulse_width {
                    if {$related ne $pin} {
                        error "verilog: $path line $tl: $at is related to '$related'; a pulse\
                            width is written against its own pin"
                    }
                    foreach {key edge g f} [constraint_tables $tb $at $path $tl] {
                        if {[dict get $f value] <= 0} {
                            error "verilog: $path line [lindex $g 4]: $key of $at at its first\
                                point is [dict get $f value], not above zero"
                        }
                        dict set firsts "$key of $at" $f
                        lappend widths [dict create kind width pin $pin edge $edge \
                            value [dict get $f value] what "$type, $key"]
                    }
                }
                setup_* - hold_* {
                    if {!$gated} {
                        error "verilog: $path line $tl: $at: timing_type '$type' is not written for\
                            [expr {$latch ? "an input of a latch cell (min_pulse_width)"
                                : "an input of an ff cell (min_pulse_width, recovery, removal)"}]"
                    }
                    if {$pin ni [dict get $ff dpins]} {
                        error "verilog: $path line $tl: $at: setup and hold are written for a pin of\
                            data_in '[lindex [dict get $ff data] 1]', and $pin is not one"
                    }
                    if {![dict exists $ff gates $related]} {
                        error "verilog: $path line $tl: $at is related to '$related', which is not\
                            a pin that opens the latch alone"
                    }
                    # The closing edge of RELATED: the other of its opening edge.
                    set open [dict get $ff gates $related]
                    set close [expr {$open eq "posedge" ? "negedge" : "posedge"}]
                    set csuffix [expr {$close eq "posedge" ? "rising" : "falling"}]
                    if {![string match *_$csuffix $type]} {
                        error "verilog: $path line $tl: $at, and the latch closes on the $csuffix\
                            edge of $related"
                    }
                    foreach {key edge g f} [constraint_tables $tb $at $path $tl] {
                        dict set firsts "$key of $at" $f
                        dict set setuphold "$pin $related $key" [lindex [split $type _] 0] [dict get $f value]
                        dict set setuphold "$pin $related $key" base [dict create kind setuphold \
                            pin $pin edge $edge clock $related cedge $close \
                            what "setup_$csuffix and hold_$csuffix, $key"]
                    }
                }
                recovery_* - removal_* {
                    if {$latch} {
                        error "verilog: $path line $tl: $at: timing_type '$type' is not written for\
                            an input of a latch cell (min_pulse_width): the latch has no enable"
                    }
                    set role [ff_role $ff $pin]
                    if {$role eq ""} {
                        error "verilog: $path line $tl: $at: recovery and removal are written for\
                            the clear or preset pin of the ff, and $pin is neither"
                    }
                    if {$related ne $clock} {
                        error "verilog: $path line $tl: $at is related to '$related', not to the\
                            clock $clock"
                    }
                    if {![string match *_$suffix $type]} {
                        error "verilog: $path line $tl: $at, and the ff is clocked on the $suffix\
                            edge of $clock"
                    }
                    # The releasing edge of the clear or preset: the one that is not asserting.
                    set assert [lindex [dict get $ff $role] 1]
                    set release [expr {$assert eq "posedge" ? "negedge" : "posedge"}]
                    set key [expr {$release eq "posedge" ? "rise_constraint" : "fall_constraint"}]
                    set other [expr {$release eq "posedge" ? "fall_constraint" : "rise_constraint"}]
                    if {[llength [libread::find $tb group $other]]} {
                        error "verilog: $path line $tl: $at has a $other: $pin\
                            [expr {$assert eq "posedge" ? "rises" : "falls"}] to assert the\
                            $role, and recovery and removal time its release ($key)"
                    }
                    set g [libread::unique_group $tb $key $at $path]
                    if {$g eq ""} {
                        error "verilog: $path line $tl: $at has no $key (the release of the\
                            $role, as $pin [expr {$release eq "posedge" ? "rises" : "falls"}])"
                    }
                    set f [first $g "$key of $at" $path]
                    dict set firsts "$key of $at" $f
                    dict set recrem $pin [lindex [split $type _] 0] [dict get $f value]
                    dict set recrem $pin base [dict create kind recrem pin $pin edge $release \
                        clock $clock cedge $cedge what "recovery_$suffix and removal_$suffix, $key"]
                }
                default {
                    error "verilog: $path line $tl: $at: timing_type '$type' is not written for\
                        [expr {$latch ? "an input of a latch cell (min_pulse_width)"
                            : "an input of an ff cell (min_pulse_width, recovery, removal)"}]"
                }
            }
        }
        foreach {a b} {setup hold hold setup} {
            foreach s {rising falling} {
                if {[dict exists $found ${a}_$s] && ![dict exists $found ${b}_$s]} {
                    error "verilog: $path line [dict get $found ${a}_$s]: $pin has ${a}_$s and\
                        no ${b}_$s; they are written together, as one \$setuphold"
                }
            }
        }
        foreach {a b} {recovery removal removal recovery} {
            if {[dict exists $found ${a}_$suffix] && ![dict exists $found ${b}_$suffix]} {
                error "verilog: $path line [dict get $found ${a}_$suffix]: $pin has ${a}_$suffix\
                    and no ${b}_$suffix; they are written together, as one \$recrem"
            }
        }
    }
    set checks {}
    dict for {k r} $setuphold {
        foreach x {setup hold} {
            if {![dict exists $r $x]} {
                error "verilog: $path: [lindex $k 0] has a [lindex $k 2] of\
                    [expr {$x eq "setup" ? "hold" : "setup"}] against [lindex $k 1] and none of $x"
            }
        }
        lappend checks [dict merge [dict get $r base] [dict create setup [dict get $r setup] \
            hold [dict get $r hold]]]
    }
    dict for {pin r} $recrem {
        lappend checks [dict merge [dict get $r base] [dict create recovery [dict get $r recovery] \
            removal [dict get $r removal]]]
    }
    # One stated point: the first of index_1 of every table, and of index_2 of every two-index one.
    set point {}
    dict for {what f} $firsts {
        set keys [lrange {index_1 index_2} 0 [llength [dict get $f first]]-1]
        foreach v [dict get $f first] key $keys {
            if {![dict exists $point $key]} {
                dict set point $key [list $v $what]
            } elseif {$v != [lindex [dict get $point $key] 0]} {
                error "verilog: $path line [dict get $f line]: $what has its first $key point at\
                    $v ns, not at [lindex [dict get $point $key] 0] ns as\
                    [lindex [dict get $point $key] 1]"
            }
        }
    }
    return [dict create checks [concat $checks $widths] point $point]
}

# ---------------------------------------------------------------------------------------------
# The writer.

# Read cell CELL of the Liberty file LIB: dict library, pins (list of {name direction}),
# functions (dict output -> Verilog expression, Liberty text), paths (list of dicts), point (dict
# slew, load: the point AT {slew ns, load pF} at which the delays are read, setup::stated unless
# given), and for an ff cell ff (read_ff), checks and cpoint (ff_checks).
proc verilog::read_cell {lib cell {at ""}} {
    variable name
    variable point
    set point [expr {$at eq "" ? [::setup::stated] : $at}]
    if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]]
            || ![string is double -strict [lindex $point 1]]} {
        error "verilog: the stated point '$point' is not {slew load}"
    }
    set top [libread::parse $lib]
    set libs [libread::find $top group library]
    if {[llength $libs] != 1 || [llength $top] != 1} {
        error "verilog: $lib holds [llength $top] statements at the top, not one library group"
    }
    set library [lindex $libs 0 2 0]
    set cells {}
    foreach g [libread::find [lindex $libs 0 3] group cell] {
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
    foreach kind {ff_bank latch_bank statetable bus bundle} {
        if {[llength [libread::find $body group $kind]]} {
            error "verilog: $lib: cell $cell has a $kind group; combinational cells, cells of one\
                ff group and cells of one latch group are written"
        }
    }
    set pins {}
    set inputs {}
    set outputs {}
    foreach p [libread::find $body group pin] {
        set pname [lindex $p 2 0]
        if {[llength [lindex $p 2]] != 1 || ![regexp $name $pname]} {
            error "verilog: $lib line [lindex $p 4]: pin ([lindex $p 2]) is not one plain name"
        }
        if {$pname in $inputs || $pname in $outputs} {
            error "verilog: $lib line [lindex $p 4]: pin $pname is given twice"
        }
        set dir [libread::simple [lindex $p 3] direction "pin $pname" $lib]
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
    set ffs [libread::find $body group ff]
    set latches [libread::find $body group latch]
    if {[llength $ffs] && [llength $latches]} {
        error "verilog: $lib: cell $cell has ff and latch groups; a model is written for one of them"
    }
    set functions {}
    set paths {}
    set seq [expr {[llength $ffs] ? "ff" : ([llength $latches] ? "latch" : "")}]
    if {$seq ne ""} {
        # pins as read_ff and ff_paths take them: pin -> {direction body line}
        set bypin {}
        dict for {pin p} $pins {
            dict set bypin $pin [list [expr {$pin in $inputs ? "input" : "output"}] [lindex $p 3] \
                [lindex $p 4]]
        }
        if {$seq eq "ff"} {
            set ff [read_ff $lib $cell $ffs $bypin]
        } else {
            set ff [read_latch $lib $cell $latches $bypin]
        }
        set both [expr {[llength [dict get $ff clear]] && [llength [dict get $ff preset]]}]
        foreach out $outputs {
            set p [dict get $pins $out]
            set function [libread::simple [lindex $p 3] function "pin $out" $lib]
            if {$function eq ""} {
                error "verilog: $lib line [lindex $p 4]: output $out has no function"
            }
            if {[libread::simple [lindex $p 3] three_state "pin $out" $lib] ne ""} {
                error "verilog: $lib line [lindex $p 4]: output $out of a cell with\
                    [expr {$seq eq "ff" ? "an ff" : "a latch"}] group has three_state; a three-state\
                    output is written on a combinational cell"
            }
            set inverted [ff_output $lib [lindex $p 4] $out $function $ff $seq]
            if {$seq eq "latch" && $both
                    && [list name [dict get $ff iqn]] in [fn_tokens $function]} {
                error "verilog: $lib line [lindex $p 4]: output $out has function '$function':\
                    while clear and preset are both asserted [dict get $ff iqn] is\
                    clear_preset_var2's, which is not written; a latch cell with clear and preset\
                    is written for [dict get $ff iq] and ![dict get $ff iq]"
            }
            set iq [dict get $ff iq]
            dict set functions $out [list [expr {$inverted ? "~$iq" : $iq}] $function $inverted]
        }
        if {$seq eq "ff"} {
            set paths [ff_paths $lib $cell $ff $outputs $bypin $functions]
        } elseif {[dict exists $ff gated]} {
            set paths [gated_paths $lib $cell $ff $outputs $bypin $functions]
        } else {
            set paths [latch_paths $lib $cell $ff $outputs $bypin $functions]
        }
        set c [ff_checks $lib $cell $ff $inputs $bypin]
    } else {
        foreach out $outputs {
            set p [dict get $pins $out]
            set function [libread::simple [lindex $p 3] function "pin $out" $lib]
            if {$function eq ""} {
                error "verilog: $lib line [lindex $p 4]: output $out has no function"
            }
            set expr [fn_parse $function $inputs]
            set ts [libread::simple [lindex $p 3] three_state "pin $out" $lib]
            set tpins {}
            if {$ts ne ""} {
                if {[catch {fn_parse $ts $inputs} off]} {
                    error "verilog: $lib line [lindex $p 4]: three_state of $out:\
                        [regsub {^verilog: } $off {}]"
                }
                foreach tok [fn_tokens $ts] {
                    if {[lindex $tok 0] eq "name" && [lindex $tok 1] ni $tpins} {
                        lappend tpins [lindex $tok 1]
                    }
                }
                # three_state holds while the output floats: Z = <not floating> ? function : z.
                if {[regexp {^~([A-Za-z_][A-Za-z0-9_]*)$} $off -> on]} {
                    set expr "$on ? $expr : 1'bz"
                } else {
                    set expr "$off ? 1'bz : $expr"
                }
                dict set functions $out [list $expr "function \"$function\", three_state \"$ts\""]
            } else {
                dict set functions $out [list $expr $function]
            }
            set tri {}
            foreach t [libread::find [lindex $p 3] group timing] {
                set tb [lindex $t 3]
                set tl [lindex $t 4]
                set related [libread::simple $tb related_pin "timing of $out" $lib]
                if {$related ni $inputs} {
                    error "verilog: $lib line $tl: timing of $out: related_pin '$related' is not an\
                        input of $cell"
                }
                set type [libread::simple $tb timing_type "timing of $out" $lib]
                set at "timing of $out from $related"
                if {[llength [libread::find $tb simple when]]} {
                    error "verilog: $lib line $tl: $at has a 'when'; state-dependent paths are not\
                        written"
                }
                set sense [libread::simple $tb timing_sense "timing of $out" $lib]
                if {$type in {three_state_enable three_state_disable}} {
                    if {$ts eq ""} {
                        error "verilog: $lib line $tl: $at: timing_type $type, and $out has no\
                            three_state"
                    }
                    if {$related ni $tpins} {
                        error "verilog: $lib line $tl: $at: timing_type $type, and three_state\
                            '$ts' does not name $related"
                    }
                    set k [expr {$type eq "three_state_enable" ? "en" : "dis"}]
                    if {[dict exists $tri $related $k]} {
                        error "verilog: $lib line $tl: $out has a second $type arc from $related"
                    }
                    if {![dict exists $tri $related]} {
                        # The path takes the place of the first of its two timing groups.
                        dict set tri $related at [llength $paths]
                        lappend paths [dict create from $related to $out kind tristate line $tl]
                    }
                    set i [dict get $tri $related at]
                    set d [lindex $paths $i]
                    dict set tri $related $k 1
                    dict set d ${k}_sense $sense
                    foreach key {cell_rise cell_fall} {
                        set g [libread::unique_group $tb $key $at $lib]
                        if {$g eq ""} {
                            error "verilog: $lib line $tl: $at ($type) has no $key"
                        }
                        dict set d ${k}_$key [delay $g "$key of $type $related -> $out" $lib]
                    }
                    lset paths $i $d
                    continue
                }
                if {$type ne "" && $type ne "combinational"} {
                    error "verilog: $lib line $tl: $at: timing_type '$type' is not\
                        [expr {$ts eq "" ? "combinational" : "combinational, three_state_enable or three_state_disable"}]"
                }
                if {$related in $tpins} {
                    error "verilog: $lib line $tl: $at: timing_type combinational, and $related is in\
                        three_state '$ts': its arcs are three_state_enable and three_state_disable"
                }
                set d [dict create from $related to $out sense $sense line $tl]
                foreach key {cell_rise cell_fall} {
                    set g [libread::unique_group $tb $key $at $lib]
                    if {$g eq ""} {
                        error "verilog: $lib line $tl: $at has no $key"
                    }
                    dict set d $key [delay $g "$key of $related -> $out" $lib]
                }
                lappend paths $d
            }
            foreach pin $tpins {
                foreach k {en dis} type {three_state_enable three_state_disable} {
                    if {![dict exists $tri $pin $k]} {
                        error "verilog: $lib line [lindex $p 4]: output $out has no $type arc from\
                            $pin (three_state '$ts')"
                    }
                }
            }
        }
    }
    if {![llength $paths]} {
        error "verilog: $lib: cell $cell has no timing arc"
    }
    set ordered {}
    foreach pin [concat $outputs $inputs] {
        lappend ordered [list $pin [expr {$pin in $outputs ? "output" : "input"}]]
    }
    set d [dict create library $library pins $ordered functions $functions paths $paths \
        point [dict create slew [lindex $point 0] load [lindex $point 1]]]
    dict set d seq $seq
    if {$seq ne ""} {
        dict set d ff $ff
        dict set d checks [dict get $c checks]
        dict set d cpoint [dict get $c point]
    }
    return $d
}

proc verilog::write {lib cell out {at ""}} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        error "verilog: cell name '$cell' is not a plain name"
    }
    file delete -force $out
    set d [read_cell $lib $cell $at]
    set point [dict get $d point]
    set kind [dict get $d seq]
    set seq [expr {$kind ne ""}]
    set outputs {}
    set inputs {}
    foreach p [dict get $d pins] {
        lassign $p pin dir
        if {$dir eq "output"} { lappend outputs $pin } else { lappend inputs $pin }
    }
    set release {}
    set tristate {}
    foreach p [dict get $d paths] {
        if {[dict exists $p cond]} { lappend release $p }
        if {[dict exists $p kind] && [dict get $p kind] eq "tristate"} { lappend tristate $p }
    }
    set o {}
    lappend o "// $cell: Verilog model generated by char/write_verilog.tcl from the Liberty file\
        [file tail $lib] (library [dict get $d library]); do not edit."
    lappend o "// Path delays (ns): cell_rise and cell_fall of each table at the library's stated\
        point,"
    lappend o "// input slew [dict get $point slew] ns (index_1) and load [dict get $point load] pF\
        (index_2, a point of every output's load index)."
    set gated [expr {$kind eq "latch" && [dict exists $d ff gated]}]
    if {$gated} {
        lappend o "// An arc with cell_rise or cell_fall alone: that one value stands for both."
        foreach p $release {
            lappend o "// A state-dependent path: the combinational arc from [dict get $p from] with\
                when \"[dict get $p when]\", written as if ([dict get $p cond])."
        }
        set release {}
    } elseif {$seq} {
        lappend o "// A clear arc has cell_fall alone, a preset arc cell_rise alone: that one value\
            stands for both."
    }
    foreach p $release {
        set dom [expr {[dict get $d ff var1] eq "L" ? "clear" : "preset"}]
        set held [expr {$dom eq "clear" ? "preset" : "clear"}]
        lappend o "// The one state-dependent path, the one 'when' accepted (on a latch cell): the\
            combinational arc from [dict get $p from] with"
        lappend o "// when \"[dict get $p when]\" ([dict get $p from] releases the $dom while the\
            $held is asserted), written as if ([dict get $p cond]); it has\
            [expr {[dict exists $p cell_rise] ? "cell_rise" : "cell_fall"}] alone."
    }
    foreach p $tristate {
        lappend o "// [dict get $p from] => [dict get $p to]: the six delays of IEEE 1364 (01, 10, 0z,\
            z1, 1z, z0). z1 and z0 are three_state_enable's"
        lappend o "// cell_rise and cell_fall, 01 and 10 the same; 0z and 1z are\
            three_state_disable's cell_rise and cell_fall (a"
        lappend o "// disable's cell_rise is the output leaving 0, its cell_fall leaving 1, as OpenSTA's\
            Liberty reader takes them)."
    }
    if {$seq} {
        set cpoint [dict get $d cpoint]
        if {[dict exists $cpoint index_1]} {
            lappend o "// Timing checks (ns): each constraint table at its first point, the smallest\
                slew: [lindex [dict get $cpoint index_1] 0] ns"
            if {[dict exists $cpoint index_2]} {
                lappend o "// on index_1 and [lindex [dict get $cpoint index_2] 0] ns on index_2\
                    ([expr {$gated ? "setup and hold" : "recovery and removal"}])."
            } else {
                lappend o "// on index_1."
            }
        }
    }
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
    if {$kind eq "ff"} {
        set ff [dict get $d ff]
        set iq [dict get $ff iq]
        lassign [dict get $ff clock] clock cedge ctext
        set said "clocked_on \"$ctext\", next_state \"[lindex [dict get $ff next] 1]\""
        set events [list "$cedge $clock"]
        foreach key {clear preset} {
            if {[llength [dict get $ff $key]]} {
                lassign [dict get $ff $key] pin edge text
                append said ", $key \"$text\""
                lappend events "$edge $pin"
            }
        }
        lappend o "\t// Function: ff ($iq, [dict get $ff iqn]) of the Liberty, $said"
        lappend o "\treg $iq;"
        lappend o ""
        lappend o "\talways @([join $events { or }]) begin"
        set else ""
        foreach key {clear preset} level {0 1} {
            if {[llength [dict get $ff $key]]} {
                lappend o "\t\t${else}if ([lindex [dict get $ff $key] 2]) $iq <= 1'b$level;"
                set else "else "
            }
        }
        lappend o "\t\t$else$iq <= [lindex [dict get $ff next] 0];"
        lappend o "\tend"
        lappend o ""
        foreach pin $outputs {
            lassign [dict get $d functions $pin] expr function
            lappend o "\tassign $pin = $expr; // Liberty: $function"
        }
    } elseif {$gated} {
        set ff [dict get $d ff]
        set iq [dict get $ff iq]
        lappend o "\t// Function: latch ($iq, [dict get $ff iqn]) of the Liberty, enable\
            \"[lindex [dict get $ff enable] 1]\", data_in \"[lindex [dict get $ff data] 1]\""
        lappend o "\t// $iq takes data_in while enable holds and keeps its level otherwise, x until\
            enable first holds."
        lappend o "\treg $iq;"
        lappend o ""
        lappend o "\talways @* begin"
        lappend o "\t\tif ([bare [lindex [dict get $ff enable] 0]]) $iq = [lindex [dict get $ff data] 0];"
        lappend o "\tend"
        lappend o ""
        foreach pin $outputs {
            lassign [dict get $d functions $pin] expr function
            lappend o "\tassign $pin = $expr; // Liberty: $function"
        }
    } elseif {$kind eq "latch"} {
        set ff [dict get $d ff]
        set iq [dict get $ff iq]
        set said {}
        foreach key {clear preset} {
            if {[llength [dict get $ff $key]]} {
                lappend said "$key \"[lindex [dict get $ff $key] 2]\""
            }
        }
        set var1 [dict get $ff var1]
        if {$var1 ne ""} {
            lappend said "clear_preset_var1 $var1"
        }
        lappend o "\t// Function: latch ($iq, [dict get $ff iqn]) of the Liberty, [join $said {, }]"
        # clear_preset_var1 H: the preset is tested first; otherwise the clear.
        set order [expr {$var1 eq "H" ? {preset clear} : {clear preset}}]
        if {$var1 ne ""} {
            lappend o "\t// With both asserted $iq = [expr {$var1 eq "L" ? 0 : 1}] (clear_preset_var1\
                $var1); with neither $iq holds, x until the first clear or preset."
        } else {
            lappend o "\t// $iq holds while the [lindex $said 0 0] is not asserted, x until it first is."
        }
        lappend o "\treg $iq;"
        lappend o ""
        lappend o "\talways @* begin"
        set else ""
        foreach key $order {
            if {[llength [dict get $ff $key]]} {
                lappend o "\t\t${else}if ([lindex [dict get $ff $key] 2]) $iq = 1'b[expr {$key eq "preset"}];"
                set else "else "
            }
        }
        lappend o "\tend"
        lappend o ""
        foreach pin $outputs {
            lassign [dict get $d functions $pin] expr function
            lappend o "\tassign $pin = $expr; // Liberty: $function"
        }
    } else {
        lappend o "\t// Function"
        foreach pin $outputs {
            lassign [dict get $d functions $pin] expr function
            lappend o "\tassign $pin = $expr; // Liberty: $function"
        }
    }
    lappend o ""
    lappend o "\t// Timing"
    lappend o "\tspecify"
    foreach p [dict get $d paths] {
        if {[dict exists $p kind] && [dict get $p kind] eq "tristate"} {
            set en_r [format %.6g [dict get $p en_cell_rise value]]
            set en_f [format %.6g [dict get $p en_cell_fall value]]
            set dis_r [format %.6g [dict get $p dis_cell_rise value]]
            set dis_f [format %.6g [dict get $p dis_cell_fall value]]
            set note "three_state_enable"
            if {[dict get $p en_sense] ne ""} { append note " [dict get $p en_sense]" }
            append note ", three_state_disable"
            if {[dict get $p dis_sense] ne ""} { append note " [dict get $p dis_sense]" }
            lappend o "\t\t([dict get $p from] => [dict get $p to]) = ($en_r, $en_f, $dis_r, $en_r,\
                $dis_f, $en_f); // $note"
            continue
        }
        set sense [dict get $p sense]
        if {!$seq} {
            set rise [format %.6g [dict get $p cell_rise value]]
            set fall [format %.6g [dict get $p cell_fall value]]
            lappend o "\t\t([dict get $p from] => [dict get $p to]) = ($rise, $fall);\
                // [expr {$sense eq "" ? "no timing_sense" : $sense}]"
            continue
        }
        set type [dict get $p type]
        set cond ""
        set note $type
        if {[dict exists $p cond]} {
            set cond "if ([bare [dict get $p cond]]) "
            append note " when \"[dict get $p when]\""
        }
        if {[dict exists $p cell_rise] && [dict exists $p cell_fall]} {
            set rise [format %.6g [dict get $p cell_rise value]]
            set fall [format %.6g [dict get $p cell_fall value]]
        } else {
            set key [expr {[dict exists $p cell_rise] ? "cell_rise" : "cell_fall"}]
            set rise [format %.6g [dict get $p $key value]]
            set fall $rise
            append note ", $key for both"
        }
        if {$sense ne ""} {
            append note ", $sense"
        }
        if {[dict exists $p edge]} {
            lappend o "\t\t${cond}([dict get $p edge] [dict get $p from] => ([dict get $p to] :\
                [dict get $p data])) = ($rise, $fall); // $note"
        } else {
            lappend o "\t\t${cond}([dict get $p from] => [dict get $p to]) = ($rise, $fall); // $note"
        }
    }
    if {$seq} {
        foreach c [dict get $d checks] {
            if {[dict get $c kind] eq "setuphold"} {
                lappend o "\t\t\$setuphold([dict get $c cedge] [dict get $c clock], [dict get $c edge]\
                    [dict get $c pin], [format %.6g [dict get $c setup]],\
                    [format %.6g [dict get $c hold]]); // [dict get $c what]"
            } elseif {[dict get $c kind] eq "recrem"} {
                lappend o "\t\t\$recrem([dict get $c edge] [dict get $c pin], [dict get $c cedge]\
                    [dict get $c clock], [format %.6g [dict get $c recovery]],\
                    [format %.6g [dict get $c removal]]); // [dict get $c what]"
            } else {
                lappend o "\t\t\$width([dict get $c edge] [dict get $c pin],\
                    [format %.6g [dict get $c value]]); // [dict get $c what]"
            }
        }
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
