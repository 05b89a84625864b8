# arcs.tcl: the characteriser's jobs for a cell whose arcs cell.tcl lists one edge at a time: the
# hit latch and the tri-state driver (SERAC architecture, section 6). Plain Tcl; char/char.tcl runs
# one job under Magic, the unit tests call the figure procs under tclsh.
#
#   arcs::table CELL CORNER NETLIST NAME ROW LEAK RUNDIR  -> dict: one row of table NAME
#   arcs::table_figures MEASURES SPEC VDD LOADS WINS LEAK SLEW ROW -> the same, from the measures
#   arcs::leak CELL CORNER NETLIST RUNDIR                 -> dict states {{WHEN W} ...} mean W
#   arcs::pulse CELL CORNER NETLIST NAME RUNDIR           -> dict name values (ns) runs
#   arcs::constraint CELL CORNER NETLIST NAME RUNDIR      -> dict name values (2 x 2, ns) runs
#   arcs::cons_stimulus SPEC D S1 S2 VDD                  -> the points of one constraint trial
#   arcs::cons_pass SPEC LEVELS VDD                       -> 1 or 0: did one constraint trial work
#
# cells/CELL/cell.tcl names, in `tables`, each table as NAME {SPEC}, where SPEC holds:
#   pin PIN edge rise|fall   the input that switches and its edge
#   side {PIN LEVEL ...}     every other input, held at 0 or 1
#   start {NODE LEVEL ...}   the storage nodes and outputs at the start (.ic, levels 0 or 1): the
#                            copy starts from an operating point that holds them there
#   out OUT out_edge rise|fall   the output that switches and its edge
#   pull {LEVEL OHMS}        optional: a resistor from OUT to the rail LEVEL (a disabled output)
#   at 0.5 | 0.1 ...         optional: the output's crossing, as a share of its swing from the
#                            start level (default 0.5, the 50% threshold)
# and, in `pulses`, each pulse width as NAME {pin PIN level 0|1 side {...} start {...} want
# {OUT LEVEL}}: a pulse of PIN to LEVEL and back, which works when OUT ends at LEVEL;
# and, in `constraints`, each setup or hold as NAME {pin PIN edge rise|fall related PIN
# related_edge rise|fall order before|after start {...} want {OUT LEVEL ...} side {...}}: PIN's
# edge d ns before (or after) RELATED's, which works when each OUT ends at its LEVEL (see
# arcs::constraint).
#
# One row of a table: the input's slew at index_1 point ROW, seven copies of the cell on one
# source, one load of OUT's own index each (setup::output_loads; other outputs open), each copy
# with supplies of its own. The input ramps at 1 ns (window 1: the table's edge) and back after the window (window 2).
#   delay, transition   ns: input 50% to OUT at its crossing; OUT 20 to 80% (or 80 to 20%)
#   energy              pJ: window 1 from every supply (V x charge), less LEAK (W) times the
#                       window, less the load's C V^2 where OUT rises
#   back_energy         pJ: window 2 of copy 1, less leakage (the back edge)
#   cap                 pF: the input source's charge over window 1, over 7 copies and VDD
# Each copy must sit within 1% of OUT's new rail at the end of window 1.
# Every error starts with "arcs:", "seq:" or "spice:".

namespace eval arcs {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    # Settling after window 1's edge, ns, per corner; each copy must be within 1% of its rail at
    # the end (window_share). With 20 and 30 ns windows, on each output's own load index, the
    # slowest copy came within 1% 6.3 ns after the ramp at typ_1p20V_25C and 11.3 ns at
    # slow_1p08V_125C: the hit latch's Q at 132 fF; the driver's Z within 3.5 ns; its disable at
    # 0.3 pF, pulled by its 10 kohm resistor, within 13.3 and 13.7 ns (rows 1 and 7 of every
    # table, 2026-12-23).
    variable settle_ns {typ_1p20V_25C 10.0 slow_1p08V_125C 16.0}
    # A table with a pull resistor (a disabled output) waits at least pull_tau time constants of
    # the resistor and the last load: 6 x 10 kohm x 0.3 pF = 18 ns for the driver's disable.
    variable pull_tau 6.0
    variable quiet 5.0
    variable settled_share 0.10
    # A table run's output at the end of window 1, share of the supply (as seq::window_share).
    variable window_share 0.01
}
source [file join $arcs::here seq.tcl]

