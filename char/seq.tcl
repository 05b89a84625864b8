# seq.tcl: the characteriser's jobs for a flip-flop with an asynchronous clear (SERAC
# architecture, section 6). Plain Tcl; char/char.tcl runs one job under Magic, the unit tests
# call the figure procs under tclsh. The first such cell is serac_tcnt_1.
#
#   seq::roles DEF                             -> dict clock clear q qn supplies
#   seq::clk_row CELL CORNER NETLIST ROW LEAK RUNDIR  -> dict: CLK -> Q, Q_N tables, one row (ns, pJ, pF)
#   seq::clr_row CELL CORNER NETLIST ROW LEAK RUNDIR  -> dict: CLR -> Q, Q_N tables, one row
#   seq::leak CELL CORNER NETLIST RUNDIR       -> dict states {{WHEN W} ...} mean W
#   seq::constraint CELL CORNER NETLIST KIND RUNDIR -> dict KIND values (ns), runs
#   seq::trial_pass KIND MEASURES VDD          -> 1 or 0: did one constraint trial work
#
# A cell's definition (cells/CELL/cell.tcl) names the roles: `clock CLK clear CLR` and pins of
# kinds input, output, power and ground; the outputs are q (function IQ) and qn (function IQN),
# named by `ff {IQ Q IQN Q_N ...}`. Supplies: every power pin at the corner's supply, every ground
# pin at 0 V, each copy of the cell with sources of its own, so that each copy's energy is read
# alone: energy = sum over supplies of V * charge drawn. Pins at 0 V draw no energy; they are in
# the sum all the same, so the figure counts all four supplies of serac_tcnt_1 (VDD, VSS, VDDC,
# VSSC).
#
# Thresholds: inputs and outputs at 50% of the supply, slews 20 to 80% (setup.tcl). Every input
# edge is a straight ramp of slew / 0.6. Delay tables use the grid of setup.tcl (7 x 7);
# constraint tables are 2 x 2 and pulse widths 1 x 2, on the constraint grid below.
#
# Every job runs one ngspice process a run with one thread (spice::run) in its own run folder; a
# log with an error line, a failed or missing measure fails the job. Every error starts with
# "seq:" or "spice:".

namespace eval seq {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    # Constraint grid, ns: the kit's CONSTRAINT_4x4 end points, the smallest and largest slew
    # that max_transition allows; a 2 x 2 table (design review, finding O2).
    variable cons_index {0.0186 2.5074}
    # Settling after an edge, ns, per corner; every copy must be within 1% of its rail at the end
    # of each window, which each run checks (window_share). The slowest point is the last load of
    # an output's own index (setup::output_loads), where its transition at the middle slew is
    # about 2.5 ns at typ_1p20V_25C: with 45 and 70 ns windows, the slowest copy of serac_tcnt_1
    # (Q at 65 fF, Q_N at 128.3 fF) came within 1% of its rail 6.5 ns after the ramp at
    # typ_1p20V_25C and 11.5 ns at slow_1p08V_125C (clk and clr rows 1, 4 and 7, 2026-12-23).
    # On the kit's `_1` index (300 fF) these windows were 45 and 70 ns.
    variable settle_ns {typ_1p20V_25C 10.0 slow_1p08V_125C 16.0}
    # Window after an input edge that switches no output, ns beyond the ramp: the inner nodes
    # settle within it.
    variable quiet 5.0
    # Settling after a constraint trial's last edge, ns.
    variable trial_settle 4.0
    # A recovery or removal trial starts from its operating point (clear high, clock low) and its
    # first edge starts this long after 0, ns.
    variable trial_lead 1.0
    # Load on each output in a constraint trial, pF: the grid's smallest (index_2). Unloaded, the
    # clock's high pulse width at typ_1p20V_25C read 202.3 ps, and signoff's arcs check found the
    # cell failing at 212.4 ps with 1 fF on Q and on Q_N (a first run).
    variable trial_load 0.001
    # Transient step and maximum step, ns, for the table runs; constraint trials use a finer one.
    variable step 0.01
    variable tmax 0.2
    # Span after each input ramp held at the fine step, ns: the edges of the lighter loads. The
    # tables of char/arcs.tcl and the Schmitt cells' rows (char/jobs.tcl) take fine_ns; the
    # toggle bit's clk and clr rows take clock_fine_ns. Against 2 ns and 70 ns windows, 1 ns gave
    # every delay within 0.08% and every transition within 0.94% (the heavier loads' edges,
    # which end after the span, on tran's own step), 23.4 fF within 0.84%: clk rows 1 and 7 at
    # slow_1p08V_125C, row 1 at typ_1p20V_25C and clr row 1 at slow_1p08V_125C; time points of
    # clk row 1 at slow: 556 against 767. On the driver's tables 1 ns moved rise_power at 0.3 pF
    # by up to 10.9%: there the load's C V^2 (432 fJ) dwarfs the cell's own 6 fJ, and the charge
    # integral's step error stays in the difference; so those tables keep 2 ns (runs while this
    # was written, 2026-12-23).
    variable fine_ns 2.0
    variable clock_fine_ns 1.0
    variable fine_spacing 0.04
    # Span after the falling clock's ramp of a clock row held at the fine step, ns. On clk row 4
    # of serac_tcnt_1 at slow_1p08V_125C, against fine steps through all four windows and 70 ns
    # windows: without fine steps in window 2, Q's fall transition (the next edge) read 1.2% off
    # (2.5 ps), with 0.3 ns or more after the ramp 0.03%, as with 2 ns; rows 1 and 7 at slow and
    # row 1 at typ, with 0.5 ns: every delay and transition within 0.06%, energies within 1.9%
    # (runs while this was written, 2026-12-23).
    variable quiet_fine_ns 0.5
    variable trial_step 0.002
    variable trial_max 0.01
    # Bisection: a first window of 0.1 ns around the start, widened by doubling up to 32 times;
    # then halved down to the resolution (1 ps).
    variable window 0.1
    variable resolution 0.001
    variable widen_max 32
    variable settled_share 0.10
    # A table run's outputs at the end of each window, share of the supply: within 1% of their
    # rails, as in char/row.sp, so that a window cut short fails, and the charge that a load still
    # draws after the window (at most 1% of C VDD) stays small beside the edge's energy.
    variable window_share 0.01
}
source [file join $seq::here setup.tcl]
source [file join $seq::here spice.tcl]
source [file join $seq::root scripts cell.tcl]

