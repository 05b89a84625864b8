# runs.tcl: runs and CPU seconds of the characterisation, per cell and corner (SERAC architecture,
# section 6; design review, findings O2 and B1).
#   tclsh char/runs.tcl CELL ... -- CORNER ...
# Reads the CPU time of each job, build/char/CELL/CORNER/JOB.cpu ("user sys", seconds, Magic and
# its ngspice processes together, as make's recipe writes it with bash's time): for a
# combinational cell the jobs dc and row1 to row7, one ngspice run each; for a latch or a
# tri-state driver (kind latch or tristate) leak (one run per state), each table's seven rows,
# each pulse width's job (its pulse.dict counts the runs), each setup or hold job of cell.tcl's
# `constraints` (its cons.dict counts the runs) and offcap; for a flip-flop
# (cell.tcl: kind ff) leak (one run per leakage state), clk1 to clk7 and clr1 to clr7 (one run
# each) and one job per constraint kind, whose runs its cons.dict counts. Prints a Markdown table
# and writes it to build/char/runs.md. A missing or garbled file fails (exit 1).

namespace eval runs {
    variable jobs {dc row1 row2 row3 row4 row5 row6 row7}
    variable ff_kinds {recovery removal mpw_clk_high mpw_clk_low mpw_clear}
}
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts cell.tcl]

# The jobs of CELL at CORNER, each {job runs}.
proc runs::jobs_of {root cell corner} {
    variable jobs
    variable ff_kinds
    set def [serac::cell_def $root $cell]
    set kind [expr {[dict exists $def kind] ? [dict get $def kind] : ""}]
    if {$kind in {latch tristate}} {
        set out [list [list leak [expr {[llength [dict get $def leakage]] / 3}]]]
        foreach name [dict keys [dict get $def tables]] {
            for {set r 1} {$r <= 7} {incr r} { lappend out [list $name$r 1] }
        }
        # Pulse widths and constraints: each job's count of trials, from its result.
        foreach {key file} {pulses pulse.dict constraints cons.dict} {
            if {![dict exists $def $key]} continue
            foreach name [dict keys [dict get $def $key]] {
                set path [file join $root build char $cell $corner $name $file]
                if {![file readable $path]} {
                    error "runs: no [expr {$key eq "pulses" ? "pulse width" : "constraint"}] result $path"
                }
                set f [open $path]
                set d [read $f]
                close $f
                if {[catch {dict get $d runs} n] || ![string is integer -strict $n] || $n < 1} {
                    error "runs: $path gives no count of runs"
                }
                lappend out [list $name $n]
            }
        }
        if {[dict exists $def offcap]} { lappend out [list offcap 1] }
        return $out
    }
    if {$kind ne "ff"} {
        set out {}
        foreach job $jobs { lappend out [list $job 1] }
        return $out
    }
    # leakage in cell.tcl: WHEN, input levels, node sets for each state.
    set out [list [list leak [expr {[llength [dict get $def leakage]] / 3}]]]
    foreach side {clk clr} {
        for {set r 1} {$r <= 7} {incr r} { lappend out [list $side$r 1] }
    }
    foreach kind $ff_kinds {
        set path [file join $root build char $cell $corner $kind cons.dict]
        if {![file readable $path]} {
            error "runs: no constraint result $path"
        }
        set f [open $path]
        set d [read $f]
        close $f
        if {[catch {dict get $d runs} n] || ![string is integer -strict $n] || $n < 1} {
            error "runs: $path gives no count of runs"
        }
        lappend out [list $kind $n]
    }
    return $out
}

# CPU seconds (user + sys) of one job's .cpu file.
proc runs::cpu {path} {
    if {![file readable $path]} {
        error "runs: no CPU time $path"
    }
    set f [open $path]
    set text [string trim [read $f]]
    close $f
    if {![regexp {^([0-9]+\.[0-9]+) ([0-9]+\.[0-9]+)$} $text -> user sys]} {
        error "runs: $path: not 'user sys' seconds: '$text'"
    }
    return [expr {$user + $sys}]
}

# Markdown table: cell, corner, runs, CPU s, CPU s per run; then the totals.
proc runs::table {root cells corners} {
    set lines {}
    lappend lines "| cell | corner | ngspice runs | CPU s | CPU s per run |" "|---|---|---|---|---|"
    set total 0.0
    set n 0
    foreach cell $cells {
        foreach corner $corners {
            set sum 0.0
            set k 0
            foreach jr [jobs_of $root $cell $corner] {
                lassign $jr job runs
                set sum [expr {$sum + [cpu [file join $root build char $cell $corner $job.cpu]]}]
                incr k $runs
            }
            lappend lines [format "| %s | %s | %d | %.1f | %.2f |" $cell $corner $k $sum [expr {$sum / $k}]]
            set total [expr {$total + $sum}]
            incr n $k
        }
    }
    lappend lines [format "| all | | %d | %.1f | %.2f |" $n $total [expr {$n ? $total / $n : 0}]]
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set i [lsearch -exact $argv --]
    if {$i < 1 || $i == [llength $argv] - 1} {
        puts stderr "usage: tclsh char/runs.tcl CELL ... -- CORNER ..."
        exit 1
    }
    if {[catch {runs::table $root [lrange $argv 0 [expr {$i - 1}]] [lrange $argv [expr {$i + 1}] end]} text]} {
        puts stderr $text
        exit 1
    }
    puts "Characterisation runs and CPU time (user + sys, Magic and ngspice, from make's job timer):"
    puts $text
    file mkdir [file join $root build char]
    set f [open [file join $root build char runs.md] w]
    puts $f $text
    close $f
}
