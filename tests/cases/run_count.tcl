# run_count.tcl: the counting bench (benches/count.sp) on serac_tcnt_1 and, in the same deck, the
# kit's counter (sg13g2_dfrbpq_1 + sg13g2_inv_1), per corner, outside signoff.
#
#   tclsh tests/cases/run_count.tcl ?-netlist extracted|cdl? ?-full? ?CORNER ...?   (from any folder)
#
# -netlist extracted (the default): build/extracted/serac_tcnt_1.spice, the netlist that
#   `signoff extract` writes; a missing file fails the case.
# -netlist cdl: cells/serac_tcnt_1/serac_tcnt_1.cdl, each device line written as a call of the
#   kit's subcircuit model (spice::cdl_netlist in char/spice.tcl).
# The kit's cells for its counter: with -netlist extracted, build/kit/sg13g2_dfrbpq_1.spice and
#   build/kit/sg13g2_inv_1.spice as `signoff extract` writes them (make build/kit/sg13g2_inv_1.spice
#   build/kit/sg13g2_dfrbpq_1.spice); with -netlist cdl, the kit's own ngspice netlist of its cells,
#   $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice. A missing file fails.
# CORNER: tt (mos_tt, 1.20 V, 25 C), ss (mos_ss, 1.08 V, 125 C), ff (mos_ff, 1.32 V, -40 C), as
#   the kit's Liberty corners; default ff. Corners run one after another, one ngspice process at a
#   time; start one process per corner to run them side by side.
#
# -full: the one-off cases of the bench's short run (design review, finding U4; not part of
#   make test): after the bench, the same folder runs tests/cases/count_full.sp, the bench's
#   circuit in one transient of 0 to 1478 ns at a 10 ps maximum step, and tests/cases/countfull.tcl
#   checks (a) that the full run's peaks lie in the short run's window and that the short run
#   reads them, and (b) that the full run's charge per count is within 1% of the bench's, which
#   comes from its run at 100 ps; for SERAC's counter its four peaks and three charges, for the
#   kit's its peak_all and peak_neg (kall, kneg) and both charges (its peak from VDD alone, kpos,
#   is listed in the full run's table, not checked: the deck does not print it). Whoever changes serac_tcnt_1 runs these again at tt and ss
#   (make case-count-full).
# Each run fills tests/cases/count_case.sp (models, temperature, vdd, the netlist, and the bench
# deck included whole) in build/cases/count/<netlist>/<corner>/ and runs it through spice::run,
# which scans the log for ngspice errors and failed measures. Prints one table row per corner
# (and with -full the tables of its checks) and writes the report to result.txt in each run folder. CPU seconds are ngspice's user + sys time, read
# from this process's children's times in /proc/self/stat.
# Exits 1 if any run fails, if count_edges, count_hold, kit_count_edges or kit_count_hold is not 40
# (design review, finding T4), if the short run does not count from short_count through its
# short_edges edges (either counter), or if a check of -full fails.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root char spice.tcl]
source [file join $root tests cases table.tcl]
source [file join $root tests cases countfull.tcl]

set cell serac_tcnt_1
set ports {CLK CLR Q Q_N VDD VSS VDDC VSSC}
set corners {
    tt {mos_tt 1.20 25}
    ss {mos_ss 1.08 125}
    ff {mos_ff 1.32 -40}
}
set names {count_edges count_hold peak_all_ua peak_c_ua peak_pos_ua peak_neg_ua charge_fc
    charge_neg_fc charge_c_fc short_count short_edges short_start short_end
    kit_count_edges kit_count_hold kit_charge_fc kit_charge_neg_fc kit_peak_all_ua kit_peak_neg_ua
    kit_short_start kit_short_end peak_ratio charge_ratio}
set full_names {m_full_peak_all m_full_peak_c m_full_peak_pos m_full_peak_neg full_charge_fc
    full_charge_neg_fc full_charge_c_fc m_full_peak_kall m_full_peak_kpos m_full_peak_kneg
    full_kit_charge_fc full_kit_charge_neg_fc}