proc arcs::def_tables {def key} {
    if {![dict exists $def $key]} {
        error "arcs: [dict get $def name]: cell.tcl has no '$key'"
    }
    return [dict get $def $key]
}

proc arcs::spec {def name key} {
    set all [def_tables $def $key]
    if {![dict exists $all $name]} {
        error "arcs: [dict get $def name]: no $key entry '$name'; known: [dict keys $all]"
    }
    set s [dict get $all $name]
    set keys [dict create tables {pin edge side start out out_edge} pulses {pin level side start want} \
        constraints {pin edge related related_edge order start want}]
    foreach k [dict get $keys $key] {
        if {![dict exists $s $k]} {
            error "arcs: [dict get $def name]: $key entry $name has no '$k'"
        }
    }
    return $s
}

# The pins of DEF by kind: dict inputs outputs supplies ({PIN power|ground ...}).
proc arcs::pins {def} {
    set r [dict create inputs {} outputs {} supplies {}]
    dict for {pin kind} [dict get $def pins] {
        switch -- $kind {
            input { dict lappend r inputs $pin }
            output { dict lappend r outputs $pin }
            power - ground { dict lappend r supplies $pin $kind }
            default { error "arcs: [dict get $def name]: pin $pin has kind '$kind'" }
        }
    }
    return $r
}

# Copy K: its supply sources and its instance; NETS maps each signal pin to a net.
proc arcs::copy {def k nets vdd} {
    set p [pins $def]
    set lines {}
    dict for {pin kind} [dict get $p supplies] {
        lappend lines "V[string toupper $pin]_$k [string tolower $pin]_$k 0 [expr {$kind eq "power" ? $vdd : 0}]"
    }
    set words [list X$k]
    foreach port [dict get $def ports] {
        if {[dict exists [dict get $p supplies] $port]} {
            lappend words [string tolower $port]_$k
        } elseif {[dict exists $nets $port]} {
            lappend words [dict get $nets $port]
        } else {
            error "arcs: [dict get $def name]: port $port has no net"
        }
    }
    lappend words [dict get $def name]
    lappend lines [join $words]
    return $lines
}

# .ic terms of copy K: START's nodes, an output by its net in NETS, an inner node as xK.NODE.
proc arcs::ic {start k nets vdd} {
    set out {}
    dict for {node level} $start {
        if {$level ni {0 1}} {
            error "arcs: start level of $node is '$level', not 0 or 1"
        }
        set net [expr {[dict exists $nets $node] ? [dict get $nets $node] : "x$k.$node"}]
        lappend out "v($net)=[expr {$level * $vdd}]"
    }
    return $out
}

# Energy (J) of copy K over window W: sum over the supplies of V x the charge delivered.
proc arcs::energy {m def k w vdd} {
    set e 0.0
    dict for {pin kind} [dict get [pins $def] supplies] {
        set v [expr {$kind eq "power" ? $vdd : 0.0}]
        set e [expr {$e - $v * [spice::value $m q_[string tolower $pin]_${k}_$w]}]
    }
    return $e
}

proc arcs::settle_for {corner} {
    variable settle_ns
    if {![dict exists $settle_ns $corner]} {
        error "arcs: no settling time for corner '$corner'"
    }
    return [dict get $settle_ns $corner]
}

# Settling after a table's edge, ns: the corner's (settle_for), or, for a table with a pull
# resistor, pull_tau time constants of the resistor and the last load of LOADS (pF) if that is
# longer.
proc arcs::table_settle {corner spec loads} {
    variable pull_tau
    set settle [settle_for $corner]
    if {[dict exists $spec pull]} {
        lassign [dict get $spec pull] level ohms
        if {![string is double -strict $ohms] || $ohms <= 0} {
            error "arcs: pull resistor '$ohms' is not a number of ohms above zero"
        }
        set tail [expr {$pull_tau * $ohms * [lindex $loads end] * 1e-3}]
        if {$tail > $settle} { set settle $tail }
    }
    return $settle
}

