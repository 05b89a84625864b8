# netcap.test: tcltest cases for scripts/netcap.tcl (design finding O5).
#   tclsh tests/unit/netcap.test      (or sourced by tests/unit/all.tcl)
# Cases 1.x compare the two built extractions of each cell, build/pex/CELL.spice (make pex) and
# build/extracted/CELL.spice (signoff extract); a missing file fails the case. The other cases
# read netlists planted under build/unit/netcap/.

package require tcltest
namespace import ::tcltest::*

namespace eval ::netcap_test {
    namespace import ::tcltest::*
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable scratch [file join $root build unit netcap]
    source [file join $root scripts netcap.tcl]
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

    # Only the row names of a table, and each value in fF to 5 decimals.
    proc fF {table} {
        set out {}
        foreach row $table {
            lassign $row name cp ce diff
            lappend out $name [format %.5f [expr {$cp * 1e15}]] [format %.5f [expr {$ce * 1e15}]]
        }
        return $out
    }

    # --- 1. the three built cells: pex against extracted, 5% per net ------------------------
    foreach {n cell} {1 serac_stinv_r0p25_1 2 serac_stinv_r1_1 3 serac_stinv_r4_1} {
        test netcap-1.$n "$cell: build/pex within 5% of build/extracted on every net" -body {
            set table [netcap::compare [file join $root build pex $cell.spice] \
                [file join $root build extracted $cell.spice]]
            lmap row $table {lindex $row 0}
        } -result {A VDD VSS Y vx vy}
    }

    # --- 2. planted: 4.9% and 5.1%, pex above and below --------------------------------------
    # Y is the net under test: 1 fF in the extracted file, 1 fF +- d in the pex file. VSS carries
    # 10 fF more on both sides, so it stays within 0.5% and only Y can miss.
    proc pair {name y} {
        set pex [write $name.pex.spice "* planted\n.subckt c A Y VDD VSS\nC0 Y.t1 VSS.n0 ${y}f \$ **FLOATING\nC1 VDD VSS 10f\nC2 A.t0 VDD.t2 0.5f\n.ends\n"]
        set ext [write $name.ext.spice "* planted\n.subckt c A Y VDD VSS\nCw0 Y__label3xt1 VSS 1e-15\nCw1 VDD__label4xn1 VSS__label5xt0 1.0e-14\nCw2 A VDD 5e-16\n.ends c\n"]
        return [list $pex $ext]
    }

    test netcap-2.1 {pex 4.9% above extracted passes} -body {
        set t [netcap::compare {*}[pair above049 1.049]]
        format %.2f [lindex [lsearch -index 0 -inline $t Y] 3]
    } -result 4.90

    test netcap-2.2 {pex 4.9% below extracted passes} -body {
        set t [netcap::compare {*}[pair below049 0.951]]
        format %.2f [lindex [lsearch -index 0 -inline $t Y] 3]
    } -result -4.90

    test netcap-2.3 {pex 5.1% above extracted fails, naming the net with both values} -body {
        netcap::compare {*}[pair above051 1.051]
    } -returnCodes error -match glob \
        -result "netcap: 1 of 4 nets off by more than 5.00% (pex *above051.pex.spice, extracted *above051.ext.spice):\n  Y: pex 1.051 fF, extracted 1 fF, difference +5.10%"

    test netcap-2.4 {pex 5.1% below extracted fails, naming the net with both values} -body {
        netcap::compare {*}[pair below051 0.949]
    } -returnCodes error -match glob \
        -result "netcap: 1 of 4 nets off by more than 5.00% (*):\n  Y: pex 0.949 fF, extracted 1 fF, difference -5.10%"

    test netcap-2.5 {every miss is listed, not only the first} -body {
        set pex [write many.pex.spice ".subckt c A Y\nC0 A Y 1f\nC1 A 0 2f\nC2 Y 0 3f\n.ends\n"]
        set ext [write many.ext.spice ".subckt c A Y\nC0 A Y 1f\nC1 A 0 1f\nC2 Y 0 1f\n.ends\n"]
        netcap::compare $pex $ext
    } -returnCodes error -match glob \
        -result "netcap: 3 of 3 nets off by more than 5.00% (*):\n  0: pex 5 fF, extracted 2 fF, difference +150.00%\n  A: pex 3 fF, extracted 2 fF, difference +50.00%\n  Y: pex 4 fF, extracted 2 fF, difference +100.00%"

    test netcap-2.6 {a limit of 0.10 passes a 5.1% net} -body {
        llength [netcap::compare {*}[pair limit10 1.051] 0.10]
    } -result 4

    test netcap-2.7 {a garbled limit fails} -body {
        netcap::compare {*}[pair limitbad 1.0] 5%
    } -returnCodes error -result "netcap: the limit is not a fraction of zero or more: '5%'"

    test netcap-2.8 {a limit of nan fails} -body {
        netcap::compare {*}[pair limitnan 1.0] nan
    } -returnCodes error -result "netcap: the limit is not a fraction of zero or more: 'nan'"