# The roles of a sequential cell's pins from its definition.
proc seq::roles {def} {
    set name [dict get $def name]
    foreach key {clock clear ff pins ports} {
        if {![dict exists $def $key]} {
            error "seq: $name: cell.tcl has no '$key'"
        }
    }
    set ff [dict get $def ff]
    foreach key {IQ IQN} {
        if {![dict exists $ff $key]} {
            error "seq: $name: ff has no output for $key"
        }
    }
    set pins [dict get $def pins]
    set r [dict create clock [dict get $def clock] clear [dict get $def clear] \
        q [dict get $ff IQ] qn [dict get $ff IQN] supplies {}]
    foreach role {clock clear} {
        set p [dict get $r $role]
        if {![dict exists $pins $p] || [dict get $pins $p] ne "input"} {
            error "seq: $name: $role pin '$p' is not an input"
        }
    }
    foreach role {q qn} {
        set p [dict get $r $role]
        if {![dict exists $pins $p] || [dict get $pins $p] ne "output"} {
            error "seq: $name: $role pin '$p' is not an output"
        }
    }
    dict for {pin kind} $pins {
        if {$kind in {power ground}} {
            dict lappend r supplies $pin $kind
        } elseif {$pin ni [list [dict get $r clock] [dict get $r clear] [dict get $r q] [dict get $r qn]]} {
            error "seq: $name: pin $pin ($kind) has no role"
        }
    }
    if {[llength [dict get $r supplies]] == 0} {
        error "seq: $name: no supply pins"
    }
    foreach port [dict get $def ports] {
        if {![dict exists $pins $port]} {
            error "seq: $name: port $port has no pin kind"
        }
    }
    return $r
}

proc seq::settle_for {corner} {
    variable settle_ns
    if {![dict exists $settle_ns $corner]} {
        error "seq: no settling time for corner '$corner'"
    }
    return [dict get $settle_ns $corner]
}

# The .ic terms of copy K in the state with the clock at CLK (0 or 1), the clear off and Q at Q:
# the node levels of the matching leakage state of cell.tcl (storage nodes, ports by their role).
proc seq::initial {def roles k clk q vdd} {
    set ck [dict get $roles clock]; set cl [dict get $roles clear]
    set ports [dict create [dict get $roles q] q$k [dict get $roles qn] qn$k]
    foreach {when inputs nodes} [dict get $def leakage] {
        if {[dict get $inputs $ck] == $clk && [dict get $inputs $cl] == 0
                && [dict exists $nodes [dict get $roles q]] && [dict get $nodes [dict get $roles q]] == $q} {
            set out {}
            dict for {node level} $nodes {
                set net [expr {[dict exists $ports $node] ? [dict get $ports $node] : "x$k.$node"}]
                lappend out "v($net)=[expr {$level * $vdd}]"
            }
            return $out
        }
    }
    error "seq: [dict get $def name]: no leakage state with $ck = $clk, $cl = 0 and Q = $q"
}

# Lines of copy K: its supply sources and its instance. NETS maps the clock, clear, q and qn roles
# to nets; supplies get nets of the copy's own, SUP_k, named after the pin in lower case.
proc seq::copy {def roles k nets vdd} {
    set lines {}
    set supplies [dict get $roles supplies]
    dict for {pin kind} $supplies {
        set v [expr {$kind eq "power" ? $vdd : 0}]
        lappend lines "V[string toupper $pin]_$k [string tolower $pin]_$k 0 $v"
    }
    set words [list X$k]
    foreach port [dict get $def ports] {
        if {[dict exists $supplies $port]} {
            lappend words [string tolower $port]_$k
            continue
        }
        set role ""
        foreach r {clock clear q qn} {
            if {[dict get $roles $r] eq $port} { set role $r }
        }
        lappend words [dict get $nets $role]
    }
    lappend words [dict get $def name]
    lappend lines [join $words]
    return $lines
}

# Measures of copy K's energy over each window (charge from every supply times its voltage, as
# q_<pin>_<k>_<w>) and the names they give.
proc seq::energy_measures {roles k windows} {
    set lines {}
    set w 0
    foreach {from to} $windows {
        incr w
        dict for {pin kind} [dict get $roles supplies] {
            lappend lines "meas tran q_[string tolower $pin]_${k}_$w integ i(V[string toupper $pin]_$k) from=${from}n to=${to}n"
        }
    }
    return $lines
}

# Energy (J) drawn by copy K over window W, from the measures: sum of V * charge delivered.
# ngspice's source current is positive into the + terminal: a delivering supply has i < 0.
proc seq::energy {m roles k w vdd} {
    set e 0.0
    dict for {pin kind} [dict get $roles supplies] {
        set v [expr {$kind eq "power" ? $vdd : 0.0}]
        set e [expr {$e - $v * [spice::value $m q_[string tolower $pin]_${k}_$w]}]
    }
    return $e
}

# A PWL source text from a list of {time_ns volts} points.
proc seq::pwl {name node points} {
    set words {}
    foreach {t v} $points {
        lappend words [format %.6gn $t] [format %.6g $v]
    }
    return "$name $node 0 PWL([join $words])"
}

# A source that drives nothing, with a PWL point every SPACING ns through each span {from to} of
# SPANS: ngspice places a breakpoint at each point and takes shorter steps after each, so the
# step stays small there, while tran's maximum step (tmax) governs the quiet rest of the run.
# In a first run with tmax 50 ps and no such points, the 20 to 80% transition of Q_N at 1 fF
# read 71 ps against 54 ps at a 10 ps maximum step. On a small RC deck, points every 40 ps gave
# a mean step of 8.4 ps (every 20 ps, 4.3 ps; every 80 ps, 15.6 ps).
proc seq::fine {spans spacing} {
    set pts {}
    foreach {a b} $spans {
        for {set t $a} {$t <= $b + 1e-9} {set t [expr {$t + $spacing}]} {
            lappend pts [format %.4fn $t] 0
        }
    }
    if {![llength $pts]} {
        error "seq: no fine span"
    }
    return [list "VFINE fine 0 PWL(0n 0 [join $pts] [format %.4fn [expr {$b + 1.0}]] 0)" "RFINE fine 0 1k"]
}

