# Block checks (tclsh) on the flow's final views of a routed block: the rows of the final DEF
# against the core width in sites, and the instances of the source Verilog against the final
# Verilog netlist (same names, same cells). Every check raises a Tcl error naming the file and
# what is wrong; a missing file or a line or statement the check cannot read is an error too.
#   tclsh scripts/blockcheck.tcl DEF SOURCE_V FINAL_V

namespace eval blockcheck {}

proc blockcheck::read_file {path} {
    if {![file isfile $path]} { error "blockcheck: $path is missing" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# The rows of DEF: each must be SITES sites of CoreSite, stepped by SITE_UM, all from one x.
proc blockcheck::rows {def sites site_um} {
    set text [read_file $def]
    set units [regexp -all -inline -line {^\s*UNITS\s+DISTANCE\s+MICRONS\s+([0-9]+)\s*;\s*$} $text]
    if {![llength $units]} { error "blockcheck: $def has no UNITS DISTANCE MICRONS line" }
    if {[llength $units] > 2} { error "blockcheck: $def has more than one UNITS DISTANCE MICRONS line" }
    set dbu [lindex $units 1]
    set step [expr {$site_um * $dbu}]
    if {$dbu < 1 || abs($step - round($step)) > 1e-6} {
        error "blockcheck: $def: a site of $site_um um is not a whole number of DBU at $dbu per um"
    }
    set step [expr {round($step)}]
    set re {^\s*ROW\s+(\S+)\s+(\S+)\s+(-?[0-9]+)\s+(-?[0-9]+)\s+(N|S|E|W|FN|FS|FE|FW)\s+DO\s+([0-9]+)\s+BY\s+([0-9]+)\s+STEP\s+(-?[0-9]+)\s+(-?[0-9]+)\s*;\s*$}
    set n 0
    set nrows 0
    foreach line [split $text \n] {
        incr n
        if {![regexp {^\s*ROW} $line]} continue
        if {![regexp $re $line -> name site x y orient nx ny sx sy]} {
            error "blockcheck: $def:$n: cannot read '$line'"
        }
        if {$ny == 1 && $sy == 0} {
        } elseif {$nx == 1 && $sx == 0} {
            error "blockcheck: $def:$n: row $name is not horizontal (DO $nx BY $ny STEP $sx $sy)"
        } else {
            error "blockcheck: $def:$n: cannot read '$line'"
        }
        if {$site ne "CoreSite"} { error "blockcheck: $def:$n: row $name has site $site, not CoreSite" }
        if {$nx != $sites} { error "blockcheck: $def:$n: row $name is $nx sites wide, not $sites" }
        if {$sx != $step} { error "blockcheck: $def:$n: row $name steps $sx DBU, not $step ($site_um um)" }
        if {$nrows == 0} {
            set x0 $x
            set name0 $name
        } elseif {$x != $x0} {
            error "blockcheck: $def:$n: row $name starts at x = $x DBU, row $name0 at x = $x0 DBU"
        }
        incr nrows
    }
    if {$nrows == 0} { error "blockcheck: $def has no ROW line" }
    return [dict create rows $nrows sites $sites x0_um [expr {double($x0) / $dbu}] \
        width_um [expr {double($sites * $step) / $dbu}]]
}

# The instances of the one module in a structural Verilog file, as a list of {inst cell}.
# Tokens: comments, escaped names (backslash to white space), names, sized numbers, numbers,
# else one character; the longest match wins, so nothing of the text is dropped unread.
proc blockcheck::verilog_instances {path} {
    set text [read_file $path]
    set re {//[^\n]*|/\*(?:[^*]|\*+[^*/])*\*+/|\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|[0-9]+|\S}
    set stmts {}
    set cur {}
    foreach t [regexp -all -inline -- $re $text] {
        if {[string match //* $t] || [string match /\\** $t]} continue
        if {$t eq ";" || ($t eq "endmodule" && ![llength $cur])} {
            lappend stmts [lappend cur $t]
            set cur {}
        } else {
            lappend cur $t
        }
    }
    if {[llength $cur]} { error "blockcheck: $path: cannot read '[join $cur]' at the end" }
    set s0 [lindex $stmts 0]
    if {[lindex $s0 0] ne "module" && "module" in $s0} {
        error "blockcheck: $path: cannot read '[join [lrange $s0 0 [lsearch -exact $s0 module]-1]]' before the module"
    }
    set mods [lsearch -all -exact -index 0 $stmts module]
    if {[llength $mods] != 1} { error "blockcheck: $path holds [llength $mods] modules, not one" }
    if {[lindex $mods 0] != 0} { error "blockcheck: $path: cannot read '[join [lindex $stmts 0]]' before the module" }
    set ends [lsearch -all -exact $stmts endmodule]
    if {![llength $ends]} { error "blockcheck: $path: the module has no endmodule" }
    if {[lindex $ends 0] != [llength $stmts] - 1} {
        error "blockcheck: $path: cannot read '[join [lindex $stmts [expr {[lindex $ends 0] + 1}]]]' after endmodule"
    }
    set out {}
    set seen {}
    foreach s [lrange $stmts 1 end-1] {
        if {[lindex $s 0] in {input output inout wire assign}} continue
        lassign $s cell inst open
        set ok [expr {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $cell] && [regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)$} $inst]
                      && $open eq "(" && [lindex $s end-1] eq ")"}]
        set depth 0
        foreach t [lrange $s 2 end-2] {
            if {$t eq "("} { incr depth } elseif {$t eq ")"} { incr depth -1 }
            if {$depth < 1} { set ok 0 }
        }
        if {$depth != 1} { set ok 0 }
        if {!$ok} { error "blockcheck: $path: cannot read '[join $s]'" }
        if {[string index $inst 0] eq "\\"} { set inst [string range $inst 1 end] }
        if {[dict exists $seen $inst]} { error "blockcheck: $path: instance $inst is there twice" }
        dict set seen $inst 1
        lappend out [list $inst $cell]
    }
    return $out
}

# Every instance of SOURCE_V in FINAL_V under its name with its cell; FINAL_V may add others.
proc blockcheck::instances {source final} {
    set src [verilog_instances $source]
    if {![llength $src]} { error "blockcheck: $source has no instance" }
    set fin [dict create {*}[join [verilog_instances $final]]]
    set bad {}
    set kept {}
    foreach p $src {
        lassign $p inst cell
        if {![dict exists $fin $inst]} {
            lappend bad "instance $inst is missing, wanted $cell, found none"
        } elseif {[dict get $fin $inst] ne $cell} {
            lappend bad "instance $inst has another cell, wanted $cell, found [dict get $fin $inst]"
        } else {
            lappend kept $p
        }
        dict unset fin $inst
    }
    if {[llength $bad]} { error "blockcheck: $final: [join $bad {; }]" }
    set added {}
    dict for {inst cell} $fin { lappend added [list $inst $cell] }
    return [dict create kept $kept added $added]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 3} {
        puts "usage: tclsh [info script] DEF SOURCE_V FINAL_V"
        exit 1
    }
    lassign $::argv def source final
    set fail 0
    if {[catch {blockcheck::rows $def 96 0.48} r]} {
        puts "rows: FAIL $r"
        set fail 1
    } else {
        puts [format "rows: %d rows of %d CoreSite sites, %.2f um, from x = %.2f um" \
            [dict get $r rows] [dict get $r sites] [dict get $r width_um] [dict get $r x0_um]]
    }
    if {[catch {blockcheck::instances $source $final} r]} {
        puts "instances: FAIL $r"
        set fail 1
    } else {
        set n [llength [dict get $r kept]]
        set by {}
        foreach p [dict get $r added] { dict incr by [lindex $p 1] }
        set list {}
        foreach c [lsort [dict keys $by]] { lappend list "[dict get $by $c] $c" }
        puts "instances: $n of $n kept with their cells; added by the flow:\
            [expr {[llength $list] ? [join $list {, }] : "none"}]"
    }
    exit $fail
}
