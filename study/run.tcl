# run.tcl: the runs of study/noise.md, one ngspice process a call, one thread (the kit's
# .spiceinit as char/spice.tcl writes it). Run from any folder; run folders under build/study/.
#
#   tclsh study/run.tcl serac NETLIST CORNER   benches/count.sp whole (study/serac_case.sp) on
#       serac_tcnt_1: NETLIST is extracted (build/extracted/serac_tcnt_1.spice), cdl
#       (cells/serac_tcnt_1/serac_tcnt_1.cdl) or the name of a lever's CDL, study/levers/NAME.cdl
#   tclsh study/run.tcl kit NETLIST CORNER     study/kitcount.sp on the kit's counter: NETLIST is
#       cdl (the kit's sg13g2_stdcell.cdl) or extracted (build/study/extracted/, written by
#       signoff extract signoff/serac.toml sg13g2_dfrbpq_1 sg13g2_inv_1 --to build/study/extracted)
#   tclsh study/run.tcl anatomy NETLIST CORNER study/anatomy.sp: the short run of the bench with
#       each supply terminal of bits 0 and 1 through its own 0 V source (cdl, or a lever's name)
# CORNER: tt (mos_tt, 1.20 V, 25 C), ss (mos_ss, 1.08 V, 125 C), ff (mos_ff, 1.32 V, -40 C).
# Prints "name = value" for each figure, and the CPU seconds of the ngspice run. Exits 1 when a
# run fails (spice::run: an ngspice error, a failed measure, a missing figure).

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char spice.tcl]

set corners {tt {mos_tt 1.20 25} ss {mos_ss 1.08 125} ff {mos_ff 1.32 -40}}
set names(serac) {count_edges count_hold peak_all_ua peak_c_ua peak_pos_ua peak_neg_ua charge_fc
    charge_neg_fc charge_c_fc short_start short_end}
set names(kit) {count_edges kit_charge_fc kit_charge_neg_fc a_start a_end a_peak_all_ua
    a_peak_pos_ua a_peak_neg_ua b_start b_end b_peak_all_ua b_peak_pos_ua b_peak_neg_ua}
set names(anatomy) {t_peak peak_neg_ua t_pos peak_pos_ua}

proc children_cpu {} {
    set f [open /proc/self/stat]
    set text [read $f]
    close $f
    set fields [regexp -all -inline {\S+} [string range $text [expr {[string last ")" $text] + 1}] end]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double([exec getconf CLK_TCK])}]
}

# A CDL netlist with every device line as a call of the kit's subcircuit model; with PROBE, each
# source or drain of serac_tcnt_1 on VDDC or VSSC goes through its own 0 V source V<device>, so
# that i(v.xK.V<device>) is that device's current from the supply.
proc cdl_copy {cdl out {probe 0}} {
    spice::cdl_netlist $cdl $out
    if {!$probe} {
        return $out
    }
    return [cdl_probe $out $out]
}

# The probes of cdl_copy on the netlist IN (CDL calls XM..., or extracted X0...), written to OUT;
# the names of the 0 V sources go to ::probes(VSSC) and ::probes(VDDC).
proc cdl_probe {in out} {
    set f [open $in]
    set lines [split [read $f] \n]
    close $f
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^x(m\S*|[0-9]+)$} [lindex $words 0]] && [llength $words] > 5} {
            set dev [string range [lindex $words 0] 1 end]
            set extra {}
            foreach i {1 3} {
                set net [lindex $words $i]
                if {[regexp -nocase {^(VDDC|VSSC)(__|$)} $net -> rail]} {
                    set tap "${net}_$dev"
                    lset words $i $tap
                    lappend extra "V$dev$i $tap $net 0"
                    lappend ::probes([string toupper $rail]) [string tolower "v$dev$i"]
                }
            }
            lappend result [join $words " "] {*}$extra
        } else {
            lappend result $line
        }
    }
    set f [open $out w]
    puts $f [join $result \n]
    close $f
    return $out
}


# The two subcircuits of the kit's counter, cut out of the kit's CDL.
proc kit_cdl {src out} {
    set f [open $src]
    set text [read $f]
    close $f
    set keep {}
    foreach c {sg13g2_dfrbpq_1 sg13g2_inv_1} {
        if {![regexp -nocase "\n(\\.SUBCKT $c .*?\n\\.ENDS)" $text -> body]} {
            error "run: $src has no .SUBCKT $c"
        }
        lappend keep $body
    }
    set f [open $out w]
    puts $f "* sg13g2_dfrbpq_1 and sg13g2_inv_1, cut out of [file tail $src]\n[join $keep \n\n]"
    close $f
    return $out
}

