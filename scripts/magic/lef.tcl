# lef.tcl: writes build/lef/$CELL.lef, the row-cell abstract of cells/$CELL/$CELL.mag.
#   CELL=<cell> magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       scripts/magic/lef.tcl </dev/null
# Optional: SRC (the .mag, default cells/$CELL/$CELL.mag), OUT (output folder, default build/lef).
# CLASS, SITE and SYMMETRY come from the cell's properties LEFclass, LEFsite and LEFsymmetry,
# SIZE from FIXED_BBOX; all set by the row template.
# "lef write -nomaster": pins with every shape of their net on the routing layers, OBS with the
# other routing-layer shapes one by one, nothing on GatPoly, as in the kit's sg13g2_stdcell.lef.
# Plain "lef write" also writes GatPoly (the tech's masterslice layer) in pins and OBS;
# -hide covers each layer with one obstruction; -toplayer moves a pin with a Metal2 shape off
# Metal1 into OBS (each compared on a test cell with Magic 8.3.629).
# Magic writes a contact's metal but not its cut: the cuts are read here from the GDS output
# style's cut layers (cif see, one feedback area a cut, in um) and put into the pins and OBS by
# lefcuts::merge (scripts/magic/lefcuts.tcl says why and how).
# Any error prints a message naming the file and ends Magic with status 1.

set script scripts/magic/lef.tcl
if {[catch {
    source [file join [file dirname [file normalize [info script]]] magcheck.tcl]
    source [file join [file dirname [file normalize [info script]]] lefcuts.tcl]
    set in [magcheck::inputs $script lef]
    set cell [dict get $in cell]
    set src [dict get $in src]
    set out [file join [dict get $in out] $cell.lef]
    set part [file join [dict get $in out] $cell.part.lef]
    file delete -force $out $part

    magcheck::load_cell $src $cell
    lef write $part -nomaster
    # GDS output layer of each cut (the kit's Magic tech, style gdsii) and its LEF name.
    units microns
    set cuts [dict create]
    foreach {cif leflayer} {VIA1 Via1 VIA2 Via2 VIA3 Via3 VIA4 Via4 VIA5 TopVia1 VIA6 TopVia2} {
        select top cell
        feedback clear
        cif see $cif
        for {set i 1} {$i <= [feedback count]} {incr i} {
            feedback find $i
            dict lappend cuts $leflayer [box values]
        }
    }
    feedback clear
    set f [open $part r]
    set text [read $f]
    close $f
    set f [open $part w]
    puts -nonewline $f [lefcuts::merge $text $cuts]
    close $f
    magcheck::check_lef $part $cell
    file rename -force $part $out
    puts "lef.tcl: wrote $out"
} msg]} {
    catch {file delete -force $part}
    # An uncaught Tcl error leaves Magic with status 0; exit 1 gives status 1.
    puts stderr "$script: error: $msg"
    flush stderr
    exit 1
    quit -noprompt
}
quit -noprompt
