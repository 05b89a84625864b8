# countcharge.tcl: hand calculation of the charge per count of the 8-bit ripple counter of
# serac_tcnt_1 in benches/count.sp, and its check against the bench's charge_fc at one point
# (SERAC architecture, section 11: each figure that signoff does not re-simulate is compared with a
# hand calculation, tightly enough to catch a factor of 2). Plain Tcl 8.6. It sources
# scripts/netcap.tcl (SPICE numbers, net names, wiring capacitance per net) and char/spice.tcl
# (the reader of a bench log).
#
#   countcharge::devices PATH KIND         -> the MOS devices of a flat netlist, each a dict
#                                             name type d g s (nets) w l (m) ad as (m2) m ng
#   countcharge::node_caps DEVICES WIRING  -> dict net -> dict gate junction wiring (F)
#   countcharge::hand PATH KIND ?VDD? ?LOAD?
#                                          -> dict total_fc rows: the hand figure (fC per count)
#   countcharge::bench_figure LOG          -> charge_fc (fC) of a bench log
#   countcharge::compare HAND BENCH ?LOW HIGH?
#                                          -> BENCH / HAND; a Tcl error outside [LOW, HIGH]
#   countcharge::report KIND PATH LOG ?VDD?
#                                          -> the table and the verdict as text; a Tcl error
#                                             (with the table) when the check fails
#   tclsh scripts/countcharge.tcl cdl|extracted NETLIST LOG ?VDD?
#                                          prints the report; exit 1 on a failed check or error
#   countcharge::lib_cycle LIB             -> dict energy_fj and its parts: one clock cycle of one
#                                             bit from serac_tcnt_1's Liberty (see below)
#   countcharge::cycle_report PATH LIB ?VDD?
#                                          -> the Liberty's energy per clock cycle against the hand
#                                             figure of one bit; a Tcl error outside the band
#   tclsh scripts/countcharge.tcl liberty NETLIST LIB ?VDD?
#                                          prints that report; exit 1 on a failed check or error
#   countcharge::kit_hand FF INV ?VDD? ?LOAD?
#                                          -> dict total_fc rows: the hand figure of the kit's
#                                             counter in the same bench (see below)
#   countcharge::kit_report FF INV LOG ?VDD?
#                                          -> its table and verdict against kit_charge_fc of LOG
#   tclsh scripts/countcharge.tcl kit FF INV LOG ?VDD?
#                                          prints that report; exit 1 on a failed check or error
#
# The calculation. The bench counts with all eight bits in whole cycles over its wrap window of
# 256 counts, so the charge drawn from the positive supplies per count is
#     sum over nets n, bits k of  C(n) x VDD x rises of n in bit k per count.
# Rises per count (a count is one rising edge of the counter's input):
#   bit k's CLK rises once per 2^k counts; so does bit k's clock node ckb (CKB = !CLK, one rise
#   per falling CLK). Bit k's Q toggles on each rising CLK and its master m on each falling CLK, so
#   Q, Q_N, m, mb and the inner nodes of the series stacks (n1 n5 n7 n10 p1 p5 p7 p11) rise once
#   per 2^(k+1) counts. CLR, p3 and p10 (on CLR) and the supplies do not switch while counting.
#   Bit k's CLK is bit k-1's Q_N: for k = 1..7 its capacitance is charged from the supplies, at
#   bit k's CLK rate; bit 0's CLK is driven by the bench's input source, which is not a supply, so
#   it is not counted. Bit 7's Q_N drives nothing outside the cell.
# Each net is counted with a full swing, C x VDD. The inner stack nodes swing by about VDD - VT
#   (a stack node follows m or Q through the device that it shares with it): counting them with VDD
#   puts their part on the high side.
# C of a net: the wiring capacitance (the extracted netlist's capacitors on the net, summed as
#   scripts/netcap.tcl sums them; for a CDL netlist, which has none, the stand-in is 0 F, so that
#   the hand figure matches the bench run on that same CDL netlist) + Cox x W x L of every gate on
#   it + Cj x area of every drain and source on it; the 5 fF load of the bench on each Q.
#   Cox = 3.9 eps0 / tox, with tox the target gate oxide thickness of the SG13G2 Process
#   Specification (Rev. 1.2), section 2.16 "Layer Thickness Values": TGOXPW 2.65 nm (NMOS, on PWell) and
#   TGOXNW 2.45 nm (PMOS, on NWell), and the relation of its Attachment A, A.x
#   (Tox = 3.9 Eps0 Area / Cox): 13.03 and 14.09 fF/um2.
#   Cj: the area junction capacitance at 0 V of the same specification, section 2.1 "NMOS"
#   (CJUNCTIONN, 0.95 fF/um2) and section 2.2 "PMOS" (CJUNCTIONP, 0.85 fF/um2). The specification
#   gives no perimeter figure for MOS junctions, so none is counted. Junction areas are the
#   netlist's ad and as; where a CDL gives none (ad = as = 0), they are taken as the kit's ngspice
#   model card takes them in its subcircuits sg13_lv_nmos and sg13_lv_pmos for ng = 1:
#   ad = as = W x z1, with its parameter z1 = 0.34 um.
#   Left out: the gate overlap capacitance (the specification's CMILLERN 0.36 fF/um and
#   CMILLERP 0.35 fF/um per edge), the short-circuit current of each switching stage, leakage.
#
# The check: the bench's charge_fc over the hand figure must lie in [0.7, 1.4]. The band spans
# exactly a factor of 2 (1.4 / 0.7), so a factor-2 error in either figure cannot stay inside it,
# and it leaves more room above 1 than below for what the hand figure leaves out, which all adds to
# the bench's charge.
#
# The Liberty's energy per clock cycle of one bit. signoff's arcs check does not simulate
# serac_tcnt_1's CLK energy ("no allowed input sequence shows them"), so it is compared here with
# the same hand calculation for one bit: rises per cycle 1 for ckb, 1/2 for the data nets, no
# load on Q (Liberty's internal energy leaves the load's C V^2 out), times VDD for energy. The
# Liberty's figure is the mean of Q's rise_power and fall_power related to CLK (each rising clock
# switches Q, up or down) plus CLK's fall_power (the falling clock switches no output), at the
# grid's clock slew 0.3294 ns (index_1 point 4) and load 1 fF (index_2 point 1); read as pJ. The
# Liberty's figure holds the short-circuit energy that the hand figure leaves out, so its ratio
# lies above 1; the same band [0.7, 1.4].
#
# Every error starts with "countcharge:" (or "netcap:" / "spice:" from the modules it uses) and
# names the file it read, where there is one.

