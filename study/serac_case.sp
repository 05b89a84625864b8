* serac_case: benches/count.sp on @NETLIST@, @SECTION@, @VDD@ V, @TEMP@ C (study/noise.md)
*
* Template, filled by study/run.tcl (spice::fill): the bench deck benches/count.sp included
* whole, with the kit's models of the corner, the temperature, the parameter vdd and one netlist
* of serac_tcnt_1 (extracted, the CDL, or a lever's CDL of study/levers/). Its stimulus, reads
* and printout are the bench's, as in tests/cases/count_case.sp.

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.option seed=1
.param vdd=@VDD@
.include @DECK@

.end
