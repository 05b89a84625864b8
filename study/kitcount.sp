* kitcount: the kit's 8-bit ripple counter under the stimulus of benches/count.sp (study/noise.md)
* @NETLIST@, @SECTION@, @VDD@ V, @TEMP@ C; .ic at the count @START@; run 1 when @LONG@ = 1
*
* Template, filled by study/run.tcl. Circuit (SERAC architecture, section 9): eight
* sg13g2_dfrbpq_1, each with sg13g2_inv_1 from Q to D; the inverter's output (D, = !Q) clocks
* the next bit; bit 0's CLK is the input c0. 5 fF from each Q to ground, as the bench. RESET_B of
* all eight bits is one source, the bench's CLR inverted: low from 0.55 to 1.95 ns. VDD and VSS
* each have their own source. The clock is the bench's: rising edge n at 4 ns + (n - 1) x 5 ns,
* 50 ps ramps, high 2.45 ns.
*   Run 1 (@LONG@ = 1), 0 to 1485 ns at a maximum step of 100 ps: the clear, 296 rising edges;
*   count_edges read at 1484 ns as the bench reads it; the charge per count over the bench's wrap
*   window (197.75 to 1477.75 ns, 256 whole periods) / 256. No hold phase.
*   Short run, 0 to 138 ns at a maximum step of 10 ps, the reset held high, from the count @START@
*   set by .ic on each bit's slave node net5 (= Q) and master node net6 (= Q while the bit's clock
*   is low, !Q while high), 25 edges; the window is the bench's, 42.75 to 127.75 ns: 17 periods
*   from the count @START@ + 8. Prints its count at the window's start and 10 ns after its end.
* Peaks: the larger of the current drawn from VDD and the current returned into VSS (the bench's
* peak_all); peak_pos and peak_neg alone. The prefix @P@ names the short run in the printout.

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.option seed=1
.param vdd=@VDD@

VDD  vdd  0 {vdd}
VSS  vss  0 0
VRST rstb 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0 1.95n 0 2n {vdd})
VCLKA c0 0 PULSE(0 {vdd} 4n 50p 50p 2.45n 5n 296)

* sg13g2_dfrbpq_1: Q CLK D RESET_B VDD VSS; sg13g2_inv_1: Y A VDD VSS
X0 q0 c0 c1 rstb vdd vss sg13g2_dfrbpq_1
XI0 c1 q0 vdd vss sg13g2_inv_1
X1 q1 c1 c2 rstb vdd vss sg13g2_dfrbpq_1
XI1 c2 q1 vdd vss sg13g2_inv_1
X2 q2 c2 c3 rstb vdd vss sg13g2_dfrbpq_1
XI2 c3 q2 vdd vss sg13g2_inv_1
X3 q3 c3 c4 rstb vdd vss sg13g2_dfrbpq_1
XI3 c4 q3 vdd vss sg13g2_inv_1
X4 q4 c4 c5 rstb vdd vss sg13g2_dfrbpq_1
XI4 c5 q4 vdd vss sg13g2_inv_1
X5 q5 c5 c6 rstb vdd vss sg13g2_dfrbpq_1
XI5 c6 q5 vdd vss sg13g2_inv_1
X6 q6 c6 c7 rstb vdd vss sg13g2_dfrbpq_1
XI6 c7 q6 vdd vss sg13g2_inv_1
X7 q7 c7 c8 rstb vdd vss sg13g2_dfrbpq_1
XI7 c8 q7 vdd vss sg13g2_inv_1
CQ0 q0 0 5f
CQ1 q1 0 5f
CQ2 q2 0 5f
CQ3 q3 0 5f
CQ4 q4 0 5f
CQ5 q5 0 5f
CQ6 q6 0 5f
CQ7 q7 0 5f

@IC@

.option klu

.control
set norefvalue
save v(vdd) v(c0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) vdd#branch vss#branch
let long = @LONG@
if long > 0
  tran 10p 1485n 0 100p
  let vsup = v(vdd)[0]
  let vhi = 0.9 * vsup
  let vlo = 0.1 * vsup
  let count = 0
  let weight = 1
  let spoilt = 0
  foreach k 0 1 2 3 4 5 6 7
    meas tran qe$k find v(q$k) at=1484n
    let level = qe$k
    if level gt vhi
      let count = count + weight
    else
      if level ge vlo
        let spoilt = spoilt + 1
      end
    end
    let weight = 2 * weight
  end
  if spoilt gt 0
    let count = -1
  end
  echo "count_edges = $&count"
  let ipos = -vdd#branch
  let ineg = vss#branch
  meas tran m_charge_pos integ ipos from=197.75n to=1477.75n
  meas tran m_charge_neg integ ineg from=197.75n to=1477.75n
  let charge = 1e15 * m_charge_pos / 256
  let charge_neg = 1e15 * m_charge_neg / 256
  echo "kit_charge_fc = $&charge"
  echo "kit_charge_neg_fc = $&charge_neg"
  destroy all
end
alter @vrst[pwl] = [ 0 @VDD@ 1u @VDD@ ]
alter @vclka[pulse] = [ 0 @VDD@ 4n 50p 50p 2.45n 5n 25 ]
tran 10p 138n 0 10p
let vsup = v(vdd)[0]
let vhi = 0.9 * vsup
let vlo = 0.1 * vsup
let count = 0
let weight = 1
let spoilt = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran qs$k find v(q$k) at=42.75n
  let level = qs$k
  if level gt vhi
    let count = count + weight
  else
    if level ge vlo
      let spoilt = spoilt + 1
    end
  end
  let weight = 2 * weight
end
if spoilt gt 0
  let count = -1
end
echo "@P@_start = $&count"
let count = 0
let weight = 1
let spoilt = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran qt$k find v(q$k) at=137.75n
  let level = qt$k
  if level gt vhi
    let count = count + weight
  else
    if level ge vlo
      let spoilt = spoilt + 1
    end
  end
  let weight = 2 * weight
end
if spoilt gt 0
  let count = -1
end
echo "@P@_end = $&count"
let ipos = -vdd#branch
let ineg = vss#branch
let iall = (abs(ipos) + abs(ineg) + abs(abs(ipos) - abs(ineg))) / 2
let apos = abs(ipos)
let aneg = abs(ineg)
meas tran m_peak_all max iall from=42.75n to=127.75n
meas tran m_peak_pos max apos from=42.75n to=127.75n
meas tran m_peak_neg max aneg from=42.75n to=127.75n
let pa = 1e6 * m_peak_all
let pp = 1e6 * m_peak_pos
let pn = 1e6 * m_peak_neg
echo "@P@_peak_all_ua = $&pa"
echo "@P@_peak_pos_ua = $&pp"
echo "@P@_peak_neg_ua = $&pn"
.endc

.end
