# second_arcs.tcl: a second simulation, at one grid point each, of the Liberty figures that
# signoff's arcs check does not simulate ("not simulated, since no allowed input sequence shows
# them", and the three_state_disable entries). SERAC architecture, section 11: each figure that
# signoff does not re-simulate is compared at one point with a hand calculation or a second
# simulation, tightly enough to catch a factor of 2 or a swapped edge.
#
#   tclsh scripts/second_arcs.tcl CORNER      (from any folder; needs build/extracted and build/lib)
#
# The second run takes the table's stimulus from the cell's cell.tcl (char/arcs.tcl's `tables`:
# the input, its edge, the other inputs, the start state, the pull) but is built apart from the
# characteriser's deck: one copy of the cell, the one load of the point, a 1 ps maximum step
# throughout, no breakpoint source, and a 30 ns window. Figures:
#   delay   input 50% to the output's 50%, ns; against the Liberty's table at the point within 5%
#           (signoff's arcs tolerance for delays) or 2 ps
#   energy  the window's energy from every supply less the load's C V^2 where the output rises
#           and less the Liberty's mean leakage times the window, pJ; within a factor of 1.35
#           (signoff's tolerance for energy) of the Liberty's table at the point
# A point that misses fails the run (exit 1); so does a missing file, table or measure.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char arcs.tcl]
source [file join $root char libread.tcl]

namespace eval second {
    # The library's stated point (setup::stated): 0.3294 ns and 23.4 fF, a point of every output's
    # load index.
    variable slew [lindex [setup::stated] 0]
    variable load [lindex [setup::stated] 1]
    variable window 30.0
    # cell, table, what: the Liberty entry checked, as {pin related type|"" when|"" group table}.
    # The hit latch's release delay (RST -> Q with when "!HIT_N") and Q's energy related to RST are
    # not here: with the latch group of enable "(!HIT_N) | RST" and data_in "!RST", signoff's arcs
    # check simulates both (items delay/RST-Q@!HIT_N/rise and energy/Q); with the former preset and
    # clear it simulated neither.
    variable points {
        {serac_hitlatch_1 preset energy {Q HIT_N "" "" internal_power rise_power}}
        {serac_tbuf_2 dis_fall delay {Z OE three_state_disable "" timing cell_fall}}
        {serac_tbuf_2 dis_rise delay {Z OE three_state_disable "" timing cell_rise}}
        {serac_tbuf_2 en_rise energy {Z OE "" "" internal_power rise_power}}
    }
}

# The Liberty's value of ENTRY at the point (slew, load): {pin related type when group table}.
proc second::lib_value {lib cell entry} {
    variable slew; variable load
    lassign $entry pin related type when group tname
    set top [libread::parse $lib]
    set cells {}
    foreach g [libread::find [lindex [libread::find $top group library] 0 3] group cell] {
        if {[lindex $g 2 0] eq $cell} { lappend cells [lindex $g 3] }
    }
    if {[llength $cells] != 1} { error "second: $lib holds no cell $cell" }
    set found {}
    foreach p [libread::find [lindex $cells 0] group pin] {
        if {[lindex $p 2 0] ne $pin} continue
        foreach g [libread::find [lindex $p 3] group $group] {
            set b [lindex $g 3]
            if {[libread::simple $b related_pin "$group of $pin" $lib] ne $related} continue
            if {$type ne "" && [libread::simple $b timing_type "$group of $pin" $lib] ne $type} continue
            if {[libread::simple $b when "$group of $pin" $lib] ne $when} continue
            set t [libread::unique_group $b $tname "$group of $pin" $lib]
            if {$t ne ""} { lappend found $t }
        }
    }
    if {[llength $found] != 1} {
        error "second: $lib: [llength $found] tables $tname of $pin from $related ($type $when), not one"
    }
    set t [libread::table [lindex $found 0] "$tname of $pin" $lib]
    set i [lsearch -real [dict get $t index_1] $slew]
    set j [lsearch -real [dict get $t index_2] $load]
    if {$i < 0 || $j < 0} { error "second: $lib: $tname of $pin has no point ($slew, $load)" }
    return [lindex [dict get $t rows] $i $j]
}

proc second::mean_leakage {lib cell} {
    set top [libread::parse $lib]
    foreach g [libread::find [lindex [libread::find $top group library] 0 3] group cell] {
        if {[lindex $g 2 0] eq $cell} {
            set v [libread::simple [lindex $g 3] cell_leakage_power cell $lib]
            if {![string is double -strict $v]} { error "second: $lib: no cell_leakage_power" }
            return [expr {$v * 1e-12}]
        }
    }
    error "second: $lib holds no cell $cell"
}

