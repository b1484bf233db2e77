* the device on line 3 is a thick-oxide NMOS, which the sweeps do not cover
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS
X0 b_p a_p VSS VSS sg13_hv_nmos w=1u l=0.45u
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