# The kit's cells and their ports as benches/count.sp connects them.
set kit_ports {sg13g2_dfrbpq_1 {Q CLK D RESET_B VDD VSS} sg13g2_inv_1 {Y A VDD VSS}}
# The kit counter's peaks checked by -full (countfull figures kall, kneg), with the bench's names.
set kit_checked {kall kit_peak_all_ua kneg kit_peak_neg_ua}
set expected 40

proc usage {message} {
    puts stderr "run_count: $message"
    puts stderr "usage: tclsh tests/cases/run_count.tcl ?-netlist extracted|cdl? ?-full? ?CORNER ...?"
    exit 1
}

set netlist extracted
set full 0
set wanted {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set arg [lindex $argv $i]
    if {$arg eq "-netlist"} {
        incr i
        if {$i >= [llength $argv]} {
            usage "-netlist needs a value"
        }
        set netlist [lindex $argv $i]
        if {$netlist ni {extracted cdl}} {
            usage "unknown netlist '$netlist'; known: extracted cdl"
        }
    } elseif {$arg eq "-full"} {
        set full 1
    } elseif {[dict exists $corners $arg]} {
        lappend wanted $arg
    } else {
        usage "unknown corner '$arg'; known: [dict keys $corners]"
    }
}
if {![llength $wanted]} {
    set wanted ff
}

# User + sys seconds of this process's waited-for children, from /proc/self/stat.
set clk_tck [exec getconf CLK_TCK]
proc children_cpu {} {
    global clk_tck
    set f [open /proc/self/stat]
    set text [read $f]
    close $f
    set fields [regexp -all -inline {\S+} [string range $text [expr {[string last ")" $text] + 1}] end]]
    # After the command name: state is field 3 of proc(5); cutime and cstime are fields 16 and 17.
    set ticks [expr {[lindex $fields 13] + [lindex $fields 14]}]
    return [expr {$ticks / double($clk_tck)}]
}

# The netlist of the cell for one run folder: its path there, after checking its .subckt ports.
proc cell_netlist {kind rundir} {
    global root cell ports
    set out [file join $rundir $cell.spice]
    if {$kind eq "cdl"} {
        spice::cdl_netlist [file join $root cells $cell $cell.cdl] $out
    } else {
        set extracted [file join $root build extracted $cell.spice]
        if {![file readable $extracted]} {
            error "run_count: no extracted netlist $extracted (signoff extract, once $cell has a layout)"
        }
        file copy -force $extracted $out
    }
    set f [open $out]
    set text [read $f]
    close $f
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $text -> found]} {
        error "run_count: $out defines no .subckt $cell"
    }
    if {[string toupper [regexp -all -inline {\S+} $found]] ne $ports} {
        error "run_count: $out: ports of $cell are '$found', not '$ports' as benches/count.sp connects them"
    }
    return $out
}

# The kit's cells for one run folder, in one file: kit_cells.spice there. Checks the ports of each
# cell's .subckt.
proc kit_netlist {kind rundir} {
    global root kit_ports
    set out [file join $rundir kit_cells.spice]
    if {$kind eq "cdl"} {
        set sources [list [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]]
    } else {
        set sources {}
        foreach c [dict keys $kit_ports] {
            lappend sources [file join $root build kit $c.spice]
        }
    }
    set text ""
    foreach path $sources {
        if {![file readable $path]} {
            error "run_count: no kit netlist $path (make build/kit/sg13g2_dfrbpq_1.spice build/kit/sg13g2_inv_1.spice)"
        }
        set f [open $path]
        append text [read $f] \n
        close $f
    }
    dict for {c want} $kit_ports {
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$c\\s+(.*)\$" $text -> found]} {
            error "run_count: the kit's netlist defines no .subckt $c"
        }
        if {[string toupper [regexp -all -inline {\S+} $found]] ne $want} {
            error "run_count: ports of $c are '$found', not '$want' as benches/count.sp connects them"
        }
    }
    set f [open $out w]
    puts -nonewline $f $text
    close $f
    return $out
}

set deck [file join $root benches count.sp]
set template [file join $root tests cases count_case.sp]
set full_template [file join $root tests cases count_full.sp]
set out [file join $root build cases count $netlist]
set failures {}
set rows {}
set peak_rows {}
set charge_rows {}
set top_rows {}
set top_header {corner figure {edge n} {from count} {peak of the period uA}}
set peak_header {corner figure {full run uA} {at edge} {from count} {full run in window uA} {short run uA} {short / full}}
set charge_header {corner figure {full run fC} {bench fC} {full / bench}}