# .ic lines of the kit counter at the count COUNT with c0 low: bit k's slave node net5 at Q_k;
# its master node net6 at Q_k while its clock (c0, or !Q of bit k - 1) is low, else at !Q_k.
proc kit_ic {count} {
    set v {}
    set m {}
    for {set k 0} {$k < 8} {incr k} {
        set q [expr {($count >> $k) & 1}]
        set clk [expr {$k == 0 ? 0 : !(($count >> ($k - 1)) & 1)}]
        set mq [expr {$clk ? !$q : $q}]
        lappend v "v(x$k.net5)=[expr {$q ? "{vdd}" : 0}]"
        lappend m "v(x$k.net6)=[expr {$mq ? "{vdd}" : 0}]"
    }
    return ".ic [join $v { }]\n.ic [join $m { }]"
}

# The lever nockb (study/levers/nockb.cdl) has a port CKB after CLK: a copy of the bench deck
# BENCH whose bit k takes bit k-1's Q as CKB, and bit 0 the output of an inverter of c0 of two
# minimum devices on VDDC and VSSC (the former local inverter, moved out of the bits).
proc nockb_deck {bench out} {
    set f [open $bench]
    set text [read $f]
    close $f
    set n 0
    for {set k 0} {$k < 8} {incr k} {
        set ckb [expr {$k == 0 ? "c0b" : "q[expr {$k - 1}]"}]
        set old "X$k c$k clr q$k c[expr {$k + 1}] vdd vss vddc vssc serac_tcnt_1"
        set new "X$k c$k $ckb clr q$k c[expr {$k + 1}] vdd vss vddc vssc serac_tcnt_1"
        incr n [regsub -line "^[string map {. \\.} $old]\$" $text $new text]
    }
    if {$n != 8} {
        error "run: $bench: found $n of the 8 instance lines of the counter"
    }
    set inv "XMNB c0b c0 vssc vss sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1\nXMPB c0b c0 vddc vdd sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1"
    if {![regsub -line {^(CQ7 q7 0 5f)$} $text "\\1\n$inv" text]} {
        error "run: $bench: no line CQ7"
    }
    set f [open $out w]
    puts -nonewline $f $text
    close $f
    return $out
}

# The lever "shorter clock wiring", estimated on the extracted netlist: a copy of EXTRACTED with
# the value of every extracted capacitor (Cw...) on a piece of ckb multiplied by FACTOR.
proc scale_ckb {extracted out factor} {
    if {![file readable $extracted]} {
        error "run: no extracted netlist $extracted"
    }
    set f [open $extracted]
    set lines [split [read $f] \n]
    close $f
    set n 0
    set result {}
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {[string match -nocase cw* [lindex $w 0]] && [llength $w] == 4 &&
            ([regexp {^ckb(__|$)} [lindex $w 1]] || [regexp {^ckb(__|$)} [lindex $w 2]])} {
            lset w 3 [expr {[lindex $w 3] * $factor}]
            set line [join $w " "]
            incr n
        }
        lappend result $line
    }
    if {$n == 0} {
        error "run: $extracted: no capacitor on ckb"
    }
    set f [open $out w]
    puts $f [join $result \n]
    close $f
    return $n
}

# The length of the devices of an extracted netlist PATH that MATCH (a lambda of the line's words)
# picks, set to L (um) in place; there must be N of them, each at l=0.13u. WHAT names them in errors.
proc set_devices_l {path l match n what} {
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set found 0
    set result {}
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^x[0-9]+$} [lindex $w 0]] && [apply $match $w]} {
            if {![regsub {(^|\s)l=0\.13u(\s|$)} $line "\\1l=${l}u\\2" line]} {
                error "run: $path: a device of $what has no l=0.13u: $line"
            }
            incr found
        }
        lappend result $line
    }
    if {$found != $n} {
        error "run: $path: found $found devices of $what, not $n"
    }
    set f [open $path w]
    puts $f [join $result \n]
    close $f
}

# The clock inverter of an extracted netlist PATH (the two devices with the gate on CLK and a
# diffusion on ckb) at the length L (um), in place.
proc set_ckinv_l {path l} {
    set_devices_l $path $l {{w} {expr {[regexp {^CLK(__|$)} [lindex $w 2]] &&
        ([regexp {^ckb(__|$)} [lindex $w 1]] || [regexp {^ckb(__|$)} [lindex $w 3]])}}} 2 \
        "the clock inverter"
}

# The NMOS of the slave input stack of an extracted netlist PATH (MN7 and MN8: the two devices
# on the net n7) at the length L (um), in place.
proc set_slave_l {path l} {
    set_devices_l $path $l {{w} {expr {[lindex $w 5] eq "sg13_lv_nmos" &&
        ([lindex $w 1] eq "n7" || [lindex $w 3] eq "n7")}}} 2 "the slave input stack's NMOS on n7"
}