namespace eval ::countcharge {
    # The point of the Liberty's tables read by lib_cycle: index_1 (clock slew, ns), index_2 (pF).
    variable lib_slew 0.3294
    variable lib_load 0.001
    variable here [file dirname [file normalize [info script]]]
    variable eps0 8.8541878128e-12
    # F/m2: 3.9 eps0 / tox (Process Specification, section 2.16 and Attachment A, A.x).
    variable cox [dict create nmos [expr {3.9 * 8.8541878128e-12 / 2.65e-9}] \
                              pmos [expr {3.9 * 8.8541878128e-12 / 2.45e-9}]]
    # F/m2 at 0 V (Process Specification, sections 2.1 and 2.2).
    variable cj [dict create nmos 0.95e-3 pmos 0.85e-3]
    # m: the kit's junction length for ng = 1 when the netlist gives no area.
    variable z1 0.34e-6
    variable bits 8
    variable band {0.7 1.4}
    # Nets of the cell by the way they switch (lower case; see the calculation above).
    variable clock {ckb}
    variable data {m mb q q_n n1 n5 n7 n10 p1 p5 p7 p11}
    variable still {vdd vss vddc vssc clr p3 p10}
    variable input clk
}
# The modules it uses, at global level wherever this file is sourced from.
foreach ::countcharge::module {scripts/netcap.tcl char/spice.tcl tests/cases/table.tcl char/libread.tcl} {
    uplevel #0 [list source [file join [file dirname $::countcharge::here] $::countcharge::module]]
}