    test netcap-2.9 {an extracted total of 0 F with a pex total above it fails} -body {
        set pex [write zero.pex.spice ".subckt c A Y\nC0 A Y 1f\nC1 A B 0.1f\n.ends\n"]
        set ext [write zero.ext.spice ".subckt c A Y\nC0 A Y 1f\nC1 A B 0\n.ends\n"]
        netcap::compare $pex $ext
    } -returnCodes error -match glob -result "netcap: 2 of 3 nets off *\n  A: *\n  B: pex 0.1 fF, extracted 0 fF, difference over 0 F"

    test netcap-2.10 {totals of 0 F in both files pass} -body {
        set pex [write zero2.pex.spice ".subckt c A Y\nC0 A Y 1f\nC1 vy vx 0\n.ends\n"]
        set ext [write zero2.ext.spice ".subckt c A Y\nC0 A Y 1f\nC1 vx vy 0\n.ends\n"]
        lmap row [netcap::compare $pex $ext] {lrange $row 0 0}
    } -result {A Y vx vy}

    # --- 3. a net in one file only, missing and garbled input --------------------------------
    test netcap-3.1 {a net in the pex file only fails} -body {
        set pex [write onlyp.pex.spice ".subckt c A Y\nC0 A Y 1f\nC1 Y.t0 vz.n1 0.2f\nC2 A.t0 vz 0.2f\n.ends\n"]
        set ext [write onlyp.ext.spice ".subckt c A Y\nC0 A Y 1.2f\n.ends\n"]
        netcap::compare $pex $ext
    } -returnCodes error -match glob -result "netcap: 1 of 3 nets off *:\n  vz: in *onlyp.pex.spice only (0.4 fF), not in *onlyp.ext.spice"

    test netcap-3.2 {a net in the extracted file only fails} -body {
        set pex [write onlye.pex.spice ".subckt c A Y\nC0 A Y 1.2f\n.ends\n"]
        set ext [write onlye.ext.spice ".subckt c A Y\nC0 A Y 1f\nC1 Y__label3xt1 vz__label0xn2 0.2f\nC2 A__label2xt0 vz 0.2f\n.ends\n"]
        netcap::compare $pex $ext
    } -returnCodes error -match glob -result "netcap: 1 of 3 nets off *:\n  vz: in *onlye.ext.spice only (0.4 fF), not in *onlye.pex.spice"

    test netcap-3.3 {a missing pex file fails and names it} -body {
        netcap::compare [file join $scratch absent.spice] [lindex [pair present 1.0] 1]
    } -returnCodes error -match glob -result "netcap: no netlist *absent.spice"

    test netcap-3.4 {a missing extracted file fails and names it} -body {
        netcap::compare [lindex [pair present2 1.0] 0] [file join $scratch absent2.spice]
    } -returnCodes error -match glob -result "netcap: no netlist *absent2.spice"

    test netcap-3.5 {a garbled value fails as an unparsed line} -body {
        netcap::totals [write garbled.spice ".subckt c A Y\nC0 A Y 1f\nC1 A Y 0.1x3f\n.ends\n"]
    } -returnCodes error -match glob -result "netcap: *garbled.spice line 3: unparsed capacitor line: C1 A Y 0.1x3f"

    test netcap-3.6 {a capacitor line without its value fails} -body {
        netcap::totals [write novalue.spice ".subckt c A Y\nC0 A Y\n.ends\n"]
    } -returnCodes error -match glob -result "netcap: *novalue.spice line 2: unparsed capacitor line: C0 A Y"

    test netcap-3.7 {a capacitor line with a parameter after the value fails} -body {
        netcap::totals [write param.spice ".subckt c A Y\nC0 A Y 1f m=2\n.ends\n"]
    } -returnCodes error -match glob -result "netcap: *param.spice line 2: unparsed capacitor line: C0 A Y 1f m=2"

    test netcap-3.8 {a unit after the suffix fails} -body {
        netcap::totals [write unit.spice ".subckt c A Y\nC0 A Y 1.2pF\n.ends\n"]
    } -returnCodes error -match glob -result "netcap: *unit.spice line 2: unparsed capacitor line: C0 A Y 1.2pF"

    test netcap-3.9 {a negative value fails} -body {
        netcap::totals [write negative.spice ".subckt c A Y\nC0 A Y -0.02528f\n.ends\n"]
    } -returnCodes error -match glob -result "netcap: *negative.spice line 2: negative capacitance: C0 A Y -0.02528f"

    test netcap-3.10 {a file with no .subckt fails} -body {
        netcap::totals [write nosubckt.spice "* flat\nC0 A Y 1f\n.end\n"]
    } -returnCodes error -match glob -result "netcap: *nosubckt.spice line 2: a capacitor outside .subckt: C0 A Y 1f"

    test netcap-3.11 {a file with no .subckt and no capacitor fails} -body {
        netcap::totals [write empty.spice "* nothing\n.end\n"]
    } -returnCodes error -match glob -result "netcap: *empty.spice holds no .subckt"

    test netcap-3.12 {a file with no capacitor fails} -body {
        netcap::totals [write nocap.spice ".subckt c A Y\nR0 A Y 10\n.ends\n"]
    } -returnCodes error -match glob -result "netcap: *nocap.spice holds no capacitor"