proc arcs::table {cell corner netlist name row leak rundir} {
    variable root; variable quiet
    set def [serac::cell_def $root $cell]
    set s [spec $def $name tables]
    set slew [seq::check_row $row]
    set loads [setup::output_loads $def [dict get $s out]]
    set n [llength $loads]
    set vdd [dict get [setup::corner $corner] vdd]
    set tr [expr {$slew / 0.6}]
    set wins [list [expr {$tr + [table_settle $corner $s $loads]}] [expr {$tr + $quiet}]]
    set w1 1.0
    set w2 [expr {$w1 + [lindex $wins 0]}]
    set w3 [expr {$w2 + [lindex $wins 1]}]
    set pin [dict get $s pin]
    set out [dict get $s out]
    set rise [expr {[dict get $s edge] eq "rise"}]
    set v0 [expr {$rise ? 0 : $vdd}]
    set v1 [expr {$rise ? $vdd : 0}]
    set lines [seq::deck_head $def $corner $netlist "table $name, row $row: $pin [dict get $s edge]s, slew $slew ns"]
    lappend lines [seq::pwl VIN in [list 0 $v0 $w1 $v0 [expr {$w1 + $tr}] $v1 $w2 $v1 [expr {$w2 + $tr}] $v0]]
    # Fine steps through window 1 alone: the table's edge. Window 2 gives only copy 1's energy.
    lappend lines {*}[seq::fine [list $w1 [expr {$w1 + $tr + $seq::fine_ns}]] $seq::fine_spacing]
    set nets [dict create $pin in]
    dict for {p level} [dict get $s side] {
        if {$level ni {0 1}} { error "arcs: side level of $p is '$level', not 0 or 1" }
        lappend lines "VS_$p side_$p 0 [expr {$level * $vdd}]"
        dict set nets $p side_$p
    }
    set at [expr {[dict exists $s at] ? [dict get $s at] : 0.5}]
    set orise [expr {[dict get $s out_edge] eq "rise"}]
    set cross [expr {$orise ? $at * $vdd : (1 - $at) * $vdd}]
    set half [expr {$vdd / 2.0}]; set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    set oe [dict get $s out_edge]
    set ics {}
    set meas {}
    for {set k 1} {$k <= $n} {incr k} {
        set cn $nets
        foreach o [dict get [pins $def] outputs] { dict set cn $o [string tolower $o]$k }
        set onet [dict get $cn $out]
        lappend lines {*}[copy $def $k $cn $vdd]
        lappend lines "CL$k $onet 0 [lindex $loads [expr {$k - 1}]]p"
        if {[dict exists $s pull]} {
            lassign [dict get $s pull] plevel pohms
            lappend lines "RP$k $onet pull_$k $pohms" "VP$k pull_$k 0 [expr {$plevel * $vdd}]"
        }
        lappend ics {*}[ic [dict get $s start] $k $cn $vdd]
        lappend meas \
            "meas tran d_$k trig v(in) val=$half [dict get $s edge]=1 targ v($onet) val=$cross $oe=1" \
            "meas tran s_$k trig v($onet) val=[expr {$orise ? $lo : $hi}] $oe=1 targ v($onet) val=[expr {$orise ? $hi : $lo}] $oe=1" \
            "meas tran end_$k find v($onet) at=[format %.6g $w2]n"
        foreach {w a b} [list 1 $w1 $w2 2 $w2 $w3] {
            dict for {sp kind} [dict get [pins $def] supplies] {
                lappend meas "meas tran q_[string tolower $sp]_${k}_$w integ i(V[string toupper $sp]_$k) from=${a}n to=${b}n"
            }
        }
    }
    lappend meas "meas tran qin integ i(VIN) from=${w1}n to=${w2}n"
    lappend lines ".ic [join $ics]"
    lappend lines "" ".control" "tran ${seq::step}n [format %.6g [expr {$w3 + 0.1}]]n 0 ${seq::tmax}n" {*}$meas ".endc"
    file delete -force $rundir
    file mkdir $rundir
    set deck [seq::write_deck [file join $rundir table.sp] $lines]
    set names {}
    foreach line $meas { lappend names [lindex $line 2] }
    set m [spice::run $deck $rundir $names]
    return [table_figures $m $def $s $vdd $loads $wins $leak $slew $row]
}

