# Deliberate test bug: fault 3 of SERAC architecture, section 10, for signoff's faults check.
# It is never run on the product; signoff runs it as the fault's build in a copy of the project.
#
# What it does: it halves the W of serac_stinv_r1_1's two feedback transistors, N2 and P2 (the
# devices gated by Y), in the copy's build/extracted/serac_stinv_r1_1.spice, the netlist that the
# characteriser simulates, and then remakes the Liberty with `make lib`. make does not extract
# again: the netlist is now newer than the GDS and CDL it was extracted from (design review of
# plan steps 2 and 3, finding S4). Only w= changes; ad, as, pd and ps stay as extracted. With weaker
# feedback VIH+ falls and VIH- rises (design review, finding L5: -39 and +43 mV at tt, schematic),
# so the rebuilt r1 Liberty's input thresholds leave the committed ones, and signoff's rebuilt
# check, which compares them within 1%, fails.
#   tclsh tests/faults/feedback_w_halved.tcl      (from the project's root)
# Exits 1 when the netlist is missing, or does not hold exactly one NMOS and one PMOS gated by Y.

set path build/extracted/serac_stinv_r1_1.spice
if {[catch {
    set f [open $path]; set text [read $f]; close $f
    set out {}
    set found {}
    foreach line [split $text \n] {
        # Device lines of the extracted netlist: Xn drain gate source body model k=v ...
        if {[regexp {^X\S+\s+\S+\s+(\S+)\s+\S+\s+\S+\s+(sg13_lv_nmos|sg13_lv_pmos)\s} $line -> gate model]
                && [regexp {^Y(__|$)} $gate]} {
            if {![regexp {\sw=([0-9.]+)u\s} $line -> w]} { error "$path: no w= in '$line'" }
            set half [format %.4g [expr {$w / 2.0}]]
            regsub {\sw=[0-9.]+u\s} $line " w=${half}u " line
            lappend found "$model w=${w}u to ${half}u"
        }
        lappend out $line
    }
    if {[llength [lsearch -all $found sg13_lv_nmos*]] != 1 || [llength [lsearch -all $found sg13_lv_pmos*]] != 1} {
        error "$path: wanted one NMOS and one PMOS gated by Y, found: $found"
    }
    set f [open $path w]; puts -nonewline $f [join $out \n]; close $f
    puts "feedback_w_halved: $path: [join $found {; }]"
    exec make -j4 lib >@ stdout 2>@ stderr
} err]} {
    puts stderr "feedback_w_halved: $err"
    exit 1
}
