* row: one table row of @CELL@, extracted, @CORNER@ (@SECTION@, @VDD@ V, @TEMP@ C), slew @SLEW@ ns
*
* Template: char/char.tcl fills the placeholders (spice::fill) and runs the copy in
* build/char/@CELL@/@CORNER@/row@ROW@/. @NETLIST@ is build/extracted/@CELL@.spice.
*
* One table row a run: seven copies of the cell on one input source, one load each (the output's
* own load index, setup::output_loads: 1 fF, 23.4 fF, ..., the end of cell.tcl's load_end), each
* copy with a supply source of its own, so that its energy is read alone. The input is a
* straight ramp from 0 to VDD and back, each edge @TRAMP@ ns long: the 20 to 80% slew @SLEW@ ns
* (index_1 row @ROW@) divided by 0.6. Rising edge from @T1@ ns,
* falling edge from @T2@ ns; each edge's window lasts @WINDOW@ ns (ramp plus settling) and the
* run ends 0.1 ns after the second window.
* Delays (ns): from the input crossing its threshold, VIH+ = @VIHR@ V on the rising edge and
* VIH- = @VIHF@ V on the falling one, to the output crossing VDD/2. Transitions: 20 to 80% of VDD.
* Energy: the charge from each supply source over each window; char/char.tcl turns it into
* energy less leakage and the load's CV^2. Pin capacitance: the input source's charge over each
* window, over VDD, shared by seven copies. Settling: each output's level at the end of each
* window, within 1% of its rail or the run fails.
* Step: tran's maximum step is @TMAX@ ns; a source that drives nothing (VFINE) puts a breakpoint
* every 20 ps through each ramp and 2 ns after it, where the outputs switch, which keeps the step
* near 4 ps there (char/jobs.tcl, seq::fine). KLU solves the matrix (.option klu).
* No random source; the seed is fixed all the same.

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.option klu seed=1

VSS vss 0 0
VA a 0 PWL(0 0 @T1@n 0 @T1R@n @VDD@ @T2@n @VDD@ @T2R@n 0)
@COPIES@
@FINE@

.control
tran @STEP@n @TSTOP@n 0 @TMAX@n
@MEASURES@
meas tran qa_rise integ i(VA) from=@T1@n to=@T2@n
meas tran qa_fall integ i(VA) from=@T2@n to=@T3@n
.endc

.end
