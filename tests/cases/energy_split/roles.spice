* Every role that meets VDD, drawn both ways round where a device can be, with the VDD net's own
* wiring and lines off VDD that the split must leave as they are
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS

* CT1 and CT2
X1 a_p__n1 CLK__t0 VDD__t1 VDD__well sg13_lv_pmos w=2u l=0.13u pre_layout=0
X2 VDD__t2 CLK__t0 a_n VDD__well sg13_lv_pmos w=2u l=0.13u pre_layout=0

* T1 and T2
X3 a_p__n1 a_n VDD__t3 VDD__well sg13_lv_pmos w=1u l=0.13u pre_layout=0
X4 VDD__t4 a_p__n2 a_n VDD__well sg13_lv_pmos w=1u l=0.13u pre_layout=0

* Output inverters, one card continued on a second line
X5 OUTP__t0 a_p__n2 VDD__t5 VDD__well sg13_lv_pmos w=0.5u l=0.13u pre_layout=0
X6 VDD__t6 a_n OUTN VDD__well sg13_lv_pmos
+ w=0.5u l=0.13u pre_layout=0
X7 OUTP__t0 a_p__n2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u pre_layout=0

* CT3 and CT4 of the 11T, one as an M card
X8 b_p CLK__t0 VDD__t7 VDD__well sg13_lv_pmos w=1u l=0.13u pre_layout=0
M9 VDD__t8 CLK__t0 b_n VDD__well sg13_lv_pmos w=1u l=0.13u

* Dummy
X10 VDD__t9 VDD__t9 VDD__t9 VDD__well sg13_lv_pmos w=1u l=0.13u pre_layout=0

* Input pair and tail, off VDD
X11 a_p__n1 INP b_p VSS sg13_lv_nmos w=3u l=0.5u pre_layout=0
X12 a_n INN b_n VSS sg13_lv_nmos w=3u l=0.5u pre_layout=0
X13 tail CLK__t0 VSS VSS sg13_lv_nmos w=2u l=0.13u pre_layout=0

* Wiring
Cw0 VDD__t1 a_p__n1 1.2e-15
Cw1 OUTN VDD__t3 5e-16
Cw2 a_p__n1 a_n 2e-16
Cw3 VDD__t2 VDD__well 1e-16
Rw0 VDD VDD__t1 10
Rw1 VDD__t1 VDD__well 20
Rw2 a_p__n1 a_p__n2 5
Rw3 CLK CLK__t0 8
Rw4 OUTP OUTP__t0 4
.ends strongarm
