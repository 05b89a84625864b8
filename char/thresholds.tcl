# thresholds.tcl: VIH+ and VIH- of an inverting cell from its two sweeps (SERAC architecture,
# section 6). Plain Tcl; the characteriser and the second-run case source it.
#
#   thresholds::read_data PATH                 -> dict column -> list of numbers (ngspice wrdata,
#                                                 written with wr_vecnames and wr_singlescale)
#   thresholds::crossing VIN VOUT LEVEL        -> dict vin, input (rise|fall), output (rise|fall)
#   thresholds::loop SWEEP1 SWEEP2 VDD         -> dict vih_rise vih_fall (V)
#
# A sweep is a dict with keys vin and vout, two lists of equal length, in the order simulated.
# VIH+ (vih_rise) is the input at which the output falls through VDD/2 while the input rises;
# VIH- (vih_fall) is the input at which the output rises through VDD/2 while the input falls.
# The sweeps may come in either order: each is told by the direction of its own input.
# Every error starts with "thresholds:". An output that never crosses the level, crosses it more
# than once, or crosses it the wrong way fails; no threshold is ever read as 0 V by default.

namespace eval thresholds {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

proc thresholds::read_data {path} {
    variable number
    if {![file readable $path]} {
        error "thresholds: no sweep data $path"
    }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "thresholds: $path has no header of column names"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "thresholds: $path line $n: [llength $words] values for [llength $names] columns"
        }
        foreach name $names word $words {
            if {![regexp $number $word] || ![string is double -strict $word]} {
                error "thresholds: $path line $n: '$word' is not a number"
            }
            dict lappend columns $name $word
        }
    }
    if {$n < 3} {
        error "thresholds: $path holds no data"
    }
    return $columns
}

# The one crossing of LEVEL by VOUT, with the input there by linear interpolation between the two
# points that straddle it. A point exactly on LEVEL counts as the crossing.
proc thresholds::crossing {vin vout level} {
    if {[llength $vin] != [llength $vout] || [llength $vin] < 2} {
        error "thresholds: a sweep needs two lists of equal length, at least two points"
    }
    set first [lindex $vin 0]
    set last [lindex $vin end]
    if {$last == $first} {
        error "thresholds: the input does not move"
    }
    set input [expr {$last > $first ? "rise" : "fall"}]
    set found {}
    for {set i 1} {$i < [llength $vout]} {incr i} {
        set y0 [expr {[lindex $vout [expr {$i - 1}]] - $level}]
        set y1 [expr {[lindex $vout $i] - $level}]
        # a crossing: from below to on-or-above, or from above to on-or-below
        if {($y0 < 0 && $y1 >= 0) || ($y0 > 0 && $y1 <= 0)} {
            set x0 [lindex $vin [expr {$i - 1}]]
            set x1 [lindex $vin $i]
            set x [expr {$x0 + ($x1 - $x0) * (0.0 - $y0) / ($y1 - $y0)}]
            lappend found [dict create vin $x input $input output [expr {$y1 > $y0 ? "rise" : "fall"}]]
        }
    }
    if {[llength $found] == 0} {
        error "thresholds: the output never crosses $level V while the input goes $input"
    }
    if {[llength $found] > 1} {
        error "thresholds: the output crosses $level V [llength $found] times while the input goes $input"
    }
    return [lindex $found 0]
}

# VIH+ and VIH- of an inverting cell from two sweeps, one with the input rising and one falling.
proc thresholds::loop {sweep1 sweep2 vdd} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "thresholds: supply is not a positive number: '$vdd'"
    }
    set level [expr {$vdd / 2.0}]
    set result [dict create]
    foreach sweep [list $sweep1 $sweep2] {
        foreach key {vin vout} {
            if {![dict exists $sweep $key]} {
                error "thresholds: a sweep has no $key"
            }
        }
        set c [crossing [dict get $sweep vin] [dict get $sweep vout] $level]
        set input [dict get $c input]
        set want [expr {$input eq "rise" ? "fall" : "rise"}]
        if {[dict get $c output] ne $want} {
            error "thresholds: with the input going $input the output goes [dict get $c output] through $level V; an inverting cell's goes $want"
        }
        set key [expr {$input eq "rise" ? "vih_rise" : "vih_fall"}]
        if {[dict exists $result $key]} {
            error "thresholds: both sweeps have the input going $input"
        }
        dict set result $key [dict get $c vin]
    }
    if {[dict get $result vih_rise] <= [dict get $result vih_fall]} {
        error "thresholds: no loop: VIH+ [dict get $result vih_rise] V is not above VIH- [dict get $result vih_fall] V"
    }
    return $result
}