# The MOS devices of the one .subckt of PATH. KIND cdl: device lines "Mname d g s b model
# key=value..."; KIND extracted: "Xname d g s b model key=value..." as signoff writes them. A line
# of either kind may be M or X. Nets are named by netcap::net (Y__label3xt1 -> Y). Fails on: no
# file, no or a second .subckt, a device of another model than sg13_lv_nmos or sg13_lv_pmos, a
# call of another subcircuit, a device without w or l, m or ng other than 1, an unparsed value.
proc ::countcharge::devices {path kind} {
    if {$kind ni {cdl extracted}} {
        error "countcharge: netlist kind '$kind' is neither cdl nor extracted"
    }
    set found {}
    set subckts 0
    set inside 0
    foreach item [::netcap::lines $path] {
        lassign $item n line
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            incr subckts
            if {$subckts > 1} {
                error "countcharge: $path line $n: a second .subckt; a flat netlist holds one"
            }
            set inside 1
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        set letter [string index $first 0]
        if {$letter eq "c" && $kind eq "cdl"} {
            error "countcharge: $path line $n: a capacitor in a CDL netlist; give it as extracted"
        }
        if {$letter ni {m x}} {
            continue
        }
        if {!$inside} {
            error "countcharge: $path line $n: a device outside .subckt: [string trim $line]"
        }
        set model [string tolower [lindex $words 5]]
        if {[llength $words] < 6 || ![regexp {^sg13_lv_(nmos|pmos)$} $model -> type]} {
            error "countcharge: $path line $n: not a sg13_lv_nmos or sg13_lv_pmos device: [string trim $line]"
        }
        set params [dict create m 1 ng 1 ad 0 as 0]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> key value]} {
                error "countcharge: $path line $n: unparsed parameter '$word'"
            }
            dict set params [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "countcharge: $path line $n: device [lindex $words 0] has no $key"
            }
        }
        set device [dict create name [lindex $words 0] type $type \
            d [::netcap::net [lindex $words 1]] g [::netcap::net [lindex $words 2]] \
            s [::netcap::net [lindex $words 3]]]
        foreach key {w l ad as m ng} {
            if {[catch {::netcap::value [dict get $params $key]} v]} {
                error "countcharge: $path line $n: $key of [lindex $words 0] is not a number: '[dict get $params $key]'"
            }
            dict set device $key $v
        }
        foreach key {m ng} {
            if {[dict get $device $key] != 1} {
                error "countcharge: $path line $n: $key = [dict get $params $key] on [lindex $words 0]; only 1 is handled"
            }
        }
        if {[dict get $device w] <= 0 || [dict get $device l] <= 0} {
            error "countcharge: $path line $n: W or L of [lindex $words 0] is not positive"
        }
        lappend found $device
    }
    if {$subckts == 0} {
        error "countcharge: $path holds no .subckt"
    }
    if {![llength $found]} {
        error "countcharge: $path holds no sg13_lv device"
    }
    return $found
}

# dict net -> dict gate junction wiring (F) of DEVICES and WIRING (dict net -> F). Junction areas
# of 0 are the kit's W x z1. Net names as in the netlist.
proc ::countcharge::node_caps {devices wiring} {
    variable cox
    variable cj
    variable z1
    set caps [dict create]
    foreach device $devices {
        set type [dict get $device type]
        set w [dict get $device w]
        add caps [dict get $device g] gate [expr {[dict get $cox $type] * $w * [dict get $device l]}]
        foreach {pin area} {d ad s as} {
            set a [dict get $device $area]
            if {$a <= 0} {
                set a [expr {$w * $z1}]
            }
            add caps [dict get $device $pin] junction [expr {[dict get $cj $type] * $a}]
        }
    }
    dict for {net c} $wiring {
        add caps $net wiring $c
    }
    return $caps
}