foreach corner $wanted {
    lassign [dict get $corners $corner] section vdd temp
    set rundir [file join $out $corner]
    file delete -force $rundir
    file mkdir $rundir
    set cpu0 [children_cpu]
    if {[catch {
        set path [cell_netlist $netlist $rundir]
        set kitpath [kit_netlist $netlist $rundir]
        set filled [spice::fill $template [dict create NETLIST [file tail $path] SECTION $section \
            KITNETLIST [file tail $kitpath] VDD $vdd TEMP $temp DECK $deck] [file join $rundir count_case.sp]]
        set measures [spice::run $filled $rundir $names]
        set figures {}
        foreach name $names {
            dict set figures $name [spice::value $measures $name]
        }
    } message]} {
        lappend failures "$corner: $message"
        lappend rows [list $corner $netlist FAILED - - - - - -]
        continue
    }
    set cpu [expr {[children_cpu] - $cpu0}]
    foreach name {count_edges count_hold kit_count_edges kit_count_hold} {
        set count [dict get $figures $name]
        if {$count != $expected} {
            lappend failures "$corner: $name is [format %g $count], not $expected"
        }
    }
    if {[catch {countfull::count_check [dict get $figures short_count] [dict get $figures short_edges] \
            [dict get $figures short_start] [dict get $figures short_end]} message]} {
        lappend failures "$corner: $message"
    }
    if {[catch {countfull::count_check [dict get $figures short_count] [dict get $figures short_edges] \
            [dict get $figures kit_short_start] [dict get $figures kit_short_end]} message]} {
        lappend failures "$corner: the kit's counter: $message"
    }
    set full_cpu -
    if {$full} {
        set cpu1 [children_cpu]
        if {[catch {
            set f [open $deck]
            set text [read $f]
            close $f
            set circuit [file join $rundir count_circuit.sp]
            set f [open $circuit w]
            puts $f [countfull::circuit $text]
            close $f
            set filled [spice::fill $full_template [dict create NETLIST [file tail $path] SECTION $section \
                KITNETLIST [file tail $kitpath] VDD $vdd TEMP $temp CIRCUIT [file tail $circuit]] \
                [file join $rundir count_full.sp]]
            set fm [spice::run $filled $rundir $full_names]
            set full_cpu [format %.1f [expr {[children_cpu] - $cpu1}]]
            set periods [countfull::periods $fm]
            set window [countfull::window_edges [dict get $figures short_count] [dict get $figures short_edges]]
            set fullpk [dict create]
            set shortpk [dict create]
            foreach fig $countfull::figures {
                dict set fullpk $fig [spice::value $fm m_full_peak_$fig]
                dict set shortpk $fig [dict get $figures peak_${fig}_ua]
            }
            set times [countfull::peak_times [file join $rundir count_full.log]]
            if {[catch {countfull::peak_check $periods $window $fullpk $shortpk} checked]} {
                lappend failures "$corner: [lindex [split $checked \n] 0]"
                set checked [lrange [split $checked \n] 1 end]
            }
            # The kit's counter: its peaks kall and kneg, checked in the same way.
            set kfigs [dict keys $kit_checked]
            set kperiods [countfull::periods $fm [concat $kfigs kpos]]
            dict set periods kall [dict get $kperiods kall]
            dict set periods kneg [dict get $kperiods kneg]
            dict set periods kpos [dict get $kperiods kpos]
            dict for {fig name} $kit_checked {
                dict set fullpk $fig [spice::value $fm m_full_peak_$fig]
                dict set shortpk $fig [dict get $figures $name]
            }
            set times [dict merge $times [countfull::peak_times [file join $rundir count_full.log] [concat $kfigs kpos]]]
            if {[catch {countfull::peak_check $kperiods $window $fullpk $shortpk "" "" $kfigs} kchecked]} {
                lappend failures "$corner: the kit's counter: [lindex [split $kchecked \n] 0]"
                set kchecked [lrange [split $kchecked \n] 1 end]
            }
            set checked [concat $checked $kchecked]
            # The period of each peak by its time (periods of equal peaks may come before it).
            foreach r $checked {
                set fig [lindex $r 0]
                if {[catch {countfull::time_check $periods $fig [dict get $times $fig] [dict get $fullpk $fig]} at]} {
                    lappend failures "$corner: $at"
                    set at {- -}
                }
                lassign $at n half
                lappend peak_rows [list $corner $fig [lindex $r 1] "$n $half" \
                    [expr {$n eq "-" ? "-" : ($n - 1) % 256}] {*}[lrange $r 4 end]]
            }
            foreach fig [concat $countfull::figures kall kpos kneg] {
                foreach t [countfull::top $periods $fig 6] {
                    lappend top_rows [list $corner $fig {*}$t]
                }
            }
            foreach name {charge_fc charge_neg_fc charge_c_fc kit_charge_fc kit_charge_neg_fc} {
                set fv [spice::value $fm full_$name]
                set bv [dict get $figures $name]
                if {[catch {countfull::charge_check $name $fv $bv} ratio]} {
                    lappend failures "$corner: $ratio"
                    set ratio [format %.5f [expr {$fv / $bv}]]
                } else {
                    set ratio [format %.5f $ratio]
                }
                lappend charge_rows [list $corner $name [format %.4f $fv] [format %.4f $bv] $ratio]
            }
        } message]} {
            lappend failures "$corner: full run: $message"
            lappend peak_rows [list $corner FAILED - - - - - -]
        }
    }
    set row [list $corner $netlist \
        [format %g [dict get $figures count_edges]] [format %g [dict get $figures count_hold]] \
        [format %.1f [dict get $figures peak_all_ua]] [format %.1f [dict get $figures peak_c_ua]] \
        [format %.3f [dict get $figures charge_fc]] \
        "[format %g [dict get $figures kit_count_edges]] [format %g [dict get $figures kit_count_hold]]" \
        [format %.1f [dict get $figures kit_peak_all_ua]] [format %.3f [dict get $figures kit_charge_fc]] \
        [format %.4f [dict get $figures peak_ratio]] [format %.4f [dict get $figures charge_ratio]] \
        [format %.1f $cpu] $full_cpu]
    lappend rows $row
}