    test netcap-3.13 {a second .subckt fails: the netlist is not flat} -body {
        netcap::totals [write two.spice ".subckt c A Y\nC0 A Y 1f\n.ends\n.subckt d A Y\nC0 A Y 1f\n.ends\n"]
    } -returnCodes error -match glob -result "netcap: *two.spice line 4: a second .subckt; a flat netlist holds one"

    test netcap-3.14 {a capacitor after .ends fails} -body {
        netcap::totals [write after.spice ".subckt c A Y\nC0 A Y 1f\n.ends\nC1 A Y 1f\n"]
    } -returnCodes error -match glob -result "netcap: *after.spice line 4: a capacitor outside .subckt: C1 A Y 1f"

    test netcap-3.15 {a garbled C line in a built-style file fails the comparison} -body {
        set pex [write garbled2.pex.spice ".subckt c A Y\nC0 A Y.t1 0.30924f\nC1 A VSS 0.31679\$ **FLOATING\n.ends\n"]
        netcap::compare $pex [lindex [pair present3 1.0] 1]
    } -returnCodes error -match glob -result "netcap: *garbled2.pex.spice line 3: unparsed capacitor line: C1 A VSS 0.31679\$ \*\*FLOATING"

    # --- 4. values, node names and the reading rules ----------------------------------------
    test netcap-4.1 {SPICE suffixes and exponents} -body {
        lmap v {0.13539f 5.909e-17 1.2p 0 1.5F 2MEG 3Meg 4m 1mil 2u 3n 1e-15 .5f +1f 7} {
            format %.6g [netcap::value $v]
        }
    } -result {1.3539e-16 5.909e-17 1.2e-12 0 1.5e-15 2e+06 3e+06 0.004 2.54e-05 2e-06 3e-09 1e-15 5e-16 1e-15 7}

    test netcap-4.2 {a value that is not a SPICE number fails} -body {
        netcap::value 1.2.3f
    } -returnCodes error -result "netcap: not a SPICE number: '1.2.3f'"

    test netcap-4.3 {node names map to nets} -body {
        lmap n {Y__label3xt1 VDD__label4xn1 vx__label0xt0 Y.t1 vy.n2 A.t0 VSS Y a_12_n4# x.y net__labelx} {
            netcap::net $n
        }
    } -result {Y VDD vx Y vy A VSS Y a_12_n4# x.y net__labelx}

    test netcap-4.4 {each capacitor adds its value to both nets} -body {
        fF [lsort -index 0 [lmap {k v} [netcap::totals [write both.spice \
            ".subckt c A Y VSS\nC0 A Y.t1 1f\nC1 Y.n0 VSS 2f\nC2 A__label2xt0 VSS 0.5f\n.ends\n"]] {
            list $k $v $v 0
        }]]
    } -result {A 1.50000 1.50000 VSS 2.50000 2.50000 Y 3.00000 3.00000}

    test netcap-4.5 {a capacitor with both ends on one net adds nothing and is kept apart} -body {
        set d [netcap::parse [write self.spice ".subckt c A Y\nC0 A Y 1f\nC1 Y.t1 Y.n0 0.3f\nC2 Y Y__label3xt0 0.2f\n.ends\n"]]
        list [dict get $d nets] [format %.2g [dict get $d self Y]] [dict get $d capacitors]
    } -result {{A 1e-15 Y 1e-15} 5e-16 3}

    test netcap-4.6 {comments, continuation lines and lower-case c lines} -body {
        fF [lmap {k v} [netcap::totals [write cont.spice \
            "* C9 A Y 9f is a comment\n.SUBCKT c A Y\nc0 A Y\n+ 2f \$ **FLOATING\nC1 A VSS 1f \$ C2 A Y 5f\n.ENDS\n"]] {
            list $k $v $v 0
        }]
    } -result {A 3.00000 3.00000 Y 2.00000 2.00000 VSS 1.00000 1.00000}

    test netcap-4.7 {a net whose name differs only in case is another net} -body {
        set pex [write case.pex.spice ".subckt c A Y\nC0 A Y 1f\n.ends\n"]
        set ext [write case.ext.spice ".subckt c A Y\nC0 A y 1f\n.ends\n"]
        netcap::compare $pex $ext
    } -returnCodes error -match glob -result "netcap: 2 of 3 nets off *:\n  Y: in *case.pex.spice only (1 fF)*\n  y: in *case.ext.spice only (1 fF)*"

    test netcap-4.8 {the script form exits 1 on a miss and prints the table} -body {
        lassign [pair script 1.2] pex ext
        list [catch {exec [info nameofexecutable] [file join $root scripts netcap.tcl] $pex $ext} out] \
            [regexp {Y +1\.20000 +1\.00000 +\+20\.00} $out] [regexp {misses over the limit} $out]
    } -result {1 1 1}

    test netcap-4.9 {the script form exits 0 on a pass} -body {
        lassign [pair script2 1.0] pex ext
        catch {exec [info nameofexecutable] [file join $root scripts netcap.tcl] $pex $ext}
    } -result 0

    cleanupTests
}
