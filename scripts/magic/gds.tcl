# gds.tcl: writes build/gds/$CELL.gds from cells/$CELL/$CELL.mag.
#   CELL=<cell> magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       scripts/magic/gds.tcl </dev/null
# Optional: SRC (the .mag, default cells/$CELL/$CELL.mag), OUT (output folder, default build/gds).
# Any error prints a message naming the file and ends Magic with status 1.

set script scripts/magic/gds.tcl
if {[catch {
    source [file join [file dirname [file normalize [info script]]] magcheck.tcl]
    set in [magcheck::inputs $script gds]
    set cell [dict get $in cell]
    set src [dict get $in src]
    set out [file join [dict get $in out] $cell.gds]
    set part [file join [dict get $in out] $cell.part.gds]
    file delete -force $out $part

    gds labels yes

    magcheck::load_cell $src $cell
    gds write $part
    magcheck::nonempty $part
    file rename -force $part $out
    puts "gds.tcl: wrote $out ([file size $out] bytes)"
} msg]} {
    catch {file delete -force $part}
    # An uncaught Tcl error leaves Magic with status 0; exit 1 gives status 1.
    puts stderr "$script: error: $msg"
    flush stderr
    exit 1
    quit -noprompt
}
quit -noprompt