proc ::countcharge::add {varname net part value} {
    upvar 1 $varname caps
    if {![dict exists $caps $net]} {
        dict set caps $net [dict create gate 0.0 junction 0.0 wiring 0.0]
    }
    dict set caps $net $part [expr {[dict get $caps $net $part] + $value}]
}

# The hand figure for the netlist PATH of KIND (cdl or extracted) at VDD (V), with LOAD (F) on
# each Q. Returns a dict: total_fc (fC per count), vdd, wiring (how the wiring was taken) and rows,
# one per net of the cell that switches: {net C_fF rises_per_count charge_fC}, where C is one
# bit's and rises_per_count is summed over the eight bits; and the row "CLK (bits 1-7)". Fails on a
# net of the netlist whose switching it does not know.
# Rises per count of a ripple counter of BITS bits, summed over the bits -> {clock data input}:
# bit k's clock nets rise 1 / 2^k times a count, its data nets 1 / 2^(k+1), and the input of bit
# k > 0 (the output of bit k - 1 that clocks it) 1 / 2^k.
proc ::countcharge::rises {bits} {
    set per_clock 0.0
    set per_data 0.0
    set per_input 0.0
    for {set k 0} {$k < $bits} {incr k} {
        set per_clock [expr {$per_clock + 1.0 / (2 ** $k)}]
        set per_data [expr {$per_data + 1.0 / (2 ** ($k + 1))}]
        if {$k > 0} {
            set per_input [expr {$per_input + 1.0 / (2 ** $k)}]
        }
    }
    return [list $per_clock $per_data $per_input]
}

# One row of a hand table: {label C fF rises charge fC} of net KEY with C (F) at VDD; its rises per
# count are RATES' first (KEY in CLOCK), second (KEY in DATA) or third (the input of bits 1-7,
# labelled INPUTLABEL). Returns {ROW Q}: the row, and its charge in fC unrounded.
proc ::countcharge::row {key label inputlabel c clock data rates vdd} {
    lassign $rates per_clock per_data per_input
    if {$key in $clock} {
        set rate $per_clock
    } elseif {$key in $data} {
        set rate $per_data
    } else {
        set rate $per_input
        set label $inputlabel
    }
    set q [expr {$c * $vdd * $rate * 1e15}]
    return [list [list $label [format %.4f [expr {$c * 1e15}]] [format %.5f $rate] [format %.4f $q]] $q]
}

proc ::countcharge::hand {path kind {vdd 1.20} {load 5e-15} {nbits ""}} {
    # NBITS (cycle_report's one bit) holds for this call alone: the namespace's bits stays 8.
    set bits [expr {$nbits ne "" ? $nbits : $::countcharge::bits}]
    variable clock
    variable data
    variable still
    variable input
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "countcharge: VDD is not a positive number of volts: '$vdd'"
    }
    if {![string is double -strict $load] || $load < 0} {
        error "countcharge: the load is not a capacitance of 0 F or more: '$load'"
    }
    set devices [devices $path $kind]
    if {$kind eq "extracted"} {
        set wiring [::netcap::totals $path]
        set how "the extracted netlist's capacitors per net"
    } else {
        set wiring [dict create]
        set how "none in a CDL netlist: stand-in 0 F"
    }
    set caps [node_caps $devices $wiring]

    # Nets by lower-case name; two nets that differ only by case are not merged but refused.
    set byname [dict create]
    foreach net [dict keys $caps] {
        set key [string tolower $net]
        if {[dict exists $byname $key]} {
            error "countcharge: $path: nets '[dict get $byname $key]' and '$net' differ only by case"
        }
        dict set byname $key $net
    }
    set unknown {}
    foreach key [lsort [dict keys $byname]] {
        if {$key ni [concat $clock $data $still [list $input]]} {
            lappend unknown [dict get $byname $key]
        }
    }
    if {[llength $unknown]} {
        error "countcharge: $path: nets of unknown switching: [join $unknown {, }]"
    }
    foreach key [concat $clock $data [list $input]] {
        if {![dict exists $byname $key]} {
            error "countcharge: $path: no net $key"
        }
    }

    # Rises per count, summed over the bits.
    lassign [rises $bits] per_clock per_data per_input
    set rows {}
    set total 0.0
    foreach key [concat $clock $data [list $input]] {
        set net [dict get $byname $key]
        set c [expr {[dict get $caps $net gate] + [dict get $caps $net junction] + [dict get $caps $net wiring]}]
        set label $net
        if {$key eq "q"} {
            set c [expr {$c + $load}]
            set label "$net (+ [format %g [expr {$load * 1e15}]] fF load)"
        }
        lassign [row $key $label "$net (bits 1-7, from Q_N of the bit before)" $c $clock $data \
            [list $per_clock $per_data $per_input] $vdd] r q
        lappend rows $r
        set total [expr {$total + $q}]
    }
    return [dict create total_fc $total vdd $vdd wiring $how rows $rows]
}

