* hyst: hysteresis loop of the three SERAC Schmitt inverters, extracted, at each corner
*
* A [[bench]] of signoff/serac.toml. signoff runs it on the netlists it extracts (parasitics "rc")
* at every corner, with the corner's models, temperature and {vdd}, and judges the [[spec]] rows
* loop_* and centre_* on what it prints.
*
* Method: each cell has its own input source; two DC sweeps of it, up from 0 to VDD and down from
* VDD to 0, in 0.1 mV steps. Each point of a DC sweep starts from the previous point's
* solution, so each output stays on its branch up to its fold; no ramp rate or capacitance enters
* the result, and the sweep has a fixed number of points (VDD / 0.1 mV + 1 each way).
* VIH+ (vih_rise_*): A rising, Y falls through VDD/2. VIH- (vih_fall_*): A falling, Y rises through
* VDD/2. loop_* = VIH+ - VIH-; centre_* = (VIH+ + VIH-)/2 - VDD/2. Printed in mV.
* The same definitions as the characteriser's (char/dc.sp, char/thresholds.tcl), whose VIH+ and
* VIH- are the Liberty files' input thresholds.
* No random source; the seed is signoff's.

VDD vdd 0 {vdd}
VA_R0P25 a_r0p25 0 0
VA_R1    a_r1    0 0
VA_R4    a_r4    0 0
XR0P25 a_r0p25 y_r0p25 vdd 0 serac_stinv_r0p25_1
XR1    a_r1    y_r1    vdd 0 serac_stinv_r1_1
XR4    a_r4    y_r4    vdd 0 serac_stinv_r4_1

.control
* VDD as the deck sets it, kept in shell variables, which every plot sees (a vector stays in its
* plot, and each analysis starts a new one).
op
let vsup = v(vdd)
let vh = vsup / 2
set vs = "$&vsup"
set vhalf = "$&vh"

* One cell's input swept at a time, the others held at 0 V, where each has one stable state: at
* the fold of one cell, ngspice's fallbacks (gmin and source stepping) solve the whole circuit
* again, and a second cell in its bistable range could land on its other branch. In a first run
* with one source for all three, every cell read the r4 cell's VIH+ (710.35 mV).
foreach c r0p25 r1 r4
  dc va_$c 0 $vs 0.1m
  meas dc up when v(y_$c)=$vhalf fall=1
  let upv = up
  set u = "$&upv"
  dc va_$c $vs 0 -0.1m
  meas dc down when v(y_$c)=$vhalf rise=1
  let downv = down
  set d = "$&downv"
  let vih_rise = 1000 * $u
  let vih_fall = 1000 * $d
  let loop = 1000 * ($u - $d)
  let centre = 1000 * (($u + $d) / 2 - $vhalf)
  echo "vih_rise_$c = $&vih_rise"
  echo "vih_fall_$c = $&vih_fall"
  echo "loop_$c = $&loop"
  echo "centre_$c = $&centre"
end
.endc

.end