set header {corner netlist count_edges count_hold {peak_all uA} {peak_c uA} {charge fC} {kit counts}
    {kit peak_all uA} {kit charge fC} peak_ratio charge_ratio {CPU s} {full run CPU s}}
set lines {}
lappend lines "Counting bench (benches/count.sp) on serac_tcnt_1 and the kit's counter, $netlist netlists; corners: tt = mos_tt 1.20 V"
lappend lines "25 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C. Peaks over the short run's window,"
lappend lines "charge per count over the wrap window (197.75 ns to 1477.75 ns, 256 counts) at a 100 ps"
lappend lines "maximum step. Both counts of each counter must be $expected; ratios SERAC / kit."
lappend lines ""
lappend lines [case::table $header $rows]
if {$full} {
    lappend lines ""
    lappend lines "(a) The full 10 ps run's peaks (count_full.sp, wrap window) and the short run's window: the"
    lappend lines "largest period in the window must reach 1 - 1e-3 of the full run's peak; the short run's peak"
    lappend lines "within 1% of it."
    lappend lines ""
    lappend lines [case::table $peak_header $peak_rows]
    lappend lines ""
    lappend lines "The full run's six largest periods of each peak (each period: rising edge n, from the count"
    lappend lines "(n - 1) mod 256, and the falling edge after it)."
    lappend lines ""
    lappend lines [case::table $top_header $top_rows]
    lappend lines ""
    lappend lines "(b) Charge per count over the wrap window: the full 10 ps run against the bench's 100 ps run,"
    lappend lines "within 1%."
    lappend lines ""
    lappend lines [case::table $charge_header $charge_rows]
}
foreach failure $failures {
    lappend lines "FAILED: $failure"
}
set report [join $lines \n]
puts $report
foreach corner $wanted {
    set rundir [file join $out $corner]
    if {[file isdirectory $rundir]} {
        set f [open [file join $rundir result.txt] w]
        puts $f $report
        close $f
    }
}
exit [expr {[llength $failures] > 0}]
