# jobs.tcl: the characteriser's jobs (SERAC architecture, section 6). Plain Tcl; char/char.tcl
# runs one job under Magic, and the unit tests call the figure procs under tclsh.
#
#   char::dc CELL CORNER NETLIST RUNDIR        -> dict vih_rise vih_fall (V) leak_low leak_high (W)
#   char::row CELL CORNER NETLIST ROW DC RUNDIR -> dict of one table row (ns, pF, pJ), on the
#                                               output's load index (setup::output_loads)
#   char::row_figures MEASURES VDD LOADS TIMES LEAK -> the same dict, from a run's measures
#   char::write_dict PATH DICT / char::read_dict PATH KEYS
#
# Every job runs one ngspice process with one thread in its own run folder (spice::run), and
# every log is scanned: an error line, a failed measure or a missing measure fails the job.
# Every error starts with "char:", "spice:" or "thresholds:".

namespace eval char {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    # Settling after each input ramp, ns, per corner; each run checks 1% at the end of each
    # window. At each output's own load index the slowest copy came within 1% of its rail 7.1 ns
    # after its ramp at typ_1p20V_25C and 10.8 ns at slow_1p08V_125C (serac_stinv_r0p25_1, rows
    # 1 and 7, 241 fF; runs with 20 ns windows while the index was written, 2026-12-23).
    variable settle_ns {typ_1p20V_25C 10.0 slow_1p08V_125C 15.0}
    variable start 0.2
    variable settled_share 0.01
    # Breakpoint spacing through each ramp and seq::fine_ns after it, ns (seq::fine): on row 4 of
    # serac_stinv_r0p25_1 at typ_1p20V_25C, at 1 fF, 20 ps gave a fall transition of 56.6 ps and a
    # fall delay of 159.2 ps against 56.9 and 159.1 ps at a fixed 10 ps step (the first form of
    # this deck); 40 ps gave 58.0 and 158.3 ps. CPU 1.6 s against 2.6 s (runs while this was
    # written, 2026-12-23).
    variable fine_spacing 0.02
}
source [file join $char::here setup.tcl]
source [file join $char::here spice.tcl]
source [file join $char::here thresholds.tcl]
source [file join $char::here seq.tcl]
source [file join $char::root scripts cell.tcl]

# The one input, one output, the power and the ground pin of a cell's definition.
proc char::pins {def} {
    set roles [dict create]
    dict for {pin kind} [dict get $def pins] {
        dict lappend roles $kind $pin
    }
    set out [dict create]
    foreach kind {input output power ground} {
        if {![dict exists $roles $kind] || [llength [dict get $roles $kind]] != 1} {
            error "char: [dict get $def name]: the characteriser takes cells with one $kind pin"
        }
        dict set out $kind [lindex [dict get $roles $kind] 0]
    }
    return $out
}

# "XNAME net ... CELL", the ports in the definition's order, each on the net that NETS gives its role.
proc char::instance {def name nets} {
    set pins [pins $def]
    set words [list X$name]
    foreach port [dict get $def ports] {
        set role ""
        dict for {kind pin} $pins {
            if {$pin eq $port} { set role $kind }
        }
        if {$role eq ""} {
            error "char: [dict get $def name]: port $port has no pin kind"
        }
        lappend words [dict get $nets $role]
    }
    lappend words [dict get $def name]
    return [join $words]
}

proc char::fields {def corner netlist} {
    set c [setup::corner $corner]
    return [dict create CELL [dict get $def name] CORNER $corner NETLIST $netlist \
        SECTION [dict get $c section] VDD [dict get $c vdd] TEMP [dict get $c temp]]
}

# Thresholds and leakage from char/dc.sp.
proc char::dc {cell corner netlist rundir} {
    variable here
    variable root
    set def [serac::cell_def $root $cell]
    if {![file readable $netlist]} {
        error "char: no netlist $netlist"
    }
    set vdd [dict get [setup::corner $corner] vdd]
    file delete -force $rundir
    file mkdir $rundir
    set map [fields $def $corner [file normalize $netlist]]
    dict set map INSTANCE [instance $def DUT {input a output y power vdd ground vss}]
    set deck [spice::fill [file join $here dc.sp] $map [file join $rundir dc.sp]]
    set m [spice::run $deck $rundir {leak_low leak_high}]
    set sweeps {}
    foreach name {up down} {
        set data [thresholds::read_data [file join $rundir $name.dat]]
        foreach column {v(a) v(y)} {
            if {![dict exists $data $column]} {
                error "char: [file join $rundir $name.dat] has no column $column"
            }
        }
        lappend sweeps [dict create vin [dict get $data v(a)] vout [dict get $data v(y)]]
    }
    set loop [thresholds::loop {*}$sweeps $vdd]
    foreach name {leak_low leak_high} {
        set p [spice::value $m $name]
        if {$p <= 0} {
            error "char: $name is $p W; leakage drawn from the supply must be positive"
        }
        dict set loop $name $p
    }
    return $loop
}

