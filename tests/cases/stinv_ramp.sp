* stinv_ramp: VIH+ and VIH- of @CELL@ from a slow two-direction transient ramp, @SECTION@, @VDD@ V, @TEMP@ C
*
* Template: tests/cases/run_second.tcl fills every placeholder (spice::fill in char/spice.tcl) and runs
* the copy in build/cases/second_run/<netlist>/. @NETLIST@ is the netlist under test, copied
* into the run folder unchanged: the extracted netlist the characteriser reads, or the CDL
* netlist that tests/cases/run_loop.tcl writes. The run folder's .spiceinit is the kit's
* (PDK=ihp-sg13g2), with one thread; it finds cornerMOSlv.lib on the kit's model path.
*
* Method: the input A holds at 0 V for @THOLD@ s, rises linearly to VDD in @TEDGE@ s, holds at
* VDD for @THOLD@ s, falls linearly to 0 V in @TEDGE@ s and holds at 0 V for @THOLD@ s. Y has
* no load but the netlist's own. Every accepted time point of time, v(a) and v(y) is written to
* @DATA@ (wrdata, wr_vecnames, wr_singlescale). run_second.tcl splits the points at the middle
* of the hold at VDD and reads, with thresholds::loop (char/thresholds.tcl), the input where
* the output crosses VDD/2: VIH+ (vih_rise) on the rising half, VIH- (vih_fall) on the falling
* half. The meas lines below read the same two crossings inside ngspice; run_second.tcl
* requires both readings to agree.
*
* Time step: the ramp moves the input by VDD / TEDGE = @SLOPE_MV_NS@ mV/ns. A crossing is placed
* by linear interpolation between the two accepted time points that straddle it, and the
* input at the true crossing lies between the inputs at those two points. The points are at
* most TMAX = @TMAX@ s apart (the fourth argument of tran), so the reading is off the input at
* the true crossing by at most VDD / TEDGE x TMAX = @BOUND_MV@ mV, well under 1 mV. Near the
* switch ngspice's truncation error control takes much shorter steps than TMAX, so the bound
* is loose there. What the bound does not cover is the cell's own lag behind a moving input
* (its switching delay times the input's slope); that lag is part of what the comparison with
* the DC sweep measures.
* Bounded by counts: at least (3 THOLD + 2 TEDGE) / TMAX time points, and the iteration
* limits of the run folder's .spiceinit. No random source: nothing depends on a seed (seed
* fixed at 1 all the same).

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.option seed=1

VDD vdd 0 @VDD@
VSS vss 0 0
VA a 0 PWL(0 0 @T1@ 0 @T2@ @VDD@ @T3@ @VDD@ @T4@ 0 @TSTOP@ 0)
XDUT a y vdd vss @CELL@

.control
set wr_vecnames
set wr_singlescale
let vsup = @VDD@
let vhalf = vsup / 2

tran 1n @TSTOP@ 0 @TMAX@
wrdata @DATA@ v(a) v(y)
meas tran vih_rise_ngspice find v(a) when v(y)=$&vhalf fall=1
meas tran vih_fall_ngspice find v(a) when v(y)=$&vhalf rise=1
let npoints = length(time)
echo "time_points = $&npoints"
.endc

.end