# NAME (fC; default charge_fc) of a bench log: spice::scan fails on an ngspice error, a failed
# measure or a missing NAME; a value that is not a positive number fails here.
proc ::countcharge::bench_figure {log {name charge_fc}} {
    set measures [::spice::scan $log [list $name]]
    set value [::spice::value $measures $name]
    if {$value <= 0} {
        error "countcharge: $log: $name is not positive: $value"
    }
    return $value
}

# BENCH / HAND; a Tcl error when it lies outside [LOW, HIGH].
proc ::countcharge::compare {hand bench {low 0.7} {high 1.4}} {
    foreach {name value} [list hand $hand bench $bench low $low high $high] {
        if {![string is double -strict $value] || $value <= 0} {
            error "countcharge: the $name figure is not a positive number: '$value'"
        }
    }
    if {$low >= $high} {
        error "countcharge: the band \[$low, $high\] is empty"
    }
    set ratio [expr {double($bench) / $hand}]
    if {$ratio < $low || $ratio > $high} {
        error [format "countcharge: bench %.3f fC over hand %.3f fC per count is %.3f, outside \[%g, %g\]" \
            $bench $hand $ratio $low $high]
    }
    return $ratio
}

proc ::countcharge::report {kind path log {vdd 1.20}} {
    return [judged [hand $path $kind $vdd] \
        "Charge per count of the 8-bit ripple counter of serac_tcnt_1 (benches/count.sp), by hand" \
        "netlist: $path ($kind)" $log charge_fc]
}

# The report of a hand figure RESULT (titled TITLE, its netlists NETS) against the bench's figure
# NAME in LOG: the table, both figures and their ratio; an error with the same text when the ratio
# lies outside the band.
proc ::countcharge::judged {result title nets log name} {
    variable band
    set lines {}
    lappend lines $title
    lappend lines "$nets; VDD [format %.2f [dict get $result vdd]] V; wiring: [dict get $result wiring]"
    lappend lines ""
    set header {net {C of one bit, fF} {rises per count, 8 bits} {charge per count, fC}}
    lappend lines [::case::table $header [dict get $result rows]]
    lappend lines ""
    set hand [dict get $result total_fc]
    lappend lines [format "hand: %.3f fC per count" $hand]
    set bench [bench_figure $log $name]
    lappend lines [format "bench: %.3f fC per count (%s of %s)" $bench $name $log]
    lassign $band low high
    if {[catch {compare $hand $bench $low $high} ratio]} {
        if {$name ne "charge_fc"} { set ratio [string map [list {bench } "bench $name "] $ratio] }
        lappend lines "FAIL: $ratio"
        error [join $lines \n]
    }
    lappend lines [format "bench / hand = %.3f, band \[%g, %g\]: pass" $ratio $low $high]
    return [join $lines \n]
}


