# countfull.tcl: the checks of the counting bench's short run against a full 10 ps run
# (tests/cases/run_count.tcl -full; design review, finding U4). Plain Tcl 8.6; it uses spice::value
# of char/spice.tcl, which the caller sources.
#
#   countfull::circuit TEXT               -> the circuit of a bench deck: every line but the title,
#                                            the .control block and .end
#   countfull::window_edges COUNT EDGES   -> the full run's rising edges n (40..295) whose period
#                                            the short window holds: (n - 1) mod 256 is one of
#                                            COUNT, COUNT + 1, ..., COUNT + EDGES - 1 (mod 256)
#   countfull::periods MEASURES ?FIGS?    -> dict all|c|pos|neg -> dict n -> peak (A), n = 40..295
#                                            (FIGS: other figures, such as the kit counter's
#                                            kall kneg kpos, read from pkall<n> and so on)
#   countfull::edge_of T                  -> {n rising|falling}: the period of the full run that
#                                            holds time T (s), and its half
#   countfull::peak_times LOG ?FIGS?      -> dict all|c|pos|neg -> time (s) of the full run's peak,
#                                            the at= of its m_full_peak_* line
#   countfull::time_check PERIODS FIGURE T PEAK
#                                         -> {n rising|falling}: the period that holds the run's
#                                            peak PEAK (A) at time T; a Tcl error unless that
#                                            period's own peak is PEAK to 1e-6
#   countfull::peak_check PERIODS WINDOW FULL SHORT ?TOL? ?BAND? ?FIGS?
#                                         -> rows, one a peak; a Tcl error (with the rows) on a
#                                            failed check
#   countfull::top PERIODS FIGURE K       -> the K largest periods of FIGURE, greatest first: each
#                                            {n from_count uA}; equal values by n
#   countfull::count_check COUNT EDGES START END
#   countfull::charge_check NAME FULL BENCH ?BAND?   -> FULL / BENCH
#
# The checks, at each corner, on the bench's own run (count_case.sp) and the full run
# (count_full.sp) of the same netlist:
# (a) The full run's peak lies in the short run's window. For each of the four peaks (all, c, pos,
#     neg), the largest of the full run's per-period peaks over the window's periods must reach
#     (1 - TOL) x the largest over all 256 periods. TOL is 1e-3, ngspice's default relative
#     tolerance (reltol; neither deck sets it): the solver does not tell apart two values closer
#     than that, and peaks of one kind of transition repeat over many counts to within 1e-5 of
#     their value (benches/count.sp), so the period of the very largest is not a property of the
#     circuit. Where the largest period is in the window, the two are equal. The largest over the
#     periods must equal the run's own peak over the wrap window (the m_full_peak_* measure) to
#     1e-6, and so must the peak of the period that holds the run's peak by its time: each period
#     is read from the same vector. (Periods of equal peaks to the printed digits are common: at
#     ff the peak_all of edges 72, 136, 200 and 264 all read 204.2511 uA, and the run's peak lay
#     at edge 200; so the period is judged by its peak, not by its number.)
#     The short run reads the peak: its peak (the bench's peak_*_ua) lies within BAND (1%) of the
#     full run's, either way; and it counts through its window: the count read at the window's
#     start is COUNT and at its end (COUNT + EDGES) mod 256.
# (b) The full run's charge per count (full_charge_fc, and the negative and VDDC figures) lies
#     within 1% of the bench's (charge_fc and the others, from its run at a 100 ps maximum step):
#     |FULL / BENCH - 1| <= 0.01.
# Every error starts with "countfull:".

namespace eval ::countfull {
    variable figures {all c pos neg}
    variable first 40
    variable last 295
    # The full run's timing (s): rising edge n at t0 + (n - 1) x period; each period from 1.25 ns
    # before its rising edge.
    variable t0 4e-9
    variable period 5e-9
    variable lead 1.25e-9
    variable tol 1e-3
    variable band 0.01
}

proc ::countfull::circuit {text} {
    set lines [split $text \n]
    if {[llength $lines] < 2} {
        error "countfull: the bench deck has no line after its title"
    }
    set out {}
    set inside 0
    set blocks 0
    set ended 0
    foreach line [lrange $lines 1 end] {
        set word [string tolower [lindex [regexp -inline {^\s*(\S*)} $line] 1]]
        if {$inside} {
            if {$word eq ".endc"} {
                set inside 0
            }
            continue
        }
        switch -- $word {
            .control {
                incr blocks
                set inside 1
            }
            .endc {
                error "countfull: the bench deck has .endc without .control"
            }
            .end {
                set ended 1
                break
            }
            default {
                lappend out $line
            }
        }
    }
    if {$inside} {
        error "countfull: the bench deck's .control block has no .endc"
    }
    if {$blocks != 1} {
        error "countfull: the bench deck has $blocks .control blocks, not one"
    }
    if {!$ended} {
        error "countfull: the bench deck has no .end"
    }
    return [join $out \n]
}

