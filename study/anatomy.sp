* anatomy: where the peak of serac_tcnt_1's counter goes (study/noise.md)
* @NETLIST@, @SECTION@, @VDD@ V, @TEMP@ C
*
* Template, filled by study/run.tcl (mode anatomy). The circuit, the .ic (the count 247) and the
* clock of the short run of benches/count.sp (CLR held low, 25 rising edges, 0 to 138 ns at a
* maximum step of 10 ps; window 42.75 to 127.75 ns, counts 255 through the wrap to 16). The CDL
* netlist puts each source of a device on VDDC or VSSC through its own 0 V source V<device>3, so
* that i(v.xK.v<device>3) is the device's current: positive from the device into VSSC, negative
* from VDDC into the device.
* Printed: t_peak (s), the time of the largest current returned into VSS + VSSC in the window,
* and peak_neg_ua; at t_peak, each probed device current of bits 0 and 1 (uA, d<bit>_<device>),
* the total of each bit's NMOS sources (n<bit>_ua) and PMOS sources (p<bit>_ua), and the
* levels of the nodes of bits 0 and 1 (V); the same at t_pos, the peak drawn from VDD + VDDC;
* each bit's local clock against its CLK at the edge of the peak and the falling edge after it.

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.option seed=1
.param vdd=@VDD@

VDD  vdd  0 {vdd}
VDDC vddc 0 {vdd}
VSS  vss  0 0
VSSC vssc 0 0
VCLR clr 0 0
VCLKA c0 0 PULSE(0 {vdd} 4n 50p 50p 2.45n 5n 25)
X0 c0 clr q0 c1 vdd vss vddc vssc serac_tcnt_1
X1 c1 clr q1 c2 vdd vss vddc vssc serac_tcnt_1
X2 c2 clr q2 c3 vdd vss vddc vssc serac_tcnt_1
X3 c3 clr q3 c4 vdd vss vddc vssc serac_tcnt_1
X4 c4 clr q4 c5 vdd vss vddc vssc serac_tcnt_1
X5 c5 clr q5 c6 vdd vss vddc vssc serac_tcnt_1
X6 c6 clr q6 c7 vdd vss vddc vssc serac_tcnt_1
X7 c7 clr q7 c8 vdd vss vddc vssc serac_tcnt_1
CQ0 q0 0 5f
CQ1 q1 0 5f
CQ2 q2 0 5f
CQ3 q3 0 5f
CQ4 q4 0 5f
CQ5 q5 0 5f
CQ6 q6 0 5f
CQ7 q7 0 5f
.ic v(q0)={vdd} v(q1)={vdd} v(q2)={vdd} v(q3)=0 v(q4)={vdd} v(q5)={vdd} v(q6)={vdd} v(q7)={vdd}
.ic v(x0.m)={vdd} v(x1.m)={vdd} v(x2.m)={vdd} v(x3.m)=0 v(x4.m)=0 v(x5.m)={vdd} v(x6.m)={vdd} v(x7.m)={vdd}
.option klu