# The value of the table group NAME of BODY at index_1 = SLEW and, for a two-index table,
# index_2 = LOAD; both must be points of the table's own indices.
proc ::countcharge::lib_point {body name what lib slew {load ""}} {
    set g [::libread::unique_group $body $name $what $lib]
    if {$g eq ""} {
        error "countcharge: $lib: $what has no $name"
    }
    set keys [expr {$load eq "" ? {index_1} : {index_1 index_2}}]
    set t [::libread::table $g "$what $name" $lib $keys]
    set i [lsearch -real [dict get $t index_1] $slew]
    if {$i < 0} {
        error "countcharge: $lib: $what $name has no index_1 point $slew"
    }
    if {$load eq ""} {
        return [lindex [dict get $t rows] 0 $i]
    }
    set j [lsearch -real [dict get $t index_2] $load]
    if {$j < 0} {
        error "countcharge: $lib: $what $name has no index_2 point $load"
    }
    return [lindex [dict get $t rows] $i $j]
}

# One clock cycle of one bit from serac_tcnt_1's Liberty LIB: dict q_rise q_fall clk_fall
# energy_fj (fJ), as the description above says.
proc ::countcharge::lib_cycle {lib} {
    variable lib_slew
    variable lib_load
    if {![file readable $lib]} {
        error "countcharge: no Liberty file $lib"
    }
    set top [::libread::parse $lib]
    set library [lindex [::libread::find $top group library] 0 3]
    set cells {}
    foreach g [::libread::find $library group cell] {
        if {[lindex $g 2 0] eq "serac_tcnt_1"} { lappend cells $g }
    }
    if {[llength $cells] != 1} {
        error "countcharge: $lib holds [llength $cells] cells serac_tcnt_1, not one"
    }
    set body [lindex $cells 0 3]
    set pins [dict create]
    foreach p [::libread::find $body group pin] {
        dict set pins [lindex $p 2 0] [lindex $p 3]
    }
    foreach pin {Q CLK} {
        if {![dict exists $pins $pin]} {
            error "countcharge: $lib: serac_tcnt_1 has no pin $pin"
        }
    }
    set qpower ""
    foreach g [::libread::find [dict get $pins Q] group internal_power] {
        if {[::libread::simple [lindex $g 3] related_pin "internal_power of Q" $lib] eq "CLK"} {
            if {$qpower ne ""} {
                error "countcharge: $lib: Q has two internal_power groups related to CLK"
            }
            set qpower [lindex $g 3]
        }
    }
    if {$qpower eq ""} {
        error "countcharge: $lib: Q has no internal_power related to CLK"
    }
    set cp [::libread::find [dict get $pins CLK] group internal_power]
    if {[llength $cp] != 1} {
        error "countcharge: $lib: CLK has [llength $cp] internal_power groups, not one"
    }
    set qr [lib_point $qpower rise_power "Q internal_power (CLK)" $lib $lib_slew $lib_load]
    set qf [lib_point $qpower fall_power "Q internal_power (CLK)" $lib $lib_slew $lib_load]
    set cf [lib_point [lindex $cp 0 3] fall_power "CLK internal_power" $lib $lib_slew]
    set e [expr {(($qr + $qf) / 2.0 + $cf) * 1e3}]
    if {$e <= 0} {
        error "countcharge: $lib: the energy per clock cycle is not positive: $e fJ"
    }
    return [dict create q_rise [expr {$qr * 1e3}] q_fall [expr {$qf * 1e3}] clk_fall [expr {$cf * 1e3}] energy_fj $e]
}