# The head of every deck of char/seq.tcl and char/arcs.tcl. KLU (.option klu) solves the matrix:
# on clk row 4 of serac_tcnt_1 at slow_1p08V_125C (14 copies) ngspice's rusage gave a factor time
# of 1.04 s with KLU against 3.16 s with its own sparse solver, 8.97 against 12.48 s in all, and
# on one recovery trial (one copy) 0.98 against 1.19 s (mean of three runs); the same time points
# and the same measures to the last digit printed (runs while this was written, 2026-12-23).
proc seq::deck_head {def corner netlist title} {
    set c [setup::corner $corner]
    return [list "* $title" \
        "* [dict get $def name], extracted, $corner ([dict get $c section], [dict get $c vdd] V, [dict get $c temp] C)" \
        "* Written by char/seq.tcl (SERAC architecture, section 6); no random source, seed fixed." \
        "" \
        ".lib cornerMOSlv.lib [dict get $c section]" \
        ".include [file normalize $netlist]" \
        ".temp [dict get $c temp]" \
        ".option klu seed=1 trtol=1" ""]
}

proc seq::write_deck {path lines} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts $f [join $lines \n]
    puts $f ".end"
    close $f
    return $path
}

# The load index of each output, dict q and qn (pF): setup::output_loads of the cell's definition.
proc seq::output_loads {def roles} {
    return [dict create q [setup::output_loads $def [dict get $roles q]] \
        qn [setup::output_loads $def [dict get $roles qn]]]
}

# The number of loads of LOADS (dict q and qn), which must be the same for both outputs.
proc seq::load_count {loads} {
    foreach key {q qn} {
        if {![dict exists $loads $key]} {
            error "seq: no load index for $key"
        }
    }
    set n [llength [dict get $loads q]]
    if {$n == 0 || [llength [dict get $loads qn]] != $n} {
        error "seq: the load indices of q and qn have [llength [dict get $loads q]] and\
            [llength [dict get $loads qn]] points; a row needs the same number, above zero"
    }
    return $n
}

proc seq::check_row {row} {
    set slews [setup::index_1]
    if {![string is integer -strict $row] || $row < 1 || $row > [llength $slews]} {
        error "seq: row '$row' is not 1 to [llength $slews]"
    }
    return [lindex $slews [expr {$row - 1}]]
}

# One row of the clock tables: the clock's slew at index_1 point ROW, the seven loads of Q's own
# index (setup::output_loads) on Q (copies 1 to 7, Q_N open) and the seven of Q_N's on Q_N (copies
# 8 to 14, Q open). The clear is held high at
# the start and released with a fast edge; then four clock edges: rising (Q 0 -> 1), falling,
# rising (Q 1 -> 0), falling, each with a window of ramp + settle.
#   cell_rise/rise_transition of Q: first rising edge; cell_fall/fall_transition: second.
#   Q_N the other way round.
#   rise_power / fall_power of Q related to the clock: energy over the first / third window of the
#   Q-loaded copies, less LEAK (W) times the window, less the load's C V^2 on the rising output.
#   clock_fall_power: the energy of the two falling windows of copy 1, averaged, less leakage:
#   the clock's falling edge switches no output.
#   cap_rise / cap_fall: the clock source's charge over the rising / falling windows, over the
#   14 copies and VDD.
proc seq::clk_row {cell corner netlist row leak rundir} {
    variable quiet; variable step; variable tmax; variable fine_ns; variable fine_spacing; variable root
    variable quiet_fine_ns; variable clock_fine_ns
    set def [serac::cell_def $root $cell]
    set roles [roles $def]
    set settle [settle_for $corner]
    set slew [check_row $row]
    set loads [output_loads $def $roles]
    set vdd [dict get [setup::corner $corner] vdd]
    set tr [expr {$slew / 0.6}]
    # Windows 1 and 3 (rising clock, the outputs switch) last ramp + settle; windows 2 and 4
    # (falling clock, no output switches) ramp + quiet.
    set wins [list [expr {$tr + $settle}] [expr {$tr + $quiet}] [expr {$tr + $settle}] [expr {$tr + $quiet}]]
    set t0 0.5
    set t1 [expr {$t0 + 2.0}]
    set ts [list $t1]
    foreach w $wins { lappend ts [expr {[lindex $ts end] + $w}] }
    lassign $ts w1 w2 w3 w4 w5
    set lines [deck_head $def $corner $netlist "clk row $row: clock slew $slew ns"]
    lappend lines [pwl VCLR clr [list 0 $vdd $t0 $vdd [expr {$t0 + 0.05}] 0]]
    lappend lines [pwl VCLK clk [list 0 0 $w1 0 [expr {$w1 + $tr}] $vdd $w2 $vdd [expr {$w2 + $tr}] 0 \
        $w3 0 [expr {$w3 + $tr}] $vdd $w4 $vdd [expr {$w4 + $tr}] 0]]
    # Fine steps through the windows where the outputs switch (1 and 3), and through the falling
    # clock's ramp of window 2 and quiet_fine_ns after it, where the master switches and sets the
    # state that window 3 starts from; none in window 4, after which nothing is read but
    # integrals, which follow tran's own step.
    set spans [list $w1 [expr {$w1 + $tr + $clock_fine_ns}] $w2 [expr {$w2 + $tr + $quiet_fine_ns}] \
        $w3 [expr {$w3 + $tr + $clock_fine_ns}]]
    lappend lines {*}[fine $spans $fine_spacing]
    set half [expr {$vdd / 2.0}]; set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    set meas {}
    set names {}
    set n [load_count $loads]
    for {set k 1} {$k <= 2 * $n} {incr k} {
        set onq [expr {$k <= $n}]
        set load [lindex [dict get $loads [expr {$onq ? "q" : "qn"}]] [expr {($k - 1) % $n}]]
        lappend lines {*}[copy $def $roles $k [dict create clock clk clear clr q q$k qn qn$k] $vdd]
        lappend lines "CL$k [expr {$onq ? "q$k" : "qn$k"}] 0 ${load}p"
        set out [expr {$onq ? "q$k" : "qn$k"}]
        # The output's edge at the first and at the second rising clock edge.
        set e1 [expr {$onq ? "rise" : "fall"}]
        set e2 [expr {$onq ? "fall" : "rise"}]
        lappend meas \
            "meas tran d1_$k trig v(clk) val=$half rise=1 targ v($out) val=$half $e1=1" \
            "meas tran d2_$k trig v(clk) val=$half rise=2 targ v($out) val=$half $e2=1" \
            "meas tran s1_$k trig v($out) val=[expr {$onq ? $lo : $hi}] $e1=1 targ v($out) val=[expr {$onq ? $hi : $lo}] $e1=1" \
            "meas tran s2_$k trig v($out) val=[expr {$onq ? $hi : $lo}] $e2=1 targ v($out) val=[expr {$onq ? $lo : $hi}] $e2=1"
        for {set w 1} {$w <= 4} {incr w} {
            lappend meas "meas tran end_${k}_$w find v($out) at=[format %.6g [lindex $ts $w]]n"
        }
        lappend meas {*}[energy_measures $roles $k [list $w1 $w2 $w2 $w3 $w3 $w4 $w4 $w5]]
    }
    lappend meas "meas tran qc_1 integ i(VCLK) from=${w1}n to=${w2}n" \
        "meas tran qc_2 integ i(VCLK) from=${w2}n to=${w3}n" \
        "meas tran qc_3 integ i(VCLK) from=${w3}n to=${w4}n" \
        "meas tran qc_4 integ i(VCLK) from=${w4}n to=${w5}n"
    lappend lines "" ".control" "tran ${step}n [format %.6g [expr {$w5 + 0.1}]]n 0 ${tmax}n" {*}$meas ".endc"
    file delete -force $rundir
    file mkdir $rundir
    set deck [write_deck [file join $rundir clk.sp] $lines]
    foreach line $meas { lappend names [lindex $line 2] }
    set m [spice::run $deck $rundir $names]
    return [clk_figures $m $roles $vdd $loads $wins $leak $slew $row]
}

