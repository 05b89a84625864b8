* dc: thresholds and leakage of @CELL@, extracted, @CORNER@ (@SECTION@, @VDD@ V, @TEMP@ C)
*
* Template: char/char.tcl fills the placeholders (spice::fill) and runs the copy in
* build/char/@CELL@/@CORNER@/dc/. @NETLIST@ is build/extracted/@CELL@.spice, the netlist that
* signoff extract writes; models as the kit's .spiceinit loads them (OSDI PSP, cornerMOSlv.lib).
*
* Thresholds: two DC sweeps of the input, up from 0 to VDD and down from VDD to 0, in 0.1 mV
* steps; each point starts from the last one's solution, so the output keeps its branch up to
* the fold. wrdata writes v(a) and v(y) of each sweep (up.dat, down.dat); char/thresholds.tcl
* reads VIH+ (input rising, output falling through VDD/2) and VIH- (input falling, output rising
* through VDD/2) from them. A fixed number of points: VDD / 0.1 mV + 1 each way.
* Leakage: an operating point with the input at 0 and one at VDD; the power drawn from every
* source, in W: VDD * -i(VDD), and at A = VDD the input's gate leakage, VDD * -i(VA); VSS is at
* 0 V. gmin and abstol are 1e-15 (S, A) in this deck: at ngspice's default gmin (1e-12 S) the
* A = 0 point of serac_stinv_r1_1 at typ_1p20V_25C read 122.0 pW, at 1e-15 S 95.4 pW (runs while
* this deck was written); the sweeps keep their thresholds within 0.1 mV either way.
* No random source; the seed is fixed all the same.

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.option seed=1 gmin=1e-15 abstol=1e-15

VDD vdd 0 @VDD@
VSS vss 0 0
VA a 0 0
@INSTANCE@

.control
set wr_singlescale
set wr_vecnames
dc VA 0 @VDD@ 0.1m
wrdata up.dat v(a) v(y)
dc VA @VDD@ 0 -0.1m
wrdata down.dat v(a) v(y)

alter VA dc = 0
op
let p_low = -@VDD@ * i(VDD)
echo "leak_low = $&p_low"
alter VA dc = @VDD@
op
let p_high = -@VDD@ * (i(VDD) + i(VA))
echo "leak_high = $&p_high"
.endc

.end
