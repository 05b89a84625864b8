# study.test: tcltest cases of the study's own scripts (study/run.tcl, study/nodecharge.tcl).
#   tclsh tests/unit/study.test   (or sourced by tests/unit/all.tcl, in make unit; the case on the
#                                 extracted netlist needs build/extracted/serac_tcnt_1.spice of
#                                 make views extracted, and fails without it)
package require tcltest
namespace import ::tcltest::*
# study/run.tcl is a script with global state (root, corners, names, probes); tests/unit/all.tcl
# sources every test file at global level, so the globals this file makes are removed at its end.
set ::study_test_globals [info globals]

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set here [file join $root study]
source [file join $here run.tcl]
source [file join $here nodecharge.tcl]
set cdl [file join $root cells serac_tcnt_1 serac_tcnt_1.cdl]
set extracted [file join $root build extracted serac_tcnt_1.spice]
set tmp [makeDirectory study_test]

proc write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}
proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# kit_ic: the count 247 with c0 low: bit 3 is 0, bit 4's clock (!Q3) high, so only x4.net6 is
# opposite to its Q; the count 55 (0011 0111): bits 4 and 7 have their clocks high.
test kit_ic-247 {the .ic of the count 247} -body {
    kit_ic 247
} -result ".ic v(x0.net5)={vdd} v(x1.net5)={vdd} v(x2.net5)={vdd} v(x3.net5)=0 v(x4.net5)={vdd} v(x5.net5)={vdd} v(x6.net5)={vdd} v(x7.net5)={vdd}\n.ic v(x0.net6)={vdd} v(x1.net6)={vdd} v(x2.net6)={vdd} v(x3.net6)=0 v(x4.net6)=0 v(x5.net6)={vdd} v(x6.net6)={vdd} v(x7.net6)={vdd}"
test kit_ic-55 {the master nodes of the count 55} -body {
    lindex [split [kit_ic 55] \n] 1
} -result ".ic v(x0.net6)={vdd} v(x1.net6)={vdd} v(x2.net6)={vdd} v(x3.net6)=0 v(x4.net6)=0 v(x5.net6)={vdd} v(x6.net6)=0 v(x7.net6)={vdd}"

# cdl_probe: each VDDC or VSSC terminal of a device through its own 0 V source.
test probe-1 {a source on VSSC and a drain on VDDC each get a probe} -body {
    set in [write [file join $tmp p.spice] ".subckt c A Y VDDC VSSC VDD VSS\nXMN1 Y A VSSC VSS sg13_lv_nmos w=1u l=1u\nX2 VDDC A Y VDD sg13_lv_pmos w=1u l=1u\n.ends\n"]
    array unset ::probes
    cdl_probe $in [file join $tmp p2.spice]
    list [slurp [file join $tmp p2.spice]] $::probes(VSSC) $::probes(VDDC)
} -result [list ".subckt c A Y VDDC VSSC VDD VSS\nXMN1 Y A VSSC_MN1 VSS sg13_lv_nmos w=1u l=1u\nVMN13 VSSC_MN1 VSSC 0\nX2 VDDC_2 A Y VDD sg13_lv_pmos w=1u l=1u\nV21 VDDC_2 VDDC 0\n.ends\n\n" vmn13 v21]

# scale_ckb: ckb's capacitors only, by the factor; none on ckb fails; no file fails.
test scale_ckb-1 {only capacitors on ckb change} -body {
    set in [write [file join $tmp s.spice] "Cw0 ckb__a_1 m 1e-15\nCw1 m Q 2e-15\nCw2 CLK ckb 4e-15\n"]
    list [scale_ckb $in [file join $tmp s2.spice] 0.25] [slurp [file join $tmp s2.spice]]
} -result [list 2 "Cw0 ckb__a_1 m 2.5e-16\nCw1 m Q 2e-15\nCw2 CLK ckb 1e-15\n\n"]
test scale_ckb-none {a netlist with no capacitor on ckb fails} -body {
    scale_ckb [write [file join $tmp n.spice] "Cw1 m ckbx 2e-15\n"] [file join $tmp n2.spice] 0.5
} -returnCodes error -match glob -result {*no capacitor on ckb}
test scale_ckb-missing {a missing netlist fails} -body {
    scale_ckb [file join $tmp nofile.spice] [file join $tmp n3.spice] 0.5
} -returnCodes error -match glob -result {*no extracted netlist*}