.control
set norefvalue
tran 10p 138n 0 10p
let vsup = v(vdd)[0]
let short_count = 255
let ipos = -(vdd#branch + vddc#branch)
let ineg = vss#branch + vssc#branch
let win = (time ge 42.75n) * (time le 127.75n)
let aneg = abs(ineg) * win
let apos = abs(ipos) * win
let mneg = vecmax(aneg)
let mpos = vecmax(apos)
let tneg = vecmax(time * (aneg ge mneg))
let tpos = vecmax(time * (apos ge mpos))
let peak_neg = 1e6 * mneg
let peak_pos = 1e6 * mpos
echo "t_peak = $&tneg"
echo "peak_neg_ua = $&peak_neg"
echo "t_pos = $&tpos"
echo "peak_pos_ua = $&peak_pos"
* the counts at the window's start and 10 ns after its end, as the bench reads them
foreach k 0 1 2 3 4 5 6 7
  meas tran la$k find v(q$k) at=42.75n
  meas tran lb$k find v(q$k) at=137.75n
end
foreach tv tneg tpos
  let tcur = $tv
  echo "at $&tcur"
  foreach p v.x0. v.x1. v.x2. v.x3. v.x4. v.x5. v.x6. v.x7.
    let sn = 0
    let sp = 0
    foreach d @NDEV@
      let y = i($p$d) * (time eq tcur)
      let cur = vecmax(y) + vecmin(y)
      let sn = sn + cur
      let u = 1e6 * cur
      echo "$p$d at $tv = $&u"
    end
    foreach d @PDEV@
      let y = i($p$d) * (time eq tcur)
      let cur = vecmax(y) + vecmin(y)
      let sp = sp + cur
      let u = 1e6 * cur
      echo "$p$d at $tv = $&u"
    end
    let sn = 1e6 * sn
    let sp = 1e6 * sp
    echo "$p nmos sum at $tv = $&sn"
    echo "$p pmos sum at $tv = $&sp"
  end
  foreach p x0. x1. x2.
    foreach n ckb m mb n1 n5 n7 n10 p1 p5 p7 p11
      let y = v($p$n) * (time eq tcur)
      let lvl = vecmax(y) + vecmin(y)
      echo "$p$n at $tv = $&lvl"
    end
  end
  foreach n c0 c1 c2 c3 q0 q1 q2
    let y = v($n) * (time eq tcur)
    let lvl = vecmax(y) + vecmin(y)
    echo "$n at $tv = $&lvl"
  end
end
* Local clock against CLK, bits 0 and 1, at the rising edge of the peak (bit 0: c0 at 54 ns
* for 1 to 2; the search starts at 53.9 ns) and the falling edge after it: crossing times of
* 50 % and of the levels 0.35 V and VDD - 0.35 V.
let lo = 0.35
let hi = vsup - 0.35
let mid = vsup / 2
set kk = 0
foreach p x0.ckb x1.ckb
  meas tran clk_r_mid$kk when v(c$kk)=mid rise=1 from=53.9n
  meas tran clk_r_lo$kk when v(c$kk)=lo rise=1 from=53.9n
  meas tran clk_r_hi$kk when v(c$kk)=hi rise=1 from=53.9n
  meas tran ckb_f_mid$kk when v($p)=mid fall=1 from=53.9n
  meas tran ckb_f_lo$kk when v($p)=lo fall=1 from=53.9n
  meas tran ckb_f_hi$kk when v($p)=hi fall=1 from=53.9n
  meas tran clk_f_mid$kk when v(c$kk)=mid fall=1 from=55n
  meas tran clk_f_lo$kk when v(c$kk)=lo fall=1 from=55n
  meas tran clk_f_hi$kk when v(c$kk)=hi fall=1 from=55n
  meas tran ckb_r_mid$kk when v($p)=mid rise=1 from=55n
  meas tran ckb_r_lo$kk when v($p)=lo rise=1 from=55n
  meas tran ckb_r_hi$kk when v($p)=hi rise=1 from=55n
  let delay_r = 1e12 * (ckb_f_mid$kk - clk_r_mid$kk)
  let delay_f = 1e12 * (ckb_r_mid$kk - clk_f_mid$kk)
  let nov_r = 1e12 * (ckb_f_lo$kk - clk_r_lo$kk)
  let pov_r = 1e12 * (clk_r_hi$kk - ckb_f_hi$kk)
  let nov_f = 1e12 * (clk_f_lo$kk - ckb_r_lo$kk)
  let pov_f = 1e12 * (ckb_r_hi$kk - clk_f_hi$kk)
  let t_r = clk_r_mid$kk
  let t_f = clk_f_mid$kk
  echo "bit $kk clk rise t = $&t_r"
  echo "bit $kk clk fall t = $&t_f"
  echo "bit $kk ckb delay after rising CLK ps = $&delay_r"
  echo "bit $kk ckb delay after falling CLK ps = $&delay_f"
  echo "bit $kk rising CLK: CLK above 0.35 V to ckb below 0.35 V ps = $&nov_r"
  echo "bit $kk rising CLK: ckb below VDD-0.35 V to CLK above VDD-0.35 V ps = $&pov_r"
  echo "bit $kk falling CLK: ckb above 0.35 V to CLK below 0.35 V ps = $&nov_f"
  echo "bit $kk falling CLK: CLK below VDD-0.35 V to ckb above VDD-0.35 V ps = $&pov_f"
  let kk = 1
  set kk = "$&kk"
end
.endc
.end
