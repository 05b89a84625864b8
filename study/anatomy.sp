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
foreach at 42.75n 137.75n
  let count = 0
  let weight = 1
  foreach k 0 1 2 3 4 5 6 7
    meas tran lv$k find v(q$k) at=$at
    let level = lv$k
    if level gt 0.9 * vsup
      let count = count + weight
    end
    let weight = 2 * weight
  end
  echo "count at $at = $&count"
end
let cs = 255
echo "short_start = $&cs"
let ce = 16
echo "short_end_expected = $&ce"
foreach tp $&tneg $&tpos
  echo "at $tp"
  foreach k 0 1 2 3 4 5 6 7
    let sn = 0
    let sp = 0
    foreach d vmnc3 vmn13 vmn33 vmn43 vmn53 vmn73 vmn93 vmn103 vmn123
      meas tran cur find i(v.x$k.$d) at=$tp
      let sn = sn + cur
      if k lt 2
        let u = 1e6 * cur
        echo "d$k_$d = $&u"
      end
    end
    foreach d vmpc3 vmp13 vmp33 vmp53 vmp73 vmp93 vmp103
      meas tran cur find i(v.x$k.$d) at=$tp
      let sp = sp + cur
      if k lt 2
        let u = 1e6 * cur
        echo "d$k_$d = $&u"
      end
    end
    let sn = 1e6 * sn
    let sp = 1e6 * sp
    echo "n$k_ua = $&sn"
    echo "p$k_ua = $&sp"
  end
  foreach k 0 1
    foreach n ckb m mb q q_n n1 n5 n7 n10 p1 p5 p7 p11
      meas tran lvl find v(x$k.$n) at=$tp
      echo "v$k_$n = $&lvl"
    end
  end
  meas tran lvl find v(c0) at=$tp
  echo "v0_clk = $&lvl"
  meas tran lvl find v(c1) at=$tp
  echo "v1_clk = $&lvl"
  meas tran lvl find v(c2) at=$tp
  echo "v2_clk = $&lvl"
end
* Local clock against CLK, bits 0 and 1, at the rising edge 11 (1 to 2, 54 ns) and the falling
* edge after it: crossing times of 50 % and of the levels 0.35 V and VDD - 0.35 V.
let lo = 0.35
let hi = vsup - 0.35
let mid = vsup / 2
foreach k 0 1
  if k eq 0
    let from = 53.9n
  else
    let from = 53.9n
  end
  meas tran clk_r_mid when v(c$k)=mid rise=1 from=53.9n
  meas tran clk_r_lo when v(c$k)=lo rise=1 from=53.9n
  meas tran clk_r_hi when v(c$k)=hi rise=1 from=53.9n
  meas tran ckb_f_mid when v(x$k.ckb)=mid fall=1 from=53.9n
  meas tran ckb_f_lo when v(x$k.ckb)=lo fall=1 from=53.9n
  meas tran ckb_f_hi when v(x$k.ckb)=hi fall=1 from=53.9n
  meas tran clk_f_mid when v(c$k)=mid fall=1 from=55n
  meas tran clk_f_lo when v(c$k)=lo fall=1 from=55n
  meas tran clk_f_hi when v(c$k)=hi fall=1 from=55n
  meas tran ckb_r_mid when v(x$k.ckb)=mid rise=1 from=55n
  meas tran ckb_r_lo when v(x$k.ckb)=lo rise=1 from=55n
  meas tran ckb_r_hi when v(x$k.ckb)=hi rise=1 from=55n
  let delay_r = 1e12 * (ckb_f_mid - clk_r_mid)
  let delay_f = 1e12 * (ckb_r_mid - clk_f_mid)
  let nov_r = 1e12 * (ckb_f_lo - clk_r_lo)
  let pov_r = 1e12 * (clk_r_hi - ckb_f_hi)
  let nov_f = 1e12 * (clk_f_lo - ckb_r_lo)
  let pov_f = 1e12 * (ckb_r_hi - clk_f_hi)
  echo "bit$k_clk_rise_t = $&clk_r_mid"
  echo "bit$k_ckb_delay_rise_ps = $&delay_r"
  echo "bit$k_ckb_delay_fall_ps = $&delay_f"
  echo "bit$k_n_overlap_rise_ps = $&nov_r"
  echo "bit$k_p_overlap_rise_ps = $&pov_r"
  echo "bit$k_n_overlap_fall_ps = $&nov_f"
  echo "bit$k_p_overlap_fall_ps = $&pov_f"
end
.endc
.end