proc ::countfull::integer {name value {min ""} {max ""}} {
    if {![string is integer -strict $value] && !([string is double -strict $value] && $value == round($value))} {
        error "countfull: $name is not an integer: '$value'"
    }
    set value [expr {int(round($value))}]
    if {($min ne "" && $value < $min) || ($max ne "" && $value > $max)} {
        error "countfull: $name is $value, outside \[$min, $max\]"
    }
    return $value
}

proc ::countfull::window_edges {count edges} {
    variable first
    variable last
    set count [integer "the short run's first count" $count 0 255]
    set edges [integer "the short run's number of edges" $edges 1 256]
    set out {}
    for {set n $first} {$n <= $last} {incr n} {
        if {(($n - 1 - $count) % 256 + 256) % 256 < $edges} {
            lappend out $n
        }
    }
    return $out
}

proc ::countfull::periods {measures {figs ""}} {
    variable figures
    if {$figs eq ""} { set figs $figures }
    variable first
    variable last
    set out [dict create]
    foreach f $figs {
        for {set n $first} {$n <= $last} {incr n} {
            if {![dict exists $measures p$f$n]} {
                error "countfull: the full run has no peak p$f$n"
            }
            set value [::spice::value $measures p$f$n]
            if {$value <= 0} {
                error "countfull: the full run's peak p$f$n is not positive: $value"
            }
            dict set out $f $n $value
        }
    }
    return $out
}

proc ::countfull::edge_of {t} {
    variable t0
    variable period
    variable lead
    if {![string is double -strict $t]} {
        error "countfull: a time that is not a number: '$t'"
    }
    set n [expr {int(floor(($t - $t0 + $lead) / $period)) + 1}]
    set offset [expr {$t - ($t0 + ($n - 1) * $period)}]
    return [list $n [expr {$offset < $period / 2.0 - $lead ? "rising" : "falling"}]]
}

proc ::countfull::peak_times {log {figs ""}} {
    variable figures
    if {$figs eq ""} { set figs $figures }
    if {![file readable $log]} {
        error "countfull: no log $log"
    }
    set f [open $log]
    set text [read $f]
    close $f
    set out [dict create]
    foreach fig $figs {
        set re [string map [list @F@ $fig] {^\s*m_full_peak_@F@\s*=\s*(\S+)\s+at=\s*(\S+)\s*$}]
        set found [regexp -all -inline -line $re $text]
        if {[llength $found] != 3} {
            error "countfull: $log: [expr {[llength $found] / 3}] lines m_full_peak_$fig with a time, not one"
        }
        set t [lindex $found 2]
        if {![string is double -strict $t]} {
            error "countfull: $log: the time of m_full_peak_$fig is not a number: '$t'"
        }
        dict set out $fig [expr {double($t)}]
    }
    return $out
}

proc ::countfull::time_check {periods figure t peak} {
    if {![dict exists $periods $figure]} {
        error "countfull: no periods of '$figure'"
    }
    if {![string is double -strict $peak] || $peak <= 0} {
        error "countfull: the run's peak of '$figure' is not a positive number: '$peak'"
    }
    lassign [edge_of $t] n half
    if {![dict exists $periods $figure $n]} {
        error "countfull: $figure: the run's peak at [format %.6g $t] s lies outside the periods of the wrap window (edge $n)"
    }
    set v [dict get $periods $figure $n]
    if {abs($v - $peak) > 1e-6 * $peak} {
        error [format "countfull: %s: the run's peak %.7g A lies at edge %d by its time, whose period's peak is %.7g A" \
            $figure $peak $n $v]
    }
    return [list $n $half]
}

# The greatest value of DICT (key -> value) over KEYS, and its key; on equal values the first key
# of KEYS.
proc ::countfull::greatest {values keys} {
    set best ""
    set at ""
    foreach k $keys {
        set v [dict get $values $k]
        if {$best eq "" || $v > $best} {
            set best $v
            set at $k
        }
    }
    return [list $best $at]
}

