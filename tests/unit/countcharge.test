# countcharge.test: tcltest cases for scripts/countcharge.tcl, the hand calculation of the charge
# per count of the counting bench (benches/count.sp) and its check against the bench's charge_fc.
#   tclsh tests/unit/countcharge.test      (or sourced by tests/unit/all.tcl)
# The cases read cells/serac_tcnt_1/serac_tcnt_1.cdl and netlists and logs planted under
# build/unit/countcharge/. No case runs ngspice; tests/cases/run_count.tcl runs the bench.

package require tcltest
namespace import ::tcltest::*

# countcharge.tcl sources its modules (netcap, spice, case) at global level itself.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts countcharge.tcl]

namespace eval ::countcharge_test {
    namespace import ::tcltest::*
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable scratch [file join $root build unit countcharge]
    variable cdl [file join $root cells serac_tcnt_1 serac_tcnt_1.cdl]
    file delete -force $scratch
    file mkdir $scratch

    proc write {name text} {
        variable scratch
        set path [file join $scratch $name]
        file mkdir [file dirname $path]
        set f [open $path w]
        puts -nonewline $f $text
        close $f
        return $path
    }

    proc read_text {path} {
        set f [open $path]
        set text [read $f]
        close $f
        return $text
    }

    # The schematic with one line changed: FROM (a whole line of the CDL) -> TO.
    proc cdl_with {name from to} {
        variable cdl
        set text [read_text $cdl]
        if {[string first $from $text] < 0} {
            error "countcharge_test: the CDL has no line '$from'"
        }
        return [write $name [string map [list $from $to] $text]]
    }

    # The schematic written as an extracted netlist: each device line called as X<name>, and LINES
    # (capacitors) added before .ENDS.
    proc extracted_with {name lines} {
        variable cdl
        set out {}
        foreach line [split [read_text $cdl] \n] {
            if {[regexp {^M} $line]} {
                set line "X$line"
            }
            if {[regexp -nocase {^\.ends} $line]} {
                foreach extra $lines {
                    lappend out $extra
                }
            }
            lappend out $line
        }
        return [write $name [join $out \n]]
    }

    proc total {path kind} {
        format %.6f [dict get [::countcharge::hand $path $kind] total_fc]
    }

    # --- 1. the band: just inside and just outside each edge --------------------------------
    test countcharge-1.1 {bench / hand = 0.701 passes} -body {
        format %.3f [::countcharge::compare 10.0 7.01]
    } -result 0.701

    test countcharge-1.2 {bench / hand = 0.699 fails} -body {
        ::countcharge::compare 10.0 6.99
    } -returnCodes error \
        -result {countcharge: bench 6.990 fC over hand 10.000 fC per count is 0.699, outside [0.7, 1.4]}

    test countcharge-1.3 {bench / hand = 1.399 passes} -body {
        format %.3f [::countcharge::compare 10.0 13.99]
    } -result 1.399

    test countcharge-1.4 {bench / hand = 1.401 fails} -body {
        ::countcharge::compare 10.0 14.01
    } -returnCodes error \
        -result {countcharge: bench 14.010 fC over hand 10.000 fC per count is 1.401, outside [0.7, 1.4]}

    test countcharge-1.5 {a bench figure twice the hand figure fails, and half of it too} -body {
        list [catch {::countcharge::compare 16.06 32.12}] [catch {::countcharge::compare 16.06 8.03}]
    } -result {1 1}

    test countcharge-1.6 {a bench figure that is not a number fails} -body {
        ::countcharge::compare 10.0 abc
    } -returnCodes error -result {countcharge: the bench figure is not a positive number: 'abc'}

    test countcharge-1.7 {a hand figure of 0 fails} -body {
        ::countcharge::compare 0 10.0
    } -returnCodes error -result {countcharge: the hand figure is not a positive number: '0'}

    test countcharge-1.8 {an empty band fails} -body {
        ::countcharge::compare 10.0 10.0 1.4 0.7
    } -returnCodes error -result {countcharge: the band [1.4, 0.7] is empty}