# The figures of a clock row from its measures (see seq::clk_row). LOADS is a dict: q and qn, the
# load index of each output (pF).
proc seq::clk_figures {m roles vdd loads wins leak slew row} {
    variable window_share
    set n [load_count $loads]
    set r [dict create slew $slew row $row loads $loads]
    foreach key {q_rise q_fall q_rise_tr q_fall_tr qn_rise qn_fall qn_rise_tr qn_fall_tr q_rise_power q_fall_power} {
        dict set r $key {}
    }
    foreach w {1 2 3 4} { set wsec($w) [expr {[lindex $wins [expr {$w - 1}]] * 1e-9}] }
    for {set k 1} {$k <= 2 * $n} {incr k} {
        set onq [expr {$k <= $n}]
        set load [expr {[lindex [dict get $loads [expr {$onq ? "q" : "qn"}]] [expr {($k - 1) % $n}]] * 1e-12}]
        foreach key {d1 d2 s1 s2} {
            set v [spice::value $m ${key}_$k]
            if {$v <= 0} {
                error "seq: ${key}_$k is $v s; it must be positive"
            }
            set $key [expr {$v * 1e9}]
        }
        # Levels at the end of the windows: after each rising edge the new level, after each
        # falling edge the same.
        set first [expr {$onq ? $vdd : 0.0}]
        set second [expr {$onq ? 0.0 : $vdd}]
        foreach w {1 2 3 4} want [list $first $first $second $second] {
            set v [spice::value $m end_${k}_$w]
            if {abs($v - $want) > $window_share * $vdd} {
                error "seq: copy $k is at $v V at the end of window $w, not within 1% of $want V"
            }
        }
        if {$onq} {
            dict lappend r q_rise $d1; dict lappend r q_fall $d2
            dict lappend r q_rise_tr $s1; dict lappend r q_fall_tr $s2
            set e1 [energy $m $roles $k 1 $vdd]
            set e3 [energy $m $roles $k 3 $vdd]
            dict lappend r q_rise_power [expr {($e1 - $load * $vdd * $vdd - $leak * $wsec(1)) * 1e12}]
            dict lappend r q_fall_power [expr {($e3 - $leak * $wsec(3)) * 1e12}]
        } else {
            dict lappend r qn_fall $d1; dict lappend r qn_rise $d2
            dict lappend r qn_fall_tr $s1; dict lappend r qn_rise_tr $s2
        }
    }
    set e2 [energy $m $roles 1 2 $vdd]
    set e4 [energy $m $roles 1 4 $vdd]
    dict set r clock_fall_power [expr {(($e2 - $leak * $wsec(2)) + ($e4 - $leak * $wsec(4))) / 2.0 * 1e12}]
    set q1 [spice::value $m qc_1]; set q2 [spice::value $m qc_2]
    set q3 [spice::value $m qc_3]; set q4 [spice::value $m qc_4]
    if {$q1 >= 0 || $q3 >= 0 || $q2 <= 0 || $q4 <= 0} {
        error "seq: the clock source's charge has the wrong sign: $q1 $q2 $q3 $q4 C"
    }
    dict set r cap_rise [expr {-($q1 + $q3) / 2.0 / (2 * $n * $vdd) * 1e12}]
    dict set r cap_fall [expr {($q2 + $q4) / 2.0 / (2 * $n * $vdd) * 1e12}]
    return $r
}

