# libtools.tcl: the project's Liberty as a user's tools read it (the repair of the hit latch's Liberty; SERAC
# architecture, section 6). Plain tclsh.
#
#   tclsh scripts/libtools.tcl LIBDIR OUTDIR CORNER ...   (from any folder; exit 1 on a failure)
#
# For each CORNER, every LIBDIR/CORNER/*.lib:
#   yosys    Yosys reads them all twice, as ORFS's scripts/synth_stdcells.tcl does in synthesis:
#              read_liberty -overwrite -setattr liberty_cell -lib FILES
#              read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func
#                  -ignore_buses FILES
#            the second, without -lib, reads each cell's function and its latch or ff group. It
#            fails when yosys exits non-zero or its log has an ERROR line.
#   sta      OpenSTA (sta) reads them, links block/serac_slice.v, reads block/constraint.sdc (a
#            virtual clock of 10 ns, input delays and transitions, output loads) and runs
#            report_power, with no set_power_activity: OpenSTA propagates the inputs' activity
#            through every cell, the latch and the counter bits too. It fails when sta exits
#            non-zero (139: signal 11, a segmentation fault) or names an error, when a row of the
#            report (Sequential, Combinational, Clock, Macro, Pad, Total) is missing or lacks any
#            of its four figures (internal, switching, leakage, total, W), or when the Total or the
#            Sequential total is not above zero (no activity reached the sequential cells).
# Each run writes its script and log to OUTDIR/CORNER/. Prints one line per run and corner and
# ends with 'libtools: N of N runs passed'. A missing LIBDIR, corner folder, tool, netlist or
# constraint file fails; so does a corner folder with no Liberty file.
#
#   libtools::yosys_script FILES       -> the two read_liberty lines
#   libtools::sta_script FILES V SDC   -> the OpenSTA script
#   libtools::power_rows TEXT          -> dict ROW -> {internal switching leakage total} (W)
#   libtools::judge_power TEXT         -> "" or the reason it fails
#   libtools::judge_run TOOL CODE LOG  -> "" or the reason it fails
#   libtools::corner LIBDIR OUTDIR CORNER -> {TOOL REASON ...}, REASON "" for a pass
# Every error starts with "libtools:".

namespace eval libtools {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rows {Sequential Combinational Clock Macro Pad Total}
}

proc libtools::yosys_script {files} {
    if {![llength $files]} { error "libtools: no Liberty file to read" }
    set f [join $files " "]
    return [list "read_liberty -overwrite -setattr liberty_cell -lib $f" \
        "read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses $f"]
}

proc libtools::sta_script {files verilog sdc} {
    if {![llength $files]} { error "libtools: no Liberty file to read" }
    set lines {}
    foreach f $files { lappend lines "read_liberty \{$f\}" }
    lappend lines "read_verilog \{$verilog\}" "link_design serac_slice" "read_sdc \{$sdc\}" \
        "report_power -digits 4"
    return [join $lines \n]
}

# The rows of report_power's table: each row's name, then four figures in W and a share in %.
proc libtools::power_rows {text} {
    variable rows
    set out [dict create]
    foreach line [split $text \n] {
        set w [regexp -inline -all {\S+} $line]
        if {![llength $w] || [lindex $w 0] ni $rows} continue
        set name [lindex $w 0]
        if {[dict exists $out $name]} { error "libtools: report_power has two rows $name" }
        set figs [lrange $w 1 4]
        if {[llength $w] != 6 || ![regexp {^-?[0-9.]+%$} [lindex $w 5]]} {
            error "libtools: report_power row $name is not four figures and a share: '[string trim $line]'"
        }
        foreach v $figs {
            if {![string is double -strict $v]} {
                error "libtools: report_power row $name: '$v' is not a number"
            }
        }
        dict set out $name $figs
    }
    return $out
}

