* one NMOS with its gate on a_p and its drain on b_p, one PMOS with its drain on OUTP, and a dummy on no table net
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS
X0 b_p__a_1t0 a_p__a_2t1 VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 OUTP a_n VDD__t2 VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X2 VSS VSS VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=0.7u pre_layout=0
Rw0 b_p b_p__a_1t0 12.5
Cw0 a_p VSS 1.0f
Cw1 a_n VSS 1.0f
Cw2 b_p VSS 1.0f
Cw3 b_n VSS 1.0f
Cw4 tail VSS 1.0f
Cw5 OUTP VSS 1.0f
Cw6 OUTN VSS 1.0f
Cw7 CLK VSS 1.0f
Cw8 INP VSS 1.0f
Cw9 INN VSS 1.0f
.ends strongarm
