# spice.tcl: run one ngspice deck in batch mode in its own run folder, and read its measures.
#
#   source char/spice.tcl
#   spice::cdl_netlist CDL OUT              CDL devices of the kit -> ngspice subcircuit calls
#   spice::fill TEMPLATE MAPPING OUT        @KEY@ -> value, every key used, none left over
#   spice::run DECK RUNDIR NAMES            -> dict name value; a Tcl error names the log
#   spice::scan LOG NAMES                   the log check alone, same result and errors
#   spice::loop_figures MEASURES VDD        -> dict of VIH+, VIH-, width and centre offset
#   spice::check_centre MEASURES ?LIMIT?    |centre_offset| <= LIMIT (V, default 0.020)
#
# One ngspice process a run, one thread a run (set num_threads=1 in the run folder's .spiceinit).
# This module sets no time-out in seconds. A run is bounded by counts: the number of points of
# the deck's DC sweeps, and the Newton iteration limits itl1 (operating point), itl2 (each DC
# sweep point) and itl4 (each transient time point), written into the .spiceinit. ngspice has
# no limit on the number of transient time points; a transient ends at its tstop or on
# "timestep too small", which fails the run.
# Every error raised here starts with "spice:" and names the file it read, where there is one.

namespace eval spice {
    variable kit ihp-sg13g2
    # ngspice's own defaults, written out so that each run folder records its limits.
    variable limits {itl1=100 itl2=50 itl4=10}
    # Lines that make a log's results worthless.
    variable error_patterns {
        {^\s*(error|fatal)\M}
        {\merror:}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {timestep too small}
        {no such command}
        {no such vector}
        {not available or has zero length}
        {unable to open}
        {cannot open}
        {can't open}
        {could not find}
        {^\s*undefined parameter}
        {too (few|many) parameters}
        {iteration limit reached}
        {singular matrix}
        {unknown (subckt|model|device|parameter)}
        {is not a valid .* line}
    }
    # Lines of a measure that did not find its value.
    variable failed_patterns {
        {^\s*\.?meas(ure)?\M.*\mfailed\M}
        {meas.*\mnot found\M}
        {^\s*[A-Za-z_]\w*\s*=\s*failed\s*$}
    }
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# The kit's .spiceinit, read from $PDK_ROOT, with $PDK_ROOT and $PDK written out, one thread and the
# iteration limits; written into RUNDIR. Returns the path written.
proc spice::spiceinit {rundir} {
    variable kit
    variable limits
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "spice: PDK_ROOT is not set"
    }
    set source [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file readable $source]} {
        error "spice: no kit .spiceinit at $source"
    }
    set f [open $source]
    set text [read $f]
    close $f
    if {![string match *osdi* $text]} {
        error "spice: $source loads no OSDI model"
    }
    regsub -all {\$PDK_ROOT\M} $text [string map {& \\& \\ \\\\} $::env(PDK_ROOT)] text
    regsub -all {\$PDK\M} $text $kit text
    append text "\n* Added by char/spice.tcl for this run folder.\n"
    append text "set num_threads=1\n"
    append text "option $limits\n"
    file mkdir $rundir
    set out [file join $rundir .spiceinit]
    set f [open $out w]
    puts -nonewline $f $text
    close $f
    return $out
}

# Rewrite a CDL file for ngspice: the kit's MOS models are subcircuits, so each CDL device line
# "MN0 d g s b sg13_lv_nmos ..." becomes "XMN0 d g s b sg13_lv_nmos ...". Any other M line fails.
proc spice::cdl_netlist {cdl out} {
    if {![file readable $cdl]} {
        error "spice: no CDL file $cdl"
    }
    set f [open $cdl]
    set lines [split [read $f] \n]
    close $f
    set result {}
    set devices 0
    set subckt 0
    set n 0
    foreach line $lines {
        incr n
        if {[regexp -nocase {^\s*\.subckt\s} $line]} {
            set subckt 1
        }
        if {[regexp -nocase {^\s*m} $line]} {
            set words [regexp -all -inline {\S+} $line]
            set model [string tolower [lindex $words 5]]
            if {[llength $words] < 6 || ![regexp {^sg13_(lv|hv)_(nmos|pmos)$} $model]} {
                error "spice: $cdl line $n: not a device of the kit: $line"
            }
            set line "X[string trimleft $line]"
            incr devices
        }
        lappend result $line
    }
    if {!$subckt} {
        error "spice: $cdl holds no .SUBCKT"
    }
    if {$devices == 0} {
        error "spice: $cdl holds no device"
    }
    set f [open $out w]
    puts -nonewline $f [join $result \n]
    close $f
    return $out
}

# Copy TEMPLATE to OUT with each @KEY@ replaced by the value of KEY in MAPPING (a dict).
# A placeholder without a value, or a value whose placeholder is absent, fails.
proc spice::fill {template mapping out} {
    if {![file readable $template]} {
        error "spice: no deck template $template"
    }
    set f [open $template]
    set text [read $f]
    close $f
    set map {}
    dict for {key value} $mapping {
        if {[string first "@$key@" $text] < 0} {
            error "spice: $template has no placeholder @$key@"
        }
        lappend map "@$key@" $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Za-z_][A-Za-z0-9_]*@} $text left]} {
        error "spice: $template: no value for $left"
    }
    set f [open $out w]
    puts -nonewline $f $text
    close $f
    return $out
}