# One row of the clear tables: the clear's slew at index_1 point ROW. Four groups of seven copies:
# loads on Q or on Q_N, with the clock held high or held low. Each copy starts at Q = 1 (.ic, see
# below); then the clear rises with the row's slew
# (window 1: Q falls, Q_N rises), falls (window 2) and rises again with Q already 0 (window 3).
# (A first form let it fall once more, a window 4 that no figure read.)
#   cell_fall/fall_transition of Q and cell_rise/rise_transition of Q_N: window 1, the slower of
#   the two clock states (a delay is that of the slowest side state).
#   q_clear_power: energy of window 1 of the Q-loaded copies (the slower clock state's), less
#   leakage; the falling output charges no load.
#   clear_rise_power, clear_fall_power: windows 3 and 2 of copy 1, no output switching.
#   cap_rise / cap_fall: the clear source's charge over windows 3 and 2 (no output switching,
#   so no Miller charge of a switching output), over the 28 copies and VDD.
proc seq::clr_row {cell corner netlist row leak rundir} {
    variable quiet; variable step; variable tmax; variable clock_fine_ns; variable fine_spacing; variable root
    set def [serac::cell_def $root $cell]
    set roles [roles $def]
    set settle [settle_for $corner]
    set slew [check_row $row]
    set loads [output_loads $def $roles]
    set n [load_count $loads]
    set vdd [dict get [setup::corner $corner] vdd]
    set tr [expr {$slew / 0.6}]
    # Window 1 (the clear rises, the outputs switch) lasts ramp + settle; windows 2 and 3 (no
    # output switches) ramp + quiet.
    set wins [list [expr {$tr + $settle}] [expr {$tr + $quiet}] [expr {$tr + $quiet}]]
    # No set-up phase: each copy starts at Q = 1 from an initial operating point that holds its
    # storage nodes where cell.tcl's state says (.ic), with the clock held high or low; the clear
    # rises at 1 ns. (A set-up by a clear and a clock edge took 92.5 ns of simulation at typ
    # before the first window: a first form of this job.)
    set w1 1.0
    set ts [list $w1]
    foreach w $wins { lappend ts [expr {[lindex $ts end] + $w}] }
    lassign $ts w1 w2 w3 w4
    set lines [deck_head $def $corner $netlist "clr row $row: clear slew $slew ns"]
    lappend lines [pwl VCLR clr [list 0 0 $w1 0 [expr {$w1 + $tr}] $vdd $w2 $vdd [expr {$w2 + $tr}] 0 \
        $w3 0 [expr {$w3 + $tr}] $vdd]]
    # Fine steps through window 1 alone, where the outputs switch.
    lappend lines {*}[fine [list $w1 [expr {$w1 + $tr + $clock_fine_ns}]] $fine_spacing]
    lappend lines "VCKH ckh 0 $vdd" "VCKL ckl 0 0"
    set ics {}
    set half [expr {$vdd / 2.0}]; set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    set meas {}
    for {set k 1} {$k <= 4 * $n} {incr k} {
        set group [expr {($k - 1) / $n}]
        set onq [expr {$group % 2 == 0}]
        set clk [expr {$group < 2 ? "ckh" : "ckl"}]
        set load [lindex [dict get $loads [expr {$onq ? "q" : "qn"}]] [expr {($k - 1) % $n}]]
        lappend lines {*}[copy $def $roles $k [dict create clock $clk clear clr q q$k qn qn$k] $vdd]
        lappend ics {*}[initial $def $roles $k [expr {$clk eq "ckh"}] 1 $vdd]
        set out [expr {$onq ? "q$k" : "qn$k"}]
        lappend lines "CL$k $out 0 ${load}p"
        set e [expr {$onq ? "fall" : "rise"}]
        lappend meas \
            "meas tran d_$k trig v(clr) val=$half rise=1 targ v($out) val=$half $e=1" \
            "meas tran s_$k trig v($out) val=[expr {$onq ? $hi : $lo}] $e=1 targ v($out) val=[expr {$onq ? $lo : $hi}] $e=1" \
            "meas tran pre_$k find v($out) at=[format %.6g $w1]n"
        for {set w 1} {$w <= 3} {incr w} {
            lappend meas "meas tran end_${k}_$w find v($out) at=[format %.6g [lindex $ts $w]]n"
        }
        lappend meas {*}[energy_measures $roles $k [list $w1 $w2 $w2 $w3 $w3 $w4]]
    }
    lappend meas "meas tran qr_2 integ i(VCLR) from=${w2}n to=${w3}n" \
        "meas tran qr_3 integ i(VCLR) from=${w3}n to=${w4}n"
    lappend lines ".ic [join $ics]"
    lappend lines "" ".control" "tran ${step}n [format %.6g [expr {$w4 + 0.1}]]n 0 ${tmax}n" {*}$meas ".endc"
    file delete -force $rundir
    file mkdir $rundir
    set deck [write_deck [file join $rundir clr.sp] $lines]
    set names {}
    foreach line $meas { lappend names [lindex $line 2] }
    set m [spice::run $deck $rundir $names]
    return [clr_figures $m $roles $vdd $loads $wins $leak $slew $row]
}

