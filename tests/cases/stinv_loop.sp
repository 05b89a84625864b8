* stinv_loop: hysteresis loop of @CELL@, schematic, @SECTION@, @VDD@ V, @TEMP@ C
*
* Template: tests/cases/run_loop.tcl fills @CELL@, @NETLIST@, @SECTION@, @VDD@ and @TEMP@
* (spice::fill in char/spice.tcl) and runs the copy in build/cases/stinv_loop/<cell>/<corner>/.
* @NETLIST@ is the cell's CDL schematic, cells/<cell>/<cell>.cdl, with each device line
* written as a call of the kit's subcircuit model (spice::cdl_netlist); sizes are the CDL's.
* The run folder's .spiceinit is the kit's (PDK=ihp-sg13g2): it loads the OSDI PSP model and
* puts the kit's model folder on the source path, where cornerMOSlv.lib is found.
*
* Method: two DC sweeps of the input A, up from 0 to VDD and down from VDD to 0, in 0.1 mV
* steps. Each point of a DC sweep starts from the previous point's solution, so the output stays
* on its branch until the branch ends at the fold; the sweep has a fixed number of points
* (VDD / 0.1 mV + 1 each way) and no ramp rate or capacitance enters the result.
* VIH+ (vih_rise): A rising, Y falls through VDD/2. VIH- (vih_fall): A falling, Y rises
* through VDD/2. loop_width = VIH+ - VIH-. centre_offset = (VIH+ + VIH-)/2 - VDD/2. All in V.
* No random source: nothing depends on a seed (seed fixed at 1 all the same).

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.option seed=1

VDD vdd 0 @VDD@
VSS vss 0 0
VA a 0 0
XDUT a y vdd vss @CELL@

.control
let vsup = @VDD@
let vhalf = vsup / 2

dc VA 0 @VDD@ 0.1m
meas dc vih_rise when v(y)=$&vhalf fall=1
set vr = "$&vih_rise"

dc VA @VDD@ 0 -0.1m
meas dc vih_fall when v(y)=$&vhalf rise=1
set vf = "$&vih_fall"

let width = $vr - $vf
let centre = ($vr + $vf) / 2 - vhalf
echo "loop_width = $&width"
echo "centre_offset = $&centre"
.endc

.end
