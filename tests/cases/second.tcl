# second.tcl: the second simulation of the r1 thresholds (design finding S5). Plain Tcl; the
# driver tests/cases/run_second.tcl and tests/unit/second.test source it, after char/spice.tcl
# and char/thresholds.tcl.
#
#   second::compare DC TRAN ?LIMIT?       -> dict vih_rise diff vih_fall diff (TRAN - DC, V);
#                                            a Tcl error names each threshold off by more than
#                                            LIMIT (V, default 0.005) with both values
#   second::dc_dict PATH                  -> dict vih_rise vih_fall (V) of a Tcl dict file
#                                            (the characteriser's dc.dict)
#   second::dc_log LOG                    -> dict vih_rise vih_fall (V) of a stinv_loop log
#   second::halves DATA SPLIT             -> {RISING FALLING}: the ramp's points up to time
#                                            SPLIT (s) and after it, as sweeps {vin vout}
#   second::max_step DATA                 -> the longest interval between two time points (s)
#   second::at_level RISING FALLING LEVEL -> dict vih_rise vih_fall: the input where the output
#                                            crosses LEVEL (V) on each half
#
# DATA is the dict of thresholds::read_data on the deck's wrdata file: columns time, v(a), v(y).
# Every error starts with "second:" or comes from char/spice.tcl or char/thresholds.tcl.

namespace eval second {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# A threshold of D (a dict) as a double; WHAT names D in the error.
proc second::threshold {d key what} {
    variable number
    if {[catch {dict size $d}]} {
        error "second: the $what figures are not a dict: '$d'"
    }
    if {![dict exists $d $key]} {
        error "second: the $what figures have no $key"
    }
    set v [dict get $d $key]
    if {![regexp $number $v] || ![string is double -strict $v]} {
        error "second: the $what $key is not a number: '$v'"
    }
    return [expr {double($v)}]
}

proc second::compare {dc tran {limit 0.005}} {
    variable number
    if {![regexp $number $limit] || $limit <= 0} {
        error "second: the limit is not a positive number of volts: '$limit'"
    }
    set result [dict create]
    set misses {}
    foreach {key label} {vih_rise VIH+ vih_fall VIH-} {
        set d [threshold $dc $key DC]
        set t [threshold $tran $key ramp]
        set diff [expr {$t - $d}]
        dict set result $key $diff
        if {abs($diff) > $limit} {
            lappend misses [format "%s (%s): DC %.6f V, ramp %.6f V, difference %+.2f mV" \
                $label $key $d $t [expr {$diff * 1e3}]]
        }
    }
    if {[llength $misses]} {
        error [format "second: ramp off DC by more than %.2f mV: %s" [expr {$limit * 1e3}] \
            [join $misses {; }]]
    }
    return $result
}

# The characteriser's dc.dict: a Tcl dict with vih_rise and vih_fall in V.
proc second::dc_dict {path} {
    if {![file readable $path]} {
        error "second: no DC figures $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    if {[catch {dict size $text}]} {
        error "second: $path is not a Tcl dict"
    }
    set out [dict create]
    foreach key {vih_rise vih_fall} {
        if {[catch {threshold $text $key "$path"} v]} {
            error $v
        }
        dict set out $key $v
    }
    return $out
}

# A log of tests/cases/stinv_loop.sp, read with spice::scan (every error and failed measure
# fails there).
proc second::dc_log {log} {
    set m [::spice::scan $log {vih_rise vih_fall}]
    return [dict create vih_rise [::spice::value $m vih_rise] vih_fall [::spice::value $m vih_fall]]
}

proc second::columns {data} {
    foreach column {time v(a) v(y)} {
        if {![dict exists $data $column]} {
            error "second: the ramp data has no column $column (columns: [dict keys $data])"
        }
    }
    return [list [dict get $data time] [dict get $data v(a)] [dict get $data v(y)]]
}

# Split the ramp at time SPLIT: the rising half holds the points at or before it.
proc second::halves {data split} {
    lassign [columns $data] time vin vout
    set rising [dict create vin {} vout {}]
    set falling [dict create vin {} vout {}]
    foreach t $time a $vin y $vout {
        if {$t <= $split} {
            dict lappend rising vin $a
            dict lappend rising vout $y
        } else {
            dict lappend falling vin $a
            dict lappend falling vout $y
        }
    }
    foreach {name half} [list rising $rising falling $falling] {
        if {[llength [dict get $half vin]] < 2} {
            error "second: the $name half of the ramp has fewer than two points (split at $split s)"
        }
    }
    return [list $rising $falling]
}

proc second::max_step {data} {
    set time [lindex [columns $data] 0]
    set longest 0.0
    set previous [lindex $time 0]
    foreach t [lrange $time 1 end] {
        if {$t <= $previous} {
            error "second: the ramp's time does not increase at $t s"
        }
        set longest [expr {max($longest, $t - $previous)}]
        set previous $t
    }
    return $longest
}

# The input where the output crosses LEVEL on each half, with the directions of an inverting
# cell: on the rising half the output must fall through LEVEL, on the falling half rise.
proc second::at_level {rising falling level} {
    set out [dict create]
    foreach {key half input output} [list vih_rise $rising rise fall vih_fall $falling fall rise] {
        set c [::thresholds::crossing [dict get $half vin] [dict get $half vout] $level]
        if {[dict get $c input] ne $input || [dict get $c output] ne $output} {
            error "second: $key at $level V: the input goes [dict get $c input] and the output [dict get $c output]; want $input and $output"
        }
        dict set out $key [dict get $c vin]
    }
    return $out
}