    # --- 2. the hand figure of the schematic ------------------------------------------------
    # Worked out here from the device count of each net of the CDL (all W 0.15 um, L 0.13 um,
    # ad = as = W x 0.34 um) and the rates, independently of the netlist reader.
    test countcharge-2.1 {the schematic's hand figure equals the sum worked out by net} -body {
        set eps0 8.8541878128e-12
        set gn [expr {3.9 * $eps0 / 2.65e-9 * 0.15e-6 * 0.13e-6}]
        set gp [expr {3.9 * $eps0 / 2.45e-9 * 0.15e-6 * 0.13e-6}]
        set jn [expr {0.95e-3 * 0.15e-6 * 0.34e-6}]
        set jp [expr {0.85e-3 * 0.15e-6 * 0.34e-6}]
        # Rises per count over 8 bits: ckb 2 - 1/128, data nodes 1 - 1/256, CLK of bits 1-7 1 - 1/128.
        set clock [expr {2.0 - 1.0 / 128}]
        set data [expr {1.0 - 1.0 / 256}]
        set input [expr {1.0 - 1.0 / 128}]
        # ckb: gates of MN2 MP6 MP8 MN11, drains of MNC MPC.
        set c_ckb [expr {2 * $gn + 2 * $gp + $jn + $jp}]
        # m mb Q Q_N and the eight stack nodes: 6 n and 6 p gates, 16 n and 14 p junctions, 5 fF.
        set c_data [expr {6 * $gn + 6 * $gp + 16 * $jn + 14 * $jp + 5e-15}]
        # CLK: gates of MNC MPC MP2 MN6 MN8 MP12.
        set c_clk [expr {3 * $gn + 3 * $gp}]
        set expected [expr {1.2 * ($c_ckb * $clock + $c_data * $data + $c_clk * $input) * 1e15}]
        expr {abs([dict get [::countcharge::hand $cdl cdl] total_fc] - $expected) < 1e-9}
    } -result 1

    test countcharge-2.2 {the rows: one bit's C, rises per count and charge of ckb, Q and CLK} -body {
        set rows [dict get [::countcharge::hand $cdl cdl] rows]
        list [lindex $rows 0] [lindex $rows 3] [lindex $rows end]
    } -result {{ckb 1.1497 1.99219 2.7485} {{Q (+ 5 fF load)} 5.7610 0.99609 6.8862} {{CLK (bits 1-7, from Q_N of the bit before)} 1.5868 0.99219 1.8893}}

    test countcharge-2.3 {the hand figure scales with VDD} -body {
        format %.6f [expr {[dict get [::countcharge::hand $cdl cdl 1.08] total_fc] / [dict get [::countcharge::hand $cdl cdl 1.20] total_fc]}]
    } -result 0.900000

    test countcharge-2.4 {a VDD that is not a number fails} -body {
        ::countcharge::hand $cdl cdl 1.2V
    } -returnCodes error -result {countcharge: VDD is not a positive number of volts: '1.2V'}

    # --- 3. a missing or garbled netlist ----------------------------------------------------
    test countcharge-3.1 {a missing netlist fails} -body {
        ::countcharge::hand [file join $scratch none.cdl] cdl
    } -returnCodes error -match glob -result {netcap: no netlist */none.cdl}

    test countcharge-3.2 {a netlist without .subckt fails} -body {
        ::countcharge::hand [write nosubckt.cdl "MN1 a b c d sg13_lv_nmos w=1u l=0.13u\n"] cdl
    } -returnCodes error -match glob -result {countcharge: * a device outside .subckt: MN1 a b c d sg13_lv_nmos w=1u l=0.13u}

    test countcharge-3.3 {a device without w fails} -body {
        ::countcharge::hand [cdl_with now.cdl \
            "MN1 n1 Q_N VSSC VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1" \
            "MN1 n1 Q_N VSSC VSS sg13_lv_nmos m=1 l=130.00n ng=1"] cdl
    } -returnCodes error -match glob -result {countcharge: */now.cdl line * device MN1 has no w}