# The figures of a clear row from its measures (see seq::clr_row). Where two clock states give
# a delay, the larger is taken, and with it its transition and energy. LOADS as for clk_figures.
proc seq::clr_figures {m roles vdd loads wins leak slew row} {
    variable settled_share; variable window_share
    set n [load_count $loads]
    set r [dict create slew $slew row $row loads $loads]
    foreach key {q_fall q_fall_tr qn_rise qn_rise_tr q_clear_power} {
        dict set r $key {}
    }
    foreach w {1 2 3} { set wsec($w) [expr {[lindex $wins [expr {$w - 1}]] * 1e-9}] }
    for {set k 1} {$k <= 4 * $n} {incr k} {
        set group [expr {($k - 1) / $n}]
        set onq [expr {$group % 2 == 0}]
        set before [expr {$onq ? $vdd : 0.0}]
        set after [expr {$onq ? 0.0 : $vdd}]
        set v [spice::value $m pre_$k]
        if {abs($v - $before) > $settled_share * $vdd} {
            error "seq: copy $k is at $v V before the clear, not within 10% of $before V"
        }
        foreach w {1 2 3} {
            set v [spice::value $m end_${k}_$w]
            if {abs($v - $after) > $window_share * $vdd} {
                error "seq: copy $k is at $v V at the end of window $w, not within 1% of $after V"
            }
        }
        foreach key {d s} {
            set v [spice::value $m ${key}_$k]
            if {$v <= 0} {
                error "seq: ${key}_$k is $v s; it must be positive"
            }
        }
    }
    for {set j 1} {$j <= $n} {incr j} {
        # Q-loaded copies: j (clock high), 2n + j (clock low); Q_N-loaded: n + j, 3n + j.
        foreach {key a b} [list q $j [expr {2 * $n + $j}] qn [expr {$n + $j}] [expr {3 * $n + $j}]] {
            set da [spice::value $m d_$a]; set db [spice::value $m d_$b]
            set k [expr {$da >= $db ? $a : $b}]
            set d [expr {[spice::value $m d_$k] * 1e9}]
            set s [expr {[spice::value $m s_$k] * 1e9}]
            if {$key eq "q"} {
                dict lappend r q_fall $d; dict lappend r q_fall_tr $s
                set e [energy $m $roles $k 1 $vdd]
                dict lappend r q_clear_power [expr {($e - $leak * $wsec(1)) * 1e12}]
            } else {
                dict lappend r qn_rise $d; dict lappend r qn_rise_tr $s
            }
        }
    }
    dict set r clear_fall_power [expr {([energy $m $roles 1 2 $vdd] - $leak * $wsec(2)) * 1e12}]
    dict set r clear_rise_power [expr {([energy $m $roles 1 3 $vdd] - $leak * $wsec(3)) * 1e12}]
    set q2 [spice::value $m qr_2]; set q3 [spice::value $m qr_3]
    if {$q3 >= 0 || $q2 <= 0} {
        error "seq: the clear source's charge has the wrong sign: $q2 $q3 C"
    }
    dict set r cap_rise [expr {-$q3 / (4 * $n * $vdd) * 1e12}]
    dict set r cap_fall [expr {$q2 / (4 * $n * $vdd) * 1e12}]
    return $r
}

# Leakage in each state that the inputs and the stored bit allow, one copy each, all in one
# operating point: the clock and clear at their DC levels, and .nodeset on Q and Q_N to pick the
# stored bit, from which ngspice's operating point settles every inner node. (A transient that
# clocks each copy into its state left the inner nodes of off stacks beyond the rails 100 ns
# later, -0.10 V and +1.31 V, still discharging through their junctions at 0.1 uA: a first run.)
# States: clock, clear and Q, with Q = 0 while the clear is high. The first operating point runs
# at ngspice's default gmin, where Newton's method converges from the node sets; the second, read
# here, at gmin and abstol 1e-15 as in char/dc.sp, from the first one's solution. (With gmin
# 1e-15 alone ngspice fell back on gmin stepping, which drops the node sets, and one copy settled
# in the other state: a first run.)
proc seq::leak {cell corner netlist rundir} {
    variable root
    set def [serac::cell_def $root $cell]
    set roles [roles $def]
    set vdd [dict get [setup::corner $corner] vdd]
    if {![dict exists $def leakage]} {
        error "seq: $cell: cell.tcl has no leakage states"
    }
    set ck [dict get $roles clock]; set cl [dict get $roles clear]
    set ports [dict create $ck clock $cl clear [dict get $roles q] q [dict get $roles qn] qn]
    file delete -force $rundir
    file mkdir $rundir
    set m [dict create]
    set whens {}
    set k 0
    # One run per state: with six copies in one run, Newton's method failed from the node sets
    # and gmin stepping took over (a first run).
    foreach {when inputs nodes} [dict get $def leakage] {
        incr k
        lappend whens $when
        foreach pin [list $ck $cl] {
            if {![dict exists $inputs $pin]} {
                error "seq: $cell: leakage state $when gives no level for $pin"
            }
        }
        set lines [deck_head $def $corner $netlist "leakage in state $when"]
        lappend lines "VCK$k ck$k 0 [expr {[dict get $inputs $ck] * $vdd}]" \
            "VCL$k cl$k 0 [expr {[dict get $inputs $cl] * $vdd}]"
        lappend lines {*}[copy $def $roles $k [dict create clock ck$k clear cl$k q q$k qn qn$k] $vdd]
        set sets {}
        dict for {node level} $nodes {
            if {[dict exists $ports $node]} {
                set net [expr {[dict get $ports $node] eq "q" ? "q$k" : "qn$k"}]
            } else {
                set net x$k.$node
            }
            lappend sets "v($net)=[expr {$level * $vdd}]"
        }
        lappend lines ".nodeset [join $sets]"
        set meas {}
        dict for {pin kind} [dict get $roles supplies] {
            lappend meas "let i_[string tolower $pin]_$k = i(V[string toupper $pin]_$k)"
        }
        lappend meas "let i_ck_$k = i(VCK$k)" "let i_cl_$k = i(VCL$k)" "let v_q_$k = v(q$k)"
        set names {}
        set echoes {}
        foreach line $meas {
            set name [lindex $line 1]
            lappend names $name
            lappend echoes "echo \"$name = \$&$name\""
        }
        lappend lines "" ".control" "op" "option gmin=1e-15 abstol=1e-15" "op" {*}$meas {*}$echoes ".endc"
        set dir [file join $rundir s$k]
        set deck [write_deck [file join $dir leak.sp] $lines]
        set m [dict merge $m [spice::run $deck $dir $names]]
    }
    return [leak_figures $m $roles $vdd $whens]
}

# Leakage figures: for copy k the power V * -i of every supply and of each input source at VDD.
# Q must sit at the level that its state names, within 10% of the rail.
proc seq::leak_figures {m roles vdd whens} {
    variable settled_share
    set q [dict get $roles q]
    set out {}
    set sum 0.0
    set k 0
    foreach when $whens {
        incr k
        set want [expr {[regexp "(^|&)$q\$" $when] ? $vdd : 0.0}]
        set vq [spice::value $m v_q_$k]
        if {abs($vq - $want) > $settled_share * $vdd} {
            error "seq: leakage state $when: Q is at $vq V, not $want V"
        }
        set p 0.0
        dict for {pin kind} [dict get $roles supplies] {
            if {$kind eq "power"} {
                set p [expr {$p - $vdd * [spice::value $m i_[string tolower $pin]_$k]}]
            }
        }
        foreach src {ck cl} {
            set i [spice::value $m i_${src}_$k]
            if {[regexp "(^|&)[dict get $roles [expr {$src eq "ck" ? "clock" : "clear"}]](&|\$)" $when]} {
                set p [expr {$p - $vdd * $i}]
            }
        }
        if {$p <= 0} {
            error "seq: leakage in state $when is $p W; it must be positive"
        }
        lappend out [list $when $p]
        set sum [expr {$sum + $p}]
    }
    return [dict create states $out mean [expr {$sum / [llength $whens]}]]
}