proc arcs::table_figures {m def s vdd loads wins leak slew row} {
    variable settled_share; variable window_share
    set n [llength $loads]
    set orise [expr {[dict get $s out_edge] eq "rise"}]
    set want [expr {$orise ? $vdd : 0.0}]
    set r [dict create slew $slew row $row loads $loads delay {} transition {} energy {}]
    set w1 [expr {[lindex $wins 0] * 1e-9}]
    set w2 [expr {[lindex $wins 1] * 1e-9}]
    for {set k 1} {$k <= $n} {incr k} {
        set v [spice::value $m end_$k]
        if {abs($v - $want) > $window_share * $vdd} {
            error "arcs: copy $k is at $v V at the end of window 1, not within 1% of $want V"
        }
        foreach key {d s} {
            set x [spice::value $m ${key}_$k]
            if {$x <= 0} { error "arcs: ${key}_$k is $x s; it must be positive" }
        }
        dict lappend r delay [expr {[spice::value $m d_$k] * 1e9}]
        dict lappend r transition [expr {[spice::value $m s_$k] * 1e9}]
        set c [expr {[lindex $loads [expr {$k - 1}]] * 1e-12}]
        set e [expr {[energy $m $def $k 1 $vdd] - $leak * $w1 - ($orise ? $c * $vdd * $vdd : 0.0)}]
        dict lappend r energy [expr {$e * 1e12}]
    }
    dict set r back_energy [expr {([energy $m $def 1 2 $vdd] - $leak * $w2) * 1e12}]
    set q [spice::value $m qin]
    set irise [expr {[dict get $s edge] eq "rise"}]
    if {($irise && $q >= 0) || (!$irise && $q <= 0)} {
        error "arcs: the input source's charge has the wrong sign: $q C"
    }
    dict set r cap [expr {abs($q) / ($n * $vdd) * 1e12}]
    return $r
}

# Leakage in each state of cell.tcl's `leakage` ({WHEN {PIN LEVEL ...} {NODE LEVEL ...}} for each
# state, every input given): one operating point each, from node sets, then again at gmin 1e-15
# (as char/seq.tcl's leak does); the power of every supply at VDD and of each input held at VDD.
proc arcs::leak {cell corner netlist rundir} {
    variable root; variable settled_share
    set def [serac::cell_def $root $cell]
    set vdd [dict get [setup::corner $corner] vdd]
    set p [pins $def]
    file delete -force $rundir
    file mkdir $rundir
    set states {}
    set sum 0.0
    set k 0
    foreach {when inputs nodes} [def_tables $def leakage] {
        incr k
        set nets [dict create]
        set lines [seq::deck_head $def $corner $netlist "leakage in state $when"]
        foreach pin [dict get $p inputs] {
            if {![dict exists $inputs $pin]} {
                error "arcs: $cell: leakage state $when gives no level for $pin"
            }
            lappend lines "VI_$pin in_$pin 0 [expr {[dict get $inputs $pin] * $vdd}]"
            dict set nets $pin in_$pin
        }
        foreach o [dict get $p outputs] { dict set nets $o [string tolower $o] }
        lappend lines {*}[copy $def 1 $nets $vdd]
        set sets {}
        foreach term [ic $nodes 1 $nets $vdd] { lappend sets $term }
        lappend lines ".nodeset [join $sets]"
        set lets {}
        dict for {pin kind} [dict get $p supplies] {
            if {$kind eq "power"} { lappend lets "let p_$pin = -$vdd * i(V[string toupper $pin]_1)" }
        }
        foreach pin [dict get $p inputs] {
            if {[dict get $inputs $pin]} { lappend lets "let p_in_$pin = -$vdd * i(VI_$pin)" }
        }
        set names {}
        set echoes {}
        foreach l $lets {
            set nm [lindex $l 1]
            lappend names $nm
            lappend echoes "echo \"$nm = \$&$nm\""
        }
        set checks {}
        dict for {node level} $nodes {
            if {[dict exists $nets $node]} {
                lappend checks [list $node $level]
                lappend lets "let v_$node = v([dict get $nets $node])"
                lappend names v_$node
                lappend echoes "echo \"v_$node = \$&v_$node\""
            }
        }
        lappend lines "" ".control" "op" "option gmin=1e-15 abstol=1e-15" "op" {*}$lets {*}$echoes ".endc"
        set dir [file join $rundir s$k]
        set deck [seq::write_deck [file join $dir leak.sp] $lines]
        set m [spice::run $deck $dir $names]
        foreach c $checks {
            lassign $c node level
            set v [spice::value $m [string tolower v_$node]]
            if {abs($v - $level * $vdd) > $settled_share * $vdd} {
                error "arcs: leakage state $when: $node is at $v V, not [expr {$level * $vdd}] V"
            }
        }
        set pw 0.0
        foreach nm $names {
            if {[string match p_* $nm]} { set pw [expr {$pw + [spice::value $m [string tolower $nm]]}] }
        }
        if {$pw <= 0} {
            error "arcs: leakage in state $when is $pw W; it must be positive"
        }
        lappend states [list $when $pw]
        set sum [expr {$sum + $pw}]
    }
    if {!$k} { error "arcs: $cell: no leakage state" }
    return [dict create states $states mean [expr {$sum / $k}]]
}

