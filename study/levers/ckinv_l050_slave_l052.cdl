************************************************************************
* Library Name: serac
* Cell Name:    serac_tcnt_1 (study lever: clock inverter MNC, MPC at L = 0.50 um and slave input stack MN7, MN8 at L = 0.52 um)
* View Name:    schematic
*
* CDL written as source, never extracted from the layout.
* Static toggle bit with asynchronous clear (SERAC architecture, sections 3, 4 and 12):
* Q toggles on each rising edge of CLK; CLR high forces Q = 0, Q_N = 1 at any CLK.
* C2MOS master-slave, 26 devices, all W = 0.15 um, L = 0.13 um.
*   ckb            local clock inverter, CKB = !CLK
*   m              master node: clocked inverter of Q_N, open while CLK = 0
*   mb             NOR2(m, CLR); clocked inverter mb -> m holds m while CLK = 1
*   Q (storage)    slave node: clocked inverter of m, open while CLK = 1; held while CLK = 0
*                  by the clocked inverter Q_N -> Q, whose pull-up has a series PMOS on CLR;
*                  a shunt NMOS on CLR pulls Q to VSSC
*   Q_N            inverter of Q; it closes the slave loop and feeds the master (toggle)
* Every source of a switching device is on VDDC or VSSC. VDD and VSS carry only the NWell
* and substrate ties (the bulk terminals here); only VSS taps the substrate.
************************************************************************

.SUBCKT serac_tcnt_1 CLK CLR Q Q_N VDD VSS VDDC VSSC
*.PININFO CLK:I CLR:I Q:O Q_N:O VDD:B VSS:B VDDC:B VSSC:B
* local clock inverter
MNC ckb CLK VSSC VSS sg13_lv_nmos m=1 w=150.00n l=0.50u ng=1
MPC ckb CLK VDDC VDD sg13_lv_pmos m=1 w=150.00n l=0.50u ng=1
* master input: m = !Q_N while CLK = 0
MN1 n1 Q_N VSSC VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN2 m ckb n1 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP1 p1 Q_N VDDC VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MP2 m CLK p1 VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
* master NOR2: mb = !(m | CLR)
MN3 mb m VSSC VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN4 mb CLR VSSC VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP3 p3 CLR VDDC VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MP4 mb m p3 VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
* master feedback: m = !mb while CLK = 1
MN5 n5 mb VSSC VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN6 m CLK n5 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP5 p5 mb VDDC VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MP6 m ckb p5 VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
* slave input: Q = !m while CLK = 1
MN7 n7 m VSSC VSS sg13_lv_nmos m=1 w=150.00n l=520.00n ng=1
MN8 Q CLK n7 VSS sg13_lv_nmos m=1 w=150.00n l=520.00n ng=1
MP7 p7 m VDDC VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MP8 Q ckb p7 VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
* output inverter: Q_N = !Q
MN9 Q_N Q VSSC VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP9 Q_N Q VDDC VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
* slave feedback: Q = !Q_N while CLK = 0; pull-up cut and Q pulled down while CLR = 1
MN10 n10 Q_N VSSC VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN11 Q ckb n10 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP10 p10 CLR VDDC VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MP11 p11 Q_N p10 VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MP12 Q CLK p11 VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MN12 Q CLR VSSC VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
.ENDS