    test countcharge-3.4 {a device of a model of no kit fails} -body {
        ::countcharge::hand [cdl_with nokit.cdl \
            "MN1 n1 Q_N VSSC VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1" \
            "MN1 n1 Q_N VSSC VSS nokit_nmos m=1 w=150.00n l=130.00n ng=1"] cdl
    } -returnCodes error -match glob -result {countcharge: */nokit.cdl line *: not a sg13_lv_nmos or sg13_lv_pmos device: MN1 *}

    test countcharge-3.5 {m = 2 fails} -body {
        ::countcharge::hand [cdl_with m2.cdl \
            "MN1 n1 Q_N VSSC VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1" \
            "MN1 n1 Q_N VSSC VSS sg13_lv_nmos m=2 w=150.00n l=130.00n ng=1"] cdl
    } -returnCodes error -match glob -result {countcharge: */m2.cdl line *: m = 2 on MN1; only 1 is handled}

    test countcharge-3.6 {a garbled width fails} -body {
        ::countcharge::hand [cdl_with wabc.cdl \
            "MN1 n1 Q_N VSSC VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1" \
            "MN1 n1 Q_N VSSC VSS sg13_lv_nmos m=1 w=abc l=130.00n ng=1"] cdl
    } -returnCodes error -match glob -result {countcharge: */wabc.cdl line *: w of MN1 is not a number: 'abc'}

    test countcharge-3.7 {a net whose switching is not known fails} -body {
        ::countcharge::hand [cdl_with stray.cdl \
            "MN1 n1 Q_N VSSC VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1" \
            "MN1 n1 stray VSSC VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1"] cdl
    } -returnCodes error -match glob -result {countcharge: */stray.cdl: nets of unknown switching: stray}

    test countcharge-3.8 {a netlist without the net ckb fails} -body {
        set text [string map {ckb CKX} [read_text $cdl]]
        ::countcharge::hand [write ckx.cdl $text] cdl
    } -returnCodes error -match glob -result {countcharge: */ckx.cdl: nets of unknown switching: CKX}

    test countcharge-3.9 {a kind other than cdl or extracted fails} -body {
        ::countcharge::hand $cdl pex
    } -returnCodes error -result {countcharge: netlist kind 'pex' is neither cdl nor extracted}