# ---------------------------------------------------------------------------------------------
# Constraints. Each trial is one short run of one copy, 1 fF on each output; it passes when Q and Q_N end
# where the kind wants them, each within 10% of its rail.
#   recovery  clear released d ns before the clock's rising edge (50% to 50%); works when the
#             edge toggles Q to 1. Index_1: the clear's slew, index_2: the clock's.
#   removal   clear released d ns after the clock's rising edge; works when Q stays 0.
#   mpw_clk_high  a clock pulse high for d ns (50% to 50%) from Q = 0; works when Q ends at 1.
#   mpw_clk_low   from the clock high (Q = 0), a low pulse of d ns, then high; works when Q ends 1.
#   mpw_clear     from Q = 1 and the clock low, a clear pulse of d ns; works when Q ends 0.
# Each value is the least d that works, found by bisection to the resolution; pass must hold at
# the upper end of the bracket and fail at the lower one, or the job fails.

proc seq::kinds {} {
    return {recovery removal mpw_clk_high mpw_clk_low mpw_clear}
}

# The stimulus of one trial: clock and clear points, the time to read Q, and the level wanted.
proc seq::trial_stimulus {kind d s1 s2 vdd} {
    variable trial_settle; variable trial_lead
    set f [expr {0.0186 / 0.6}]
    set r1 [expr {$s1 / 0.6}]
    set r2 [expr {$s2 / 0.6}]
    # The event's reference time: far enough that any ramp has ended before. A recovery or
    # removal trial has no set-up phase: no edge starts before trial_lead, and the run ends
    # |d| + both half ramps + trial_settle after the event, at least trial_settle after the later
    # edge's end. (A first form started every trial's event at 3 ns + both ramps + |d| and ended
    # it both ramps + |d| + 4 ns later: a run of 24.9 ns at 2.5074 ns and d = -0.52 ns,
    # against 12.4 ns now.)
    if {$kind in {recovery removal}} {
        set te [expr {$trial_lead + max(abs($d) + $r1 / 2, $r2 / 2)}]
        set tend [expr {$te + abs($d) + ($r1 + $r2) / 2 + $trial_settle}]
    } else {
        set te [expr {3.0 + $r1 + $r2 + abs($d)}]
        set tend [expr {$te + abs($d) + $r1 + $r2 + $trial_settle}]
    }
    switch -- $kind {
        recovery {
            # clear falls (slew s1) with its midpoint at te - d; clock rises (slew s2) at te.
            set clr [list 0 $vdd [expr {$te - $d - $r1 / 2}] $vdd [expr {$te - $d + $r1 / 2}] 0]
            set clk [list 0 0 [expr {$te - $r2 / 2}] 0 [expr {$te + $r2 / 2}] $vdd]
            set want 1
        }
        removal {
            set clr [list 0 $vdd [expr {$te + $d - $r1 / 2}] $vdd [expr {$te + $d + $r1 / 2}] 0]
            set clk [list 0 0 [expr {$te - $r2 / 2}] 0 [expr {$te + $r2 / 2}] $vdd]
            set want 0
        }
        mpw_clk_high {
            set clr [list 0 $vdd 0.5 $vdd [expr {0.5 + $f}] 0]
            set a [expr {$te - $r1 / 2}]
            set b [expr {$te + $d - $r1 / 2}]
            set clk [list 0 0 $a 0 [expr {$a + $r1}] $vdd $b $vdd [expr {$b + $r1}] 0]
            set want 1
        }
        mpw_clk_low {
            set clr [list 0 $vdd 1.0 $vdd [expr {1.0 + $f}] 0]
            set a [expr {$te - $r1 / 2}]
            set b [expr {$te + $d - $r1 / 2}]
            set clk [list 0 0 0.2 0 [expr {0.2 + $f}] $vdd $a $vdd [expr {$a + $r1}] 0 $b 0 [expr {$b + $r1}] $vdd]
            set want 1
        }
        mpw_clear {
            set a [expr {$te - $r1 / 2}]
            set b [expr {$te + $d - $r1 / 2}]
            set clr [list 0 $vdd 0.5 $vdd [expr {0.5 + $f}] 0 $a 0 [expr {$a + $r1}] $vdd $b $vdd [expr {$b + $r1}] 0]
            set clk [list 0 0 1.5 0 [expr {1.5 + $f}] $vdd 2.5 $vdd [expr {2.5 + $f}] 0]
            set want 0
        }
        default {
            error "seq: unknown constraint kind '$kind'"
        }
    }
    return [dict create clock $clk clear $clr tend $tend want $want]
}

proc seq::trial {def roles corner netlist kind d s1 s2 rundir} {
    variable trial_step; variable trial_max; variable trial_load
    set vdd [dict get [setup::corner $corner] vdd]
    set st [trial_stimulus $kind $d $s1 $s2 $vdd]
    set tend [dict get $st tend]
    set lines [deck_head $def $corner $netlist "$kind trial: d = $d ns, slews $s1 and $s2 ns"]
    lappend lines [pwl VCLK clk [dict get $st clock]] [pwl VCLR clr [dict get $st clear]]
    lappend lines {*}[copy $def $roles 1 [dict create clock clk clear clr q q qn qn] $vdd]
    lappend lines "CLQ q 0 ${trial_load}p" "CLQN qn 0 ${trial_load}p"
    # A maximum step of its own: with the maximum left to ngspice (the 2 ps step), some trials
    # ended in "timestep too small" at tstop; with a maximum of 10 ps none did (first runs).
    set tstop [expr {ceil(($tend + 0.1) / $trial_step) * $trial_step}]
    lappend lines "" ".control" "tran ${trial_step}n [format %.4f $tstop]n 0 ${trial_max}n" \
        "meas tran q_end find v(q) at=[format %.6g $tend]n" \
        "meas tran qn_end find v(qn) at=[format %.6g $tend]n" ".endc"
    file delete -force $rundir
    file mkdir $rundir
    set deck [write_deck [file join $rundir trial.sp] $lines]
    set m [spice::run $deck $rundir {q_end qn_end}]
    return [trial_pass $kind [dict create q [spice::value $m q_end] qn [spice::value $m qn_end] \
        want [dict get $st want]] $vdd]
}