# A pulse width: the least width (ns, at 50%) of a pulse of PIN to LEVEL and back for which WANT's
# output ends at its level, at each slew of the constraint grid (seq::cons_index); a full-swing
# pulse is at least its ramp. One copy, 1 fF on each output, as seq's trials.
proc arcs::pulse {cell corner netlist name rundir} {
    variable root
    set def [serac::cell_def $root $cell]
    set s [spec $def $name pulses]
    file delete -force $rundir
    file mkdir $rundir
    set values {}
    set runs 0
    set start 0.2
    set i 0
    foreach slew $seq::cons_index {
        incr i
        set dir [file join $rundir p$i]
        set try [list arcs::pulse_trial $def $s $corner $netlist $slew $dir]
        lassign [seq::bisect $try $start [expr {$slew / 0.6}]] v k
        incr runs $k
        lappend values [format %.4f $v]
        set start $v
    }
    return [dict create name $name values $values runs $runs]
}

# The cell of a pulse width or constraint trial: a source for each side input at its level (0 or
# 1), the trial load on each output, one copy of the cell on the nets of the dict in NETSVAR (the
# switching inputs' nets on entry; the side and output nets are added to it), and its start state
# by .ic. Returns the deck lines.
proc arcs::trial_cell {def s netsvar vdd} {
    upvar 1 $netsvar nets
    set lines {}
    if {[dict exists $s side]} {
        dict for {p lv} [dict get $s side] {
            if {$lv ni {0 1}} { error "arcs: side level of $p is '$lv', not 0 or 1" }
            lappend lines "VS_$p side_$p 0 [expr {$lv * $vdd}]"
            dict set nets $p side_$p
        }
    }
    foreach o [dict get [pins $def] outputs] {
        dict set nets $o [string tolower $o]
        lappend lines "CL_$o [string tolower $o] 0 ${seq::trial_load}p"
    }
    lappend lines {*}[copy $def 1 $nets $vdd]
    lappend lines ".ic [join [ic [dict get $s start] 1 $nets $vdd]]"
    return $lines
}

proc arcs::pulse_trial {def s corner netlist slew dir d} {
    set vdd [dict get [setup::corner $corner] vdd]
    set r [expr {$slew / 0.6}]
    set level [dict get $s level]
    set v0 [expr {(1 - $level) * $vdd}]
    set v1 [expr {$level * $vdd}]
    set te 1.0
    set b [expr {$te + $d}]
    set tend [expr {$b + $r + $seq::trial_settle}]
    set pin [dict get $s pin]
    set lines [seq::deck_head $def $corner $netlist "pulse of $pin to $level, $d ns at 50%, slew $slew ns"]
    lappend lines [seq::pwl VIN in [list 0 $v0 $te $v0 [expr {$te + $r}] $v1 $b $v1 [expr {$b + $r}] $v0]]
    set nets [dict create $pin in]
    lappend lines {*}[trial_cell $def $s nets $vdd]
    lassign [dict get $s want] wo wl
    set tstop [expr {ceil(($tend + 0.1) / $seq::trial_step) * $seq::trial_step}]
    lappend lines "" ".control" "tran ${seq::trial_step}n [format %.4f $tstop]n 0 ${seq::trial_max}n" \
        "meas tran o_end find v([dict get $nets $wo]) at=[format %.6g $tend]n" ".endc"
    file delete -force $dir
    file mkdir $dir
    set deck [seq::write_deck [file join $dir trial.sp] $lines]
    set m [spice::run $deck $dir {o_end}]
    set v [spice::value $m o_end]
    return [expr {abs($v - $wl * $vdd) <= $seq::settled_share * $vdd}]
}

