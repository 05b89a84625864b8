************************************************************************
* Library Name: serac
* Cell Name:    serac_stinv_r1_1
* View Name:    schematic
*
* CDL written as source, never extracted from the layout.
* Six-transistor CMOS Schmitt inverter, Y = !A, I1/I2 = 1, I0 = I1
* (Analysis and modelling of the conventional CMOS Schmitt trigger in
* strong inversion, title translated from Portuguese, chapter 2,
* Figure 1). vx is the middle of the N stack, vy the
* middle of the P stack. Sizes, L = 0.13 um on every device:
*   MN0, MN1  W1  = 0.74 um
*   MN2       W   = 0.74 um (W1), feedback from VDD to vx, gate Y
*   MP0, MP1  Wp1 = 0.96 um (k = Wp1 / W1 = 0.96 / 0.74)
*   MP2       W   = 0.96 um (Wp1), feedback from VSS to vy, gate Y
* With Wp1 = 0.96 um the loop of serac_stinv_r1_1 at mos_tt, 1.20 V, 25 C is
* centred 3.0 mV above VDD/2 (schematic DC sweeps, tests/cases/run_loop.tcl).
************************************************************************

.SUBCKT serac_stinv_r1_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 vx A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y A vx VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 VDD Y vx VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 vy A VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MP1 Y A vy VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MP2 VSS Y vy VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
.ENDS