# 1 when Q ends at the level wanted and Q_N at the other, each within 10% of its rail; 0 when
# both sit at the other levels; an output in between (neither state) is 0 too: the trial did not
# work.
proc seq::trial_pass {kind levels vdd} {
    variable settled_share
    foreach key {q qn want} {
        if {![dict exists $levels $key]} {
            error "seq: trial of $kind has no '$key'"
        }
    }
    set q [dict get $levels q]; set qn [dict get $levels qn]
    foreach v [list $q $qn] {
        if {![string is double -strict $v]} {
            error "seq: trial of $kind: level '$v' is not a number"
        }
    }
    set hi [expr {[dict get $levels want] ? $vdd : 0.0}]
    set lo [expr {$vdd - $hi}]
    return [expr {abs($q - $hi) <= $settled_share * $vdd && abs($qn - $lo) <= $settled_share * $vdd}]
}

# The least d that works, by bisection between a failing and a working d. START is a first guess
# (a neighbour's result); the bracket starts at START +- window and doubles until it holds. TRY
# is a command prefix called with d that returns 1 (works) or 0. FLOOR, where given, is the least
# d that can be applied: when d = FLOOR works, FLOOR is the result.
proc seq::bisect {try start {floor ""}} {
    variable window; variable resolution; variable widen_max
    if {$floor ne "" && $start - $window < $floor} {
        set start [expr {$floor + $window}]
    }
    set lo [expr {$start - $window}]
    set hi [expr {$start + $window}]
    set runs 0
    set w $window
    set lo_known 0
    for {set i 0} {$i <= $widen_max} {incr i} {
        incr runs
        if {[{*}$try $hi]} break
        set lo $hi
        set lo_known 1
        set w [expr {2 * $w}]
        set hi [expr {$hi + $w}]
        if {$i == $widen_max} { error "seq: no working value up to $hi ns" }
    }
    set w $window
    for {set i 0} {!$lo_known && $i <= $widen_max} {incr i} {
        incr runs
        if {![{*}$try $lo]} break
        set hi $lo
        set w [expr {2 * $w}]
        set lo [expr {$lo - $w}]
        if {$floor ne "" && $lo <= $floor} {
            incr runs
            if {[{*}$try $floor]} { return [list $floor $runs] }
            set lo $floor
            break
        }
        if {$i == $widen_max} { error "seq: every value down to $lo ns works" }
    }
    while {$hi - $lo > $resolution} {
        set mid [expr {($lo + $hi) / 2.0}]
        incr runs
        if {[{*}$try $mid]} { set hi $mid } else { set lo $mid }
    }
    return [list $hi $runs]
}

# The first guess of point (I, J) of a constraint table from the points found so far (VALUES, a
# list of rows, row I-1 whole and row I up to column J-1): the point before it in its row
# (I = 0), the point above it (J = 0), or, with both, the one before it moved by the change
# that the row above shows between those columns. DEFAULT for the first point. On recovery at
# slow_1p08V_125C (-0.2695 and -0.8852 ns in the first row, 0.0859 in the second) the last
# point's guess is -0.5298 ns against -0.5211 found; its row neighbour, the former guess, is
# 0.0859 (a run while this was written, from the build of 31bd60f).
proc seq::start_for {values i j default} {
    if {$i == 0 && $j == 0} {
        return $default
    }
    if {$i == 0} {
        return [lindex $values 0 [expr {$j - 1}]]
    }
    if {$j == 0} {
        return [lindex $values [expr {$i - 1}] 0]
    }
    set left [lindex $values $i [expr {$j - 1}]]
    set up [lindex $values [expr {$i - 1}] $j]
    set diag [lindex $values [expr {$i - 1}] [expr {$j - 1}]]
    return [expr {$left + $up - $diag}]
}

# One constraint kind at every point of its table: recovery and removal 2 x 2 (index_1 the clear's
# slew, index_2 the clock's), pulse widths 1 x 2. Each point starts from its neighbours' results
# (start_for).
proc seq::constraint {cell corner netlist kind rundir} {
    variable root; variable cons_index
    set def [serac::cell_def $root $cell]
    set roles [roles $def]
    if {$kind ni [kinds]} {
        error "seq: unknown constraint kind '$kind'; known: [kinds]"
    }
    file delete -force $rundir
    file mkdir $rundir
    set values {}
    set runs 0
    set first [expr {[string match mpw* $kind] ? 0.2 : 0.0}]
    set second [expr {[string match mpw* $kind] ? {0} : $cons_index}]
    set n 0
    set i 0
    foreach s1 $cons_index {
        set row {}
        set j 0
        foreach s2 $second {
            incr n
            set start [start_for [concat $values [list $row]] $i $j $first]
            set dir [file join $rundir p$n]
            set try [list seq::trial $def $roles $corner $netlist $kind]
            # A pulse is a full swing: its width at 50% is at least its ramp, slew / 0.6.
            set floor [expr {[string match mpw* $kind] ? $s1 / 0.6 : ""}]
            lassign [bisect [list apply {{try s1 s2 dir d} {{*}$try $d $s1 $s2 $dir}} $try $s1 $s2 $dir] $start $floor] v k
            incr runs $k
            lappend row [format %.4f $v]
            incr j
        }
        lappend values $row
        incr i
    }
    return [dict create kind $kind values $values runs $runs]
}