# The capacitance of an output with its driver off (a tri-state output), pF: cell.tcl's
# `offcap {pin PIN side {PIN LEVEL ...}}` holds the inputs so that PIN floats; a source drives PIN
# from 0 to VDD and back, each ramp 0.1 ns, and the charge that it delivers on the rising ramp's
# window (1 ns), over VDD, is the capacitance. One copy.
proc arcs::offcap {cell corner netlist rundir} {
    variable root
    set def [serac::cell_def $root $cell]
    set s [def_tables $def offcap]
    set vdd [dict get [setup::corner $corner] vdd]
    set pin [dict get $s pin]
    set lines [seq::deck_head $def $corner $netlist "capacitance of $pin with its driver off"]
    lappend lines [seq::pwl VOUT out [list 0 0 1 0 1.1 $vdd 2 $vdd 2.1 0]]
    set nets [dict create $pin out]
    dict for {p level} [dict get $s side] {
        lappend lines "VS_$p side_$p 0 [expr {$level * $vdd}]"
        dict set nets $p side_$p
    }
    foreach o [dict get [pins $def] outputs] {
        if {$o ne $pin} { dict set nets $o [string tolower $o] }
    }
    lappend lines {*}[copy $def 1 $nets $vdd]
    lappend lines "" ".control" "tran 1p 3n 0 10p" \
        "meas tran q_rise integ i(VOUT) from=0.9n to=1.9n" \
        "meas tran q_fall integ i(VOUT) from=1.9n to=2.9n" ".endc"
    file delete -force $rundir
    file mkdir $rundir
    set deck [seq::write_deck [file join $rundir offcap.sp] $lines]
    set m [spice::run $deck $rundir {q_rise q_fall}]
    set qr [spice::value $m q_rise]
    set qf [spice::value $m q_fall]
    if {$qr >= 0 || $qf <= 0} {
        error "arcs: the charge into $pin has the wrong sign: $qr C rising, $qf C falling"
    }
    return [dict create cap [expr {-$qr / $vdd * 1e12}] cap_fall [expr {$qf / $vdd * 1e12}]]
}

# ---------------------------------------------------------------------------------------------
# Setup and hold (cell.tcl's `constraints`), made as char/seq.tcl makes the toggle bit's recovery
# and removal: one copy, 1 fF on each output (seq::trial_load), one short run a trial at the
# trials' step (seq::trial_step, seq::trial_max), which ends seq::trial_settle after the last
# edge's ramp; at each point of the 2 x 2 table (index_1 PIN's slew, index_2 RELATED's, on
# seq::cons_index) the least d that works, by bisection (seq::bisect: a first window of 100 ps
# around the start, widened by doubling, then halved to 1 ps), each point from its neighbour's
# result, the first from 0.
#   order before   PIN's 50% point d ns before RELATED's (a setup: d > 0 is PIN first)
#   order after    PIN's 50% point d ns after RELATED's (a hold)
# Each input starts at the level before its edge; every other input is held (side); the start
# state is held by .ic. A trial works when every output of `want` ends within 10% of its level
# (seq::settled_share); an output in between is no work either.

# The stimulus of one trial: PIN's and RELATED's PWL points (ns, V), the time at which the outputs
# are read, and the reference time (RELATED's 50% point).
proc arcs::cons_stimulus {s d s1 s2 vdd} {
    foreach k {edge related_edge order} {
        if {![dict exists $s $k]} { error "arcs: constraint has no '$k'" }
    }
    foreach k {edge related_edge} {
        if {[dict get $s $k] ni {rise fall}} {
            error "arcs: constraint $k is '[dict get $s $k]', not rise or fall"
        }
    }
    set order [dict get $s order]
    if {$order ni {before after}} {
        error "arcs: constraint order is '$order', not before or after"
    }
    foreach v [list $d $s1 $s2] {
        if {![string is double -strict $v]} { error "arcs: constraint trial: '$v' is not a number" }
    }
    if {$s1 <= 0 || $s2 <= 0} { error "arcs: constraint trial: slews $s1 and $s2 ns must be above zero" }
    set r1 [expr {$s1 / 0.6}]
    set r2 [expr {$s2 / 0.6}]
    # The reference time: far enough that either ramp has ended before it, whatever d.
    set te [expr {3.0 + $r1 + $r2 + abs($d)}]
    set tp [expr {$order eq "before" ? $te - $d : $te + $d}]
    set points {}
    foreach edge [list [dict get $s edge] [dict get $s related_edge]] t [list $tp $te] r [list $r1 $r2] {
        set v0 [expr {$edge eq "rise" ? 0.0 : $vdd}]
        set v1 [expr {$vdd - $v0}]
        lappend points [list 0 $v0 [expr {$t - $r / 2}] $v0 [expr {$t + $r / 2}] $v1]
    }
    set tend [expr {$te + abs($d) + $r1 + $r2 + $seq::trial_settle}]
    return [dict create pin [lindex $points 0] related [lindex $points 1] tend $tend te $te]
}

