* count_case: benches/count.sp on @NETLIST@, @SECTION@, @VDD@ V, @TEMP@ C
*
* Template: tests/cases/run_count.tcl fills @NETLIST@, @KITNETLIST@, @SECTION@, @VDD@, @TEMP@ and @DECK@
* (spice::fill in char/spice.tcl) and runs the copy in build/cases/count/<netlist>/<corner>/.
* @KITNETLIST@ holds the kit's sg13g2_dfrbpq_1 and sg13g2_inv_1 for the kit's counter of the deck:
* with the extracted netlist, as `signoff extract` writes them (build/kit/); with the CDL, the kit's
* own ngspice netlist of its cells (libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice).
* It gives the bench deck what signoff gives it: the kit's models of the corner, the temperature,
* the parameter vdd and the cell. @NETLIST@ is serac_tcnt_1's extracted netlist as signoff writes
* it, or its CDL schematic with each device line written as a call of the kit's subcircuit model
* (spice::cdl_netlist). The run folder's .spiceinit is the kit's (PDK=ihp-sg13g2): it loads the
* OSDI PSP model and puts the kit's model folder on the source path, where cornerMOSlv.lib is found.
* @DECK@ is benches/count.sp itself, included whole: its stimulus, reads and printout are the
* bench's, so this case and signoff's runs measure the same thing.

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.include @KITNETLIST@
.temp @TEMP@
.option seed=1
.param vdd=@VDD@
.include @DECK@

.end