# The Liberty's energy per clock cycle of one bit against the hand figure of one bit (netlist
# PATH, extracted or cdl by its name's ending: .cdl is cdl), at VDD.
proc ::countcharge::cycle_report {path lib {vdd 1.20}} {
    variable band
    set kind [expr {[string match *.cdl $path] ? "cdl" : "extracted"}]
    set result [hand $path $kind $vdd 0.0 1]
    set hand_fj [expr {[dict get $result total_fc] * $vdd}]
    set l [lib_cycle $lib]
    set lines {}
    lappend lines "Energy per clock cycle of one serac_tcnt_1 bit: its Liberty against a hand figure"
    lappend lines "netlist: $path ($kind); VDD [format %.2f $vdd] V; wiring: [dict get $result wiring]"
    lappend lines [format "hand: %.3f fJ per cycle (charge of one bit's nets per cycle, no load, x VDD)" $hand_fj]
    lappend lines [format "Liberty %s at %g ns, %g pF: Q rise_power %.3f fJ, Q fall_power %.3f fJ, CLK fall_power %.3f fJ: %.3f fJ per cycle" \
        [file tail $lib] $::countcharge::lib_slew $::countcharge::lib_load [dict get $l q_rise] [dict get $l q_fall] [dict get $l clk_fall] [dict get $l energy_fj]]
    lassign $band low high
    if {[catch {compare $hand_fj [dict get $l energy_fj] $low $high} ratio]} {
        lappend lines "FAIL: [string map {bench Liberty {fC per count} {fJ per cycle}} $ratio]"
        error [join $lines \n]
    }
    lappend lines [format "Liberty / hand = %.3f, band \[%g, %g\]: pass" $ratio $low $high]
    return [join $lines \n]
}

# The kit's counter of the same bench (kit_charge_fc): eight sg13g2_dfrbpq_1, each with
# sg13g2_inv_1 from Q to D, the inverter's output Y (the bit's D) clocking the next bit. The same
# calculation, on the kit's netlists as `signoff extract` writes them (build/kit/, make
# build/kit/sg13g2_dfrbpq_1.spice): the bench runs on that extraction, so the hand figure holds the
# same wiring capacitors; the kit's CDL has none, and all its cells in one file. Nets of
# sg13g2_dfrbpq_1 (its extracted netlist's names) by the way they switch, with RESET_B high:
#   clock, one rise per clock cycle of bit k (1/2^k per count): clkneg (= !CLK, rises on each
#     falling CLK) and clkpos (= CLK, rises on each rising CLK);
#   data, one rise per two clock cycles (1/2^(k+1) per count): Q and D (with the inverter's A and
#     Y, and the bench's 5 fF on Q), db (= !D), the master node net6 and its inverse net4, the
#     slave node net5 (= Q) and its inverses net1 and net2, and the inner stack nodes net3, net7,
#     net9, net12 (each between a data-gated and a clock-gated device), counted with a full
#     swing as the toggle bit's are, on the high side;
#   still: VDD, VSS, RESET_B and the stack nodes net8, net10, net11, each tied to VSS through an
#     NMOS gated by RESET_B (on while counting);
#   CLK of bits 1 to 7 is the Y of the bit before, charged at its clock rate; bit 0's CLK is the
#     bench's source.
namespace eval ::countcharge {
    variable kit_clock {clkneg clkpos}
    variable kit_data {q d db net1 net2 net3 net4 net5 net6 net7 net9 net12}
    variable kit_still {vdd vss reset_b net8 net10 net11}
    variable kit_input clk
    variable kit_inv {a y vdd vss}
}

# dict lower-case net -> C (F) of the one .subckt of PATH (extracted), gate + junction + wiring;
# two nets that differ only by case fail.
proc ::countcharge::net_totals {path} {
    set caps [node_caps [devices $path extracted] [::netcap::totals $path]]
    set out [dict create]
    dict for {net parts} $caps {
        set key [string tolower $net]
        if {[dict exists $out $key]} {
            error "countcharge: $path: two nets named '$key' but for case"
        }
        dict set out $key [expr {[dict get $parts gate] + [dict get $parts junction] + [dict get $parts wiring]}]
    }
    return $out
}