# One run: delay (ns) and energy (pJ) of table NAME of CELL at the point.
proc second::run {cell corner name rundir leak} {
    variable slew; variable load; variable window
    set def [serac::cell_def $arcs::root $cell]
    set s [arcs::spec $def $name tables]
    set vdd [dict get [setup::corner $corner] vdd]
    set tr [expr {$slew / 0.6}]
    set rise [expr {[dict get $s edge] eq "rise"}]
    set v0 [expr {$rise ? 0 : $vdd}]; set v1 [expr {$rise ? $vdd : 0}]
    set t1 1.0
    set t2 [expr {$t1 + $window}]
    set netlist [file join $arcs::root build extracted $cell.spice]
    set lines [seq::deck_head $def $corner $netlist "second run of $name at $slew ns, $load pF"]
    lappend lines [seq::pwl VIN in [list 0 $v0 $t1 $v0 [expr {$t1 + $tr}] $v1]]
    set nets [dict create [dict get $s pin] in]
    dict for {p level} [dict get $s side] {
        lappend lines "VS_$p side_$p 0 [expr {$level * $vdd}]"
        dict set nets $p side_$p
    }
    foreach o [dict get [arcs::pins $def] outputs] { dict set nets $o [string tolower $o] }
    set out [dict get $nets [dict get $s out]]
    lappend lines {*}[arcs::copy $def 1 $nets $vdd] "CL $out 0 ${load}p"
    if {[dict exists $s pull]} {
        lassign [dict get $s pull] pl po
        lappend lines "RP $out pull $po" "VP pull 0 [expr {$pl * $vdd}]"
    }
    lappend lines ".ic [join [arcs::ic [dict get $s start] 1 $nets $vdd]]"
    set half [expr {$vdd / 2.0}]
    set meas [list "meas tran d trig v(in) val=$half [dict get $s edge]=1 targ v($out) val=$half [dict get $s out_edge]=1"]
    dict for {sp kind} [dict get [arcs::pins $def] supplies] {
        lappend meas "meas tran q_[string tolower $sp] integ i(V[string toupper $sp]_1) from=${t1}n to=${t2}n"
    }
    lappend lines "" ".control" "tran 1p [format %.6g [expr {$t2 + 0.1}]]n 0 1p" {*}$meas ".endc"
    file delete -force $rundir
    file mkdir $rundir
    set deck [seq::write_deck [file join $rundir second.sp] $lines]
    set names {}
    foreach l $meas { lappend names [lindex $l 2] }
    set m [spice::run $deck $rundir $names]
    set e 0.0
    dict for {sp kind} [dict get [arcs::pins $def] supplies] {
        if {$kind eq "power"} { set e [expr {$e - $vdd * [spice::value $m q_[string tolower $sp]]}] }
    }
    if {[dict get $s out_edge] eq "rise"} { set e [expr {$e - $load * 1e-12 * $vdd * $vdd}] }
    set e [expr {$e - $leak * $window * 1e-9}]
    return [dict create delay [expr {[spice::value $m d] * 1e9}] energy [expr {$e * 1e12}]]
}

# The verdict of one point: 1 when SECOND lies within the tolerance of LIB for the figure WHAT.
proc second::within {what lib second} {
    foreach v [list $lib $second] {
        if {![string is double -strict $v]} { error "second: '$v' is not a number" }
    }
    if {$what eq "delay"} {
        return [expr {abs($second - $lib) <= max(0.05 * abs($lib), 0.002)}]
    }
    if {$lib == 0 || $second == 0 || ($lib > 0) != ($second > 0)} { return 0 }
    set r [expr {$second / $lib}]
    return [expr {$r <= 1.35 && $r >= 1 / 1.35}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/second_arcs.tcl CORNER"
        exit 1
    }
    set corner [lindex $argv 0]
    set failed 0
    if {[catch {
        puts "| cell | table | figure | Liberty | second run | within |"
        puts "|---|---|---|---|---|---|"
        foreach p $second::points {
            lassign $p cell name what entry
            set lib [file join $root build lib $corner $cell.lib]
            set l [second::lib_value $lib $cell $entry]
            set r [second::run $cell $corner $name [file join $root build cases second_arcs $corner $cell $name] \
                [second::mean_leakage $lib $cell]]
            set ok [second::within $what $l [dict get $r $what]]
            if {!$ok} { incr failed }
            puts [format "| %s | %s | %s | %.6g | %.6g | %s |" $cell $name \
                [expr {$what eq "delay" ? "delay ns" : "energy pJ"}] $l [dict get $r $what] [expr {$ok ? "yes" : "NO"}]]
        }
    } msg]} {
        puts stderr "second_arcs: $msg"
        exit 1
    }
    if {$failed} {
        puts "second_arcs: $failed of [llength $second::points] points outside their tolerance at $corner"
        exit 1
    }
    puts "second_arcs: [llength $second::points] of [llength $second::points] points within their tolerance at $corner"
}
