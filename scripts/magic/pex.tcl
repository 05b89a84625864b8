# pex.tcl: writes build/pex/$CELL.spice, Magic's extraction of cells/$CELL/$CELL.mag with
# resistance and capacitance: a flat subcircuit whose ports follow cell.tcl's port order.
#   CELL=<cell> magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       scripts/magic/pex.tcl </dev/null
# Optional: SRC (the .mag, default cells/$CELL/$CELL.mag), OUT (output folder, default build/pex).
# Run folder for .ext, .sim, .nodes and .res.ext: $OUT/$CELL/, emptied first.
# Any error prints a message naming the file and ends Magic with status 1.

set script scripts/magic/pex.tcl
if {[catch {
    source [file join [file dirname [file normalize [info script]]] magcheck.tcl]
    set in [magcheck::inputs $script pex]
    set cell [dict get $in cell]
    set src [dict get $in src]
    set ports [dict get $in def ports]
    set outdir [file normalize [dict get $in out]]
    set out [file join $outdir $cell.spice]
    set part [file join $outdir $cell.part.spice]
    set run [file join $outdir $cell]
    file delete -force $out $part $run
    file mkdir $run

    magcheck::load_cell $src $cell
    cd $run
    extract path $run
    extract all
    magcheck::nonempty [file join $run $cell.ext]
    ext2sim labels on
    ext2sim
    magcheck::nonempty [file join $run $cell.sim]
    # Every net gets its resistor network: threshold 0 and tolerance 1e-6 (as signoff's own
    # extraction sets them; on serac_stinv_r1_1 the defaults gave the same 44 resistors).
    extresist threshold 0
    extresist tolerance 1e-6
    extresist all
    set resext [file join $run $cell.res.ext]
    if {![file exists $resext]} {
        error "$resext: extresist wrote no file"
    }
    # extresist puts each net's coupling capacitance on that net's rnode lines again, and
    # ext2spice keeps the coupling capacitors too, so every coupling capacitance counted twice
    # (Magic's issue "extresist converts coupling capacitance to substrate capacitance and can
    # double-count preserved coupling caps"; seen on Magic 8.3.629: net Y of serac_stinv_r1_1 had
    # 1.724 fF here against 0.960 fF in signoff's extraction). The rnode capacitances are set to
    # 0, so each capacitance counts once; a net's capacitance to substrate stays on its first node.
    # tests/unit/netcap.test compares every net with signoff's extraction within 5% (finding O5).
    set f [open $resext]
    set lines [split [read $f] \n]
    close $f
    set rnodes 0
    set edited {}
    foreach line $lines {
        if {[regexp {^rnode (\S+) (\S+) (\S+) (.*)$} $line -> node r c rest]} {
            set line "rnode $node $r 0 $rest"
            incr rnodes
        }
        lappend edited $line
    }
    if {$rnodes == 0} {
        error "$resext: no rnode line"
    }
    set f [open $resext w]
    puts -nonewline $f [join $edited \n]
    close $f
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice hierarchy off
    ext2spice subcircuits top on
    ext2spice subcircuits descend off
    ext2spice -o $part
    set c [magcheck::check_spice $part $cell $ports]
    if {[dict get $c devices] > 0 && [dict get $c resistors] == 0} {
        error "$part: no resistor in a netlist with [dict get $c devices] devices (extresist did not run)"
    }
    file rename -force $part $out
    puts "pex.tcl: wrote [file join [dict get $in out] $cell.spice] ([dict get $c devices] devices, [dict get $c resistors] resistors,\
        [dict get $c capacitors] capacitors; ports $ports)"
} msg]} {
    catch {file delete -force $part}
    # An uncaught Tcl error leaves Magic with status 0; exit 1 gives status 1.
    puts stderr "$script: error: $msg"
    flush stderr
    exit 1
    quit -noprompt
}
quit -noprompt