proc libtools::judge_power {text} {
    variable rows
    if {[catch {power_rows $text} r]} { return $r }
    foreach row $rows {
        if {![dict exists $r $row]} { return "libtools: report_power has no row $row" }
    }
    if {[lindex [dict get $r Total] 3] <= 0} {
        return "libtools: report_power's Total is [lindex [dict get $r Total] 3] W, not above zero"
    }
    if {[lindex [dict get $r Sequential] 3] <= 0} {
        return "libtools: report_power's Sequential total is [lindex [dict get $r Sequential] 3] W, not above zero"
    }
    return ""
}

# A run's verdict from its exit code and log.
proc libtools::judge_run {tool code log} {
    if {![string is integer -strict $code]} { return "libtools: $tool: exit code '$code'" }
    set first ""
    foreach line [split $log \n] {
        if {[regexp {^\s*(ERROR|Error):} $line]} {
            set first [string trim $line]
            break
        }
    }
    if {$code == 139} { return "libtools: $tool exited 139 (signal 11, a segmentation fault)" }
    if {$code != 0} {
        return "libtools: $tool exited $code[expr {$first eq "" ? "" : ": $first"}]"
    }
    if {$first ne ""} { return "libtools: $tool: $first" }
    if {$tool eq "sta"} { return [judge_power $log] }
    return ""
}

# Run COMMAND (a list) with its output to LOG; returns {CODE TEXT}. A tool that is not on PATH is
# an error.
proc libtools::run {tool command log} {
    if {[auto_execok [lindex $command 0]] eq ""} { error "libtools: $tool ([lindex $command 0]) is not on PATH" }
    set code 0
    if {[catch {exec {*}$command >& $log} msg opts]} {
        set ec [dict get $opts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS { set code [lindex $ec 2] }
            CHILDKILLED { set code [expr {128 + ([lindex $ec 2] eq "SIGSEGV" ? 11 : 1)}] }
            default { error "libtools: $tool: $msg" }
        }
    }
    set f [open $log]
    set text [read $f]
    close $f
    return [list $code $text]
}

proc libtools::corner {libdir outdir corner} {
    variable root
    set dir [file join $libdir $corner]
    if {![file isdirectory $dir]} { error "libtools: no Liberty folder $dir" }
    set files [lsort [glob -nocomplain -directory $dir *.lib]]
    if {![llength $files]} { error "libtools: $dir holds no Liberty file" }
    set v [file join $root block serac_slice.v]
    set sdc [file join $root block constraint.sdc]
    foreach p [list $v $sdc] {
        if {![file readable $p]} { error "libtools: no $p" }
    }
    set out [file join $outdir $corner]
    file mkdir $out
    set ys [file join $out yosys.ys]
    set f [open $ys w]; puts $f [join [yosys_script $files] \n]; close $f
    lassign [run yosys [list yosys -s $ys] [file join $out yosys.log]] code text
    set result [list yosys [judge_run yosys $code $text]]
    set st [file join $out power.tcl]
    set f [open $st w]; puts $f [sta_script $files $v $sdc]; close $f
    lassign [run sta [list sta -no_init -no_splash -exit $st] [file join $out sta.log]] code text
    lappend result sta [judge_run sta $code $text]
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh scripts/libtools.tcl LIBDIR OUTDIR CORNER ..."
        exit 1
    }
    lassign $argv libdir outdir
    set n 0
    set passed 0
    foreach corner [lrange $argv 2 end] {
        if {[catch {libtools::corner $libdir $outdir $corner} r]} {
            puts "libtools: $corner: FAIL: $r"
            incr n 2
            continue
        }
        foreach {tool reason} $r {
            incr n
            if {$reason eq ""} {
                incr passed
                puts "libtools: $corner: $tool passed ([file join $outdir $corner $tool.log])"
            } else {
                puts "libtools: $corner: $tool FAIL: $reason ([file join $outdir $corner $tool.log])"
            }
        }
    }
    puts "libtools: $passed of $n runs passed"
    exit [expr {$passed == $n ? 0 : 1}]
}