# PERIODS from countfull::periods; WINDOW a list of edges (countfull::window_edges); FULL a dict
# figure -> the full run's m_full_peak_* (A); SHORT a dict figure -> the bench's peak (uA).
# Returns rows {figure full_uA edge from window_uA short_uA short/full}; a Tcl error holding
# the rows and each failure when a check fails.
proc ::countfull::peak_check {periods window full short {tol ""} {band ""} {figs ""}} {
    variable figures
    if {$figs eq ""} { set figs $figures }
    variable first
    variable last
    if {$tol eq ""} { set tol $::countfull::tol }
    if {$band eq ""} { set band $::countfull::band }
    if {![llength $window]} {
        error "countfull: the short window holds no period of the full run"
    }
    set all {}
    for {set n $first} {$n <= $last} {incr n} {
        lappend all $n
    }
    set rows {}
    set failures {}
    foreach f $figs {
        foreach {what d} [list "the full run's peak" $full "the short run's peak" $short] {
            if {![dict exists $d $f]} {
                error "countfull: $what of '$f' is missing"
            }
            set v [dict get $d $f]
            if {![string is double -strict $v] || $v <= 0} {
                error "countfull: $what of '$f' is not a positive number: '$v'"
            }
        }
        lassign [greatest [dict get $periods $f] $all] fmax fn
        lassign [greatest [dict get $periods $f] $window] wmax wn
        set run [dict get $full $f]
        if {abs($fmax - $run) > 1e-6 * $run} {
            lappend failures [format "%s: the largest period's peak %.7g A is not the run's peak %.7g A" $f $fmax $run]
        }
        if {$wmax < (1.0 - $tol) * $fmax} {
            lappend failures [format "%s: the full run's peak %.4f uA (edge %d, from count %d) is not in the short window: %.4f uA there, below 1 - %g of it" \
                $f [expr {$fmax * 1e6}] $fn [expr {($fn - 1) % 256}] [expr {$wmax * 1e6}] $tol]
        }
        set s [dict get $short $f]
        set ratio [expr {$s / ($fmax * 1e6)}]
        if {abs($ratio - 1.0) > $band} {
            lappend failures [format "%s: the short run's peak %.4f uA is %.5f of the full run's %.4f uA, off by more than %g" \
                $f $s $ratio [expr {$fmax * 1e6}] $band]
        }
        lappend rows [list $f [format %.4f [expr {$fmax * 1e6}]] $fn [expr {($fn - 1) % 256}] \
            [format %.4f [expr {$wmax * 1e6}]] [format %.4f $s] [format %.5f $ratio]]
    }
    if {[llength $failures]} {
        error "countfull: [join $failures {; }]\n[join $rows \n]"
    }
    return $rows
}

proc ::countfull::top {periods figure k} {
    if {![dict exists $periods $figure]} {
        error "countfull: no periods of '$figure'"
    }
    set k [integer "the number of periods to list" $k 1 256]
    set pairs {}
    dict for {n v} [dict get $periods $figure] {
        lappend pairs [list $n $v]
    }
    set pairs [lsort -real -decreasing -index 1 [lsort -integer -index 0 $pairs]]
    set out {}
    foreach pair [lrange $pairs 0 [expr {$k - 1}]] {
        lassign $pair n v
        lappend out [list $n [expr {($n - 1) % 256}] [format %.4f [expr {$v * 1e6}]]]
    }
    return $out
}

proc ::countfull::count_check {count edges start end} {
    set count [integer "the short run's first count" $count 0 255]
    set edges [integer "the short run's number of edges" $edges 1 256]
    set start [integer "the count at the short window's start" $start -1 255]
    set end [integer "the count at the short window's end" $end -1 255]
    set want [expr {($count + $edges) % 256}]
    if {$start != $count || $end != $want} {
        error "countfull: the short run reads $start at its window's start and $end at its end, not $count and $want"
    }
    return [list $start $end]
}

proc ::countfull::charge_check {name full bench {band ""}} {
    if {$band eq ""} { set band $::countfull::band }
    foreach {what v} [list "the full run's $name" $full "the bench's $name" $bench] {
        if {![string is double -strict $v] || $v <= 0} {
            error "countfull: $what is not a positive number: '$v'"
        }
    }
    set ratio [expr {double($full) / $bench}]
    if {abs($ratio - 1.0) > $band} {
        error [format "countfull: %s: the full run's %.4f fC over the bench's %.4f fC is %.5f, off by more than %g" \
            $name $full $bench $ratio $band]
    }
    return $ratio
}