# 1 when every output of the spec's `want` ends within 10% of its level (LEVELS: dict OUT volts).
proc arcs::cons_pass {s levels vdd} {
    if {![dict exists $s want] || ![dict size [dict get $s want]]} {
        error "arcs: constraint has no 'want'"
    }
    set ok 1
    dict for {out level} [dict get $s want] {
        if {$level ni {0 1}} { error "arcs: want level of $out is '$level', not 0 or 1" }
        if {![dict exists $levels $out]} { error "arcs: constraint trial gives no level of $out" }
        set v [dict get $levels $out]
        if {![string is double -strict $v]} { error "arcs: constraint trial: level of $out '$v' is not a number" }
        if {abs($v - $level * $vdd) > $seq::settled_share * $vdd} { set ok 0 }
    }
    return $ok
}

proc arcs::cons_trial {def s corner netlist s1 s2 dir d} {
    set vdd [dict get [setup::corner $corner] vdd]
    set st [cons_stimulus $s $d $s1 $s2 $vdd]
    set tend [dict get $st tend]
    set pin [dict get $s pin]
    set related [dict get $s related]
    set lines [seq::deck_head $def $corner $netlist "[dict get $s order] trial: $pin [dict get $s edge]s\
        $d ns [dict get $s order] $related [dict get $s related_edge]s, slews $s1 and $s2 ns"]
    lappend lines [seq::pwl VIN in [dict get $st pin]] [seq::pwl VREL rel [dict get $st related]]
    set nets [dict create $pin in $related rel]
    lappend lines {*}[trial_cell $def $s nets $vdd]
    set tstop [expr {ceil(($tend + 0.1) / $seq::trial_step) * $seq::trial_step}]
    set meas {}
    set names {}
    dict for {o level} [dict get $s want] {
        lappend meas "meas tran o_[string tolower $o] find v([dict get $nets $o]) at=[format %.6g $tend]n"
        lappend names o_[string tolower $o]
    }
    lappend lines "" ".control" "tran ${seq::trial_step}n [format %.4f $tstop]n 0 ${seq::trial_max}n" \
        {*}$meas ".endc"
    file delete -force $dir
    file mkdir $dir
    set deck [seq::write_deck [file join $dir trial.sp] $lines]
    set m [spice::run $deck $dir $names]
    set levels {}
    dict for {o level} [dict get $s want] {
        dict set levels $o [spice::value $m o_[string tolower $o]]
    }
    return [cons_pass $s $levels $vdd]
}

# One setup or hold NAME at every point of its 2 x 2 table (rows: PIN's slew; columns: RELATED's).
proc arcs::constraint {cell corner netlist name rundir} {
    variable root
    set def [serac::cell_def $root $cell]
    set s [spec $def $name constraints]
    foreach p [list [dict get $s pin] [dict get $s related]] {
        if {$p ni [dict get [pins $def] inputs]} {
            error "arcs: [dict get $def name]: constraint $name: '$p' is not an input"
        }
    }
    file delete -force $rundir
    file mkdir $rundir
    set values {}
    set runs 0
    set start 0.0
    set n 0
    foreach s1 $seq::cons_index {
        set row {}
        foreach s2 $seq::cons_index {
            incr n
            set dir [file join $rundir p$n]
            set try [list arcs::cons_trial $def $s $corner $netlist $s1 $s2 $dir]
            lassign [seq::bisect $try $start] v k
            incr runs $k
            lappend row [format %.4f $v]
            set start $v
        }
        lappend values $row
    }
    return [dict create name $name values $values runs $runs]
}
