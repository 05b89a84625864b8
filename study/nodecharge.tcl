# nodecharge.tcl: the charge per count of the counter of benches/count.sp by net, from the hand
# calculation of scripts/countcharge.tcl (countcharge::devices, node_caps, hand), for a CDL
# netlist beside the extracted one, so that the wiring and the devices show apart.
#
#   tclsh study/nodecharge.tcl CDL EXTRACTED ?VDD?
#
# Per net of one bit: C from the CDL (gate + junction, junction areas W x z1 where the CDL gives
# none), and from the extracted netlist its gate, junction (the layout's ad and as) and wiring
# (the extracted capacitors on the net, as scripts/netcap.tcl sums them); rises per count over
# the eight bits; charge per count (fC) of each. The totals are countcharge::hand's total_fc.
# Fails as countcharge fails: a missing file, an unknown net, an unparsed device line.

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts countcharge.tcl]

namespace eval nodecharge {}
proc nodecharge::table {cdl extracted vdd} {
    set a [countcharge::hand $cdl cdl $vdd]
    set b [countcharge::hand $extracted extracted $vdd]
    set capsb [countcharge::node_caps [countcharge::devices $extracted extracted] [netcap::totals $extracted]]
    set lower [dict create]
    foreach net [dict keys $capsb] {
        dict set lower [string tolower $net] $net
    }
    set rows {}
    foreach ra [dict get $a rows] rb [dict get $b rows] {
        lassign $ra label ca rate qa
        lassign $rb labelb cb rateb qb
        set key [string tolower [lindex $label 0]]
        set parts [dict get $capsb [dict get $lower $key]]
        lappend rows [list $label $ca [format %.4f [expr {[dict get $parts gate] * 1e15}]] \
            [format %.4f [expr {[dict get $parts junction] * 1e15}]] \
            [format %.4f [expr {[dict get $parts wiring] * 1e15}]] $cb $rate $qa $qb]
    }
    lappend rows [list total {} {} {} {} {} {} [format %.3f [dict get $a total_fc]] [format %.3f [dict get $b total_fc]]]
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh study/nodecharge.tcl CDL EXTRACTED ?VDD?"
        exit 1
    }
    lassign $argv cdl extracted vdd
    if {$vdd eq ""} { set vdd 1.20 }
    if {[catch {nodecharge::table $cdl $extracted $vdd} rows]} {
        puts stderr $rows
        exit 1
    }
    set header {net {CDL C fF} {extr. gate fF} {extr. junction fF} {extr. wiring fF} {extr. C fF} {rises per count} {CDL fC} {extr. fC}}
    puts "| [join $header { | }] |"
    puts "|[string repeat ---| [llength $header]]"
    foreach r $rows {
        puts "| [join $r { | }] |"
    }
}
