# Draws serac_stinv_r0p25_1.mag beside this file from cell.tcl: the six-transistor Schmitt inverter
# of layout/stinv.tcl on the row template of layout/template.tcl. Run by 'make mag'.
source [file join [file dirname [info script]] .. .. layout draw.tcl]