# Run DECK with ngspice -b in RUNDIR (its working folder, its .spiceinit, PDK=ihp-sg13g2).
# The log is RUNDIR/<deck name>.log, ngspice's own console output RUNDIR/<deck name>.out.
# Returns the dict of spice::scan, which must hold every name in NAMES.
proc spice::run {deck rundir names} {
    variable kit
    unset -nocomplain ::auto_execs(ngspice)
    if {[auto_execok ngspice] eq ""} {
        error "spice: ngspice is not on PATH"
    }
    set deck [file normalize $deck]
    if {![file readable $deck]} {
        error "spice: no deck $deck"
    }
    file mkdir $rundir
    set rundir [file normalize $rundir]
    set stem [file rootname [file tail $deck]]
    set log [file join $rundir $stem.log]
    set console [file join $rundir $stem.out]
    file delete -force $log $console
    spiceinit $rundir

    set saved {}
    foreach {name value} [list PDK $kit SPICE_USERINIT_DIR $rundir] {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set here [pwd]
    set status 0
    try {
        cd $rundir
        if {[catch {exec ngspice -b $deck -o $log >& $console} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "CHILDSTATUS"} {
                set status [lindex $code 2]
            } else {
                error "spice: ngspice ended abnormally on $deck: $message"
            }
        }
    } finally {
        cd $here
        foreach name {PDK SPICE_USERINIT_DIR} {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
    if {[file exists $console]} {
        set problems [problems [read_text $console]]
        if {[llength $problems]} {
            error "spice: $console: [join [lrange $problems 0 2] {; }]"
        }
    }
    set measures [scan $log $names]
    if {$status != 0} {
        error "spice: ngspice exited with status $status; see $log"
    }
    return $measures
}

proc spice::read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# The error and failed-measure lines of a log's text, each with its line number.
proc spice::problems {text} {
    variable error_patterns
    variable failed_patterns
    set found {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set failed 0
        foreach pattern $failed_patterns {
            if {[regexp -nocase $pattern $line]} {
                lappend found "line $n: failed measure: [string trim $line]"
                set failed 1
                break
            }
        }
        if {$failed} {
            continue
        }
        foreach pattern $error_patterns {
            if {[regexp -nocase $pattern $line]} {
                lappend found "line $n: ngspice error: [string trim $line]"
                break
            }
        }
    }
    return $found
}

# Read LOG: fail on a missing log, any error line, any failed measure, any "name = value" line
# whose value is not a number (ngspice's "trig=", "targ=", "from=", "to=", "at=" annotations
# after the number are allowed), a name given twice with unequal values, or a name of NAMES that
# is absent. Returns a dict of every measure, names in lower case, values as printed.
proc spice::scan {log names} {
    variable number
    if {![file exists $log]} {
        error "spice: no log $log"
    }
    set text [read_text $log]
    set problems [problems $text]
    if {[llength $problems]} {
        error "spice: $log: [join [lrange $problems 0 2] {; }]"
    }
    set measures [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $line -> name rest]} {
            continue
        }
        set name [string tolower $name]
        set rest [string trim $rest]
        if {![regexp "^($number)((\\s+\[a-z\]+=\\s*$number)*)\$" $rest -> value]} {
            error "spice: $log line $n: unparsed measure line: [string trim $line]"
        }
        if {[dict exists $measures $name] && [dict get $measures $name] != $value} {
            error "spice: $log line $n: $name given twice, [dict get $measures $name] and $value"
        }
        dict set measures $name $value
    }
    foreach name $names {
        if {![dict exists $measures [string tolower $name]]} {
            error "spice: $log: missing measure $name"
        }
    }
    return $measures
}

# A measure of MEASURES as a number, or an error naming it.
proc spice::value {measures name} {
    variable number
    if {![dict exists $measures $name]} {
        error "spice: missing measure $name"
    }
    set value [dict get $measures $name]
    if {![regexp "^$number\$" $value]} {
        error "spice: measure $name is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# The loop of a two-direction sweep at supply VDD (V): vih_rise, vih_fall, loop_width and
# centre_offset (all V). The deck's loop_width and centre_offset must agree with the ones
# computed here from vih_rise and vih_fall within 2 uV (the deck prints 6 digits), and VIH+ must
# lie above VIH-; a loop that is not positive fails.
proc spice::loop_figures {measures vdd} {
    set rise [value $measures vih_rise]
    set fall [value $measures vih_fall]
    set width [value $measures loop_width]
    set centre [value $measures centre_offset]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "spice: supply is not a positive number: '$vdd'"
    }
    if {$rise <= $fall} {
        error "spice: no loop: vih_rise $rise V is not above vih_fall $fall V"
    }
    set w [expr {$rise - $fall}]
    set c [expr {($rise + $fall) / 2.0 - $vdd / 2.0}]
    if {abs($w - $width) > 2e-6} {
        error "spice: loop_width $width V differs from vih_rise - vih_fall = $w V"
    }
    if {abs($c - $centre) > 2e-6} {
        error "spice: centre_offset $centre V differs from (vih_rise + vih_fall)/2 - VDD/2 = $c V"
    }
    return [dict create vih_rise $rise vih_fall $fall loop_width $w centre_offset $c]
}

# Pass (return the offset, V) when |centre_offset| <= LIMIT (V); otherwise a Tcl error.
proc spice::check_centre {measures {limit 0.020}} {
    set offset [value $measures centre_offset]
    if {abs($offset) > $limit} {
        error [format "spice: loop centre off VDD/2 by %+.1f mV, limit %.1f mV" \
            [expr {$offset * 1e3}] [expr {$limit * 1e3}]]
    }
    return $offset
}