    # --- 4. an extracted netlist: wiring capacitance per net --------------------------------
    test countcharge-4.1 {wiring on ckb and Q (signoff's piece names) adds C x VDD x rises per count} -body {
        set path [extracted_with wired.spice {
            "Cw0 ckb__label1xt0 VSS 1e-15"
            "Cw1 Q__label2xt1 VSS 2f"
        }]
        set added [expr {[dict get [::countcharge::hand $path extracted] total_fc] - [dict get [::countcharge::hand $cdl cdl] total_fc]}]
        set expected [expr {1.2 * (1.0 * (2.0 - 1.0 / 128) + 2.0 * (1.0 - 1.0 / 256))}]
        expr {abs($added - $expected) < 1e-9}
    } -result 1

    test countcharge-4.2 {an extracted netlist without capacitors fails} -body {
        ::countcharge::hand [extracted_with bare.spice {}] extracted
    } -returnCodes error -match glob -result {netcap: */bare.spice holds no capacitor}

    test countcharge-4.3 {a capacitor in a netlist given as cdl fails} -body {
        ::countcharge::hand [extracted_with capcdl.spice {"Cw0 ckb VSS 1f"}] cdl
    } -returnCodes error -match glob -result {countcharge: */capcdl.spice line *: a capacitor in a CDL netlist; give it as extracted}

    test countcharge-4.4 {wiring on a net of unknown switching fails} -body {
        ::countcharge::hand [extracted_with strayc.spice {"Cw0 a_12_34# VSS 1f"}] extracted
    } -returnCodes error -match glob -result {countcharge: */strayc.spice: nets of unknown switching: a_12_34#}

    test countcharge-4.5 {the netlist's drain area replaces the kit's W x z1} -body {
        set path [extracted_with area.spice {"Cw0 ckb VSS 1e-18"}]
        set text [string map {"XMNC ckb CLK VSSC VSS sg13_lv_nmos m=1" "XMNC ckb CLK VSSC VSS sg13_lv_nmos ad=0.151p m=1"} [read_text $path]]
        set path [write area.spice $text]
        # ckb's C rises by 0.95 fF/um2 x (0.151 - 0.051) um2 = 0.095 fF, and the 0.001 fF wire.
        format %.4f [expr {[lindex [lindex [dict get [::countcharge::hand $path extracted] rows] 0] 1] - 1.1497}]
    } -result 0.0960

    # --- 5. the bench figure ----------------------------------------------------------------
    test countcharge-5.1 {charge_fc is read from a bench log} -body {
        ::countcharge::bench_figure [write good.log "count_edges = 40\ncharge_fc = 18.5\n"]
    } -result 18.5

    test countcharge-5.2 {a missing log fails} -body {
        ::countcharge::bench_figure [file join $scratch none.log]
    } -returnCodes error -match glob -result {spice: no log */none.log}

    test countcharge-5.3 {a log without charge_fc fails} -body {
        ::countcharge::bench_figure [write nocharge.log "count_edges = 40\n"]
    } -returnCodes error -match glob -result {spice: */nocharge.log: missing measure charge_fc}

    test countcharge-5.4 {a garbled charge_fc fails} -body {
        ::countcharge::bench_figure [write garbled.log "charge_fc = 18.5fC\n"]
    } -returnCodes error -match glob -result {spice: */garbled.log line 1: unparsed measure line: charge_fc = 18.5fC}

    test countcharge-5.5 {a charge_fc of 0 fails} -body {
        ::countcharge::bench_figure [write zero.log "charge_fc = 0\n"]
    } -returnCodes error -match glob -result {countcharge: */zero.log: charge_fc is not positive: 0.0}

    test countcharge-5.6 {a log with an ngspice error fails} -body {
        ::countcharge::bench_figure [write error.log "Error: measure  m_charge_pos  integ : no such vector\ncharge_fc = 18.5\n"]
    } -returnCodes error -match glob -result {spice: */error.log: *}

    # --- 6. the check on the schematic, end to end -----------------------------------------
    # The schematic's hand figure, 16.060 fC per count at 1.20 V (case 2.1 works it out).
    test countcharge-6.1 {a bench figure 1.157 x the hand figure passes} -body {
        set text [::countcharge::report cdl $cdl [write pass.log "charge_fc = 18.58\n"]]
        lindex [split $text \n] end
    } -result {bench / hand = 1.157, band [0.7, 1.4]: pass}

    test countcharge-6.2 {a bench figure 1.41 x the hand figure fails, with the table} -body {
        ::countcharge::report cdl $cdl [write high.log "charge_fc = 22.65\n"]
    } -returnCodes error -match glob -result {Charge per count*| ckb *hand: 16.060 fC per count*FAIL: countcharge: bench 22.650 fC over hand 16.060 fC per count is 1.410, outside \[0.7, 1.4\]}

    test countcharge-6.3 {a bench figure 0.69 x the hand figure fails} -body {
        ::countcharge::report cdl $cdl [write low.log "charge_fc = 11.08\n"]
    } -returnCodes error -match glob -result {*FAIL: countcharge: bench 11.080 fC over hand 16.060 fC per count is 0.690, outside \[0.7, 1.4\]}

    # --- The Liberty's energy per clock cycle (countcharge::lib_cycle, cycle_report). A small
    # synthetic Liberty: Q rise_power 10 fJ and fall_power 6 fJ at (0.3294 ns, 0.001 pF), CLK
    # fall_power 4 fJ at 0.3294 ns: (10 + 6) / 2 + 4 = 12 fJ per cycle.
    proc tlib {name {qr 0.010} {qf 0.006} {cf 0.004} {extra ""}} {
        write $name "library (t) {
  cell (serac_tcnt_1) {
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : \"CLK\";
        rise_power (p) { index_1 (\"0.0186, 0.3294\"); index_2 (\"0.001, 0.3\"); values (\"1, 1\", \"$qr, 1\"); }
        fall_power (p) { index_1 (\"0.0186, 0.3294\"); index_2 (\"0.001, 0.3\"); values (\"1, 1\", \"$qf, 1\"); }
      }
      $extra
    }
    pin (CLK) {
      direction : input;
      internal_power () {
        fall_power (q) { index_1 (\"0.0186, 0.3294\"); values (\"1, $cf\"); }
      }
    }
  }
}
"
    }
    test lib-1.1 {the Liberty's energy per cycle at the stated point} -body {
        dict get [::countcharge::lib_cycle [tlib a.lib]] energy_fj
    } -result 12.0
    test lib-1.2 {a missing Liberty file fails} -body {
        ::countcharge::lib_cycle [file join $scratch none.lib]
    } -returnCodes error -match glob -result {countcharge: no Liberty file *none.lib}
    test lib-1.3 {a garbled Liberty fails} -body {
        ::countcharge::lib_cycle [write g.lib "library (t) \{ cell (serac_tcnt_1) \{ pin (Q) \{ direction : \n"]
    } -returnCodes error -match glob -result {libread: *}
    test lib-1.4 {a table without the stated clock slew fails} -body {
        ::countcharge::lib_cycle [write s.lib [string map {0.3294 0.3300} [read_text [tlib s0.lib]]]]
    } -returnCodes error -match glob -result {countcharge: *has no index_1 point 0.3294}
    test lib-1.5 {a second internal_power of Q related to CLK fails} -body {
        set extra "internal_power () \{ related_pin : \"CLK\"; \}"
        ::countcharge::lib_cycle [tlib two.lib 0.010 0.006 0.004 $extra]
    } -returnCodes error -result "countcharge: [file join $scratch two.lib]: Q has two internal_power groups related to CLK"
    test lib-1.6 {a Liberty figure just above 1.4 times the hand figure fails, just below passes} -body {
        # The hand figure of the CDL, one bit, no load, at 1.2 V: lib_cycle's 12 fJ against it
        # is scaled to 1.41 and 1.39 times by the three energies.
        set hand [expr {[dict get [::countcharge::hand $cdl cdl 1.20 0.0 1] total_fc] * 1.20}]
        set out {}
        foreach k {1.41 1.39} {
            set e [expr {$hand * $k / 12.0 * 1e-3}]
            set lib [tlib k$k.lib [expr {10 * $e}] [expr {6 * $e}] [expr {4 * $e}]]
            lappend out [catch {::countcharge::cycle_report $cdl $lib 1.20}]
        }
        set out
    } -result {1 0}


    # --- 6. the kit's counter (countcharge::kit_hand, kit_report) -----------------------------
    # A planted sg13g2_dfrbpq_1: one NMOS gated by each net that the calculation names (W 1 um,
    # L 0.1 um, drain and source on VSS), the net RESET_B and 1 fF of wiring on clkneg; and a
    # planted sg13g2_inv_1: one NMOS from Y to VSS gated by A (ad = as = 1 pm2) and 1 fF on A.
    variable kit_nets {clkneg clkpos Q D db net1 net2 net3 net4 net5 net6 net7 net9 net12 CLK RESET_B}
    proc kit_ff {name {nets ""}} {
        variable kit_nets
        if {$nets eq ""} { set nets $kit_nets }
        set lines [list "* planted" ".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS"]
        set i 0
        foreach net $nets {
            lappend lines "X$i VSS $net VSS VSS sg13_lv_nmos w=1u l=0.1u pre_layout=0"
            incr i
        }
        lappend lines "Cw0 clkneg__label1xt0 VSS 1f" ".ends sg13g2_dfrbpq_1"
        return [write $name [join $lines \n]]
    }
    proc kit_inv {name} {
        return [write $name [join {"* planted" ".subckt sg13g2_inv_1 Y A VDD VSS"
            "X0 Y A VSS VSS sg13_lv_nmos w=1u l=0.1u ad=1p as=1p pre_layout=0"
            "Cw0 A VSS 1f" ".ends sg13g2_inv_1"} \n]]
    }
    proc kit_log {name value} {
        return [write $name "charge_fc = 45.0\nkit_charge_fc = $value\n"]
    }
    variable ff [kit_ff kit/ff.spice]
    variable inv [kit_inv kit/inv.spice]

    test countcharge-6.1 {the kit's hand figure equals the sum worked out by net} -body {
        set gn [expr {3.9 * 8.8541878128e-12 / 2.65e-9 * 1e-6 * 0.1e-6}]
        set clock [expr {2.0 - 1.0 / 128}]
        set data [expr {1.0 - 1.0 / 256}]
        set input [expr {1.0 - 1.0 / 128}]
        # clkneg (+ 1 fF), clkpos; Q (+ A's gate and 1 fF, + 5 fF load), D (+ Y's junction),
        # ten more data nets; CLK.
        set c_clock [expr {2 * $gn + 1e-15}]
        set c_data [expr {12 * $gn + $gn + 1e-15 + 5e-15 + 0.95e-3 * 1e-12}]
        set expected [expr {1.2 * ($c_clock * $clock + $c_data * $data + $gn * $input) * 1e15}]
        set got [dict get [::countcharge::kit_hand $ff $inv] total_fc]
        expr {abs($got - $expected) < 1e-9}
    } -result 1

    test countcharge-6.2 {kit_charge_fc at 0.701 and 1.399 of the hand figure passes, at 0.699 and 1.401 fails} -body {
        set hand [dict get [::countcharge::kit_hand $ff $inv] total_fc]
        set out {}
        foreach r {0.701 0.699 1.399 1.401} {
            lappend out [catch {::countcharge::kit_report $ff $inv [kit_log kit/r$r.log [expr {$r * $hand}]]}]
        }
        set out
    } -result {0 1 0 1}

    test countcharge-6.3 {the kit's failing report names kit_charge_fc and the band} -body {
        set hand [dict get [::countcharge::kit_hand $ff $inv] total_fc]
        catch {::countcharge::kit_report $ff $inv [kit_log kit/low.log [expr {0.5 * $hand}]]} text
        lindex [split $text \n] end
    } -match glob -result {FAIL: countcharge: bench kit_charge_fc * fC over hand * fC per count is 0.500, outside \[0.7, 1.4\]}

    test countcharge-6.4 {a log without kit_charge_fc fails} -body {
        ::countcharge::kit_report $ff $inv [write kit/none.log "charge_fc = 45.0\n"]
    } -returnCodes error -match glob -result {spice: */none.log: missing measure kit_charge_fc}

    test countcharge-6.5 {a garbled kit_charge_fc fails} -body {
        ::countcharge::kit_report $ff $inv [kit_log kit/garbled.log 9.x]
    } -returnCodes error -match glob -result {spice: */garbled.log line 2: unparsed measure line: kit_charge_fc = 9.x}

    test countcharge-6.6 {a missing log fails} -body {
        ::countcharge::kit_report $ff $inv [file join $scratch kit nolog.log]
    } -returnCodes error -match glob -result {spice: no log */nolog.log}

    test countcharge-6.7 {a missing inverter netlist fails} -body {
        ::countcharge::kit_hand $ff [file join $scratch kit noinv.spice]
    } -returnCodes error -match glob -result {netcap: no netlist */noinv.spice}

    test countcharge-6.8 {a net of the flip-flop whose switching is not known fails} -body {
        ::countcharge::kit_hand [kit_ff kit/stray.spice [concat $kit_nets stray]] $inv
    } -returnCodes error -match glob -result {countcharge: */stray.spice: nets of unknown switching: stray}

    test countcharge-6.9 {a flip-flop without the net net12 fails} -body {
        ::countcharge::kit_hand [kit_ff kit/nonet12.spice [lsearch -all -inline -not $kit_nets net12]] $inv
    } -returnCodes error -match glob -result {countcharge: */nonet12.spice: no net net12}

    test countcharge-6.10 {the inverter given as the flip-flop fails: its nets are unknown there} -body {
        ::countcharge::kit_hand $inv $inv
    } -returnCodes error -match glob -result {countcharge: */inv.spice: nets of unknown switching: a, y}

    cleanupTests
}