# Times of a row's run, ns, from its input slew (20 to 80%, ns) and its corner.
proc char::row_times {slew corner} {
    variable settle_ns
    variable start
    if {![dict exists $settle_ns $corner]} {
        error "char: no settling time for corner '$corner'"
    }
    set settle [dict get $settle_ns $corner]
    set tramp [expr {$slew / 0.6}]
    set window [expr {$tramp + $settle}]
    set t1 $start
    set t2 [expr {$t1 + $window}]
    set t3 [expr {$t2 + $window}]
    return [dict create tramp $tramp window $window t1 $t1 t2 $t2 t3 $t3 tstop [expr {$t3 + 0.1}]]
}

# One table row from char/row.sp: index_1 point ROW (1 to 7), seven loads.
proc char::row {cell corner netlist row dc rundir} {
    variable here
    variable root
    variable fine_spacing
    set def [serac::cell_def $root $cell]
    if {![file readable $netlist]} {
        error "char: no netlist $netlist"
    }
    set slews [setup::index_1]
    if {![string is integer -strict $row] || $row < 1 || $row > [llength $slews]} {
        error "char: row '$row' is not 1 to [llength $slews]"
    }
    set slew [lindex $slews [expr {$row - 1}]]
    set loads [setup::output_loads $def [dict get [pins $def] output]]
    set vdd [dict get [setup::corner $corner] vdd]
    set vr [dict get $dc vih_rise]
    set vf [dict get $dc vih_fall]
    set t [row_times $slew $corner]
    set half [expr {$vdd / 2.0}]
    set lo [expr {0.2 * $vdd}]
    set hi [expr {0.8 * $vdd}]
    set copies {}
    set measures {}
    set k 0
    foreach load $loads {
        incr k
        lappend copies "VDD$k vdd$k 0 $vdd" \
            [instance $def $k [list input a output y$k power vdd$k ground vss]] \
            "CL$k y$k 0 ${load}p"
        lappend measures \
            "meas tran cell_fall_$k trig v(a) val=$vr rise=1 targ v(y$k) val=$half fall=1" \
            "meas tran fall_transition_$k trig v(y$k) val=$hi fall=1 targ v(y$k) val=$lo fall=1" \
            "meas tran cell_rise_$k trig v(a) val=$vf fall=1 targ v(y$k) val=$half rise=1" \
            "meas tran rise_transition_$k trig v(y$k) val=$lo rise=1 targ v(y$k) val=$hi rise=1" \
            "meas tran q_fall_$k integ i(VDD$k) from=[dict get $t t1]n to=[dict get $t t2]n" \
            "meas tran q_rise_$k integ i(VDD$k) from=[dict get $t t2]n to=[dict get $t t3]n" \
            "meas tran y_low_$k find v(y$k) at=[dict get $t t2]n" \
            "meas tran y_high_$k find v(y$k) at=[dict get $t t3]n"
    }
    file delete -force $rundir
    file mkdir $rundir
    set map [fields $def $corner [file normalize $netlist]]
    set f6 {%.6g}
    dict set map ROW $row
    dict set map SLEW $slew
    dict set map VIHR $vr
    dict set map VIHF $vf
    dict set map TRAMP [format $f6 [dict get $t tramp]]
    dict set map WINDOW [format $f6 [dict get $t window]]
    dict set map T1 [format $f6 [dict get $t t1]]
    dict set map T1R [format $f6 [expr {[dict get $t t1] + [dict get $t tramp]}]]
    dict set map T2 [format $f6 [dict get $t t2]]
    dict set map T2R [format $f6 [expr {[dict get $t t2] + [dict get $t tramp]}]]
    dict set map T3 [format $f6 [dict get $t t3]]
    dict set map TSTOP [format $f6 [dict get $t tstop]]
    dict set map COPIES [join $copies \n]
    # Fine steps through each ramp and seq::fine_ns (2 ns) after it (seq::fine), tran's maximum
    # step elsewhere.
    set t1 [dict get $t t1]; set t2 [dict get $t t2]; set tr [dict get $t tramp]
    dict set map FINE [join [seq::fine [list $t1 [expr {$t1 + $tr + $seq::fine_ns}] \
        $t2 [expr {$t2 + $tr + $seq::fine_ns}]] $fine_spacing] \n]
    dict set map STEP [format $f6 $seq::step]
    dict set map TMAX [format $f6 $seq::tmax]
    dict set map MEASURES [join $measures \n]
    set deck [spice::fill [file join $here row.sp] $map [file join $rundir row.sp]]
    set names {qa_rise qa_fall}
    foreach line $measures {
        lappend names [lindex $line 2]
    }
    set m [spice::run $deck $rundir $names]
    set leak [expr {([dict get $dc leak_low] + [dict get $dc leak_high]) / 2.0}]
    set result [row_figures $m $vdd $loads $t $leak]
    dict set result slew $slew
    dict set result row $row
    return $result
}

