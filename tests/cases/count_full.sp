* count_full: the full 10 ps run of the counting bench on @NETLIST@, @SECTION@, @VDD@ V, @TEMP@ C
*
* Template: tests/cases/run_count.tcl -full fills @NETLIST@, @KITNETLIST@ (the kit's
* sg13g2_dfrbpq_1 and sg13g2_inv_1), @SECTION@, @VDD@, @TEMP@ and
* @CIRCUIT@ (spice::fill in char/spice.tcl) and runs the copy in build/cases/count/<netlist>/<corner>/
* beside the bench's own run (count_case.sp). @CIRCUIT@ is a file that holds the circuit of
* benches/count.sp, every line of the deck but its title, its .control block and .end, as
* tests/cases/countfull.tcl cuts it out: the same two counters, sources, loads and .ic as the bench.
* In place of the bench's two transients, one transient from 0 to 1478 ns at a maximum time step of
* 10 ps (the bench's stimulus up to the end of its wrap window), with the bench's clear.
*
* Printed (read by tests/cases/countfull.tcl):
*   full_peak_all_ua, full_peak_c_ua, full_peak_pos_ua, full_peak_neg_ua   uA: the bench's four
*       peaks, computed as the bench computes them, over the wrap window (197.75 ns to 1477.75 ns,
*       256 whole clock periods); the m_* line of each gives its time
*   full_charge_fc, full_charge_neg_fc, full_charge_c_fc   fC per count over the same window, as
*       the bench's charge_fc, charge_neg_fc and charge_c_fc
*   full_kit_charge_fc, full_kit_charge_neg_fc   fC per count of the kit's counter, as the bench's
*       kit_charge_fc and kit_charge_neg_fc
*   m_full_peak_kall, m_full_peak_kpos, m_full_peak_kneg   A: the kit counter's peaks over the wrap
*       window (all, from VDD, into VSS), computed as the bench computes kit_peak_all_ua
*   pkall<n>, pkpos<n>, pkneg<n>   A: the same over the period of rising edge n alone
*   pall<n>, pc<n>, ppos<n>, pneg<n>   A: the four peaks over the period of rising edge n alone,
*       n = 40..295, from t(n) - 1.25 ns to t(n) + 3.75 ns, t(n) = 4 ns + (n - 1) x 5 ns (the
*       rising edge that takes the count from (n - 1) mod 256 on, and the falling edge after it)

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.include @KITNETLIST@
.temp @TEMP@
.option seed=1
.param vdd=@VDD@
.include @CIRCUIT@

.control
set norefvalue
save v(vdd) v(c0) vdd#branch vddc#branch vss#branch vssc#branch vkdd#branch vkss#branch
tran 10p 1478n 0 10p

let ipos = -(vdd#branch + vddc#branch)
let ineg = vss#branch + vssc#branch
let ivddc = -vddc#branch
let ivssc = vssc#branch
let iall = (abs(ipos) + abs(ineg) + abs(abs(ipos) - abs(ineg))) / 2
let ic = (abs(ivddc) + abs(ivssc) + abs(abs(ivddc) - abs(ivssc))) / 2
let apos = abs(ipos)
let aneg = abs(ineg)
let kpos = -vkdd#branch
let kneg = vkss#branch
let kall = (abs(kpos) + abs(kneg) + abs(abs(kpos) - abs(kneg))) / 2
let akpos = abs(kpos)
let akneg = abs(kneg)
meas tran m_full_peak_kall max kall from=197.75n to=1477.75n
meas tran m_full_peak_kpos max akpos from=197.75n to=1477.75n
meas tran m_full_peak_kneg max akneg from=197.75n to=1477.75n
meas tran m_full_kit_charge_pos integ kpos from=197.75n to=1477.75n
meas tran m_full_kit_charge_neg integ kneg from=197.75n to=1477.75n
let v8 = 1e15 * m_full_kit_charge_pos / 256
let v9 = 1e15 * m_full_kit_charge_neg / 256
echo "full_kit_charge_fc = $&v8"
echo "full_kit_charge_neg_fc = $&v9"
meas tran m_full_peak_all max iall from=197.75n to=1477.75n
meas tran m_full_peak_c max ic from=197.75n to=1477.75n
meas tran m_full_peak_pos max apos from=197.75n to=1477.75n
meas tran m_full_peak_neg max aneg from=197.75n to=1477.75n
meas tran m_full_charge_pos integ ipos from=197.75n to=1477.75n
meas tran m_full_charge_neg integ ineg from=197.75n to=1477.75n
meas tran m_full_charge_c integ ivddc from=197.75n to=1477.75n
let v1 = 1e6 * m_full_peak_all
let v2 = 1e6 * m_full_peak_c
let v3 = 1e6 * m_full_peak_pos
let v4 = 1e6 * m_full_peak_neg
let v5 = 1e15 * m_full_charge_pos / 256
let v6 = 1e15 * m_full_charge_neg / 256
let v7 = 1e15 * m_full_charge_c / 256
echo "full_peak_all_ua = $&v1"
echo "full_peak_c_ua = $&v2"
echo "full_peak_pos_ua = $&v3"
echo "full_peak_neg_ua = $&v4"
echo "full_charge_fc = $&v5"
echo "full_charge_neg_fc = $&v6"
echo "full_charge_c_fc = $&v7"

* The peaks of each period of the wrap window, one rising edge n at a time.
let n = 40
while n le 295
  let a = 4e-9 + (n - 1) * 5e-9 - 1.25e-9
  let b = a + 5e-9
  meas tran pall$&n max iall from=$&a to=$&b
  meas tran pc$&n max ic from=$&a to=$&b
  meas tran ppos$&n max apos from=$&a to=$&b
  meas tran pneg$&n max aneg from=$&a to=$&b
  meas tran pkall$&n max kall from=$&a to=$&b
  meas tran pkpos$&n max akpos from=$&a to=$&b
  meas tran pkneg$&n max akneg from=$&a to=$&b
  let n = n + 1
end
.endc

.end