# The hand figure of the kit's counter: FF and INV are the extracted netlists of sg13g2_dfrbpq_1
# and sg13g2_inv_1. Returns a dict total_fc, vdd, rows as countcharge::hand does. Fails on a net of
# either cell whose switching it does not know, or a switching net that is missing.
proc ::countcharge::kit_hand {ff inv {vdd 1.20} {load 5e-15}} {
    variable bits
    variable kit_clock
    variable kit_data
    variable kit_still
    variable kit_input
    variable kit_inv
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "countcharge: VDD is not a positive number of volts: '$vdd'"
    }
    if {![string is double -strict $load] || $load < 0} {
        error "countcharge: the load is not a capacitance of 0 F or more: '$load'"
    }
    set fc [net_totals $ff]
    set ic [net_totals $inv]
    foreach {path caps known} [list $ff $fc [concat $kit_clock $kit_data $kit_still [list $kit_input]] \
                                    $inv $ic $kit_inv] {
        set unknown {}
        foreach key [lsort [dict keys $caps]] {
            if {$key ni $known} {
                lappend unknown $key
            }
        }
        if {[llength $unknown]} {
            error "countcharge: $path: nets of unknown switching: [join $unknown {, }]"
        }
    }
    foreach key [concat $kit_clock $kit_data [list $kit_input]] {
        if {![dict exists $fc $key]} {
            error "countcharge: $ff: no net $key"
        }
    }
    foreach key {a y} {
        if {![dict exists $ic $key]} {
            error "countcharge: $inv: no net [string toupper $key]"
        }
    }
    lassign [rises $bits] per_clock per_data per_input
    set rows {}
    set total 0.0
    foreach key [concat $kit_clock $kit_data [list $kit_input]] {
        set c [dict get $fc $key]
        set label [expr {$key in {q d clk} ? [string toupper $key] : $key}]
        if {$key eq "q"} {
            set c [expr {$c + [dict get $ic a] + $load}]
            set label "Q (+ inverter A, + [format %g [expr {$load * 1e15}]] fF load)"
        } elseif {$key eq "d"} {
            set c [expr {$c + [dict get $ic y]}]
            set label "D (+ inverter Y)"
        }
        lassign [row $key $label "CLK (bits 1-7, from Y of the bit before)" $c $kit_clock $kit_data \
            [list $per_clock $per_data $per_input] $vdd] r q
        lappend rows $r
        set total [expr {$total + $q}]
    }
    return [dict create total_fc $total vdd $vdd wiring "the extracted netlists' capacitors per net" rows $rows]
}

# The kit's hand figure against kit_charge_fc of the bench log LOG, band [0.7, 1.4].
proc ::countcharge::kit_report {ff inv log {vdd 1.20}} {
    return [judged [kit_hand $ff $inv $vdd] \
        "Charge per count of the kit's 8-bit ripple counter (sg13g2_dfrbpq_1 + sg13g2_inv_1, benches/count.sp), by hand" \
        "netlists: $ff, $inv (extracted)" $log kit_charge_fc]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set kit [expr {[lindex $argv 0] eq "kit"}]
    if {[llength $argv] < 3 + $kit || [llength $argv] > 4 + $kit} {
        puts stderr "usage: tclsh scripts/countcharge.tcl cdl|extracted NETLIST LOG ?VDD?"
        puts stderr "       tclsh scripts/countcharge.tcl liberty NETLIST LIB ?VDD?"
        puts stderr "       tclsh scripts/countcharge.tcl kit DFRBPQ_NETLIST INV_NETLIST LOG ?VDD?"
        exit 1
    }
    if {$kit} {
        set cmd [list countcharge::kit_report {*}[lrange $argv 1 end]]
    } elseif {[lindex $argv 0] eq "liberty"} {
        set cmd [list countcharge::cycle_report {*}[lrange $argv 1 end]]
    } else {
        set cmd [list countcharge::report {*}$argv]
    }
    if {[catch $cmd text]} {
        puts $text
        exit 1
    }
    puts $text
    exit 0
}