# set_ckinv_l: exactly the two devices with the gate on CLK and a diffusion on ckb.
test ckinv_l-1 {both devices of the clock inverter, nothing else} -body {
    set p [write [file join $tmp l.spice] "X2 VSSC CLK__x ckb__a VSS sg13_lv_nmos w=0.15u l=0.13u\nX10 VDDC CLK ckb VDD sg13_lv_pmos w=0.15u l=0.13u\nX12 n7 CLK Q VSS sg13_lv_nmos w=0.15u l=0.13u\n"]
    set_ckinv_l $p 0.5
    slurp $p
} -result "X2 VSSC CLK__x ckb__a VSS sg13_lv_nmos w=0.15u l=0.5u\nX10 VDDC CLK ckb VDD sg13_lv_pmos w=0.15u l=0.5u\nX12 n7 CLK Q VSS sg13_lv_nmos w=0.15u l=0.13u\n\n"
test ckinv_l-one {one device of the clock inverter fails} -body {
    set_ckinv_l [write [file join $tmp l1.spice] "X2 VSSC CLK ckb VSS sg13_lv_nmos w=0.15u l=0.13u\n"] 0.5
} -returnCodes error -match glob -result {*found 1 devices of the clock inverter, not 2}
test ckinv_l-garbled {a device of the clock inverter without l=0.13u fails} -body {
    set_ckinv_l [write [file join $tmp l2.spice] "X2 VSSC CLK ckb VSS sg13_lv_nmos w=0.15u l=0.2u\nX3 VDDC CLK ckb VDD sg13_lv_pmos w=0.15u l=0.13u\n"] 0.5
} -returnCodes error -match glob -result {*has no l=0.13u*}

# nockb_deck: all eight instance lines of the bench, or it fails.
test nockb-1 {the bench's eight bits take CKB from the bit before} -body {
    set out [nockb_deck [file join $root benches count.sp] [file join $tmp nockb.sp]]
    set t [slurp $out]
    list [regexp -line {^X3 c3 q2 clr q3 c4 vdd vss vddc vssc serac_tcnt_1$} $t] \
        [regexp -line {^X0 c0 c0b clr q0 c1 } $t] [regexp -line {^XMNB c0b c0 vssc vss } $t]
} -result {1 1 1}
test nockb-seven {a deck with seven bits fails} -body {
    set t [slurp [file join $root benches count.sp]]
    regsub -line {^X7 .*$} $t {} t
    nockb_deck [write [file join $tmp seven.sp] $t] [file join $tmp seven2.sp]
} -returnCodes error -match glob -result {*found 7 of the 8 instance lines*}

# hundredths: the lever names' digits are decimal ("050" was once read as octal, 0.40).
test hundredths-050 {050 is 0.5, 026 is 0.26, 25 is 0.25} -body {
    list [hundredths 050] [hundredths 026] [hundredths 25] [hundredths 0]
} -result {0.5 0.26 0.25 0.0}
test hundredths-garbled {a name part that is not digits fails} -body {
    hundredths 0x5
} -returnCodes error -match glob -result {*not a number of hundredths}

# set_slave_l: the two NMOS on n7, or it fails.
test slave_l-1 {MN7 and MN8 only} -body {
    set p [write [file join $tmp sl.spice] "X12 n7 CLK Q VSS sg13_lv_nmos w=0.15u l=0.13u\nX25 VSSC m n7 VSS sg13_lv_nmos w=0.15u l=0.13u\nX7 VDDC m p7 VDD sg13_lv_pmos w=0.15u l=0.13u\n"]
    set_slave_l $p 0.26
    slurp $p
} -result "X12 n7 CLK Q VSS sg13_lv_nmos w=0.15u l=0.26u\nX25 VSSC m n7 VSS sg13_lv_nmos w=0.15u l=0.26u\nX7 VDDC m p7 VDD sg13_lv_pmos w=0.15u l=0.13u\n\n"
test slave_l-three {three NMOS on n7 fail} -body {
    set_slave_l [write [file join $tmp sl3.spice] "X1 n7 a b VSS sg13_lv_nmos w=0.15u l=0.13u\nX2 n7 c d VSS sg13_lv_nmos w=0.15u l=0.13u\nX3 e f n7 VSS sg13_lv_nmos w=0.15u l=0.13u\n"] 0.26
} -returnCodes error -match glob -result {*found 3 devices of the slave input stack's NMOS on n7, not 2}

# nodecharge::table: the figures of docs/characterisation.md (ckb 13.6 of 43.9 fC by hand), the
# CDL's total, and the failures of countcharge on a missing or garbled netlist.
test nodecharge-1 {ckb and the totals, CDL against extracted} -body {
    set rows [nodecharge::table $cdl $extracted 1.20]
    set ckb [lsearch -inline -index 0 $rows ckb]
    list [lindex $ckb 4] [lindex $ckb 8] [lrange [lindex $rows end] 7 8]
} -result {4.2207 13.5991 {16.060 43.885}}
test nodecharge-missing {a missing netlist fails} -body {
    nodecharge::table [file join $tmp nofile.cdl] $cdl 1.20
} -returnCodes error -match glob -result *
test nodecharge-garbled {an unparsed device parameter fails} -body {
    set t [slurp $cdl]
    regsub {w=150.00n} $t {w=abc} t
    nodecharge::table [write [file join $tmp bad.cdl] $t] $cdl 1.20
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
foreach ::study_test_g [info globals] {
    if {$::study_test_g ni $::study_test_globals && $::study_test_g ne "study_test_globals"} {
        unset -nocomplain ::$::study_test_g
    }
}
unset -nocomplain ::study_test_g ::study_test_globals