# DIGITS / 100 as a number, read as a decimal integer: "050" is 0.5 (expr alone reads 050 as octal).
proc hundredths {digits} {
    if {![regexp {^[0-9]+$} $digits]} {
        error "run: '$digits' is not a number of hundredths"
    }
    return [expr {[scan $digits %d] / 100.0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv mode netlist corner
    if {[llength $argv] != 3 || $mode ni {serac kit anatomy} || ![dict exists $corners $corner]} {
        puts stderr "usage: tclsh study/run.tcl serac|kit|anatomy NETLIST tt|ss|ff"
        exit 1
    }
    lassign [dict get $corners $corner] section vdd temp
    set rundir [file join $root build study $mode $netlist $corner]
    file delete -force $rundir
    file mkdir $rundir
    set cpu0 [children_cpu]
    if {[catch {
        if {$mode eq "kit"} {
            set net [file join $rundir kitcells.spice]
            if {$netlist eq "cdl"} {
                set src [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
                kit_cdl $src [file join $rundir kitcells.cdl]
                cdl_copy [file join $rundir kitcells.cdl] $net
            } elseif {$netlist eq "extracted"} {
                set f [open $net w]
                foreach c {sg13g2_dfrbpq_1 sg13g2_inv_1} {
                    set p [file join $root build study extracted $c.spice]
                    if {![file readable $p]} {
                        error "run: no extracted netlist $p"
                    }
                    set g [open $p]
                    puts $f [read $g]
                    close $g
                }
                close $f
            } else {
                error "run: the kit's netlist is cdl or extracted, not '$netlist'"
            }
            # Run a: from 247 (run 1 and the window 255 to 16); run b: from 55 (the window 63 to 80).
            set measures {}
            foreach {p start long} {a 247 1 b 55 0} {
                set map [dict create NETLIST [file tail $net] SECTION $section VDD $vdd TEMP $temp \
                    START $start LONG $long P $p IC [kit_ic $start]]
                set deck [spice::fill [file join $root study kitcount.sp] $map [file join $rundir kitcount_$p.sp]]
                set want [lsearch -all -inline -glob $names(kit) ${p}_*]
                if {$long} {
                    lappend want count_edges kit_charge_fc kit_charge_neg_fc
                }
                set measures [dict merge $measures [spice::run $deck $rundir $want]]
            }
        } else {
            set out [file join $rundir serac_tcnt_1.spice]
            set probe [expr {$mode eq "anatomy"}]
            if {$netlist eq "extracted"} {
                if {$probe} {
                    cdl_probe [file join $root build extracted serac_tcnt_1.spice] $out
                } else {
                    file copy -force [file join $root build extracted serac_tcnt_1.spice] $out
                }
            } elseif {[regexp {^extracted(?:_ckb([0-9]+))?(?:_l([0-9]+))?(?:_s([0-9]+))?$} $netlist -> pct lnm snm]} {
                # extracted_ckbNN: ckb's extracted capacitors at NN %; _lNNN: the clock inverter's L at
                # NNN/100 um (0.13 um in the layout); _sNNN: the slave input stack's NMOS MN7 and
                # MN8 at NNN/100 um; any of them, in this order.
                file copy -force [file join $root build extracted serac_tcnt_1.spice] $out
                if {$pct ne ""} {
                    scale_ckb $out $out [hundredths $pct]
                }
                if {$lnm ne ""} {
                    set_ckinv_l $out [hundredths $lnm]
                }
                if {$snm ne ""} {
                    set_slave_l $out [hundredths $snm]
                }
                if {$probe} {
                    cdl_probe $out $out
                }
            } elseif {$netlist eq "cdl"} {
                cdl_copy [file join $root cells serac_tcnt_1 serac_tcnt_1.cdl] $out $probe
            } else {
                cdl_copy [file join $root study levers $netlist.cdl] $out $probe
            }
            if {$mode eq "serac"} {
                set template [file join $root study serac_case.sp]
                set bench [file join $root benches count.sp]
                if {$netlist eq "nockb"} {
                    set bench [nockb_deck $bench [file join $rundir count_nockb.sp]]
                }
                set map [dict create NETLIST serac_tcnt_1.spice SECTION $section VDD $vdd TEMP $temp \
                    DECK $bench]
            } else {
                set template [file join $root study anatomy.sp]
                set map [dict create NETLIST serac_tcnt_1.spice SECTION $section VDD $vdd TEMP $temp \
                    NDEV [lsort -dictionary $::probes(VSSC)] PDEV [lsort -dictionary $::probes(VDDC)]]
            }
        }
        if {$mode ne "kit"} {
            set deck [spice::fill $template $map [file join $rundir [file tail $template]]]
            set measures [spice::run $deck $rundir $names($mode)]
        }
    } message]} {
        puts "run: $mode $netlist $corner FAILED: $message"
        exit 1
    }
    set cpu [expr {[children_cpu] - $cpu0}]
    puts "run: $mode $netlist $corner, [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1], [lindex [split [exec cat /proc/loadavg]] 0] load"
    foreach name $names($mode) {
        puts "$name = [spice::value $measures $name]"
    }
    puts [format "cpu_s = %.1f" $cpu]
}