# The figures of one row from its measures (s, C, V as ngspice prints them):
#   cell_rise cell_fall rise_transition fall_transition   seven each, ns
#   rise_power fall_power   seven each, pJ: the energy drawn from the copy's supply over the
#       window of that output edge, less the mean leakage power LEAK (W) over the window, and, on
#       the rising output, less the load's CV^2 (the supply charges the load on that edge only)
#   cap_rise cap_fall       pF: the input source's charge over each window / (7 VDD)
# Each output must be within 1% of its rail at the end of each window, or the row fails.
proc char::row_figures {m vdd loads times leak} {
    variable settled_share
    set n [llength $loads]
    set result [dict create loads $loads]
    foreach key {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        dict set result $key {}
    }
    set window [expr {[dict get $times window] * 1e-9}]
    for {set k 1} {$k <= $n} {incr k} {
        set load [expr {[lindex $loads [expr {$k - 1}]] * 1e-12}]
        foreach key {cell_rise cell_fall rise_transition fall_transition} {
            set v [spice::value $m ${key}_$k]
            if {$v <= 0} {
                error "char: ${key}_$k is $v s; it must be positive"
            }
            dict lappend result $key [expr {$v * 1e9}]
        }
        set low [spice::value $m y_low_$k]
        set high [spice::value $m y_high_$k]
        if {abs($low) > $settled_share * $vdd} {
            error "char: output $k is at $low V at the end of the rising input's window, not within 1% of 0 V"
        }
        if {abs($vdd - $high) > $settled_share * $vdd} {
            error "char: output $k is at $high V at the end of the falling input's window, not within 1% of $vdd V"
        }
        # ngspice's source current is positive into the + terminal: a supply delivering has i < 0.
        set e_fall [expr {-$vdd * [spice::value $m q_fall_$k]}]
        set e_rise [expr {-$vdd * [spice::value $m q_rise_$k]}]
        dict lappend result fall_power [expr {($e_fall - $leak * $window) * 1e12}]
        dict lappend result rise_power [expr {($e_rise - $load * $vdd * $vdd - $leak * $window) * 1e12}]
    }
    set qr [spice::value $m qa_rise]
    set qf [spice::value $m qa_fall]
    if {$qr >= 0 || $qf <= 0} {
        error "char: the input source's charge has the wrong sign: $qr C on the rising edge, $qf C on the falling one"
    }
    dict set result cap_rise [expr {-$qr / ($n * $vdd) * 1e12}]
    dict set result cap_fall [expr {$qf / ($n * $vdd) * 1e12}]
    return $result
}

proc char::write_dict {path d} {
    file mkdir [file dirname $path]
    set part $path.part
    set f [open $part w]
    dict for {k v} $d {
        puts $f [list $k $v]
    }
    close $f
    file rename -force $part $path
    return $path
}

proc char::read_dict {path keys} {
    if {![file readable $path]} {
        error "char: no result $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    if {[catch {dict size $text}]} {
        error "char: $path is not a dict"
    }
    foreach k $keys {
        if {![dict exists $text $k]} {
            error "char: $path has no $k"
        }
    }
    return $text
}
